* felhr ladder: the mixer core's wire resistance, as LO delay spread and section weight error
* The core is build/ladder/mixer_core.spice, the schematic's devices joined by the drawn wires'
* resistance. In xlo and xlo_ref every LO net is driven through 100 ohm from its own source,
* with the wires and with a thousandth of them, and the spread over the twelve switch gates of
* a path of the delay that the wires add is the LO figure. The gates' own load differs between
* the switches and the dummies, whose channels sit on the baseband ports, so the delay from
* the sources alone would show that too. Each xw fixture holds one LO phase on at DC, so one
* section a path conducts, with the wires (xw1 to xw8) or with a thousandth of them (xw9 to
* xw16). The weight error is the change that the wires make to the centre against side ratio
* of branch currents over RF voltage.

.param vdd=1.2 vddlo=1.2 wire=0
.param vcm=0.3
.param r_balun=200

* LO drive, every gate biased at vddlo/2
.subckt lo_fixture vss scale=1
xdut rf_p rf_n g000 g045 g090 g135 g180 g225 g270 g315 ii_p ii_n iq_p iq_n vss mixer_core scale={scale}
rdrvp rf_p rfs {r_balun}
rdrvn rf_n rfs {r_balun}
vrf rfs vss dc {vcm}
vip ii_p vss dc {vcm}
vin ii_n vss dc {vcm}
vqp iq_p vss dc {vcm}
vqn iq_n vss dc {vcm}
vg000 gs000 vss dc {vddlo/2} ac 1
vg045 gs045 vss dc {vddlo/2} ac 1
vg090 gs090 vss dc {vddlo/2} ac 1
vg135 gs135 vss dc {vddlo/2} ac 1
vg180 gs180 vss dc {vddlo/2} ac 1
vg225 gs225 vss dc {vddlo/2} ac 1
vg270 gs270 vss dc {vddlo/2} ac 1
vg315 gs315 vss dc {vddlo/2} ac 1
rg000 gs000 g000 100
rg045 gs045 g045 100
rg090 gs090 g090 100
rg135 gs135 g135 100
rg180 gs180 g180 100
rg225 gs225 g225 100
rg270 gs270 g270 100
rg315 gs315 g315 100
.ends lo_fixture

* RF drive with phase (1 to 8 for g000 ... g315) on alone
.subckt weight_fixture vss phase=1 scale=1
xdut rf_p rf_n g000 g045 g090 g135 g180 g225 g270 g315 ii_p ii_n iq_p iq_n vss mixer_core scale={scale}
vdrvp drvp vss dc {vcm} ac 0.5
vdrvn drvn vss dc {vcm} ac 0.5 180
rdrvp drvp rf_p {r_balun}
rdrvn drvn rf_n {r_balun}
vip ii_p vss dc {vcm}
vin ii_n vss dc {vcm}
vqp iq_p vss dc {vcm}
vqn iq_n vss dc {vcm}
vg000 g000 vss dc {vddlo*(abs(phase-1)<0.5)}
vg045 g045 vss dc {vddlo*(abs(phase-2)<0.5)}
vg090 g090 vss dc {vddlo*(abs(phase-3)<0.5)}
vg135 g135 vss dc {vddlo*(abs(phase-4)<0.5)}
vg180 g180 vss dc {vddlo*(abs(phase-5)<0.5)}
vg225 g225 vss dc {vddlo*(abs(phase-6)<0.5)}
vg270 g270 vss dc {vddlo*(abs(phase-7)<0.5)}
vg315 g315 vss dc {vddlo*(abs(phase-8)<0.5)}
.ends weight_fixture

xlo 0 lo_fixture scale=1
xlo_ref 0 lo_fixture scale=1e-3
xw1 0 weight_fixture phase=1 scale=1
xw2 0 weight_fixture phase=2 scale=1
xw3 0 weight_fixture phase=3 scale=1
xw4 0 weight_fixture phase=4 scale=1
xw5 0 weight_fixture phase=5 scale=1
xw6 0 weight_fixture phase=6 scale=1
xw7 0 weight_fixture phase=7 scale=1
xw8 0 weight_fixture phase=8 scale=1
xw9 0 weight_fixture phase=1 scale=1e-3
xw10 0 weight_fixture phase=2 scale=1e-3
xw11 0 weight_fixture phase=3 scale=1e-3
xw12 0 weight_fixture phase=4 scale=1e-3
xw13 0 weight_fixture phase=5 scale=1e-3
xw14 0 weight_fixture phase=6 scale=1e-3
xw15 0 weight_fixture phase=7 scale=1e-3
xw16 0 weight_fixture phase=8 scale=1e-3

