# felhr

felhr is an inductorless 0.8 to 1.7 GHz quadrature receiver front-end for a wireless microcontroller, on IHP SG13G2 lv MOS at 1.2 V. A resistive-feedback LNA drives a common-gate/common-source balun, whose differential output is downconverted in I and Q by passive harmonic-reject mixers driven by eight LO phases. Each path has three sections at -45, 0 and +45 degrees of its LO, weighted 1, sqrt2, 1 by rsil strings of 17 and 12 equal units, so the third and fifth harmonics of the LO cancel without trim. A two-stage TIA with common-mode feedback turns each mixer's current into a differential baseband voltage. The headline figure is untrimmed HR3, with HR5 beside it.

The architecture follows the broadband inductorless multi-standard receiver front-end in 90 nm CMOS (Sections II.A to II.D) and, for the balun, "Low Power Balun-LNA for Subsampling Architecture of Receiver" (Sections II.C and II.D).

```
            vdd                                        vddlo
             |                                           |
 rf_in --[lna]--[balun]==C==> rf_p, rf_n ==[mixer_core]==> [tia I] ==> i_p, i_n
 (50 ohm,              (AC-coupled)            ||        ==> [tia Q] ==> q_p, q_n
  250 fF pad)  [bias_gen] -> currents to lna, balun, tia
 lo_000 ... lo_315 --> 8 x [lo_buffer] --> switch gates, equal load on every phase
                      (two inverters, each drives its own phase's gates)
 en, rst_n, clk --> [felhr_ctrl] --> bias_en (bias_gen), path_en (lna, balun, tia),
                     (kit cells)     lo_en (lo_buffer), ready
```

## Results

The figures below come from one `.ci/run` on a clean clone of commit 9bf66d3 with an empty HOME, a new virtual environment first on PATH and `env -i`, on the eight cores of this machine with nothing else running, which exited 0 with SIGNOFF PASS for felhr.toml, ladder.toml, mixer_core.toml and tia_crossing.toml. The commits after it change only records. Every chain bench simulates the extracted mixer core inside the otherwise schematic chain, the core's own rows come from its extraction alone, and the iip3 and model_gain rows come from the real-number model, whose parameters the model bench fits on those transistors at each corner. Where a figure is printed for I and Q, the worse of the two is given. The worst case is over tt, ss_cold, ss_hot and ff_cold, and for HR3 and HR5 over mismatch it is over the ten fixed seeds at tt.

