* felhr wakeup: en rising to ready, with the sequencer's counts at 40 and 16 MHz
* The supplies have settled and the LO is held in state 0 (four adjacent phases
* high). The enables rise on the sequencer's counts: bias_en three clock cycles after
* en (the synchroniser's two or three), then 64, 32 and 8 cycles to path_en, lo_en and
* ready, as rtl/felhr_ctrl.sv has them (tests/test_benches.py keeps the two equal). The
* sequencer itself runs at transistor level in pd, pd_lo and make crossings' top_ramp,
* because over microseconds of clock its cells cost about ten times the chain's
* transistors a step and often stop with 'timestep too small'. Each run ends
* 2 us after ready, and its last values are the live ones; felhr.post checks that they
* have stopped moving.
.include ../design/felhr.spice
.include include/supplies.spice
.include include/rf_source.spice
.include include/baseband_load.spice

.param vdd=1.2 vddlo=1.2
.param a_rf=0 ac_rf=0 f_rf=1e9
.param f_clk=40e6 sync_cycles=3 bias_cycles=64 path_cycles=32 lo_cycles=8
.param t_en=0.5u t_edge=1n
.param t_bias={t_en + sync_cycles / f_clk}
.param t_path={t_bias + bias_cycles / f_clk}
.param t_lo={t_path + path_cycles / f_clk}
.param t_ready={t_lo + lo_cycles / f_clk}

* LO state 0: 000, 225, 270, 315 high
vlohigh lohigh 0 {vddlo}
rlo000 lohigh lo_000 100
rlo045 0 lo_045 100
rlo090 0 lo_090 100
rlo135 0 lo_135 100
rlo180 0 lo_180 100
rlo225 lohigh lo_225 100
rlo270 lohigh lo_270 100
rlo315 lohigh lo_315 100

* en from the microcontroller through 50 ohm; the enables through 2 kohm, about the
* output resistance of the sequencer's flops, with 30 fF of wire each
ven ens 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd})
ren ens en 50
vbias biass 0 pwl(0 0 {t_bias} 0 {t_bias+t_edge} {vdd})
rbias biass bias_en 2k
cbias bias_en 0 30f
vpath paths 0 pwl(0 0 {t_path} 0 {t_path+t_edge} {vdd})
rpath paths path_en 2k
cpath path_en 0 30f
vlo los 0 pwl(0 0 {t_lo} 0 {t_lo+t_edge} {vdd})
rlo los lo_en 2k
clo lo_en 0 30f
vready readys 0 pwl(0 0 {t_ready} 0 {t_ready+t_edge} {vdd})
rready readys ready 50
cready ready 0 20f

xdut rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n vdd vddlo 0 bias_en path_en lo_en felhr

* KLU, as in hr3
.options klu

.control
set wr_singlescale
set wr_vecnames
save en ready bias_en path_en lo_en vdd i(vsup) i_p i_n q_p q_n
+ xdut.xcore.xbias.ns xdut.xcore.ib_lna xdut.xcore.ib_bal xdut.xcore.ib_tia_i
+ xdut.xcore.xlna.gate xdut.lna_loop xdut.xcore.xlna.cascode xdut.xcore.lna_out
+ xdut.xcore.xbal.gate_cg xdut.xcore.xbal.source_cg xdut.xcore.xbal.drain_cg
+ xdut.xcore.xbal.drain_cs xdut.xcore.xbal.gate_cs xdut.xcore.rf_p xdut.xcore.rf_n
+ xdut.xcore.xbb.xtia_i.ref xdut.xcore.xbb.xtia_q.ref

foreach clock 40 16
  alterparam f_clk = {$clock}e6
  reset
  * t_en, 107 clock cycles to ready and 2 us
  let stop = 0.5e-6 + 107 / {$clock}e6 + 2e-6
  tran 10n $&stop
  rusage trantime tranpoints
  let ivdd = -i(vsup)
  let iref = v(xdut.xcore.xbias.ns)
  let ib_lna = v(xdut.xcore.ib_lna)
  let ib_bal = v(xdut.xcore.ib_bal)
  let ib_tia = v(xdut.xcore.ib_tia_i)
  let lna_gate = v(xdut.xcore.xlna.gate)
  let lna_od = v(xdut.lna_loop)
  let lna_cascode = v(xdut.xcore.xlna.cascode)
  let lna_out = v(xdut.xcore.lna_out)
  let balun_gate_cg = v(xdut.xcore.xbal.gate_cg)
  let balun_source_cg = v(xdut.xcore.xbal.source_cg)
  let balun_drain_cg = v(xdut.xcore.xbal.drain_cg)
  let balun_drain_cs = v(xdut.xcore.xbal.drain_cs)
  let balun_gate_cs = v(xdut.xcore.xbal.gate_cs)
  let rf_cm = (v(xdut.xcore.rf_p) + v(xdut.xcore.rf_n)) / 2
  let tia_ref_i = v(xdut.xcore.xbb.xtia_i.ref)
  let tia_ref_q = v(xdut.xcore.xbb.xtia_q.ref)
  let cm_i = (v(i_p) + v(i_n)) / 2
  let cm_q = (v(q_p) + v(q_n)) / 2
  wrdata wakeup_{$clock}.dat v(en) v(ready) v(bias_en) v(path_en) v(lo_en) ivdd iref ib_lna ib_bal ib_tia
  + lna_gate lna_od lna_cascode lna_out balun_gate_cg balun_source_cg balun_drain_cg balun_drain_cs
  + balun_gate_cs rf_cm tia_ref_i tia_ref_q cm_i cm_q
end
.endc
.end
