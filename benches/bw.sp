* felhr bw: baseband bandwidth of mixer and TIA, switches frozen in state 0
* The mixer is driven at the mixer side of the balun's coupling capacitors, through
* the balun's RF output resistance. The 1 F blocks keep the drive's DC off the
* mixer nodes and put no corner inside the sweep.
.include ../design/felhr.spice
.include include/supplies.spice
.include include/lo_frozen.spice
.include include/baseband_load.spice

.param vdd=1.2 vddlo=1.2 state=0
* balun output resistance at 1 GHz, mixer removed
.param r_balun=200

xbias vdd 0 ib_lna ib_bal ib_tia_i ib_tia_q vdd bias_gen
xbb rf_p rf_n lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n i_p i_n q_p q_n vdd vddlo 0 ib_tia_i ib_tia_q vdd vdd felhr_baseband

* unused bias outputs into diodes like their own loads
xdlna ib_lna ib_lna 0 0 sg13_lv_nmos w=4.4u l=0.13u
xdbal ib_bal ib_bal 0 0 sg13_lv_nmos w=4.4u l=0.13u

* drive
vdrvp drvsp 0 dc 0 ac 0.5
vdrvn drvsn 0 dc 0 ac -0.5
cblkp drvsp drvp 1
cblkn drvsn drvn 1
rdrvp drvp rf_p {r_balun}
rdrvn drvn rf_n {r_balun}
cwrf_p rf_p 0 30f
cwrf_n rf_n 0 30f

.control
set wr_singlescale
set wr_vecnames
op
let rf = @n.xbb.xtia_i.xrfp.nr1[r_dc]
let cf = @c.xbb.xtia_i.xcfp.c1[capacitance]
wrdata rfcf.dat rf cf
ac dec 40 1e5 1e9
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
wrdata bw.dat vi vq
.endc
.end
