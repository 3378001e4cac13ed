* felhr hr3: third- and fifth-harmonic rejection with the LO at 800 MHz
* Each transient carries two tones whose IFs fall on bins of their own: 804 MHz and
* 2.404 GHz on 4 MHz, 792 MHz and 3.992 GHz on 8 MHz. Their mixing products land on
* 12, 16 and 20 MHz, so neither bin sees the other tone.
.include ../design/felhr.spice
.include include/supplies.spice
.include include/lo_running.spice
.include include/baseband_load.spice

.param vdd=1.2 vddlo=1.2
.param a_rf=6.325m f_rf3=804e6 f_rf5=792e6 f_lo=800e6
* one 4 MHz IF cycle, 250 ns, after 60 ns of settling. 40 ns moved HR5 by 0.19 dB at
* ss_hot, where the cancellation still follows the settling bias.
.param f_if3=4e6 f_if5=8e6 t_settle=60n t_window=250n

* KLU takes its order from the matrix structure. Sparse pivots by value, and in
* mismatch sample 9 at ss_cold its order filled the matrix in eightfold, so a
* transient took nearly four times as long for the same steps.
.options klu

* two tones behind 50 ohm, pad and ESD load, each a_rf of EMF peak (-40 dBm available)
vrf3 src3 0 dc 0 sin(0 {a_rf} {f_rf3})
vrf5 src src3 dc 0 sin(0 {a_rf} {f_rf5})
rsrc src rf_in 50
cpad rf_in 0 250f

xdut rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n vdd vddlo 0 vdd vdd vdd felhr

.control
set wr_singlescale
set wr_vecnames
save v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n)

* Each run's step ceiling divides the phase spacing T/8 (156.25 ps), so every section sees
* the same discretisation of its edges, and trtol 28 holds the step at the ceiling.
* The fundamentals give large IFs, held to 0.01 dB by reltol 3e-3 and T/8 over 8.
* The harmonic run keeps reltol 1e-4: 2e-4 moved HR3 by 0.3 dB at tt, and reltol 1e-3
* with 20 ps moved it by 3 dB at ss_cold (design notes, HR5 in hr3's transients).
option reltol=3e-3 trtol=28
tran 5p 311n 0 19.53125p
wrdata hr3_fund.dat v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n)
rusage trantime tranpoints traniter

* Both runs drive -40 dBm. At -30 dBm the two harmonic tones read HR5 0.4 dB apart from
* one tone alone at tt, which fits the 2.404 GHz tone's second harmonic reaching 8 MHz
* through the LO's sixth (design notes, HR5 in hr3's transients).
* reset restores the .options line, so the run's own options follow it
alterparam f_rf3=2404e6
alterparam f_rf5=3992e6
reset
* T/8 over 45, 3.472 ps. The 5 ps ceiling moved HR3 by 1.41 dB against half of it at
* ff_cold, where the gate edges are fastest (design notes, Step ceiling of hr3's transients).
option reltol=1e-4 trtol=28
tran 5p 311n 0 3.47222p
wrdata hr3_harmonic.dat v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n)
rusage trantime tranpoints traniter
.endc
.end
