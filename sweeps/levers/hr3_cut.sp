* felhr lever cut: hr3's harmonic run, first 30 ns, with the deck's settings
.include ../../design/felhr.spice
.include ../../benches/include/supplies.spice
.include ../../benches/include/lo_running.spice
.include ../../benches/include/baseband_load.spice

.param vdd=1.2 vddlo=1.2
.param a_rf=6.325m f_rf3=2404e6 f_rf5=3992e6 f_lo=800e6
.options klu

vrf3 src3 0 dc 0 sin(0 {a_rf} {f_rf3})
vrf5 src src3 dc 0 sin(0 {a_rf} {f_rf5})
rsrc src rf_in 50
cpad rf_in 0 250f

xdut rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n vdd vddlo 0 vdd vdd vdd felhr

.control
save v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n)
option reltol=1e-4 trtol=28
tran 5p 30n 0 3.47222p
rusage all
.endc
.end
