* felhr LNA, shunt-feedback cascode with source-follower output

.subckt lna in out od fb vdd vss ib

* bias mirror
xmbias ib ib vss vss sg13_lv_nmos w=4.4u l=0.13u ng=1
* gm/ID 12 at L 0.13 u, ID/W 11.4 uA/um, 50 uA unit finger
xcbias ib vss cap_cmim w=36.5u l=36.5u

* input coupling and gate bias
xcin in gate cap_cmim w=100u l=100u
xrgate ib gate vss rhigh w=1u l=14u

* feedback path
xrf fb feedback vss rppd w=2u l=3.2u
* 550 ohm
xcf feedback gate cap_cmim w=51.6u l=51.6u

* amplifier
xm1 source_cascode gate vss vss sg13_lv_nmos w=365.2u l=0.13u ng=83
* gm/ID 12 at L 0.13 u, ID/W 11.4 uA/um, 83 fingers give 3.2 mA because
* VDS is only 0.26 V against 0.53 V on the bias finger
xm2 od cascode source_cascode vss sg13_lv_nmos w=158.6u l=0.13u ng=65
* gm/ID 10 at L 0.13 u, ID/W 20.5 uA/um, kept narrow because od sets the bandwidth
xrload vdd od vss rppd w=2u l=6.8u
* 910 ohm, carries 0.55 mA
xmbleed od bleed vdd vdd sg13_lv_pmos w=155.8u l=0.2u ng=91
* gm/ID 5 at L 0.2 u, ID/W 29.2 uA/um, about 3 mA, few fingers to keep od light

* bleed bias
* The bleed's gate sits at 3/4 of od through rhigh and is held at RF by xcbleed.
* The bleed then takes what xm1 draws beyond the load's share, and od settles
* near (vdd - VSG)/0.75 rather than at the difference of two mirrored currents.
xrbleed_top od bleed vss rhigh w=1u l=10u
xrbleed_bot bleed vss vss rhigh w=1u l=15u
xcbleed bleed vdd cap_cmim w=36.5u l=36.5u

* cascode bias
* A separate low-VSG mirror feeds the replica, because the bleed mirror
* would leave xmcref in triode at 1.08 V. The replica sits on 5.7 kohm so that
* xm1 keeps about 0.26 V of VDS.
xmcsink pcascode ib vss vss sg13_lv_nmos w=4.4u l=0.13u ng=1
xmcdiode pcascode pcascode vdd vdd sg13_lv_pmos w=7.9u l=0.2u ng=1
* gm/ID 10 at L 0.2 u, ID/W 6.33 uA/um, 50 uA
xcpcascode pcascode vdd cap_cmim w=36.5u l=36.5u
xmcref cascode pcascode vdd vdd sg13_lv_pmos w=7.9u l=0.2u ng=1
xmcreplica cascode cascode replica vss sg13_lv_nmos w=2.44u l=0.13u ng=1
xrreplica replica vss vss rhigh w=1u l=4.5u
xccascode cascode vss cap_cmim w=36.5u l=36.5u

* output follower
* The gate is AC-coupled and held at vdd, so the follower keeps its headroom
* whatever the DC level of od.
xcfollow od follow cap_cmim w=36.5u l=36.5u
xrfollow vdd follow vss rhigh w=1u l=14u
xmfollow vdd follow out vss sg13_lv_nmos w=206.8u l=0.13u ng=47
* gm/ID 12 at L 0.13 u, ID/W 11.4 uA/um, 2.5 mA
xmsink out ib vss vss sg13_lv_nmos w=206.8u l=0.13u ng=47
* 47:1 to the bias finger, 2.5 mA

.ends lna