.control
set num_threads=1

* delay that the wires add to every switch gate of a path, 800 MHz
ac lin 1 800e6 800e6
let delay_i = vector(12)
let delay_q = vector(12)
let k = 0
foreach section xi315 xi000 xi045
  foreach switch 1 2 3 4
    let delay_i[k] = ph(v(xlo_ref.xdut.{$section}_xm{$switch}_g) / v(xlo.xdut.{$section}_xm{$switch}_g)) / (2 * pi * 800e6) * 1e12
    let k = k + 1
  end
end
let k = 0
foreach section xq045 xq090 xq135
  foreach switch 1 2 3 4
    let delay_q[k] = ph(v(xlo_ref.xdut.{$section}_xm{$switch}_g) / v(xlo.xdut.{$section}_xm{$switch}_g)) / (2 * pi * 800e6) * 1e12
    let k = k + 1
  end
end
let spread_i = vecmax(delay_i) - vecmin(delay_i)
let spread_q = vecmax(delay_q) - vecmin(delay_q)
let mean_delay = mean(delay_i)

* branch weights at 0.804 and 2.404 GHz
ac lin 3 804e6 2404e6
let error_i = vector(16)
let error_q = vector(16)
let k = 0
* I's centre is on g000 and g180 (phases 1 and 5), Q's on g090 and g270 (3 and 7), and the
* sides of both on g045, g135, g225 and g315
foreach centre 1 5
  foreach side 2 4 6 8
    foreach point 0 2
      let number = $centre + 2
      set qc = "$&number"
      let number = $centre + 8
      set ic_ref = "$&number"
      let number = $centre + 10
      set qc_ref = "$&number"
      let number = $side + 8
      set s_ref = "$&number"
      let wire_i = mag(v.xw{$centre}.vip#branch[$point] - v.xw{$centre}.vin#branch[$point]) / mag(v(xw{$centre}.rf_p)[$point] - v(xw{$centre}.rf_n)[$point])
      let wire_i = wire_i / mag(v.xw{$side}.vip#branch[$point] - v.xw{$side}.vin#branch[$point]) * mag(v(xw{$side}.rf_p)[$point] - v(xw{$side}.rf_n)[$point])
      let none_i = mag(v.xw{$ic_ref}.vip#branch[$point] - v.xw{$ic_ref}.vin#branch[$point]) / mag(v(xw{$ic_ref}.rf_p)[$point] - v(xw{$ic_ref}.rf_n)[$point])
      let none_i = none_i / mag(v.xw{$s_ref}.vip#branch[$point] - v.xw{$s_ref}.vin#branch[$point]) * mag(v(xw{$s_ref}.rf_p)[$point] - v(xw{$s_ref}.rf_n)[$point])
      let error_i[k] = abs(wire_i / none_i - 1) * 100
      let wire_q = mag(v.xw{$qc}.vqp#branch[$point] - v.xw{$qc}.vqn#branch[$point]) / mag(v(xw{$qc}.rf_p)[$point] - v(xw{$qc}.rf_n)[$point])
      let wire_q = wire_q / mag(v.xw{$side}.vqp#branch[$point] - v.xw{$side}.vqn#branch[$point]) * mag(v(xw{$side}.rf_p)[$point] - v(xw{$side}.rf_n)[$point])
      let none_q = mag(v.xw{$qc_ref}.vqp#branch[$point] - v.xw{$qc_ref}.vqn#branch[$point]) / mag(v(xw{$qc_ref}.rf_p)[$point] - v(xw{$qc_ref}.rf_n)[$point])
      let none_q = none_q / mag(v.xw{$s_ref}.vqp#branch[$point] - v.xw{$s_ref}.vqn#branch[$point]) * mag(v(xw{$s_ref}.rf_p)[$point] - v(xw{$s_ref}.rf_n)[$point])
      let error_q[k] = abs(wire_q / none_q - 1) * 100
      let k = k + 1
    end
  end
end
let ladder_lo_spread_ps_i = ac1.spread_i
let ladder_lo_spread_ps_q = ac1.spread_q
let ladder_lo_delay_ps = ac1.mean_delay
let ladder_weight_error_pct_i = vecmax(error_i)
let ladder_weight_error_pct_q = vecmax(error_q)
print ladder_lo_spread_ps_i ladder_lo_spread_ps_q ladder_weight_error_pct_i ladder_weight_error_pct_q
print ladder_lo_delay_ps
print ac1.delay_i ac1.delay_q error_i error_q
.endc
.end
