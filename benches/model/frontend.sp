* felhr model bench, LNA and balun: gain, rolloff and source impedance by .ac, cubic term by two tones
* The whole chain runs with the LO held in state 0, so the balun carries its mixer
* and TIA load. Tones at 1 and 1.05 GHz fit a 20 ns window that is coherent for both
* and for the third-order products at 0.95 and 1.10 GHz.
.include header.spice
.include cells.spice
.include felhr_top.spice
.include include/supplies.spice
.include include/baseband_load.spice
.include stimulus.spice

* Magic ties floating pieces of the core's metal to ground through 1e15 ohm. With the
* LO held, each time step then took some twenty times as long; a 1e12 ohm shunt on
* every node brings it back, as in nf.
.options rshunt=1e12 klu

* LO held in state 0 (gates 000, 225, 270 and 315 high), as in lo_frozen. With open=1
* lo_000 goes low, so g000 falls and the I centre section conducts on neither side.
.param state=0 open=0
.param lvl0={open ? 0 : vddlo*(((state-0+8)-8*floor((state-0+8)/8))<4)}
.param lvl1={vddlo*(((state-1+8)-8*floor((state-1+8)/8))<4)}
.param lvl2={vddlo*(((state-2+8)-8*floor((state-2+8)/8))<4)}
.param lvl3={vddlo*(((state-3+8)-8*floor((state-3+8)/8))<4)}
.param lvl4={vddlo*(((state-4+8)-8*floor((state-4+8)/8))<4)}
.param lvl5={vddlo*(((state-5+8)-8*floor((state-5+8)/8))<4)}
.param lvl6={vddlo*(((state-6+8)-8*floor((state-6+8)/8))<4)}
.param lvl7={vddlo*(((state-7+8)-8*floor((state-7+8)/8))<4)}
vlo000 los000 0 {lvl0}
vlo045 los045 0 {lvl1}
vlo090 los090 0 {lvl2}
vlo135 los135 0 {lvl3}
vlo180 los180 0 {lvl4}
vlo225 los225 0 {lvl5}
vlo270 los270 0 {lvl6}
vlo315 los315 0 {lvl7}
rlo000 los000 lo_000 100
rlo045 los045 lo_045 100
rlo090 los090 lo_090 100
rlo135 los135 lo_135 100
rlo180 los180 lo_180 100
rlo225 los225 lo_225 100
rlo270 los270 lo_270 100
rlo315 los315 lo_315 100

* source: two tones behind 50 ohm, pad and ESD load
vrf1 src1 0 dc 0 ac 1 sin(0 {a_two} 1.0e9)
vrf2 src src1 dc 0 sin(0 {a_two} 1.05e9)
rsrc src rf_in 50
cpad rf_in 0 250f

xdut rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n vdd vddlo 0 felhr

.control
set wr_singlescale
set wr_vecnames
save v(src) v(rf_in) v(xdut.xcore.rf_p) v(xdut.xcore.rf_n)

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
* moves the third and fifth harmonic
alterparam open=1
reset
ac lin 1 0.8e9 0.8e9
let pad = v(rf_in)
let balun = v(xdut.xcore.rf_p) - v(xdut.xcore.rf_n)
wrdata frontend_open.dat pad balun
alterparam open=0
reset

tran 10p 40n 0 10p
let balun = v(xdut.xcore.rf_p) - v(xdut.xcore.rf_n)
wrdata frontend_tran.dat v(rf_in) balun
rusage trantime tranpoints
.endc
.end
