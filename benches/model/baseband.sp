* felhr model bench, mixer and TIA: switch weights, transimpedance, pole and cubic term
* The mixer is driven as in bw, at the mixer side of the balun's coupling
* capacitors through the balun's output resistance. Zero-volt sources between
* mixer and TIA read the current into each TIA input.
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

* LO held static: one gate alone high (single=1), or the eighth of the period
* given by state, as in lo_frozen
.param single=0 gate=0 state=0
.param lvl0={single ? (gate==0 ? vddlo : 0) : vddlo*(((state-0+8)-8*floor((state-0+8)/8))<4)}
.param lvl1={single ? (gate==1 ? vddlo : 0) : vddlo*(((state-1+8)-8*floor((state-1+8)/8))<4)}
.param lvl2={single ? (gate==2 ? vddlo : 0) : vddlo*(((state-2+8)-8*floor((state-2+8)/8))<4)}
.param lvl3={single ? (gate==3 ? vddlo : 0) : vddlo*(((state-3+8)-8*floor((state-3+8)/8))<4)}
.param lvl4={single ? (gate==4 ? vddlo : 0) : vddlo*(((state-4+8)-8*floor((state-4+8)/8))<4)}
.param lvl5={single ? (gate==5 ? vddlo : 0) : vddlo*(((state-5+8)-8*floor((state-5+8)/8))<4)}
.param lvl6={single ? (gate==6 ? vddlo : 0) : vddlo*(((state-6+8)-8*floor((state-6+8)/8))<4)}
.param lvl7={single ? (gate==7 ? vddlo : 0) : vddlo*(((state-7+8)-8*floor((state-7+8)/8))<4)}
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

* balun output resistance at 1 GHz, mixer removed
.param r_balun=200

xbias vdd 0 ib_lna ib_bal ib_tia_i ib_tia_q vdd bias_gen
xbb rf_p rf_n lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n i_p i_n q_p q_n vdd vddlo 0 ib_tia_i ib_tia_q vdd vdd felhr_baseband_probed
xdlna ib_lna ib_lna 0 0 sg13_lv_nmos w=4.4u l=0.13u
xdbal ib_bal ib_bal 0 0 sg13_lv_nmos w=4.4u l=0.13u

* drive, 1 MHz in the transient
vdrvp drvsp 0 dc 0 ac 0.5 sin(0 {a_bb/2} 1e6)
vdrvn drvsn 0 dc 0 ac -0.5 sin(0 {-a_bb/2} 1e6)
cblkp drvsp drvp 1
cblkn drvsn drvn 1
rdrvp drvp rf_p {r_balun}
rdrvn drvn rf_n {r_balun}
cwrf_p rf_p 0 30f
cwrf_n rf_n 0 30f

.control
set wr_singlescale
set wr_vecnames
set suffix = .dat

* one gate at a time, at 100 kHz
alterparam single=1
foreach g 0 1 2 3 4 5 6 7
alterparam gate=$g
reset
ac lin 1 1e5 1e5
let vd = v(rf_p) - v(rf_n)
let id = (v.xbb.vpi_p#branch - v.xbb.vpi_n#branch) / 2
let qd = (v.xbb.vpq_p#branch - v.xbb.vpq_n#branch) / 2
wrdata weight_$g$suffix vd id qd
end

* state 0: transimpedance and pole, then the cubic term at 1 MHz
alterparam single=0
reset
ac dec 20 1e5 1e9
let vd = v(rf_p) - v(rf_n)
let id = (v.xbb.vpi_p#branch - v.xbb.vpi_n#branch) / 2
let qd = (v.xbb.vpq_p#branch - v.xbb.vpq_n#branch) / 2
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
wrdata tia_ac.dat vd id qd vi vq

* the third harmonic sits some 75 dB down, so the tolerance is tightened for this run
option reltol=1e-6
tran 1n 1.1u 0 0.5n
let vd = v(rf_p) - v(rf_n)
let id = (v.xbb.vpi_p#branch - v.xbb.vpi_n#branch) / 2
let qd = (v.xbb.vpq_p#branch - v.xbb.vpq_n#branch) / 2
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
wrdata tia_tran.dat vd id qd vi vq
.endc
.end
