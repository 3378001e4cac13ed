* felhr lever cut: conv's 1 GHz run, first 30 ns, with the deck's settings
.include ../../design/felhr.spice
.include ../../benches/include/supplies.spice
.include ../../benches/include/rf_source.spice
.include ../../benches/include/lo_running.spice
.include ../../benches/include/baseband_load.spice

.param vdd=1.2 vddlo=1.2
.param a_rf=6.325m ac_rf=0 f_rf=1.0e9 f_lo=0.997e9
.options reltol=3e-3 trtol=28 klu

xdut rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n vdd vddlo 0 vdd vdd vdd felhr

.control
save v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n) v(sup) i(vsup) v(suplo) i(vsuplo)
tran 5p 30n 0 17.91087p
rusage all
.endc
.end
