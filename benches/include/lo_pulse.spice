* felhr bench LO: eight phases, 0 to vddlo, 30 ps linear edges, 100 ohm each
* The power-down benches keep this LO. Their averaged supply currents were checked on
* it against half the step ceiling, and their cost is set by the clock and the
* sequencer's cells rather than by the LO's breakpoints.
* Phases 180 to 315 start high and fall first, the same waveforms as rising a half period
* later, so at the operating point one side of every section conducts. With all eight
* low there, the strings and the balun's outputs hang on capacitors and off switches,
* and their voltage is whatever the operating point's method leaves.
.param t_lo={1/f_lo} t_edge=30p t_high={t_lo/2-t_edge}
vlo000 los000 0 pulse(0 {vddlo} {0*t_lo/8} {t_edge} {t_edge} {t_high} {t_lo})
vlo045 los045 0 pulse(0 {vddlo} {1*t_lo/8} {t_edge} {t_edge} {t_high} {t_lo})
vlo090 los090 0 pulse(0 {vddlo} {2*t_lo/8} {t_edge} {t_edge} {t_high} {t_lo})
vlo135 los135 0 pulse(0 {vddlo} {3*t_lo/8} {t_edge} {t_edge} {t_high} {t_lo})
vlo180 los180 0 pulse({vddlo} 0 {0*t_lo/8} {t_edge} {t_edge} {t_high} {t_lo})
vlo225 los225 0 pulse({vddlo} 0 {1*t_lo/8} {t_edge} {t_edge} {t_high} {t_lo})
vlo270 los270 0 pulse({vddlo} 0 {2*t_lo/8} {t_edge} {t_edge} {t_high} {t_lo})
vlo315 los315 0 pulse({vddlo} 0 {3*t_lo/8} {t_edge} {t_edge} {t_high} {t_lo})
rlo000 los000 lo_000 100
rlo045 los045 lo_045 100
rlo090 los090 lo_090 100
rlo135 los135 lo_135 100
rlo180 los180 lo_180 100
rlo225 los225 lo_225 100
rlo270 los270 lo_270 100
rlo315 los315 lo_315 100
