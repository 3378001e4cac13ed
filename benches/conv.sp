* felhr conv: conversion gain at 1 and 1.7 GHz, supply power at a 1.7 GHz LO
.include ../design/felhr.spice
.include include/supplies.spice
.include include/rf_source.spice
.include include/lo_running.spice
.include include/baseband_load.spice

.param vdd=1.2 vddlo=1.2
.param a_rf=6.325m ac_rf=0 f_rf=1.0e9 f_lo=0.997e9
* the window is one IF cycle after 40 ns of settling, 374 ns in all
.param f_if=3e6 t_settle=40n
* reltol 3e-3 moves the gain by under 0.02 dB against 1e-4 (design notes, Benches). Each
* step ceiling divides its LO's phase spacing T/8, and trtol 28 holds the step there.
* KLU, because Sparse's pivot order can fill the matrix in (design notes, Benches)
.options reltol=3e-3 trtol=28 klu

xdut rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n vdd vddlo 0 vdd vdd vdd felhr

.control
set wr_singlescale
set wr_vecnames
save v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n) v(sup) i(vsup) v(suplo) i(vsuplo)

* 1 GHz, ceiling T/8 over 7
tran 5p 374n 0 17.91087p
wrdata conv_low.dat v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n) v(sup) i(vsup) v(suplo) i(vsuplo)
rusage trantime tranpoints traniter

* 1.7 GHz, band edge
alterparam f_rf=1.7e9
alterparam f_lo=1.697e9
reset
* ceiling T/8 over 4
tran 5p 374n 0 18.41485p
wrdata conv_high.dat v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n) v(sup) i(vsup) v(suplo) i(vsuplo)
rusage trantime tranpoints traniter
.endc
.end
