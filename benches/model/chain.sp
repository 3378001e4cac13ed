* felhr model bench, transistors: conversion gain at 1 GHz with the LO at 990 MHz
* conv's source and solver settings, with a 10 MHz IF so that one IF cycle after
* 60 ns of settling ends the run at 160 ns.
.include header.spice
.include cells.spice
.include felhr_top.spice
.include include/supplies.spice
.include include/rf_source.spice
.include include/lo_running.spice
.include include/baseband_load.spice

.param a_rf=6.325m ac_rf=0 f_rf=1.0e9 f_lo=0.99e9
.param f_if=10e6 t_settle=60n
* ceiling T/8 over 7, held there by trtol 28
.options reltol=1e-3 trtol=28 klu

xdut rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n vdd vddlo 0 vdd vdd vdd felhr

.control
set wr_singlescale
set wr_vecnames
save v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n)
tran 5p 160n 0 18.0375p
wrdata chain.dat v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n)
rusage trantime tranpoints
.endc
.end
