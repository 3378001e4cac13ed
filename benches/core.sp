* felhr core: side against centre branch current of the mixer core, switches frozen
* One section conducts at a time (g000 or g315 for I, g090 or g045 for Q) into baseband
* ports held at the switches' 0.3 V by ideal sources, which read the branch current.
* The 12:17 unit count is itself 0.174 % above sqrt(2), which is part of the 0.2 %
* of systematic weight error in the HR3 budget, so the printed error includes it.

.param vdd=1.2 vddlo=1.2
.param vcm=0.3
* balun RF output resistance, as in the bw bench
.param r_balun=200

xdut rf_p rf_n g000 g045 g090 g135 g180 g225 g270 g315 ii_p ii_n iq_p iq_n 0 mixer_core

* drive
vdrvp drvp 0 dc {vcm} ac 0.5
vdrvn drvn 0 dc {vcm} ac 0.5 180
rdrvp drvp rf_p {r_balun}
rdrvn drvn rf_n {r_balun}

* baseband held at the switch level
vip ii_p 0 dc {vcm}
vin ii_n 0 dc {vcm}
vqp iq_p 0 dc {vcm}
vqn iq_n 0 dc {vcm}

* LO gates at DC through 100 ohm; state 1 to 4 turns on g000, g315, g090 or g045 alone
.param state=1
vg000 gs000 0 dc {vddlo*(abs(state-1)<0.5)}
vg045 gs045 0 dc {vddlo*(abs(state-4)<0.5)}
vg090 gs090 0 dc {vddlo*(abs(state-3)<0.5)}
vg135 gs135 0 dc 0
vg180 gs180 0 dc 0
vg225 gs225 0 dc 0
vg270 gs270 0 dc 0
vg315 gs315 0 dc {vddlo*(abs(state-2)<0.5)}
rg000 gs000 g000 100
rg045 gs045 g045 100
rg090 gs090 g090 100
rg135 gs135 g135 100
rg180 gs180 g180 100
rg225 gs225 g225 100
rg270 gs270 g270 100
rg315 gs315 g315 100

.control
set num_threads=1

* I centre, I side, Q centre, Q side
* Each branch current is taken against the RF voltage at the strings. The 200 ohm
* drive divides differently into one centre section than into one side section, so the
* raw currents would show that division rather than the branch weight.
ac lin 3 804e6 2404e6
let centre_i = (vip#branch - vin#branch) / (v(rf_p) - v(rf_n))
alterparam state=2
reset
ac lin 3 804e6 2404e6
let side_i = (vip#branch - vin#branch) / (v(rf_p) - v(rf_n))
alterparam state=3
reset
ac lin 3 804e6 2404e6
let centre_q = (vqp#branch - vqn#branch) / (v(rf_p) - v(rf_n))
alterparam state=4
reset
ac lin 3 804e6 2404e6
let side_q = (vqp#branch - vqn#branch) / (v(rf_p) - v(rf_n))

* figures: worst weight error of 0.804 and 2.404 GHz (points 0 and 2), skew at 2.404 GHz
let ratio_i = ac1.centre_i / ac2.side_i
let ratio_q = ac3.centre_q / ac4.side_q
let error_i = abs(mag(ratio_i) / sqrt(2) - 1) * 100
let error_q = abs(mag(ratio_q) / sqrt(2) - 1) * 100
let phase_i = ph(ratio_i)
let phase_q = ph(ratio_q)
let weight_error_pct_i = max(error_i[0], error_i[2])
let weight_error_pct_q = max(error_q[0], error_q[2])
let branch_skew_ps_i = abs(phase_i[2]) / (2 * pi * 2.404e9) * 1e12
let branch_skew_ps_q = abs(phase_q[2]) / (2 * pi * 2.404e9) * 1e12
print weight_error_pct_i weight_error_pct_q branch_skew_ps_i branch_skew_ps_q
.endc
.end
