* felhr hr3: third-harmonic rejection, 804 MHz against 2.404 GHz with the LO at 800 MHz
.include ../design/felhr.spice
.include include/supplies.spice
.include include/rf_source.spice
.include include/lo_running.spice
.include include/baseband_load.spice

.param vdd=1.2 vddlo=1.2
.param a_rf=6.325m ac_rf=0 f_rf=804e6 f_lo=800e6
* one 4 MHz IF cycle, 250 ns, after 60 ns of settling
.param f_if=4e6 t_settle=60n t_window=250n

* KLU takes its order from the matrix structure. Sparse pivots by value, and in
* mismatch sample 9 at ss_cold its order filled the matrix in eightfold, so a
* transient took nearly four times as long for the same steps.
.options klu

xdut rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n vdd vddlo 0 felhr

.control
set wr_singlescale
set wr_vecnames
save v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n)

* The fundamental is a large IF, which reltol 1e-3 and a 20 ps ceiling hold to 0.02 dB.
* The third-harmonic run keeps 1e-4 and 5 ps: with the looser settings its small IF
* moved HR3 by 3 dB at ss_cold (design notes, Cost of hr3 with the extracted core).
option reltol=1e-3
tran 5p 311n 0 20p
wrdata hr3_fund.dat v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n)
rusage trantime tranpoints traniter

alterparam f_rf=2404e6
option reltol=1e-4
reset
tran 5p 311n 0 5p
wrdata hr3_third.dat v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n)
rusage trantime tranpoints traniter
.endc
.end
