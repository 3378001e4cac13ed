* felhr loops: loop gain of the LNA, the TIA differential and the CMFB loops
* Each loop is broken at one point by the probe 'vz b a' with 'iz 0 b', a on the
* driving side, and run once with the voltage and once with the current injected.
* The TIA loops break at the op-amp outputs, the external load on the driving side,
* the feedback network and CMFB sense on the other. The LO is frozen in state 0.
* The TIA loops run with three loads: 5 pF and 10 kohm, 10 kohm alone, and open.
.include ../design/felhr.spice
.include include/supplies.spice
.include include/rf_source.spice
.include include/lo_frozen.spice
.include include/baseband_load.spice

* 1e12 ohm on every node for the operating point with the extracted core, as in
* the nf deck (design notes, nf with the extracted core)
.options rshunt=1e12

.param vdd=1.2 vddlo=1.2 state=0
.param a_rf=0 ac_rf=0 f_rf=1e9

xdut rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n fbi_p fbi_n fbq_p fbq_n lna_od lna_fb vdd vddlo 0 vdd vdd vdd felhr_core

* probes
vzlna lna_fb lna_od dc 0 ac 0
izlna 0 lna_fb dc 0 ac 0
vzi_p fbi_p i_p dc 0 ac 0
vzi_n fbi_n i_n dc 0 ac 0
izi_p 0 fbi_p dc 0 ac 0
izi_n 0 fbi_n dc 0 ac 0
vzq_p fbq_p q_p dc 0 ac 0
vzq_n fbq_n q_n dc 0 ac 0
izq_p 0 fbq_p dc 0 ac 0
izq_n 0 fbq_n dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* LNA
alter vzlna acmag = 1
ac dec 20 1e5 2e11
let va = v(lna_od)
let vb = v(lna_fb)
let iz = i(vzlna)
wrdata loop_lna_v.dat va vb iz
alter vzlna acmag = 0
alter izlna acmag = 1
ac dec 20 1e5 2e11
let va = v(lna_od)
let vb = v(lna_fb)
let iz = i(vzlna)
wrdata loop_lna_i.dat va vb iz
alter izlna acmag = 0

* TIA I, differential
alter vzi_p acmag = 1
alter vzi_n acmag = 1
alter vzi_n acphase = 180
ac dec 20 1e5 1e11
let va = v(i_p) - v(i_n)
let vb = v(fbi_p) - v(fbi_n)
let iz = (i(vzi_p) - i(vzi_n)) / 2
wrdata loop_tia_i_dm_v.dat va vb iz
alter vzi_p acmag = 0
alter vzi_n acmag = 0
alter izi_p acmag = 1
alter izi_n acmag = 1
alter izi_n acphase = 180
ac dec 20 1e5 1e11
let va = v(i_p) - v(i_n)
let vb = v(fbi_p) - v(fbi_n)
let iz = (i(vzi_p) - i(vzi_n)) / 2
wrdata loop_tia_i_dm_i.dat va vb iz
alter izi_p acmag = 0
alter izi_n acmag = 0

* TIA I, common mode
alter vzi_n acphase = 0
alter izi_n acphase = 0
alter vzi_p acmag = 1
alter vzi_n acmag = 1
ac dec 20 1e5 1e11
let va = (v(i_p) + v(i_n)) / 2
let vb = (v(fbi_p) + v(fbi_n)) / 2
let iz = (i(vzi_p) + i(vzi_n)) / 2
wrdata loop_tia_i_cm_v.dat va vb iz
alter vzi_p acmag = 0
alter vzi_n acmag = 0
alter izi_p acmag = 1
alter izi_n acmag = 1
ac dec 20 1e5 1e11
let va = (v(i_p) + v(i_n)) / 2
let vb = (v(fbi_p) + v(fbi_n)) / 2
let iz = (i(vzi_p) + i(vzi_n)) / 2
wrdata loop_tia_i_cm_i.dat va vb iz
alter izi_p acmag = 0
alter izi_n acmag = 0

