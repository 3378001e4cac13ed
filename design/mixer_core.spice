* felhr mixer_core: I and Q passive harmonic-reject mixers

* side string, 17 rsil units (R1 near 1.0 kohm)
.subckt mixer_string_side top end vss
xr1 top n1 vss rsil w=1u l=7.3u
xr2 n1 n2 vss rsil w=1u l=7.3u
xr3 n2 n3 vss rsil w=1u l=7.3u
xr4 n3 n4 vss rsil w=1u l=7.3u
xr5 n4 n5 vss rsil w=1u l=7.3u
xr6 n5 n6 vss rsil w=1u l=7.3u
xr7 n6 n7 vss rsil w=1u l=7.3u
xr8 n7 n8 vss rsil w=1u l=7.3u
xr9 n8 n9 vss rsil w=1u l=7.3u
xr10 n9 n10 vss rsil w=1u l=7.3u
xr11 n10 n11 vss rsil w=1u l=7.3u
xr12 n11 n12 vss rsil w=1u l=7.3u
xr13 n12 n13 vss rsil w=1u l=7.3u
xr14 n13 n14 vss rsil w=1u l=7.3u
xr15 n14 n15 vss rsil w=1u l=7.3u
xr16 n15 n16 vss rsil w=1u l=7.3u
xr17 n16 end vss rsil w=1u l=7.3u
.ends mixer_string_side

* centre string, 12 units (R2 = 12/17 R1)
* A shorted dummy unit hangs on each inner node. It doubles the capacitance to
* substrate, which brings the distributed R.C delay up to the side string's. Without
* the dummies the centre branch leads the side branch by 1.8 ps.
.subckt mixer_string_centre top end vss
xr1 top n1 vss rsil w=1u l=7.3u
xr2 n1 n2 vss rsil w=1u l=7.3u
xr3 n2 n3 vss rsil w=1u l=7.3u
xr4 n3 n4 vss rsil w=1u l=7.3u
xr5 n4 n5 vss rsil w=1u l=7.3u
xr6 n5 n6 vss rsil w=1u l=7.3u
xr7 n6 n7 vss rsil w=1u l=7.3u
xr8 n7 n8 vss rsil w=1u l=7.3u
xr9 n8 n9 vss rsil w=1u l=7.3u
xr10 n9 n10 vss rsil w=1u l=7.3u
xr11 n10 n11 vss rsil w=1u l=7.3u
xr12 n11 end vss rsil w=1u l=7.3u

* dummy units
xd1 n1 n1 vss rsil w=1u l=7.3u
xd2 n2 n2 vss rsil w=1u l=7.3u
xd3 n3 n3 vss rsil w=1u l=7.3u
xd4 n4 n4 vss rsil w=1u l=7.3u
xd5 n5 n5 vss rsil w=1u l=7.3u
xd6 n6 n6 vss rsil w=1u l=7.3u
xd7 n7 n7 vss rsil w=1u l=7.3u
xd8 n8 n8 vss rsil w=1u l=7.3u
xd9 n9 n9 vss rsil w=1u l=7.3u
xd10 n10 n10 vss rsil w=1u l=7.3u
xd11 n11 n11 vss rsil w=1u l=7.3u
.ends mixer_string_centre

* side section, weight 1
.subckt mixer_section_side rf_p rf_n lo lo_bar out_p out_n vss
xs_p rf_p a vss mixer_string_side
xs_n rf_n b vss mixer_string_side

* 12 fingers of 3u. Ron from an .op with the gate at vddlo and the channel at
* 0.29 V: 33 ohm at tt (3.3 % of R1), 69 ohm at ss_cold, 22 ohm at ff_cold
xm1 a lo out_p vss sg13_lv_nmos w=36u l=0.13u ng=12
xm2 b lo out_n vss sg13_lv_nmos w=36u l=0.13u ng=12
xm3 a lo_bar out_n vss sg13_lv_nmos w=36u l=0.13u ng=12
xm4 b lo_bar out_p vss sg13_lv_nmos w=36u l=0.13u ng=12
.ends mixer_section_side

* centre section, weight 17/12
.subckt mixer_section_centre rf_p rf_n lo lo_bar out_p out_n vss
xs_p rf_p a vss mixer_string_centre
xs_n rf_n b vss mixer_string_centre

* 17 fingers of 3u, so Ron scales with the string by 12/17
xm1 a lo out_p vss sg13_lv_nmos w=51u l=0.13u ng=17
xm2 b lo out_n vss sg13_lv_nmos w=51u l=0.13u ng=17
xm3 a lo_bar out_n vss sg13_lv_nmos w=51u l=0.13u ng=17
xm4 b lo_bar out_p vss sg13_lv_nmos w=51u l=0.13u ng=17
.ends mixer_section_centre

.subckt mixer_core rf_p rf_n g000 g045 g090 g135 g180 g225 g270 g315 ii_p ii_n iq_p iq_n vss

* I path
xi315 rf_p rf_n g315 g135 ii_p ii_n vss mixer_section_side
xi000 rf_p rf_n g000 g180 ii_p ii_n vss mixer_section_centre
xi045 rf_p rf_n g045 g225 ii_p ii_n vss mixer_section_side

* Q path
xq045 rf_p rf_n g045 g225 iq_p iq_n vss mixer_section_side
xq090 rf_p rf_n g090 g270 iq_p iq_n vss mixer_section_centre
xq135 rf_p rf_n g135 g315 iq_p iq_n vss mixer_section_side

* dummy gates
* Phases 000, 090, 180 and 270 drive 34 switch fingers and the others 48, so each
* of the four gets 14 dummy fingers. Their source and drain sit on the baseband
* inputs rather than vss, so every finger sees the switches' 0.3 V channel level and
* the gate charge curve matches exactly. The halves on _p and _n cancel their own
* feedthrough against the opposite phase.
xdi000p ii_p g000 ii_p vss sg13_lv_nmos w=21u l=0.13u ng=7
xdi000n ii_n g000 ii_n vss sg13_lv_nmos w=21u l=0.13u ng=7
xdi180p ii_p g180 ii_p vss sg13_lv_nmos w=21u l=0.13u ng=7
xdi180n ii_n g180 ii_n vss sg13_lv_nmos w=21u l=0.13u ng=7
xdq090p iq_p g090 iq_p vss sg13_lv_nmos w=21u l=0.13u ng=7
xdq090n iq_n g090 iq_n vss sg13_lv_nmos w=21u l=0.13u ng=7
xdq270p iq_p g270 iq_p vss sg13_lv_nmos w=21u l=0.13u ng=7
xdq270n iq_n g270 iq_n vss sg13_lv_nmos w=21u l=0.13u ng=7
.ends mixer_core
