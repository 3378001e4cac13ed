* felhr model bench, LO buffers: delay of each gate edge behind its LO input
* The buffers drive the core and its dummies, with the TIAs closing the loops.
.include header.spice
.include cells.spice
.include felhr_top.spice
.include include/supplies.spice
.include include/lo_running.spice
.include include/baseband_load.spice

.param f_lo=0.997e9
* KLU, because Sparse's pivot order can fill the matrix in (design notes, Benches)
.options klu

xbias vdd 0 ib_lna ib_bal ib_tia_i ib_tia_q vdd bias_gen
xbb rf_p rf_n lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n i_p i_n q_p q_n vdd vddlo 0 ib_tia_i ib_tia_q vdd vdd felhr_baseband
xdlna ib_lna ib_lna 0 0 sg13_lv_nmos w=4.4u l=0.13u
xdbal ib_bal ib_bal 0 0 sg13_lv_nmos w=4.4u l=0.13u
rdrvp rf_p 0 1g
rdrvn rf_n 0 1g
cwrf_p rf_p 0 30f
cwrf_n rf_n 0 30f

.control
set wr_singlescale
set wr_vecnames
tran 2p 5.5n 0 2p
wrdata edges.dat v(lo_000) v(lo_045) v(lo_090) v(lo_135) v(lo_180) v(lo_225) v(lo_270) v(lo_315)
+ v(xbb.g000) v(xbb.g045) v(xbb.g090) v(xbb.g135) v(xbb.g180) v(xbb.g225) v(xbb.g270) v(xbb.g315)
.endc
.end
