* felhr constant-gm bias generator
.subckt bias_gen vdd vss ib_lna ib_bal ib_tia_i ib_tia_q bias_en

* core, K = 4
* gm/ID 12 at L 1 u, ID/W 3.2 uA/um, 50 uA
xmn1 vbn vbn vss vss sg13_lv_nmos w=16u l=1u ng=4
xmn2a vbp vbn ns vss sg13_lv_nmos w=16u l=1u ng=4
xmn2b vbp vbn ns vss sg13_lv_nmos w=16u l=1u ng=4
xmn2c vbp vbn ns vss sg13_lv_nmos w=16u l=1u ng=4
xmn2d vbp vbn ns vss sg13_lv_nmos w=16u l=1u ng=4
* sets gm of xmn1 near 1/R, and rppd keeps it within 170 ppm/K
xrs ns vss vss rppd w=1u l=6.5u
* gm/ID 12 at L 1 u, ID/W 0.96 uA/um, 50 uA
xmp3 vbp vbp vdd vdd sg13_lv_pmos w=52u l=1u ng=8
xmp4 vbn vbp vdd vdd sg13_lv_pmos w=52u l=1u ng=8

* supply filter
* 1.9 pF from each bias line to its rail holds vbp at vdd and vbn at vss through the
* supply ramp. Without it the ramp itself pulled vbp down and started the core, so the
* start-up branch was hardly needed.
xcbp vdd vbp cap_cmim w=36u l=36u
xcbn vbn vss cap_cmim w=36u l=36u

* start-up
* The weak pull-up holds sense high until vbn rises and xmsn pulls it low.
* xrsi limits the kick into vbp, and its drop reads the start-up current.
xmsp sense bias_off vdd vdd sg13_lv_pmos w=0.15u l=10u
xmsn sense vbn vss vss sg13_lv_nmos w=2u l=0.5u
xmsi vbp sense start vss sg13_lv_nmos w=1u l=0.5u
xrsi start vss vss rppd w=0.5u l=19u

* outputs
* 62.5 uA to the LNA, which needs the extra gm at ss_cold for its input match
xmpo1 ib_lna vbp vdd vdd sg13_lv_pmos w=65u l=1u ng=10
xmpo2 ib_bal vbp vdd vdd sg13_lv_pmos w=52u l=1u ng=8
xmno1 ib_tia_i vbn vss vss sg13_lv_nmos w=16u l=1u ng=4
xmno2 ib_tia_q vbn vss vss sg13_lv_nmos w=16u l=1u ng=4

* power-down
* bias_en low clamps vbp to vdd and vbn to vss, which turns off the core and every
* output mirror, and holds sense low with its pull-up off, so the start-up branch
* can't restart the core. The clamps are small because they only hold the
* filter capacitors. Released, the core restarts through the start-up branch as
* it does from a supply ramp.
xminv bias_off bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpinv bias_off bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmclampp vbp bias_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmclampn vbn bias_off vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmclamps sense bias_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends bias_gen