* TIA Q, differential
alter vzq_p acmag = 1
alter vzq_n acmag = 1
alter vzq_n acphase = 180
ac dec 20 1e5 1e11
let va = v(q_p) - v(q_n)
let vb = v(fbq_p) - v(fbq_n)
let iz = (i(vzq_p) - i(vzq_n)) / 2
wrdata loop_tia_q_dm_v.dat va vb iz
alter vzq_p acmag = 0
alter vzq_n acmag = 0
alter izq_p acmag = 1
alter izq_n acmag = 1
alter izq_n acphase = 180
ac dec 20 1e5 1e11
let va = v(q_p) - v(q_n)
let vb = v(fbq_p) - v(fbq_n)
let iz = (i(vzq_p) - i(vzq_n)) / 2
wrdata loop_tia_q_dm_i.dat va vb iz
alter izq_p acmag = 0
alter izq_n acmag = 0

* TIA Q, common mode
alter vzq_n acphase = 0
alter izq_n acphase = 0
alter vzq_p acmag = 1
alter vzq_n acmag = 1
ac dec 20 1e5 1e11
let va = (v(q_p) + v(q_n)) / 2
let vb = (v(fbq_p) + v(fbq_n)) / 2
let iz = (i(vzq_p) + i(vzq_n)) / 2
wrdata loop_tia_q_cm_v.dat va vb iz
alter vzq_p acmag = 0
alter vzq_n acmag = 0
alter izq_p acmag = 1
alter izq_n acmag = 1
ac dec 20 1e5 1e11
let va = (v(q_p) + v(q_n)) / 2
let vb = (v(fbq_p) + v(fbq_n)) / 2
let iz = (i(vzq_p) + i(vzq_n)) / 2
wrdata loop_tia_q_cm_i.dat va vb iz

* The TIA loops again without the 5 pF load capacitance (the 10 kohm stays), since
* a lighter output can move the second pole either way.
alter vzi_n acphase = 0
alter izi_n acphase = 0
alter vzq_n acphase = 0
alter izq_n acphase = 0
alter izq_p acmag = 0
alter izq_n acmag = 0
alter cli_p = 1e-18
alter cli_n = 1e-18
alter clq_p = 1e-18
alter clq_n = 1e-18

* TIA I, differential, unloaded
alter vzi_p acmag = 1
alter vzi_n acmag = 1
alter vzi_n acphase = 180
ac dec 20 1e5 1e11
let va = v(i_p) - v(i_n)
let vb = v(fbi_p) - v(fbi_n)
let iz = (i(vzi_p) - i(vzi_n)) / 2
wrdata loop_tia_i_dm_noload_v.dat va vb iz
alter vzi_p acmag = 0
alter vzi_n acmag = 0
alter izi_p acmag = 1
alter izi_n acmag = 1
alter izi_n acphase = 180
ac dec 20 1e5 1e11
let va = v(i_p) - v(i_n)
let vb = v(fbi_p) - v(fbi_n)
let iz = (i(vzi_p) - i(vzi_n)) / 2
wrdata loop_tia_i_dm_noload_i.dat va vb iz
alter izi_p acmag = 0
alter izi_n acmag = 0

* TIA I, common mode, unloaded
alter vzi_n acphase = 0
alter izi_n acphase = 0
alter vzi_p acmag = 1
alter vzi_n acmag = 1
ac dec 20 1e5 1e11
let va = (v(i_p) + v(i_n)) / 2
let vb = (v(fbi_p) + v(fbi_n)) / 2
let iz = (i(vzi_p) + i(vzi_n)) / 2
wrdata loop_tia_i_cm_noload_v.dat va vb iz
alter vzi_p acmag = 0
alter vzi_n acmag = 0
alter izi_p acmag = 1
alter izi_n acmag = 1
ac dec 20 1e5 1e11
let va = (v(i_p) + v(i_n)) / 2
let vb = (v(fbi_p) + v(fbi_n)) / 2
let iz = (i(vzi_p) + i(vzi_n)) / 2
wrdata loop_tia_i_cm_noload_i.dat va vb iz
alter izi_p acmag = 0
alter izi_n acmag = 0

