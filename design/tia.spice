* felhr baseband TIA, two-stage Miller op-amp with CMFB

.subckt tia in_p in_n out_p out_n fb_p fb_n vdd vss ib path_en

* bias mirror
* 14.6 uA a finger of 4.375 um at tt: gm/ID 9 at L 0.5 u, ID/W 3.34 uA/um
xmpb ib ib vdd vdd sg13_lv_pmos w=17.5u l=0.5u ng=4
* path_en low clamps the mirror gate to vdd, which turns off both stages and the
* CMFB. The outputs then rest at vss through the sense divider.
xmclamp ib path_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* 854 uA input tail
* 59 fingers, not 60, because the tail sits at a larger VDS than the CMFB tail.
* Its current is then 3.75 times the CMFB tail's, the loads' 15:4 ratio to xmcd.
xmtail tail ib vdd vdd sg13_lv_pmos w=258.125u l=0.5u ng=59
* 1057 uA each, of which 351 uA runs down Rf and R_sh
xmp2p out_p ib vdd vdd sg13_lv_pmos w=315u l=0.5u ng=72
xmp2n out_n ib vdd vdd sg13_lv_pmos w=315u l=0.5u ng=72
* 228 uA CMFB tail
xmctail ctail ib vdd vdd sg13_lv_pmos w=70u l=0.5u ng=16

* input pair
* gm/ID 19.8 at L 0.4 u, ID/W 0.42 uA/um, 427 uA each (gm/ID 27.8 at ss_cold)
* Wide for thermal and flicker noise at 3 MHz. At 1530 um and L 0.5 u the pair fell into
* triode at ss_hot and the TIA margin at tt dropped by 20 degrees.
xm1p d1p in_p tail tail sg13_lv_pmos w=1020u l=0.4u ng=204
xm1n d1n in_n tail tail sg13_lv_pmos w=1020u l=0.4u ng=204

* first-stage loads
* gm/ID 7.6 at L 1 u, ID/W 10.2 uA/um, 427 uA, so VGS sits near that of xm2p and the CMFB mirror ratio holds
xml2p d1p cmc vss vss sg13_lv_nmos w=42u l=1u ng=15
xml2n d1n cmc vss vss sg13_lv_nmos w=42u l=1u ng=15

* second stage
* gm/ID 16.4 at L 0.13 u, ID/W 4.4 uA/um, 706 uA
xm2p out_p d1p vss vss sg13_lv_nmos w=160u l=0.13u ng=40
xm2n out_n d1n vss vss sg13_lv_nmos w=160u l=0.13u ng=40

* Miller compensation
* 1.18 pF and 591 ohm, loop crossover 211 MHz loaded and 327 MHz open at tt
* The nulling resistor is rppd, since with the outputs open the loop crosses over above its
* pole with the first stage's capacitance. rppd holds 533 to 653 ohm over the corners and
* crossings, where rsil's temperature coefficient would take it from 406 to 841 ohm.
xrzp d1p zp vss rppd w=2u l=4.3u
xccp zp out_p cap_cmim w=28u l=28u
xrzn d1n zn vss rppd w=2u l=4.3u
xccn zn out_n cap_cmim w=28u l=28u

* output common-mode sense
* 20 kohm rppd units divide the output common mode by two, with matched caps across them
xrsp fb_p sense vss rppd w=1u l=77.5u
xrsn fb_n sense vss rppd w=1u l=77.5u
xrs1 sense vss vss rppd w=1u l=77.5u
xrs2 sense vss vss rppd w=1u l=77.5u
xcsp fb_p sense cap_cmim w=12u l=12u
xcsn fb_n sense cap_cmim w=12u l=12u
xcs sense vss cap_cmim w=17u l=17u

* vdd/4 reference
xrr1 vdd r1 vss rppd w=1u l=77.5u
xrr2 r1 r2 vss rppd w=1u l=77.5u
xrr3 r2 ref vss rppd w=1u l=77.5u
xrr4 ref foot vss rppd w=1u l=77.5u
* 15 uA off the divider in power-down. About 50 ohm on, which lifts ref by 0.2 %.
xmfoot foot path_en vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xcref ref vss cap_cmim w=25u l=25u

* CMFB error amplifier
* gm/ID 12.7 at L 0.3 u, ID/W 2.1 uA/um, 114 uA a side
* Half of the sense side is gated by ref, which halves the CM loop gain without
* moving any bias point. The dummy diode gives xmc2 the same VDS as xmc1.
xmc1 cmc sense ctail ctail sg13_lv_pmos w=27u l=0.3u ng=6
xmc1ref cmc ref ctail ctail sg13_lv_pmos w=27u l=0.3u ng=6
xmc2 dummy ref ctail ctail sg13_lv_pmos w=54u l=0.3u ng=12
* 4 of a load's 15 fingers, 115 uA, gm/ID 7.6 at L 1 u
xmcd cmc cmc vss vss sg13_lv_nmos w=11.2u l=1u ng=4
xmcdummy dummy dummy vss vss sg13_lv_nmos w=11.2u l=1u ng=4

* feedback network
* Rf 880 ohm, Cf 6.9 pF, pole 26 MHz at tt
xrfp fb_n in_p vss rsil w=2u l=253u
xrfn fb_p in_n vss rsil w=2u l=253u
xcfp fb_n in_p cap_cmim w=68u l=68u
xcfn fb_p in_n cap_cmim w=68u l=68u

* input shunt and AC ground
* R_sh equal to Rf holds the inputs at half the output level (vdd/4)
xrshp in_p vss vss rsil w=2u l=253u
xrshn in_n vss vss rsil w=2u l=253u
xcinp in_p vss cap_cmim w=68u l=68u
xcinn in_n vss cap_cmim w=68u l=68u
.ends tia
