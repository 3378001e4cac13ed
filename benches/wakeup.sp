* felhr wakeup: en rising to ready, with clk at 40 and at 16 MHz
* The supplies have settled and rst_n is high. The LO is held in state 0 (four
* adjacent phases high). Each run ends 160 clock cycles and 2 us after en rises, well
* after ready, and its last values are the live ones; felhr.post checks that they have
* stopped moving.
.include ../design/felhr_top.spice
.include include/supplies.spice
.include include/rf_source.spice
.include include/baseband_load.spice

.param vdd=1.2 vddlo=1.2
.param a_rf=0 ac_rf=0 f_rf=1e9
.param f_clk=40e6 t_edge_clk=1n t_en=0.5u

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

* clk, rst_n and en from the microcontroller, 50 ohm each
vclk clks 0 pulse(0 {vdd} {0.25/f_clk} {t_edge_clk} {t_edge_clk} {0.5/f_clk-t_edge_clk} {1/f_clk})
rclk clks clk 50
vrst rsts 0 {vdd}
rrst rsts rst_n 50
ven ens 0 pwl(0 0 {t_en} 0 {t_en+t_edge_clk} {vdd})
ren ens en 50
cready ready 0 20f

xdut rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n en clk rst_n ready vdd vddlo 0 felhr_top

* KLU, as in hr3
.options klu

.control
set wr_singlescale
set wr_vecnames
save en clk ready vdd i(vsup) i_p i_n q_p q_n
+ xdut.bias_en xdut.path_en xdut.lo_en
+ xdut.xrx.xcore.xbias.ns xdut.xrx.xcore.ib_lna xdut.xrx.xcore.ib_bal xdut.xrx.xcore.ib_tia_i
+ xdut.xrx.xcore.xlna.gate xdut.xrx.lna_loop xdut.xrx.xcore.xlna.cascode xdut.xrx.xcore.lna_out
+ xdut.xrx.xcore.xbal.gate_cg xdut.xrx.xcore.xbal.source_cg xdut.xrx.xcore.xbal.drain_cg
+ xdut.xrx.xcore.xbal.drain_cs xdut.xrx.xcore.xbal.gate_cs xdut.xrx.xcore.rf_p xdut.xrx.xcore.rf_n
+ xdut.xrx.xcore.xbb.xtia_i.ref xdut.xrx.xcore.xbb.xtia_q.ref

foreach clock 40 16
  alterparam f_clk = {$clock}e6
  reset
  * t_en, 160 clock cycles and 2 us
  let stop = 0.5e-6 + 160 / {$clock}e6 + 2e-6
  tran 2n $&stop
  let ivdd = -i(vsup)
  let iref = v(xdut.xrx.xcore.xbias.ns)
  let ib_lna = v(xdut.xrx.xcore.ib_lna)
  let ib_bal = v(xdut.xrx.xcore.ib_bal)
  let ib_tia = v(xdut.xrx.xcore.ib_tia_i)
  let lna_gate = v(xdut.xrx.xcore.xlna.gate)
  let lna_od = v(xdut.xrx.lna_loop)
  let lna_cascode = v(xdut.xrx.xcore.xlna.cascode)
  let lna_out = v(xdut.xrx.xcore.lna_out)
  let balun_gate_cg = v(xdut.xrx.xcore.xbal.gate_cg)
  let balun_source_cg = v(xdut.xrx.xcore.xbal.source_cg)
  let balun_drain_cg = v(xdut.xrx.xcore.xbal.drain_cg)
  let balun_drain_cs = v(xdut.xrx.xcore.xbal.drain_cs)
  let balun_gate_cs = v(xdut.xrx.xcore.xbal.gate_cs)
  let rf_cm = (v(xdut.xrx.xcore.rf_p) + v(xdut.xrx.xcore.rf_n)) / 2
  let tia_ref_i = v(xdut.xrx.xcore.xbb.xtia_i.ref)
  let tia_ref_q = v(xdut.xrx.xcore.xbb.xtia_q.ref)
  let cm_i = (v(i_p) + v(i_n)) / 2
  let cm_q = (v(q_p) + v(q_n)) / 2
  let bias_en = v(xdut.bias_en)
  let path_en = v(xdut.path_en)
  let lo_en = v(xdut.lo_en)
  wrdata wakeup_{$clock}.dat v(en) v(ready) bias_en path_en lo_en ivdd iref ib_lna ib_bal ib_tia
  + lna_gate lna_od lna_cascode lna_out balun_gate_cg balun_source_cg balun_drain_cg balun_drain_cs
  + balun_gate_cs rf_cm tia_ref_i tia_ref_q cm_i cm_q
end
.endc
.end