| Figure | Limit | tt | Worst | Bench, source | Run |
|---|---|---|---|---|---|
| Conversion gain at 1.7 GHz (edge_gain_db) | at least 15 dB | 24.35 dB | 20.62 dB, ss_cold | conv, extracted core | CI at 9bf66d3 |
| Conversion gain at 1 GHz (gain_db) | at least 18 dB | 25.52 dB | 22.57 dB, ss_cold | conv, extracted core | CI at 9bf66d3 |
| Power, vdd and vddlo (power_mw) | at most 32 mW, tt | 31.49 mW | (tt only) | conv, extracted core | CI at 9bf66d3 |
| HR3, untrimmed (hr3_db) | at least 34 dB | 61.39 dB | 52.37 dB, ss_cold | hr3, extracted core | CI at 9bf66d3 |
| HR3 over mismatch at tt (hr3_db) | at least 34 dB | | 51.58 dB, seed 8 | hr3, extracted core | CI at 9bf66d3 |
| HR5, untrimmed (hr5_db) | at least 34 dB | 57.72 dB | 56.64 dB, ss_cold | hr3, extracted core | CI at 9bf66d3 |
| HR5 over mismatch at tt (hr5_db) | at least 34 dB | | 51.95 dB, seed 8 | hr3, extracted core | CI at 9bf66d3 |
| S11, 0.8 to 1.7 GHz (s11_db) | at most -8 dB | -15.36 dB | -10.76 dB, ss_cold | s11, extracted core | CI at 9bf66d3 |
| Baseband -3 dB bandwidth (bw_mhz) | at least 12 MHz | 25.32 MHz | 16.14 MHz, ss_hot | bw, extracted core | CI at 9bf66d3 |
| Noise figure at 1 GHz, DSB, .noise estimate (nf_db) | at most 9 dB | 6.25 dB | 7.83 dB, ss_cold | nf, extracted core | CI at 9bf66d3 |
| LNA loop phase margin (lna_pm_deg) | at least 45 deg | 157.9 deg | 156.4 deg, ff_cold | loops, extracted core | CI at 9bf66d3 |
| TIA differential phase margin, 5 pF and 10 kohm, 10 kohm alone, open (tia_pm_deg) | at least 45 deg | 56.9 deg | 53.3 deg, ff_cold | loops, extracted core | CI at 9bf66d3 |
| TIA common-mode phase margin (cmfb_pm_deg) | at least 45 deg | 66.2 deg | 62.2 deg, ff_cold | loops, extracted core | CI at 9bf66d3 |
| TIA differential and common-mode margins at ff, 1.32 V, 105 C, wcs and bcs passives (own rows) | at least 45 deg | | 52.2 deg, differential, wcs, outputs open | loops, extracted core, signoff/tia_crossing.toml | CI at 9bf66d3 |
| Start-up time (ready_us) | at most 10 us | 2.87 us | 4.93 us, ss_cold | startup, extracted core | CI at 9bf66d3 |
| IIP3, tones at 1 and 1.001 GHz (iip3_dbm) | at least -15 dBm | -9.93 dBm | -12.48 dBm, ss_cold | model, fitted on the extracted core | CI at 9bf66d3 |
| Model against transistors, gain at 1 GHz (gain_error_db) | at most 1 dB | 0.17 dB | 0.31 dB, ss_hot | model and conv deck, extracted core | CI at 9bf66d3 |
| Core weight error against sqrt 2 | at most 0.2 % | | 0.169 %, ff_cold | core, extracted core alone | CI at 9bf66d3 |
| Core side against centre skew at 2.404 GHz | at most 2 ps | | 1.27 ps, ss_hot | core, extracted core alone | CI at 9bf66d3 |
| LO delay spread that the core's wires add, 800 MHz (own row) | at most 0.1 ps | 0.021 ps | 0.031 ps, ss_cold | ladder, ladder core alone | CI at 9bf66d3 |
| Weight error that the core's wires add (own row) | at most 0.2 % | 0.055 % | 0.075 %, ss_cold | ladder, ladder core alone | CI at 9bf66d3 |
| HR3 stretch row (hr3_db) | at least 45 dB, not binding | | 52.37 dB, met | hr3, extracted core | CI at 9bf66d3 |
| HR3 over mismatch, stretch row | at least 45 dB, not binding | | 51.58 dB, seed 8, met | hr3, extracted core | CI at 9bf66d3 |
| HR5 stretch row (hr5_db) | at least 45 dB, not binding | | 56.64 dB, met | hr3, extracted core | CI at 9bf66d3 |
| HR5 over mismatch, stretch row | at least 45 dB, not binding | | 51.95 dB, seed 8, met | hr3, extracted core | CI at 9bf66d3 |
| IIP3 stretch row (iip3_dbm) | at least -11 dBm, not binding | | -12.48 dBm, ss_cold, missed at three of the eight values | model, fitted on the extracted core | CI at 9bf66d3 |
| Power-down current, LO held, clk stopped, 16 and 40 MHz (pd_ua) | at most 1 uA, tt (own row) | 0.856 uA | 1.92 uA, ss_hot, recorded by a stretch row | pd, whole top with felhr_ctrl at transistor level | CI at 9bf66d3 |
| Power-down current, LO at 1.7 GHz and clk at 40 MHz (pd_lo.pd_ua) | at most 1 uA, tt (own row) | 0.873 uA | (tt only) | pd_lo, whole top with felhr_ctrl at transistor level | CI at 9bf66d3 |
| Wake-up from en to ready, 40 and 16 MHz (wake_us) | at most 10 us (own row) | 6.69 us | 6.69 us at every corner, at 16 MHz | wakeup, chain with the enables on the sequencer's counts | CI at 9bf66d3 |
| Ready after the last node within 2 % (ready_margin_us) | at least 0 us (own row) | 0.176 us | 0.162 us, ss_hot | wakeup, as above | CI at 9bf66d3 |
| Logic bench failures (failures) | 0 | 0 | | logic, RTL, routed netlist and model in Icarus | CI at 9bf66d3 |
| felhr_ctrl slack at 40 MHz, 5 % derate (setup and hold, slow and fast) | at least 0 ns | | hold 0.097 ns fast, setup 17.75 ns slow | flow, stock OpenROAD flow, routed | CI at 9bf66d3 |
| felhr_ctrl DRC violations and unrouted nets | 0 | 0 and 0 | | flow | CI at 9bf66d3 |

