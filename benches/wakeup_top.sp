* felhr wakeup_top: the whole top, felhr_ctrl as the kit's cells, from power-down to ready
* wakeup's run on felhr_top: the enables come from the sequencer at transistor level rather
* than from PWL sources on its counts. The run starts in power-down at its operating point,
* en low, rst_n high and clk stopped low (the port table lets clk stop while en is low). en
* rises at t_en and clk starts with it, its first rising edge a quarter cycle later, and runs
* for run_cycles cycles, five more than the ready_cycles that felhr_ctrl takes to raise ready
* (3 of the synchroniser at most, then its three counts); then it stops low, as the port table
* lets it once ready is high. A ready later than the clock's last edge never rises, and
* felhr.post reports it. Each run ends 2 us after the sequence's ready, and its last values
* are the live ones. The node list and the figures are wakeup's, and felhr.post wakeup_top
* reads them, with the vdd current, which here also feeds the sequencer's clock edges,
* averaged over one clock cycle.
* Integration: trapezoidal, a 2 ns ceiling, and breakpoints from step markers that hold the
* step under 0.1 ns across each clock edge and the cells' switching after it. Without them
* the step grows along the edge's linear ramp, meets the cells' switching at several hundred
* ps and Newton fails and never recovers (design notes, Wake-up of the whole top). About
* 14 CPU minutes a clock at tt, about the same at ss_cold and ss_hot.
.include ../design/felhr_top.spice
.include include/supplies.spice
.include include/rf_source.spice
.include include/baseband_load.spice

.param vdd=1.2 vddlo=1.2
.param a_rf=0 ac_rf=0 f_rf=1e9
.param f_clk=40e6 t_edge_clk=1n
.param sync_cycles=3 bias_cycles=64 path_cycles=32 lo_cycles=8
.param ready_cycles={sync_cycles + bias_cycles + path_cycles + lo_cycles}
.param run_cycles={ready_cycles + 5}
.param t_en=0.5u t_edge=1n

* stop time, t_en, the sequence to ready and 2 us: a vector for the .control block, which
* each reset evaluates again with the clock that alterparam set
.csparam t_stop={t_en + ready_cycles / f_clk + 2u}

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

* en, rst_n and clk from the microcontroller, 50 ohm each
ven ens 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd})
ren ens en 50
vrst rsts 0 {vdd}
rrst rsts rst_n 50
vclk clks 0 pulse(0 {vdd} {t_en+0.25/f_clk} {t_edge_clk} {t_edge_clk} {0.5/f_clk-t_edge_clk} {1/f_clk} {run_cycles})
rclk clks clk 50
cready ready 0 20f

* step markers: sources that drive nothing but set breakpoints, every tenth of an edge across
* each clock edge and sparser for two edges after it, where the cells switch. After each
* breakpoint ngspice takes a step of a tenth of the gap to the next one, so the step stays
* under 0.1 ns there and grows back to t_max between edges. They stop with the clock.
.param t_c0={t_en+0.25/f_clk} n_mk={2*run_cycles}
vmk1 mk1 0 pulse(0 1m {t_c0} {0.1*t_edge_clk} {0.1*t_edge_clk} {0.1*t_edge_clk} {0.5/f_clk} {n_mk})
vmk2 mk2 0 pulse(0 1m {t_c0+0.4*t_edge_clk} {0.1*t_edge_clk} {0.1*t_edge_clk} {0.1*t_edge_clk} {0.5/f_clk} {n_mk})
vmk3 mk3 0 pulse(0 1m {t_c0+0.8*t_edge_clk} {0.1*t_edge_clk} {0.1*t_edge_clk} {0.1*t_edge_clk} {0.5/f_clk} {n_mk})
vmk4 mk4 0 pulse(0 1m {t_c0+1.35*t_edge_clk} {0.25*t_edge_clk} {0.25*t_edge_clk} {0.25*t_edge_clk} {0.5/f_clk} {n_mk})
vmk5 mk5 0 pulse(0 1m {t_c0+2.6*t_edge_clk} {0.5*t_edge_clk} {0.5*t_edge_clk} {0.5*t_edge_clk} {0.5/f_clk} {n_mk})
rmk1 mk1 0 1meg
rmk2 mk2 0 1meg
rmk3 mk3 0 1meg
rmk4 mk4 0 1meg
rmk5 mk5 0 1meg

xdut rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n en clk rst_n ready vdd vddlo 0 felhr_top

* the sequencer's enables, inside felhr_top, copied out under wakeup's names
ebias bias_en 0 xdut.bias_en 0 1
epath path_en 0 xdut.path_en 0 1
elo lo_en 0 xdut.lo_en 0 1

* KLU, as in wakeup
.options klu

.control
set wr_singlescale
set wr_vecnames
save en ready clk bias_en path_en lo_en vdd i(vsup) i_p i_n q_p q_n
+ xdut.xrx.xcore.xbias.ns xdut.xrx.xcore.ib_lna xdut.xrx.xcore.ib_bal xdut.xrx.xcore.ib_tia_i
+ xdut.xrx.xcore.xlna.gate xdut.xrx.lna_loop xdut.xrx.xcore.xlna.cascode xdut.xrx.xcore.lna_out
+ xdut.xrx.xcore.xbal.gate_cg xdut.xrx.xcore.xbal.source_cg xdut.xrx.xcore.xbal.drain_cg
+ xdut.xrx.xcore.xbal.drain_cs xdut.xrx.xcore.xbal.gate_cs xdut.xrx.xcore.rf_p xdut.xrx.xcore.rf_n
+ xdut.xrx.xcore.xbb.xtia_i.ref xdut.xrx.xcore.xbb.xtia_q.ref

* ceiling of the step, s
let t_max = 2e-9
foreach clock 40 16
  alterparam f_clk = {$clock}e6
  reset
  option method=trap
  tran $&t_max $&t_stop 0 $&t_max
  rusage trantime tranpoints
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
  wrdata wakeup_{$clock}.dat v(en) v(ready) v(bias_en) v(path_en) v(lo_en) ivdd iref ib_lna ib_bal ib_tia
  + lna_gate lna_od lna_cascode lna_out balun_gate_cg balun_source_cg balun_drain_cg balun_drain_cs
  + balun_gate_cs rf_cm tia_ref_i tia_ref_q cm_i cm_q
end
.endc
.end
