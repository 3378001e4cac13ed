* felhr lo_buffer: two inverters for one LO phase, so the gate follows its own phase

.subckt lo_buffer in out on vddlo vss

* Every L = 0.13 u device draws its own 2 nm of L whatever its width, which moves its
* current by about 1.5 % and its threshold by about 2 mV (VGS at gm/ID 10 rises 76 mV
* from L 0.2 u to 0.13 u in the tt table). An edge then wanders in proportion to the
* buffer's delay, so we use two strong stages rather than three tapered from a small
* input. Mismatch on this block alone took HR3 to 41.9 dB at tt in sample 5 with three
* stages (142 ps, 2.16 ps rms per edge), and two stages hold 0.84 ps rms at 63 ps.

* input stage
* Taper 2 to the output stage. The LO source sees 70 fF of input, against 10 fF before.
* The pmos is 2.5 times the nmos to keep the edges even.
xmn1 s1 in stack vss sg13_lv_nmos w=12u l=0.13u ng=4
xmp1 s1 in vddlo vddlo sg13_lv_pmos w=30u l=0.13u ng=8
* The enable makes the input stage a NAND, so a disabled buffer holds its gate net
* low whatever the LO does, and vddlo then carries leakage and the LO's coupling into
* s1 alone. The series device is four times as wide as xmn1, so by width it adds
* about a quarter to the pull-down's resistance and little of its own mismatch to
* the edge.
xmstack stack on vss vss sg13_lv_nmos w=48u l=0.13u ng=16
xmhold s1 on vddlo vddlo sg13_lv_pmos w=1u l=0.13u ng=1

* output stage
* 8.4 mA peak into a gate net of 177 fF (162 fF of switch and dummy gates, 15 fF of wire).
* ID/W at VGS 1.2 V is 352 uA/um (nmos) and 173 uA/um (pmos) in the tt tables at L 0.13 u.
xmn2 out s1 vss vss sg13_lv_nmos w=24u l=0.13u ng=8
xmp2 out s1 vddlo vddlo sg13_lv_pmos w=60u l=0.13u ng=16
.ends lo_buffer