HR3 and HR5 come from the same two transients of the hr3 bench: the 804 and 792 MHz tones share one, the 2.404 and 3.992 GHz tones the other, all at -40 dBm, and HR3 is read on a 4 MHz IF and HR5 on 8 MHz. The LO buffers are two inverters, and mismatch in the three-stage buffers that they replaced set HR3 over mismatch (42.21 dB at seed 5 in the CI run at a6ac2f2, 52.83 dB in the run at 8fff7f4); the split by device class that found it is in the design notes (Mismatch, Splitting HR over mismatch by device class). The chain benches' LO has raised-cosine edges with the 50 % points and the 24 ps from 10 to 90 % of a 30 ps ramp, from behavioural sources that set no breakpoints, and every chain transient's step ceiling divides the LO's phase spacing T/8 by a whole number, held there by trtol 28: T/8 over 45 (3.472 ps) in hr3's harmonic run, from which halving moves HR3 and HR5 by 0.107 dB or less at all four corners against the 0.3 dB the bench allows. These decks read HR3 and HR5 within 0.02 dB of the pulse LO's at every corner, and cost hr3 0.73 and conv 0.44 of the CPU before (design notes, Sign-off cost). The power-down benches keep the pulse LO. The bench LO starts phases 180 to 315 high, so that every section has a DC path at the operating point; with all eight low, the CI run at be9cbb6 found hr3's operating point at ss_cold only by ngspice's transient fallback, with figures within 0.01 dB of this run's (design notes, Operating point of hr3's harmonic run).

The three planted faults of felhr.toml are caught in the run at 9bf66d3: the open start-up branch leaves the startup row without a figure at two of the four corners (ss_cold among them), the LNA feedback resistor drawn as rhigh pulls the model's IIP3 to -20.90 dBm at ss_cold, and the sequence flops cleared on a clock edge give the logic bench 725 failures; the shorted string unit of the layout fails mixer_core.toml's LVS, and the centre strings' links drawn as narrow as the side strings' take the ladder's weight row to 0.32 to 0.48 %. Power at ff_cold, with both supplies at 1.32 V, is 37.82 mW; the power row is judged at tt alone. Power at tt rose by 1.3 mW with the redrawn core, leaving 0.51 mW of margin. Its LO wiring nearly doubled each LO net's extracted load (134.6 fF against 69 fF), which by hand (eight nets, 1.2 V, 1 to 1.7 GHz) accounts for 0.7 to 1.3 mW; that share was not measured apart. signoff/pending holds three targets of the plan that no row of the specification judges, each missed after three recorded attempts (the balun's balance, the LNA's cascode reference and the model's harmonic rejection). It also lists the whole top's wake-up, which runs at every corner outside CI (make wakeup_top), the sign-off's time on two cores, over its 90-minute budget (below), two faults of the plan for the drawn blocks that are not built yet (the drawn balun's row and the merged fingers of every drawn block), and two findings of the review of the redrawn core: its weight error with the wires included, 0.196 to 0.247 % against the HR3 budget's 0.2 %, and Magic's resistance extraction reading 2.4 to 2.8 times the ladder's wire-added weight error.

Outside CI, `make mismatch` on commit 835fab1 gave a worst HR3 of 48.68 dB over the ten seeds at ss_cold (seed 6), 50.22 dB at ss_hot (seed 6) and 51.46 dB at ff_cold (seed 2), and a worst HR5 of 52.66, 51.92 and 52.30 dB (all seed 8), so the 45 dB stretch rows hold over the seeds at every corner. `make twotone` on the circuits of commit 5aa67d6 put the transistors' IIP3 at -11.10 / -10.83 dBm (I / Q) at tt and -12.05 / -11.28 dBm at ss_cold with tones of -32 dBm. The model reads 1.2 / 0.9 dB above them at tt, which is optimistic, and at ss_cold 1.4 dB above on I and 1.2 dB below on Q. `make crossings` and `make bwcheck` date from earlier circuits and from the pulse LO, and were not run again on the present decks. `make crossings` on commit 6d1a199 met every row at the four crossing corners, with every LNA signal device in saturation (lna_margin_v at least +29.0 mV) and its cascode reference not (signoff/pending), and `make bwcheck` found the 3 to 12 MHz fall with the LO running at ss_hot within 0.1 dB of bw's .ac (design notes, Runs outside CI and Model).

The CI run above took 1 938 s of `make test` (1 948 s for the whole of `.ci/run`) on the eight cores of this machine with nothing else running, and 10 832 CPU seconds in all (user and system of every process): pytest 127 s for 141 tests, felhr.toml's rows 1 479 s and its faults 245 s of wall time. Half the CPU sum, 5 416 s or 90.3 minutes, is the estimate for two cores, just over the 90-minute budget; the last run on two cores, at a4efc7d, took 6 032 s for 11 108 CPU seconds, 92 % of the two cores. The TIA loop cases added at 5a8e984 cost about 29 CPU seconds, measured in runs started together, against a growth of 964 over the 9 868 CPU seconds of the run at adf517c. hr3 took the same 15 933 and 89 576 steps a run as then, in 6 978 CPU seconds against 6 515, so most of the growth is in the time a step takes, which varies between runs on this machine. hr3's harmonic transient at tt took 405.6 CPU seconds for 89 576 steps, 4.53 ms a step. The benches' transients took 8 416 CPU seconds (hr3 6 978 in fourteen runs, conv 908, pd_lo 387, pd 94, wakeup 49). A machine whose steps are 3.5 times slower would take about 3.5 times as long, about 5.3 hours on two cores, which stays out of reach (design notes, Sign-off cost; CI run time).

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | Single-ended RF, 50 ohm, AC-coupled inside the LNA |
| lo_000 ... lo_315 | input | Eight LO phases 45 degrees apart, 50 % duty, 0 to vddlo, each loading its source with about 70 fF |
| i_p, i_n, q_p, q_n | output | Differential I and Q baseband, common mode vdd/2 |
| en | input | Receive enable, 0 to vdd CMOS, asynchronous. Low turns every block off at once and needs no clock |
| clk | input | Reference clock of 16 to 40 MHz, 0 to vdd CMOS. It must run whenever en and rst_n are high and ready is low, and may stop otherwise |
| rst_n | input | Asynchronous reset, active low. It must be low while vdd ramps |
| ready | output | High once every bias and common mode has settled, 0 to vdd CMOS |
| vdd | supply | 1.08 to 1.32 V for bias, LNA, balun, TIA and felhr_ctrl |
| vddlo | supply | 1.08 to 1.32 V for the LO buffers, in any order against vdd |
| vss | ground | Ground and substrate |

Each baseband output may be loaded with at most 5 pF to vss, and each pair with no less than 10 kohm between its two outputs. Every bench places this load, and the TIA's differential loop margins are taken with it, with the 10 kohm alone and with the outputs open. signoff/tia_crossing.toml judges the TIA loops at ff, 1.32 V and 105 C with wcs and with bcs passives as well, where fast hot transistors meet slow passives, a crossing that the four corners of the limits miss.

## Mixer core layout

The I and Q mixer core is drawn by layout/mixer_core.py, a gdstk script, into build/gds/mixer_core.gds (never committed). The 14 by 23 array of rsil units holds all six sections' strings with a dummy column at each end, and I and Q columns alternate so that each path's side and centre strings share a centroid. Each section's four switches sit under its own two columns. The eight LO phases and the four baseband outputs run on TopMetal2 buses under the switches, fed at the middle, with a grounded bus on each side of every LO bus and a Metal1 trim under each net's gate risers that gives the eight LO nets the same extracted load within 0.4 fF. The RF pair runs on TopMetal1 over the array, also fed at the middle. Every wire and cut in series with a section is drawn with the section's weight, so that its resistance goes as 1/fingers (12 side, 17 centre) and scales the branch exactly as the string and the switch do: a wire of one length in every section gets a width in proportion to its fingers, one whose length differs gets width in proportion to length times fingers, and each cut array has fingers cuts. signoff/mixer_core.toml checks the core with DRC, LVS and capacitance extraction, and judges the extracted core alone on the side-to-centre weight error (at most 0.2 %, of which the 12:17 unit count takes 0.174 %) and branch skew (at most 2 ps). Magic writes each switch finger as its own device. layout/merge_fingers.py makes each switch one device of ng fingers with the summed width and the summed diffusion areas and perimeters, as the schematic draws it, and every chain bench in signoff/felhr.toml simulates that merged core, so the chain's figures hold for this merge. The kit's lv MOS model divides the outer gate fringe (cfrw) by ng, so it counts a device's fringe once for all its fingers. The same fingers written as separate devices, as Magic writes them, or merged with m, load each LO net more. With Magic's netlist as written, conv at tt drew 32.53 mW against the 32 mW limit, where the merged core draws 31.49 mW (signoff sim of conv on the circuits of commit 5aa67d6). The rest of the chain is schematic with estimated wire loads.

The extraction is capacitance only, so layout/ladder.py stands in for a resistance extraction of the core. It reads the wires, cuts, pins and device terminals that the drawing script records as it draws them, and the sheet and cut resistance of Magic's extraction tech file for the kit, and writes build/ladder/mixer_core.spice, the schematic's devices joined by the wires' resistance (`make ladder`). signoff/ladder.toml judges it alone at every corner: the spread of the LO delay that the wires add to a path's twelve switch gates at 800 MHz (at most 0.1 ps) and the change that they make to the side-to-centre weight (at most 0.2 %), for I and Q. Its planted fault draws the centre strings' Metal1 links as narrow as the side strings'. `make ladder_chain` runs hr3 on the schematic chain with the ladder core and with the schematic core at tt and ss_cold, outside CI.

![Mixer core layout](doc/mixer_core_layout.png)

## Power-down mode

With en or rst_n low every block is off and felhr draws leakage alone. Each block is turned off through its bias line, so no switch sits in the RF or baseband signal path:

| Block | In power-down | Enable |
|---|---|---|
| bias_gen | vbp clamped to vdd and vbn to vss; the start-up branch's sense node held low with its pull-up off, so it can't restart the core | bias_en |
| lna | No reference current, so every branch is off. Until path_en rises a transmission gate ties the input gate to its bias line, so the 15 pF input capacitor charges as fast as the line does | bias_en (its current), path_en (the pre-charge) |
| balun | Mirror gate clamped to vss | path_en |
| tia | Mirror gate clamped to vdd, vdd/4 divider opened at its foot; outputs rest at vss through the sense divider | path_en |
| lo_buffer | Input stage is a NAND, so every switch gate is held low whatever the LO does. One enable for the row of eight, two inverters inside vddlo from lo_en (lo_enable), so that vdd absent reads as disabled | lo_en |
| mixer_core | Unchanged, it draws no current | |

felhr_ctrl (rtl/felhr_ctrl.sv) turns the receiver on in steps after en rises. Its reset is en and rst_n together: either one low clears every flop at once with no clock, and the release passes through a two-flop synchroniser on the gated clock, so power-up starts on clean edges. After release it raises bias_en, then path_en, then lo_en, each after its own count of clk cycles, and then ready. In READY the kit's clock gate (sg13g2_lgcp_1) stops the clock, as it does whenever en or rst_n is low, so no flop toggles while the receiver runs or sleeps.

| Parameter | Default | Step that it ends |
|---|---|---|
| BIAS_CYCLES | 64 | BIAS (bias_en alone) |
| PATH_CYCLES | 32 | PATH (bias_en and path_en) |
| LO_CYCLES | 8 | LO (all three enables), after which ready rises |

The counts come from the settling after each enable, measured with ideal enables at the four corners: the reference and the LNA's gate take up to about 1 us after bias_en at ss_cold, the balun and TIAs up to about 0.5 us after path_en, and the switch gates' kick on the balun outputs about 30 ns after lo_en. At 40 MHz the sequence takes 107 cycles, 2.7 us, and at 16 MHz 6.7 us.

The enables come straight from flip-flops. The step is kept one-hot beside the output flops, in the RTL's code through synthesis too, and a step whose code is unused, whose output flops disagree with it or whose count is out of range goes to OFF on the next edge. ready needs the READY code and all three enables, so a flop that wakes high alone never reports ready. Flops that wake at random in a step the sequence can reach would still finish that step, and one state (READY with every flop consistent) would report ready at once with nothing settled; no synchronous design can rule that out, so rst_n must be low while vdd ramps. The logic bench forces that state and prints it as a listed miss, which counts no failure (design review, finding 38).

The logic bench (`make logic`, or `signoff sim signoff/felhr.toml logic`) runs two self-checking testbenches in Icarus, one of them on both the RTL and the routed netlist. rtl/felhr_ctrl_tb.sv drives the RTL with the kit's Verilog model of the clock gate, read from `$PDK_ROOT`, at 40 and 16 MHz: reset from unknown flops by en and by rst_n, en and rst_n low in each step, glitches of 4 ns on both, clk stopped high and low in READY, en falling and rst_n pulsed with clk stopped and clk resumed later, 16 fixed seeds of flops started at random with en and rst_n high, the forced READY above, and each of the eleven unused step codes for one edge. It fails on any unknown output, on ready with an enable low, on an output that stays high in power-down, on a clock edge that reaches the flops in power-down or in READY, and on ready without a whole sequence. The bench also routes felhr_ctrl with the stock flow in a folder of its own (about a minute on one core) and runs the same testbench on the routed netlist with the kit's cell models and no delays, less the cases that set flops from the testbench, with the unused step codes forced on the step flops' outputs; it fails if the netlist and the RTL take a different number of rising clk edges from en to ready (107 in both at 40 and 16 MHz, printed as ready_cycles_40mhz and ready_cycles_16mhz). model/felhr_rx_ready_tb.sv puts felhr_ctrl in front of the real-number model, whose parameters here are made up, and checks that the baseband is zero until ready and live after it. The bench prints the sum of the three runs' failures, and signoff/felhr.toml holds it at zero in a row of the project's own. The planted fault tests/faults/ctrl_sync_clear.patch clears the sequence flops on a clock edge rather than at once.

The analog benches of the mode are these. design/felhr_top.spice joins felhr and felhr_ctrl, the latter as the kit's cells at transistor level from `make ctrl`.

| Bench | What it measures |
|---|---|
| pd | Supply current of felhr_top with en low and the LO held, clk stopped and at 16 and 40 MHz, averaged over whole clock cycles, at every corner |
| pd_lo | The same with the LO at 1.7 GHz and clk at 40 MHz, over two clock cycles (85 LO cycles), at tt; `make pd_corners` runs the other corners |
| wakeup | felhr with the enables, and a ready mark, raised on the sequencer's counts at 40 and 16 MHz (three cycles of synchroniser, the most it takes, then 64, 32 and 8). Time from en to ready follows from the counts, so the bench's own measure is the time from the last bias, current or common mode within 2 % of its live value to ready |

The sequencer runs at transistor level in pd and pd_lo, but not in wakeup. Over microseconds of running clock its 85 cells cost about ten times the chain's own transistors a step, and ngspice stopped with 'timestep too small' in them wherever the step grew past about 0.1 ns across a clock edge. The whole top's wake-up from en, sequencer included, is the bench wakeup_top, with no row and outside CI (`make wakeup_top`): wakeup's node list and figures on felhr_top, with step markers that hold the step under 0.1 ns across each clock edge and let it grow to 2 ns between edges, about 14 CPU minutes a clock and corner. The whole top's wake-up from a supply ramp is a run of `make crossings` (design notes, Power-down mode; Wake-up of the whole top).

## Sequencer flow

felhr_ctrl (rtl/felhr_ctrl.sv) goes through the stock OpenROAD flow of the IHP SG13G2 platform by one script, `python3 -m felhr.flow`, which is also the flow bench of signoff/felhr.toml. Its settings are in flow/: config.mk, the SDC (clk at 40 MHz, en and rst_n asynchronous and untimed, 5 % early and late derates on cells and nets) and three hooks. The flow works in build/flow, repairs and times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the kit together, and runs on one thread. The script prints these figures from the final reports, and fails with none printed if a report is missing or can't be read:

| Figure | Meaning |
|---|---|
| setup_slack_slow_ns, setup_slack_fast_ns | Worst setup slack after routing, with RC from the extracted SPEF |
| hold_slack_slow_ns, hold_slack_fast_ns | Worst hold slack, likewise |
| drc_violations | Violations left by detailed routing |
| unrouted_nets | Signal nets with two pins or more and no wire |
| cells | Placed cells, fill aside |

Stock settings that had to change on this kit:
- Core corners sit on the site grid and the Metal1 to Metal5 tracks have the cells' pitch (0.48 by 0.42 um), because the platform's tracks miss the cells' grid.
- The clock tree clusters 8 sinks at most, because Liberty's fanout limit of 8 binds the tree too.
- Timing repair after the tree runs in our own hook, which reads the SDC again with the tree built.
- Fill has no decap cells.
- The core is about 80 um square, far more than the cells need, because the platform's TopMetal2 straps need about 55 um.

`make ctrl` maps the same RTL onto the kit's cells with the typical Liberty (Yosys, flow/ctrl_spice.tcl) and writes build/ctrl/felhr_ctrl.spice, a subcircuit with ports clk, en, rst_n, bias_en, path_en, lo_en, ready, vdd and vss that calls the kit's own cell subcircuits, so that the sequencer can be simulated at transistor level in ngspice.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | One hand-written SPICE subcircuit a block, felhr.spice, the receiver with its estimated wire loads, and felhr_top.spice, the receiver with its sequencer |
| layout/ | The mixer core's gdstk script, the finger merge of its extraction, the ladder of its wires' resistance, and the script of its PNG |
| benches/ | Plain ngspice decks, one a measurement |
| rtl/ | felhr_ctrl.sv, the power-up sequencer, and its testbench |
| model/ | felhr_rx.sv, the real-number SystemVerilog model, its testbench, and the testbench behind felhr_ctrl |
| felhr/ | Python: gm/ID tables, coherent DFT, the post-processing of every bench, the model bench, the logic bench and the flow script |
| signoff/ | felhr.toml (the chain), mixer_core.toml (the drawn core), ladder.toml (the core's wire resistance), tia_crossing.toml (the TIA loops at ff, 1.32 V, 105 C), the copied limits and the pending list |
| sweeps/ | Configurations that CI never runs: the crossing corners, the two-tone runs and the bandwidth cross-check |
| flow/ | The sequencer's OpenROAD settings, SDC and hooks, and the Yosys script of its transistor netlist |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | Datasheet with its plots and their generator (plots.py), design review and design notes |

## Set-up and checks

The project needs the `signoff` command, which judges the benches at every corner of the limits file. Only SIGNOFF PASS on the last line of its output is signed off; SIGNOFF OPEN means that everything that failed is on the list in signoff/pending. It also needs ngspice, KLayout, Magic and netgen, and the IHP SG13G2 kit under `$PDK_ROOT`.

```
python3 -m pip install numpy pytest gdstk matplotlib
make
```

`make` builds the gm/ID tables into build/gmid, draws and extracts the mixer core, runs every chain bench once at tt without the mismatch samples (`--samples 0`, into build/chain), and ends with one table of the rows' figures against their limits. `make test` is what CI runs: pytest, then `signoff run` on every configuration in signoff/. `signoff sim signoff/felhr.toml BENCH --corner tt` runs one bench at one corner. The model bench and the logic bench also need Icarus Verilog (`iverilog -g2012`). The longer runs below stay outside CI, and their figures are in the design notes:

| Target | What it runs |
|---|---|
| `make mismatch` | the ten hr3 mismatch seeds at ss_cold, ss_hot and ff_cold, printing HR3 and HR5 of I and Q for each; 44 minutes on 8 cores of this machine at a4efc7d |
| `make crossings` | the shortest benches at the four crossing corners, then sweeps/split.toml: power-down current with vdd and vddlo apart at tt and at ff 1.32 V 105 C, the whole top from a supply ramp with vddlo together and 2 us ahead, and hr3 and conv at ss_cold with vdd 1.32 V and vddlo 1.08 V |
| `make pd_corners` | pd_lo at ss_cold, ss_hot and ff_cold |
| `make wakeup_top` | wakeup on the whole top, felhr_ctrl at transistor level, from power-down at tt, ss_cold, ss_hot and ff_cold and at 40 and 16 MHz, about 28 CPU minutes a corner |
| `make twotone` | two tones 10 dB apart on the transistor chain at tt and ss_cold, and the 3 dB/dB check of the products |
| `make bwcheck` | the baseband fall from 3 to 12 MHz IF with the LO running at ss_hot, against bw's .ac |

`python3 doc/plots.py --run build/signoff/felhr --core build/signoff/mixer_core --mismatch build/mismatch --label "..."` redraws the datasheet's plots and tables from a signoff run; `--mismatch-notes doc/notes.rst` in place of `--mismatch` takes the other corners' seeds from the design notes' table when make mismatch's folder is gone.
