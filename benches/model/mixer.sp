* felhr model bench, mixer core: section admittance at the harmonics, switch conduction curve
* The core alone, driven at its strings, with each baseband input held at the TIA's
* input level by a source that reads its current. One gate is high at a time.
.include header.spice
.include cells.spice

* KLU, because Sparse took 13 s for the switch sweep that KLU does in under one
.options klu

* the TIAs hold their inputs at vdd/4
.param vcm={vdd/4} drive=10m

xcore rf_p rf_n g000 g045 g090 g135 g180 g225 g270 g315 ii_p ii_n iq_p iq_n 0 mixer_core

* drive
vrfp rf_p 0 dc {vcm+drive/2} ac 0.5
vrfn rf_n 0 dc {vcm-drive/2} ac 0.5 180

* baseband held
vip ii_p 0 {vcm}
vin ii_n 0 {vcm}
vqp iq_p 0 {vcm}
vqn iq_n 0 {vcm}

* gates, g000 alone high to start
vg000 g000 0 {vddlo}
vg045 g045 0 0
vg090 g090 0 0
vg135 g135 0 0
vg180 g180 0 0
vg225 g225 0 0
vg270 g270 0 0
vg315 g315 0 0

.control
set wr_singlescale
set wr_vecnames
set suffix = .dat
let level = @vg000[dc]

* each section at the third and fifth harmonic of an 800 MHz LO
foreach g 000 045 090 135 315
alter vg000 dc = 0
alter vg$g dc = $&level
ac lin 3 2.404e9 3.992e9
let id = (vip#branch - vin#branch) / 2
let qd = (vqp#branch - vqn#branch) / 2
let vd = v(rf_p) - v(rf_n)
wrdata section_$g$suffix vd id qd
alter vg$g dc = 0
end

* centre switch of I from off to past the highest vddlo
dc vg000 0 1.4 10m
let id = (vip#branch - vin#branch) / 2
wrdata conduction.dat id
.endc
.end
