* felhr pd_split: power-down current with vdd and vddlo apart (make crossings only)
* en low, clk stopped. For each pair of supplies, the LO held and then nine LO
* cycles at 1.7 GHz after 17 cycles of settling. With vdd at 0, en and rst_n
* are at 0 as well, since the microcontroller's pins follow its own supply.
.include ../design/felhr_top.spice
.include include/supplies.spice
.include include/lo_pulse.spice
.include include/rf_source.spice
.include include/baseband_load.spice

.param vdd=1.2 vddlo=1.2
.param a_rf=0 ac_rf=0 f_rf=1e9
.param f_lo=1

vclk clks 0 0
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
save vdd vddlo i(vsup) i(vsuplo) xdut.lo_en xdut.xrx.xcore.xbb.g000 xdut.xrx.xcore.xbb.g180

* vdd 0 V, vddlo 1.32 V: LO held, then at 1.7 GHz
alterparam vdd = 0
alterparam vddlo = 1.32
alterparam f_lo = 1
reset
option method=trap
tran 0.5n 40n
meas tran ivdd avg i(vsup) from=20n to=40n
meas tran ivddlo avg i(vsuplo) from=20n to=40n
meas tran gate find v(xdut.xrx.xcore.xbb.g180) at=40n
let held = -1e6 * (ivdd + ivddlo)
let held_lo = -1e6 * ivddlo
echo "pd_split_0_132_held_ua = $&held"
echo "pd_split_0_132_held_vddlo_ua = $&held_lo"
echo "pd_split_0_132_gate180_v = $&gate"
alterparam f_lo = 1.7e9
reset
option method=trap
tran 1p 15.294n 0 20p
meas tran ivdd avg i(vsup) from=10n to=15.294n
meas tran ivddlo avg i(vsuplo) from=10n to=15.294n
meas tran gate max v(xdut.xrx.xcore.xbb.g000) from=10n to=15.294n
let running = -1e6 * (ivdd + ivddlo)
echo "pd_split_0_132_running_ua = $&running"
echo "pd_split_0_132_gate000_max_v = $&gate"

* vdd 1.08 V, vddlo 1.32 V: LO held, then at 1.7 GHz
alterparam vdd = 1.08
alterparam vddlo = 1.32
alterparam f_lo = 1
reset
option method=trap
tran 0.5n 40n
meas tran ivdd avg i(vsup) from=20n to=40n
meas tran ivddlo avg i(vsuplo) from=20n to=40n
meas tran gate find v(xdut.xrx.xcore.xbb.g180) at=40n
let held = -1e6 * (ivdd + ivddlo)
let held_lo = -1e6 * ivddlo
echo "pd_split_108_132_held_ua = $&held"
echo "pd_split_108_132_held_vddlo_ua = $&held_lo"
echo "pd_split_108_132_gate180_v = $&gate"
alterparam f_lo = 1.7e9
reset
option method=trap
tran 1p 15.294n 0 20p
meas tran ivdd avg i(vsup) from=10n to=15.294n
meas tran ivddlo avg i(vsuplo) from=10n to=15.294n
meas tran gate max v(xdut.xrx.xcore.xbb.g000) from=10n to=15.294n
let running = -1e6 * (ivdd + ivddlo)
echo "pd_split_108_132_running_ua = $&running"
echo "pd_split_108_132_gate000_max_v = $&gate"

* vdd 1.32 V, vddlo 1.08 V: LO held, then at 1.7 GHz
alterparam vdd = 1.32
alterparam vddlo = 1.08
alterparam f_lo = 1
reset
option method=trap
tran 0.5n 40n
meas tran ivdd avg i(vsup) from=20n to=40n
meas tran ivddlo avg i(vsuplo) from=20n to=40n
meas tran gate find v(xdut.xrx.xcore.xbb.g180) at=40n
let held = -1e6 * (ivdd + ivddlo)
let held_lo = -1e6 * ivddlo
echo "pd_split_132_108_held_ua = $&held"
echo "pd_split_132_108_held_vddlo_ua = $&held_lo"
echo "pd_split_132_108_gate180_v = $&gate"
alterparam f_lo = 1.7e9
reset
option method=trap
tran 1p 15.294n 0 20p
meas tran ivdd avg i(vsup) from=10n to=15.294n
meas tran ivddlo avg i(vsuplo) from=10n to=15.294n
meas tran gate max v(xdut.xrx.xcore.xbb.g000) from=10n to=15.294n
let running = -1e6 * (ivdd + ivddlo)
echo "pd_split_132_108_running_ua = $&running"
echo "pd_split_132_108_gate000_max_v = $&gate"
.endc
.end
