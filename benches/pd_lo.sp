* felhr pd_lo: supply current in power-down with the LO at 1.7 GHz and clk at 40 MHz
* Averaged over two whole clock cycles, 85 LO cycles, after 10 ns in which the LO's
* coupling into the disabled buffers settles.
.include ../design/felhr_top.spice
.include include/supplies.spice
.include include/lo_pulse.spice
.include include/rf_source.spice
.include include/baseband_load.spice

.param vdd=1.2 vddlo=1.2
.param a_rf=0 ac_rf=0 f_rf=1e9
.param f_lo=1.7e9 clk_on=1 f_clk=40e6 t_edge_clk=1n

* clk and rst_n from the microcontroller, 50 ohm each; en low
vclk clks 0 pulse(0 {vdd*clk_on} {0.25/f_clk} {t_edge_clk} {t_edge_clk} {0.5/f_clk-t_edge_clk} {1/f_clk})
rclk clks clk 50
vrst rsts 0 {vdd}
rrst rsts rst_n 50
ven ens 0 0
ren ens en 50
cready ready 0 20f

xdut rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n en clk rst_n ready vdd vddlo 0 felhr_top

.options klu

.control
set wr_singlescale
save vdd vddlo clk ready i(vsup) i(vsuplo)

* Gear put the average of these capacitive currents off by several uA either way,
* trapezoidal integration holds it within 1 nA when the ceiling is halved (design
* notes, Power-down current)
option method=trap
tran 1p 60n 0 20p
rusage trantime tranpoints
meas tran ivdd avg i(vsup) from=10n to=60n
meas tran ivddlo avg i(vsuplo) from=10n to=60n
let pd = -1e6 * (ivdd + ivddlo)
echo "pd_ua = $&pd"
.endc
.end
