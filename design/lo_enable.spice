* felhr lo_enable: the LO buffers' enable for the row of eight, in vddlo

* en comes from the vdd domain. The first inverter's pmos is weak, so with vdd at
* 1.08 V and vddlo at 1.32 V its 0.24 V of VSG draws only leakage against the nmos,
* and with vdd absent en reads low, which disables the buffers. One pair serves all
* eight, because every device here is evaluated at every step of the chain benches.
* The second inverter drives eight series and hold gates, about 0.65 pF, and is sized
* eight times the 1u/2u that served one buffer.
.subckt lo_enable en on vddlo vss
xmoffn off en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmoffp off en vddlo vddlo sg13_lv_pmos w=0.3u l=1u ng=1
xmonn on off vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xmonp on off vddlo vddlo sg13_lv_pmos w=16u l=0.13u ng=4
.ends lo_enable
