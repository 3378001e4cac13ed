* felhr LNA, shunt-feedback cascode with source-follower output

.subckt lna in out od fb vdd vss ib path_en

* bias mirror
xmbias ib ib vss vss sg13_lv_nmos w=4.4u l=0.13u ng=1
* 62.5 uA from the bias generator, gm/ID 12 at L 0.13 u
xcbias ib vss cap_cmim w=36.5u l=36.5u

* input coupling and gate bias
xcin in gate cap_cmim w=100u l=100u
xrgate ib gate vss rhigh w=1u l=14u
* Pre-charge. Until path_en rises the gate is tied to ib, so the 15 pF input
* capacitor charges as fast as ib does rather than through xrgate, whose 1 us of
* time constant at ss_cold left the gate 22 mV short after 1.6 us. The gate sits
* 0.6 V up at ss_cold, where an nmos alone is barely on, so a pmos is beside it.
* Off, the pair adds about 25 fF to the gate node and carries no RF.
xmprechargen ib path_off gate vss sg13_lv_nmos w=8u l=0.13u ng=2
xmprechargep ib path_en gate vdd sg13_lv_pmos w=16u l=0.13u ng=4
xminv path_off path_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpinv path_off path_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* feedback path
xrf fb feedback vss rppd w=2u l=3.2u
* 450 ohm, low enough that the input stays near 50 ohm at 1.7 GHz when the
* gain at od has rolled off at ss_cold
xcf feedback gate cap_cmim w=51.6u l=51.6u

* amplifier
xm1 source_cascode gate vss vss sg13_lv_nmos w=365.2u l=0.13u ng=83
* 4.5 mA at VDS 0.32 V, gm/ID 12 at L 0.13 u (tt)
xm2 od cascode source_cascode vss sg13_lv_nmos w=158.6u l=0.13u ng=65
* gm/ID 10 at L 0.13 u, ID/W 20.5 uA/um, kept narrow because od sets the bandwidth
xrload vdd od vss rppd w=2u l=6.8u
* 910 ohm, carries 0.52 mA
xmbleed od bleed vdd vdd sg13_lv_pmos w=155.8u l=0.16u ng=91
* gm/ID 5, 4.0 mA, few fingers to keep od light. L 0.16 u lowers its VSG,
* which raises od at 1.08 V.

* bleed bias
* The bleed's gate sits a drop below od and is held at RF by xcbleed. The
* bleed then takes whatever xm1 draws beyond the load's share, and od settles
* near vdd - VSG + the drop, so it follows vdd one for one. The rhigh divider
* used before made od follow vdd 1.7 times over and starved the stack at
* 1.08 V and 105 C. The drop is the reference current times an rppd, so it
* tracks ib (0.24 V at tt, about half that at ss_cold).
xrbleed od bleed vss rppd w=1u l=15.5u
* 4.0 kohm
xmbleedsink bleed ib vss vss sg13_lv_nmos w=4.4u l=0.13u ng=1
* 1:1 with xmbias
xcbleed bleed vdd cap_cmim w=36.5u l=36.5u

* cascode bias
* The replica sits on rhigh, whose falling resistance with temperature offsets
* the rising reference current. Note that xmcref is in triode at every corner
* (lna_cref_margin_v in s11), so the cascode gate sits a small drop below vdd
* and follows it. Putting xmcref in saturation at 1.08 V and 105 C needs xm2 at
* twice the width, which cost 1.5 dB of gain and 0.9 dB of NF at ss_cold (design
* notes, Attempts on the cascode reference).
xmcsink pcascode ib vss vss sg13_lv_nmos w=4.4u l=0.13u ng=1
xmcdiode pcascode pcascode vdd vdd sg13_lv_pmos w=7.9u l=0.2u ng=1
* gm/ID 10 at L 0.2 u, 62.5 uA
xcpcascode pcascode vdd cap_cmim w=36.5u l=36.5u
xmcref cascode pcascode vdd vdd sg13_lv_pmos w=10u l=0.2u ng=2
* wider than the diode, for a smaller drop below vdd
xmcreplica cascode cascode replica vss sg13_lv_nmos w=2.44u l=0.13u ng=1
xrreplica replica vss vss rhigh w=1u l=5u
* with the bleed's drop below od, xm1 keeps at least 42 mV over VDSAT at the signoff corners
xccascode cascode vss cap_cmim w=36.5u l=36.5u

* output follower
* The gate is AC-coupled and held at vdd, so the follower keeps its headroom
* whatever the DC level of od.
xcfollow od follow cap_cmim w=36.5u l=36.5u
xrfollow vdd follow vss rhigh w=1u l=14u
xmfollow vdd follow out vss sg13_lv_nmos w=206.8u l=0.13u ng=47
* 3.1 mA at tt
xmsink out ib vss vss sg13_lv_nmos w=206.8u l=0.13u ng=47
* 47:1 to the bias finger

.ends lna