* TIA Q, differential, unloaded
alter vzq_p acmag = 1
alter vzq_n acmag = 1
alter vzq_n acphase = 180
ac dec 20 1e5 1e11
let va = v(q_p) - v(q_n)
let vb = v(fbq_p) - v(fbq_n)
let iz = (i(vzq_p) - i(vzq_n)) / 2
wrdata loop_tia_q_dm_noload_v.dat va vb iz
alter vzq_p acmag = 0
alter vzq_n acmag = 0
alter izq_p acmag = 1
alter izq_n acmag = 1
alter izq_n acphase = 180
ac dec 20 1e5 1e11
let va = v(q_p) - v(q_n)
let vb = v(fbq_p) - v(fbq_n)
let iz = (i(vzq_p) - i(vzq_n)) / 2
wrdata loop_tia_q_dm_noload_i.dat va vb iz
alter izq_p acmag = 0
alter izq_n acmag = 0

* TIA Q, common mode, unloaded
alter vzq_n acphase = 0
alter izq_n acphase = 0
alter vzq_p acmag = 1
alter vzq_n acmag = 1
ac dec 20 1e5 1e11
let va = (v(q_p) + v(q_n)) / 2
let vb = (v(fbq_p) + v(fbq_n)) / 2
let iz = (i(vzq_p) + i(vzq_n)) / 2
wrdata loop_tia_q_cm_noload_v.dat va vb iz
alter vzq_p acmag = 0
alter vzq_n acmag = 0
alter izq_p acmag = 1
alter izq_n acmag = 1
ac dec 20 1e5 1e11
let va = (v(q_p) + v(q_n)) / 2
let vb = (v(fbq_p) + v(fbq_n)) / 2
let iz = (i(vzq_p) + i(vzq_n)) / 2
wrdata loop_tia_q_cm_noload_i.dat va vb iz
alter izq_p acmag = 0
alter izq_n acmag = 0

* The differential loops once more with the outputs open. The 10 kohm across each pair
* is the least the outputs are specified for, and taking it off raises the loop gain.
* The common-mode loops don't see it.
alter rli = 1e12
alter rlq = 1e12

* TIA I, differential, open
alter vzi_p acmag = 1
alter vzi_n acmag = 1
alter vzi_n acphase = 180
ac dec 20 1e5 1e11
let va = v(i_p) - v(i_n)
let vb = v(fbi_p) - v(fbi_n)
let iz = (i(vzi_p) - i(vzi_n)) / 2
wrdata loop_tia_i_dm_open_v.dat va vb iz
alter vzi_p acmag = 0
alter vzi_n acmag = 0
alter izi_p acmag = 1
alter izi_n acmag = 1
alter izi_n acphase = 180
ac dec 20 1e5 1e11
let va = v(i_p) - v(i_n)
let vb = v(fbi_p) - v(fbi_n)
let iz = (i(vzi_p) - i(vzi_n)) / 2
wrdata loop_tia_i_dm_open_i.dat va vb iz
alter izi_p acmag = 0
alter izi_n acmag = 0

* TIA Q, differential, open
alter vzq_p acmag = 1
alter vzq_n acmag = 1
alter vzq_n acphase = 180
ac dec 20 1e5 1e11
let va = v(q_p) - v(q_n)
let vb = v(fbq_p) - v(fbq_n)
let iz = (i(vzq_p) - i(vzq_n)) / 2
wrdata loop_tia_q_dm_open_v.dat va vb iz
alter vzq_p acmag = 0
alter vzq_n acmag = 0
alter izq_p acmag = 1
alter izq_n acmag = 1
alter izq_n acphase = 180
ac dec 20 1e5 1e11
let va = v(q_p) - v(q_n)
let vb = v(fbq_p) - v(fbq_n)
let iz = (i(vzq_p) - i(vzq_n)) / 2
wrdata loop_tia_q_dm_open_i.dat va vb iz
.endc
.end
