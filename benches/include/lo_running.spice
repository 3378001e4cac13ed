* felhr bench LO: eight phases, 0 to vddlo, raised-cosine edges, 100 ohm each
* The edges are those of a 30 ps linear ramp at their 50 % points (15 ps after each k T/8)
* and from 10 to 90 % (24 ps), which a raised cosine gives over 40.66 ps. A behavioural
* source sets no breakpoints, so the circuit alone sets the step (design notes, Sign-off
* cost). Phases 180 to 315 start high and fall first, so at the operating point one side
* of every section conducts; with all eight low the strings and the balun's outputs would
* hang on capacitors and off switches.
.param t_lo={1/f_lo} t_rc=40.66p
.func lo_edge(p) {p < t_rc ? 0.5*(1-cos(pi*p/t_rc)) : p < t_lo/2 ? 1 : p < t_lo/2+t_rc ? 0.5*(1+cos(pi*(p-t_lo/2)/t_rc)) : 0}
.func lo_wave(k) {vddlo*lo_edge(t_lo*((time-k*t_lo/8-15p+t_rc/2)/t_lo-floor((time-k*t_lo/8-15p+t_rc/2)/t_lo)))}
blo000 los000 0 v={lo_wave(0)}
blo045 los045 0 v={lo_wave(1)}
blo090 los090 0 v={lo_wave(2)}
blo135 los135 0 v={lo_wave(3)}
blo180 los180 0 v={lo_wave(4)}
blo225 los225 0 v={lo_wave(5)}
blo270 los270 0 v={lo_wave(6)}
blo315 los315 0 v={lo_wave(7)}
rlo000 los000 lo_000 100
rlo045 los045 lo_045 100
rlo090 los090 lo_090 100
rlo135 los135 lo_135 100
rlo180 los180 lo_180 100
rlo225 los225 lo_225 100
rlo270 los270 lo_270 100
rlo315 los315 lo_315 100
