* felhr bw_tran: the baseband roll-off from RF with the LO running, to cross-check bw
* Two tones of -40 dBm available each, 3 and 12 MHz above a 997 MHz LO. The window,
* 333.3 ns after 60 ns of settling, holds one cycle of 3 MHz and four of 12 MHz.
* make bwcheck compares their gain difference with bw's .ac in state 0.
.include ../design/felhr.spice
.include include/supplies.spice
.include include/lo_running.spice
.include include/baseband_load.spice

.param vdd=1.2 vddlo=1.2 f_lo=0.997e9 a_rf=6.325m
.param f_one=1.000e9 f_two=1.009e9 t_settle=60n
* KLU, because Sparse's pivot order can fill the matrix in (design notes, Benches)
.options klu

* two tones behind 50 ohm, pad and ESD load, each a_rf of EMF peak
vrf1 src1 0 dc 0 sin(0 {a_rf} {f_one})
vrf2 src src1 dc 0 sin(0 {a_rf} {f_two})
rsrc src rf_in 50
cpad rf_in 0 250f

xdut rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n vdd vddlo 0 vdd vdd vdd felhr

.control
set wr_singlescale
set wr_vecnames
save v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n)
tran 5p 393.4n 0 20p
wrdata bw_tran.dat v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n)
rusage trantime tranpoints traniter
.endc
.end
