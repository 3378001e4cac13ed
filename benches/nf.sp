* felhr nf: noise figure estimate at 1 GHz, DSB, from .noise with the switches frozen
* The RF side (source, LNA, balun, bias) is read at the balun outputs with the
* mixer attached, at 1 GHz. The mixer strings, switches and TIA are read at the
* baseband outputs of a second copy of the baseband section at 3 MHz, driven as in
* bw. The eight frozen states of that copy give the conversion factor at the LO's
* fundamental. Harmonic noise folding is ignored, so the figure is an estimate.
.include ../design/felhr.spice
.include include/supplies.spice
.include include/rf_source.spice
.include include/lo_frozen.spice
.include include/baseband_load.spice

* Magic ties floating pieces of the core's metal to ground through 1e15 ohm, and
* with two copies of the chain the operating point then crawls through gmin
* stepping for over ten minutes. A 1e12 ohm shunt on every node settles it in
* seconds, and its noise current is 4kT/1e12.
.options rshunt=1e12

.param vdd=1.2 vddlo=1.2 state=0
.param a_rf=0 ac_rf=1 f_rf=1e9
* balun output resistance at 1 GHz, mixer removed
.param r_balun=200

* RF side, the whole chain
xdut rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n vdd vddlo 0 vdd vdd vdd felhr

* baseband copy on its own supplies
vsupb supb 0 {vdd}
rsupb supb vddb 1
vsuplob suplob 0 {vddlo}
rsuplob suplob vddlob 1
xbias vddb 0 ib_lna ib_bal ib_tia_i ib_tia_q vddb bias_gen
xdlna ib_lna ib_lna 0 0 sg13_lv_nmos w=4.4u l=0.13u
xdbal ib_bal ib_bal 0 0 sg13_lv_nmos w=4.4u l=0.13u
xbb brf_p brf_n lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ bi_p bi_n bq_p bq_n bi_p bi_n bq_p bq_n vddb vddlob 0 ib_tia_i ib_tia_q vddb vddb felhr_baseband
cbli_p bi_p 0 5p
cbli_n bi_n 0 5p
rbli bi_p bi_n 10k
cblq_p bq_p 0 5p
cblq_n bq_n 0 5p
rblq bq_p bq_n 10k
vdrvp drvsp 0 dc 0 ac 0.5
vdrvn drvsn 0 dc 0 ac -0.5
cblkp drvsp drvp 1
cblkn drvsn drvn 1
rdrvp drvp brf_p {r_balun}
rdrvn drvn brf_n {r_balun}
cwrf_p brf_p 0 30f
cwrf_n brf_n 0 30f

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
set suffix = .dat

* RF side at 1 GHz, state 0
noise v(xdut.xcore.rf_p, xdut.xcore.rf_n) vrf lin 1 1e9 1e9 1
setplot noise1
write nf_rf.raw all

* baseband copy at 3 MHz, state 0
noise v(bi_p, bi_n) vdrvp lin 1 3e6 3e6 1
setplot noise2
write nf_bb_i.raw all
noise v(bq_p, bq_n) vdrvp lin 1 3e6 3e6 1
setplot noise3
write nf_bb_q.raw all

* conversion over the eight states
foreach k 0 1 2 3 4 5 6 7
alterparam state=$k
reset
ac lin 1 3e6 3e6
let vi = v(bi_p) - v(bi_n)
let vq = v(bq_p) - v(bq_n)
let vd = v(brf_p) - v(brf_n)
wrdata nf_state$k$suffix vi vq vd
end
.endc
.end
