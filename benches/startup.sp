* felhr startup: settling from a 1 us supply ramp, every node starting at zero
* The LO is held in state 0 (four adjacent phases high), the high phases ramping
* with vddlo. Live values come from an operating point of the same circuit at full
* supply, which ramp_from=1 gives before the ramp is started.
.include ../design/felhr.spice
.include include/rf_source.spice
.include include/baseband_load.spice

* KLU: under ngspice's default solver the operating point failed gmin stepping at tt
* (source stepping, then the transient fallback, in the CI run at 625dd07) and, with
* the start-up branch open, ran into the time-out at ss_cold; KLU converges at once
* to the same point (the operating point at ss_cold with the branch open: vbn
* 407.7 mV, vbp 545.5 mV under both solvers' runs that converged).
.options klu

.param vdd=1.2 vddlo=1.2 ramp_from=1
.param a_rf=0 ac_rf=0 f_rf=1e9

* supplies ramped, 1 ohm each
vsup sup 0 pwl(0 {vdd*ramp_from} 1u {vdd})
rsup sup vdd 1
vsuplo suplo 0 pwl(0 {vddlo*ramp_from} 1u {vddlo})
rsuplo suplo vddlo 1

* LO state 0: 000, 225, 270, 315 high
vlohigh lohigh 0 pwl(0 {vddlo*ramp_from} 1u {vddlo})
rlo000 lohigh lo_000 100
rlo045 0 lo_045 100
rlo090 0 lo_090 100
rlo135 0 lo_135 100
rlo180 0 lo_180 100
rlo225 lohigh lo_225 100
rlo270 lohigh lo_270 100
rlo315 lohigh lo_315 100

xdut rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n vdd vddlo 0 vdd vdd vdd felhr

.control
set wr_singlescale
set wr_vecnames

* live values
op
let rref = @n.xdut.xcore.xbias.xrs.nr1[r_dc]
let rstart = @n.xdut.xcore.xbias.xrsi.nr1[r_dc]
let iref = v(xdut.xcore.xbias.ns) / rref
let istart = v(xdut.xcore.xbias.start) / rstart
let ivdd = -i(vsup)
let cm_i = (v(i_p) + v(i_n)) / 2
let cm_q = (v(q_p) + v(q_n)) / 2
wrdata startup_op.dat iref istart ivdd cm_i cm_q

* ramp
alterparam ramp_from=0
reset
tran 1n 12u uic
let iref = v(xdut.xcore.xbias.ns) / op1.rref
let istart = v(xdut.xcore.xbias.start) / op1.rstart
let ivdd = -i(vsup)
let cm_i = (v(i_p) + v(i_n)) / 2
let cm_q = (v(q_p) + v(q_n)) / 2
wrdata startup.dat iref istart ivdd cm_i cm_q
.endc
.end
