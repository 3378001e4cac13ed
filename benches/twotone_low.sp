* felhr twotone_low: intermodulation of the chain with two tones of -32 dBm available each
* make twotone runs this level and the other, 10 dB apart. The tones give IFs of 3 and
* 4 MHz and their third-order products 2 and 5 MHz, all whole cycles in the 1 us
* window after 60 ns of settling.
.include ../design/felhr.spice
.include include/supplies.spice
.include include/lo_running.spice
.include include/baseband_load.spice

.param vdd=1.2 vddlo=1.2 f_lo=0.997e9 a_two=15.89m
* KLU, because Sparse's pivot order can fill the matrix in (design notes, Benches)
.options klu

* two tones behind 50 ohm, pad and ESD load, each a_two of EMF peak
vrf1 src1 0 dc 0 sin(0 {a_two} 1.0e9)
vrf2 src src1 dc 0 sin(0 {a_two} 1.001e9)
rsrc src rf_in 50
cpad rf_in 0 250f

xdut rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n vdd vddlo 0 vdd vdd vdd felhr

.control
set wr_singlescale
set wr_vecnames
save v(src) v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n)
tran 5p 1.06u 0 20p
wrdata twotone.dat v(src) v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n)
rusage trantime tranpoints traniter
.endc
.end
