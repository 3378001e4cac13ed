* felhr top_ramp: the whole top from a supply ramp, rst_n held low until vdd is up
* en is high from the start, following vdd, and clk runs at 40 MHz once vdd is up.
* rst_n rises 1 us after vdd has. The second run ramps vddlo first, 2 us ahead of
* vdd, and reads vddlo's current while vdd is still at zero; a longer lead only adds
* time in the state that pd_split holds with vdd at 0. The 0.1 ns ceiling keeps the
* sequencer's cells out of 'timestep too small' (design notes, Power-down mode).
.include ../design/felhr_top.spice
.include include/rf_source.spice
.include include/baseband_load.spice

.param vdd=1.2 vddlo=1.2
.param a_rf=0 ac_rf=0 f_rf=1e9
.param t_lead=0 f_clk=40e6 t_edge_clk=1n t_ramp=1u

* supplies, 1 ohm each; vddlo ramps t_lead ahead of vdd
vsup sup 0 pwl(0 0 {t_lead} 0 {t_lead+t_ramp} {vdd})
rsup sup vdd 1
vsuplo suplo 0 pwl(0 0 {t_ramp} {vddlo})
rsuplo suplo vddlo 1

* LO state 0, from the LO source's own supply, which follows vddlo
rlo000 suplo lo_000 100
rlo045 0 lo_045 100
rlo090 0 lo_090 100
rlo135 0 lo_135 100
rlo180 0 lo_180 100
rlo225 suplo lo_225 100
rlo270 suplo lo_270 100
rlo315 suplo lo_315 100

* microcontroller pins, 50 ohm each
ven ens 0 pwl(0 0 {t_lead} 0 {t_lead+t_ramp} {vdd})
ren ens en 50
vrst rsts 0 pwl(0 0 {t_lead+2*t_ramp} 0 {t_lead+2*t_ramp+t_edge_clk} {vdd})
rrst rsts rst_n 50
vclk clks 0 pulse(0 {vdd} {t_lead+t_ramp} {t_edge_clk} {t_edge_clk} {0.5/f_clk-t_edge_clk} {1/f_clk})
rclk clks clk 50
cready ready 0 20f

xdut rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n en clk rst_n ready vdd vddlo 0 felhr_top

.options klu

.control
set wr_singlescale
set wr_vecnames
save rst_n ready vdd vddlo i(vsup) i(vsuplo) i_p i_n q_p q_n xdut.xrx.xcore.xbias.ns
+ xdut.xrx.xcore.xlna.gate xdut.xrx.lna_loop xdut.xrx.xcore.lna_out xdut.xrx.xcore.xbal.drain_cg
+ xdut.xrx.xcore.xbal.drain_cs xdut.xrx.xcore.rf_p xdut.xrx.xcore.rf_n

foreach lead 0 2
  alterparam t_lead = {$lead}e-6
  reset
  let end = {$lead}e-6 + 7e-6
  tran 0.1n $&end uic
  let ivdd = -i(vsup)
  let ivddlo = -i(vsuplo)
  let iref = v(xdut.xrx.xcore.xbias.ns)
  let lna_gate = v(xdut.xrx.xcore.xlna.gate)
  let lna_od = v(xdut.xrx.lna_loop)
  let lna_out = v(xdut.xrx.xcore.lna_out)
  let balun_drain_cg = v(xdut.xrx.xcore.xbal.drain_cg)
  let balun_drain_cs = v(xdut.xrx.xcore.xbal.drain_cs)
  let rf_cm = (v(xdut.xrx.xcore.rf_p) + v(xdut.xrx.xcore.rf_n)) / 2
  let cm_i = (v(i_p) + v(i_n)) / 2
  let cm_q = (v(q_p) + v(q_n)) / 2
  wrdata top_ramp_{$lead}.dat v(rst_n) v(ready) v(vdd) ivdd ivddlo iref lna_gate lna_od lna_out
  + balun_drain_cg balun_drain_cs rf_cm cm_i cm_q
end
.endc
.end
