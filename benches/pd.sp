* felhr pd: supply current in power-down, en low
* Three short runs with the LO held, each averaged over whole clock cycles: clk stopped,
* at 16 MHz and at 40 MHz. The held LO is lo_running at 1 Hz, which stays in the state
* it starts in (180 to 315 high). pd_lo adds the LO at 1.7 GHz.
.include ../design/felhr_top.spice
.include include/supplies.spice
.include include/lo_pulse.spice
.include include/rf_source.spice
.include include/baseband_load.spice

.param vdd=1.2 vddlo=1.2
.param a_rf=0 ac_rf=0 f_rf=1e9
.param f_lo=1 clk_on=0 f_clk=40e6 t_edge_clk=1n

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

* Trapezoidal integration throughout, as in pd_lo
* LO held, clk stopped
option method=trap
tran 0.5n 40n
rusage trantime tranpoints
meas tran ivdd avg i(vsup) from=20n to=40n
meas tran ivddlo avg i(vsuplo) from=20n to=40n
let pd = -1e6 * (ivdd + ivddlo)
echo "pd_ua = $&pd"
echo "pd_held_stopped_ua = $&pd"

* LO held, clk at 16 MHz, two whole cycles after the first
alterparam clk_on=1
alterparam f_clk=16e6
reset
option method=trap
tran 0.5n 187.5n
rusage trantime tranpoints
meas tran ivdd avg i(vsup) from=62.5n to=187.5n
meas tran ivddlo avg i(vsuplo) from=62.5n to=187.5n
let pd = -1e6 * (ivdd + ivddlo)
echo "pd_ua = $&pd"
echo "pd_held_clk16_ua = $&pd"

* LO held, clk at 40 MHz
alterparam f_clk=40e6
reset
option method=trap
tran 0.5n 75n
rusage trantime tranpoints
meas tran ivdd avg i(vsup) from=25n to=75n
meas tran ivddlo avg i(vsuplo) from=25n to=75n
let pd = -1e6 * (ivdd + ivddlo)
echo "pd_ua = $&pd"
echo "pd_held_clk40_ua = $&pd"

.endc
.end
