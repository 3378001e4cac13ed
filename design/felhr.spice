* felhr receiver front-end, top level
.include bias_gen.spice
.include lna.spice
.include balun.spice
.include lo_buffer.spice
.include lo_enable.spice
.include mixer_core.spice
.include tia.spice

* Baseband section: LO buffers, I and Q mixer core, two TIAs.
* out_* are the op-amp outputs and fb_* the feedback return of each TIA;
* felhr ties them, the loop-gain bench breaks them.
.subckt felhr_baseband rf_p rf_n lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n fbi_p fbi_n fbq_p fbq_n vdd vddlo vss ib_tia_i ib_tia_q path_en lo_en

* LO buffers, each driving its own phase's gate net, and their shared enable
xloen lo_en lo_on vddlo vss lo_enable
xbuf000 lo_000 g000 lo_on vddlo vss lo_buffer
xbuf045 lo_045 g045 lo_on vddlo vss lo_buffer
xbuf090 lo_090 g090 lo_on vddlo vss lo_buffer
xbuf135 lo_135 g135 lo_on vddlo vss lo_buffer
xbuf180 lo_180 g180 lo_on vddlo vss lo_buffer
xbuf225 lo_225 g225 lo_on vddlo vss lo_buffer
xbuf270 lo_270 g270 lo_on vddlo vss lo_buffer
xbuf315 lo_315 g315 lo_on vddlo vss lo_buffer

xmix rf_p rf_n g000 g045 g090 g135 g180 g225 g270 g315 ii_p ii_n iq_p iq_n vss mixer_core

xtia_i ii_p ii_n i_p i_n fbi_p fbi_n vdd vss ib_tia_i path_en tia
xtia_q iq_p iq_n q_p q_n fbq_p fbq_n vdd vss ib_tia_q path_en tia

* wire loads, estimated
* These are the routes between blocks. The mixer core's own LO buses and string
* wiring are drawn, and signoff simulates them from its extraction.
* LO nets: 120 um of Metal2 from the buffer row to the switch array
xwg000 g000 vss cparasitic c=15f
xwg045 g045 vss cparasitic c=15f
xwg090 g090 vss cparasitic c=15f
xwg135 g135 vss cparasitic c=15f
xwg180 g180 vss cparasitic c=15f
xwg225 g225 vss cparasitic c=15f
xwg270 g270 vss cparasitic c=15f
xwg315 g315 vss cparasitic c=15f
* LO enable along the buffer row, 100 um of Metal2
xwlo_on lo_on vss cparasitic c=10f
* mixer outputs to TIA inputs, 150 um each
xwii_p ii_p vss cparasitic c=20f
xwii_n ii_n vss cparasitic c=20f
xwiq_p iq_p vss cparasitic c=20f
xwiq_n iq_n vss cparasitic c=20f
* TIA outputs to the baseband pins
xwi_p i_p vss cparasitic c=10f
xwi_n i_n vss cparasitic c=10f
xwq_p q_p vss cparasitic c=10f
xwq_n q_n vss cparasitic c=10f
.ends felhr_baseband

* Whole chain with every loop-break point brought out. The chain benches tie the
* three enables high; felhr_top drives them from the sequencer.
.subckt felhr_core rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n fbi_p fbi_n fbq_p fbq_n lna_od lna_fb vdd vddlo vss bias_en path_en lo_en

xbias vdd vss ib_lna ib_bal ib_tia_i ib_tia_q bias_en bias_gen
xlna rf_in lna_out lna_od lna_fb vdd vss ib_lna path_en lna
xbal lna_out rf_p rf_n vdd vss ib_bal path_en balun
xbb rf_p rf_n lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n fbi_p fbi_n fbq_p fbq_n vdd vddlo vss ib_tia_i ib_tia_q path_en lo_en felhr_baseband

* wire loads, estimated
* LNA to balun, 100 um
xwlna lna_out vss cparasitic c=20f
* balun to mixer core, 150 um each, Metal3 over the coupling capacitors
xwrf_p rf_p vss cparasitic c=30f
xwrf_n rf_n vss cparasitic c=30f
* bias lines, 300 um each
xwib1 ib_lna vss cparasitic c=30f
xwib2 ib_bal vss cparasitic c=30f
xwib3 ib_tia_i vss cparasitic c=30f
xwib4 ib_tia_q vss cparasitic c=30f
.ends felhr_core

* The product: every loop closed.
.subckt felhr rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n vdd vddlo vss bias_en path_en lo_en
xcore rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n i_p i_n q_p q_n lna_loop lna_loop vdd vddlo vss bias_en path_en lo_en felhr_core
.ends felhr
