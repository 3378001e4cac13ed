* felhr model bench, LNA and balun: gain, rolloff and source impedance by .ac, cubic term by two tones
* The whole chain runs with the LO held in state 0, so the balun carries its mixer
* and TIA load. Tones at 1 and 1.05 GHz fit a 20 ns window that is coherent for both
* and for the third-order products at 0.95 and 1.10 GHz.
.include header.spice
.include cells.spice
.include felhr_top.spice
.include include/supplies.spice
.include include/lo_frozen.spice
.include include/baseband_load.spice
.include stimulus.spice

* Magic ties floating pieces of the core's metal to ground through 1e15 ohm. With the
* LO held, each time step then took some twenty times as long; a 1e12 ohm shunt on
* every node brings it back, as in nf.
.options rshunt=1e12 klu

* source: two tones behind 50 ohm, pad and ESD load
vrf1 src1 0 dc 0 ac 1 sin(0 {a_two} 1.0e9)
vrf2 src src1 dc 0 sin(0 {a_two} 1.05e9)
rsrc src rf_in 50
cpad rf_in 0 250f

xdut rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n vdd vddlo 0 vdd vdd vdd felhr

.control
set wr_singlescale
set wr_vecnames
save v(src) v(rf_in) v(xdut.xcore.rf_p) v(xdut.xcore.rf_n)
* lo_000's level, kept before any analysis so that it stays in the const plot
let level = @vlo000[dc]

ac lin 10 0.8e9 1.7e9
let emf = v(src)
let pad = v(rf_in)
let balun = v(xdut.xcore.rf_p) - v(xdut.xcore.rf_n)
wrdata frontend_ac.dat emf pad balun

* rolloff up to the fifth harmonic of an 800 MHz LO
ac lin 5 0.8e9 4.0e9
let pad = v(rf_in)
let balun = v(xdut.xcore.rf_p) - v(xdut.xcore.rf_n)
wrdata frontend_harmonics.dat pad balun

* the I centre section opened, near the 796 MHz where a load that changes at 4 f_lo
* moves the third and fifth harmonic: in state 0 gates 000, 225, 270 and 315 are high,
* so with lo_000 low the I centre section conducts on neither side
alter vlo000 dc = 0
ac lin 1 0.8e9 0.8e9
let pad = v(rf_in)
let balun = v(xdut.xcore.rf_p) - v(xdut.xcore.rf_n)
wrdata frontend_open.dat pad balun
alter vlo000 dc = $&level

tran 10p 40n 0 10p
let balun = v(xdut.xcore.rf_p) - v(xdut.xcore.rf_n)
wrdata frontend_tran.dat v(rf_in) balun
rusage trantime tranpoints
.endc
.end
