Design notes
============

Short notes on what failed on the way, each with its cause and the fix that
went in. Figures are at tt unless a corner is named.

LNA
---

Short-channel mirrors
  At L = 0.13 um the LNA's mirrors ran well off their ratio wherever VDS
  differed from the diode's, and the input device at 0.29 V carried 20 % less
  than its 72:1 ratio. The finger counts were set from simulation instead
  (83 fingers on the input device, 38 on the balun's sink).

Follower loading
  The balun's CG input, about 23 mS, costs the LNA follower about 6.5 dB. The
  gain at the amplifier node was raised to make up for it, with a 910 ohm rppd
  load and the PMOS bleed carrying 2.65 of the 3.2 mA.

Bandwidth at the amplifier node
  A 365 um cascode and a wide bleed put about 0.5 pF on the amplifier node and
  2.6 dB of droop at 1.7 GHz. The cascode was narrowed to gm/ID 10 and the bleed
  to gm/ID 5.

Cascode bias at 1.08 V
  The PMOS mirror that set the cascode bias from the bleed's gate went into
  triode at 1.08 V. A separate low-VSG PMOS diode with its own 50 uA fixed it.

Balun
-----

Phase balance without loading the follower
  Matching the CG input's high-pass with an RC at the CS gate put 400 to
  560 ohm on the follower. The CS gate now taps the CG source node, so both
  sides share one high-pass. A cascode on the CS device was tried and removed,
  because its extra pole gave 14 degrees of phase imbalance.

TIA
---

Output common mode off at ss_cold
  The first-stage loads were split between a fixed NMOS bias and a
  CMFB-controlled part. The fixed part did not track the tail, and the output
  common mode sat 40 mV off at ss_cold. All load current now comes from the
  CMFB diode, at the tail's ratio.

CM margin after that change
  With the whole load under CMFB the common-mode margin fell to 48 degrees.
  Half of the sense-side device of the CMFB pair is now gated by the reference,
  which halves the loop gain and moves no bias point, and a dummy diode gives
  the other side the same VDS.

Sensing lower for headroom
  Sensing the common mode at vdd/6 put the CMFB pair 58 mV into triode at
  ss_hot. The sense point went back to vdd/4.

Slow CMFB node
  Loads 1 um long, for lower flicker noise, left a slow pole at the CMFB node
  and 45 degrees of common-mode margin. The CMFB current was doubled to 200 uA
  at a 1:3 mirror.

Benches
-------

Bias currents in a transient
  The PSP devices' operating-point values (such as ``ids``) are not updated
  during a transient, so the startup bench first read a flat current. It now
  reads the reference through the drop on the constant-gm resistor and the
  start-up current through a 10 kohm rppd placed in the start-up device's
  source, which also limits the kick.

Two-point AC sweep
  ``ac lin 2 0.804e9 2.404e9`` returned a single point, so the 2.404 GHz branch
  skew went missing. The sweep now has three points.

Noise plots
  After three noise analyses of one point each, the density plots are
  ``noise1`` to ``noise3``; the deck first asked for ``noise5`` and failed.

Cost of a conv transient
  At commit 7cad972 (``signoff run``, -j 7, schematic) one conv transient at
  tt took 434 CPU seconds and 135 109 steps at 1 GHz, and 483 s and 148 280
  steps at 1.7 GHz, over the 6 CPU minutes we allow. The window cannot shrink,
  because it is one cycle of the 3 MHz IF that the specification fixes, and the
  60 ns of settling stays, because the output's residual after the tone fit
  reaches its 0.5 % LO-ripple floor at 40 ns at tt but only at 60 ns at ss_hot.
  The saved nodes were already only the nine that the post-processing reads.
  In 150 ns runs of the 1 GHz case at tt we then tried the solver and step
  control:

  ======================================  ======  ======  ===============
  Settings                                Steps   CPU s   Gain change, dB
  ======================================  ======  ======  ===============
  reltol 1e-4, 5 ps ceiling (as before)   51 425  167     0
  KLU, reltol 1e-4                        51 425  159     not read
  reltol 1e-3, 5 ps ceiling               37 097  117     -0.0006
  reltol 1e-3, 20 ps ceiling              23 927  82      -0.0045
  reltol 1e-3, 50 ps ceiling              23 929  82      -0.0045
  ======================================  ======  ======  ===============

  conv then ran at reltol 1e-3 with a 20 ps ceiling (later 3e-3, in Cost of
  conv, second pass). With ``signoff sim ...
  conv --corner tt`` at commit ec3a727 a transient took 198 CPU seconds and
  62 850 steps at 1 GHz, and 262 s and 80 416 steps at 1.7 GHz. The edge gain
  moved from 24.434 to 24.419 dB and the power from 27.309 to 27.284 mW.

HR3 needs the tighter tolerance
  hr3 was tried at reltol 1e-3 as well. Its two transients took 253 and 235 s
  against 287 and 312 s, but HR3 at tt moved from 56.69 to 56.04 dB, so the
  step error is no longer small against the third-harmonic response. The
  2.404 GHz run stays at the project's reltol 1e-4 and 5 ps ceiling. Only the
  804 MHz run was loosened later (Cost of hr3 with the extracted core).

TIA margins with and without the load
  The loops bench runs the TIA loops with the stated baseband load and again
  with its 5 pF taken out (the 10 kohm stays). At tt the differential margin is
  62.2 and 59.4 degrees (I, Q) loaded and 61.6 and 59.4 unloaded, and the
  common-mode margin is 67.4 loaded and 76.8 unloaded. The 5 pF lowers the
  differential crossover from 370 to 223 MHz and leaves the margin almost
  where it was. At ss_hot the unloaded case is the worse one, 53.0 and 51.7
  degrees against 63.5 and 61.7 loaded, and it sets the row's worst figure
  (CI run at commit 40a83cb). Every other corner has its lowest margin with
  the load.

Cost of hr3 at ss_cold
  The review of the first landing (Design review) timed hr3 at about 10 CPU
  minutes at tt and 20 to 36 at ss_cold, and the 804 MHz transient of
  mismatch seed 9 at ss_cold alone at 33 minutes. The time step is not the
  cause. At commit 310f9a5 the nominal ss_cold run takes fewer steps than
  tt, and at both corners the step is cut only at the LO edges (the first
  30 % of each 156 ps eighth of the LO period) and otherwise sits at the
  5 ps ceiling, as 9 412 of the 14 981 steps in the first 60 ns at ss_cold do.

  The cost is in the matrix factorization. We cut the deck that ``signoff sim
  signoff/felhr.toml hr3 --corner ss_cold`` writes to ``tran 5p 60n 0 5p`` and
  ran it with ngspice alone, nominal and as seed 9 (the mismatch model
  sections and ``.option seed=9``, as signoff writes them for a sample):

  ==================  ======  ==========  =======  ========  =====
  Run, first 60 ns    Steps   Iterations  Fill-in  Factor s  CPU s
  ==================  ======  ==========  =======  ========  =====
  nominal, Sparse     15 364  53 520      3 395    7.3       92
  seed 9, Sparse      15 364  53 227      26 474   246       353
  seed 9, KLU         15 364  53 227      4 963    7.7       95
  ==================  ======  ==========  =======  ========  =====

  Sparse, ngspice's default solver, picks its pivots by value, and in this
  sample its order fills the matrix in eightfold. KLU takes its order from
  the matrix structure. With KLU the seed 9 run has the same steps, and its
  node voltages agree with Sparse's to 0.1 nV.

  We tried two changes on the whole deck. A 10 ps ceiling (``tran 10p 311n
  0 10p``) took more steps, not fewer, 101 609 at tt and 98 514 at ss_cold in
  the 804 MHz transient, so that run was stopped there. ``.options klu``
  leaves steps and HR3 exactly where they were and is now in the deck. The
  before rows come from ``signoff sim signoff/felhr.toml hr3 --corner C
  --samples 0 -j 1`` at commit 310f9a5, and the KLU rows from ngspice on the
  same decks with the hr3 deck changed as described. Other simulations
  shared the machine, so CPU times vary by about 10 %.

  ==============  ======  ===============  =============  ===============
  Corner          Solver  Steps, 804/2404  CPU s          HR3 I/Q, dB
  ==============  ======  ===============  =============  ===============
  tt              Sparse  90 483/90 454    525/477        56.692/56.692
  tt              KLU     90 483/90 454    481/496        56.692/56.692
  ss_cold         Sparse  79 625/79 625    471/420        51.953/51.953
  ss_cold         KLU     79 625/79 625    415/433        51.953/51.953
  ss_cold seed 9  KLU     79 625/79 625    400/427        45.876/46.467
  ==============  ======  ===============  =============  ===============

  Through signoff with the KLU deck (``make mismatch MISMATCH_CORNERS=ss_cold
  SAMPLES=2 JOBS=3``) the nominal ss_cold run gave the same 51.953 dB, and
  seeds 1 and 2 took 79 625 steps in each transient and 426/586 and 417/622
  CPU seconds on a busier machine. The 60 ns of settling stays, because the
  post-processing reads the window from there.

Cost of hr3 with the extracted core
  With the extracted core the CI run on record for commit ffc21aa took
  5 253 s, most of it in hr3, whose 804 MHz and 2.404 GHz transients each took
  80 000 to 90 000 steps at 13 to 17 ms a step on a full machine. Cut to its
  first 20 ns, the deck costs 17.4 ms a step with the extracted core and
  13.5 ms with the schematic one, for about the same steps (2 571 and 2 678)
  and Newton iterations, so the extraction adds about 30 % and the step count
  is the lever. We ran three variants of the deck
  (``signoff sim`` with ``--samples 0`` on a copy of commit ffc21aa, both
  transients changed alike):

  ==========================  ========================  =================
  Variant                     Steps, 804 MHz, ss_cold   HR3 I/Q, dB
  ==========================  ========================  =================
  5 ps ceiling, reltol 1e-4   79 625                    52.32/51.26
  10 ps ceiling               90 620                    stopped
  5 ps ceiling, reltol 1e-3   73 653                    stopped
  20 ps ceiling, reltol 1e-3  37 835                    55.73/54.40
  ==========================  ========================  =================

  The last halves the steps but moves HR3 by 3 dB at ss_cold, and at tt it
  gave 55.07/54.74 dB against 57.80/56.89 dB, so the third-harmonic response
  is no longer resolved. Only the 804 MHz run, a large IF like conv's, now runs
  at reltol 1e-3 with a 20 ps ceiling. In the CI run at commit 6b765e5 it took
  37 835 steps at ss_cold, and HR3 there read 52.31/51.25 dB, 0.01 dB from
  the full-accuracy run. The 2.404 GHz run keeps its settings.

  ``.options rshunt=1e12``, which the nf and loops decks need, left the steps
  and iterations of a switching chain exactly as they were (9 758 iterations in
  20 ns either way). With the LO held still, as in the model bench's block
  decks, it made each step twenty times cheaper.

HR5 in hr3's transients
  HR5 rides in the two transients that hr3 already runs. The 804 MHz run
  also carries a 792 MHz tone and the 2.404 GHz run a 3.992 GHz tone, so that
  HR3 is read at a 4 MHz IF and HR5 at 8 MHz, both whole cycles of the 250 ns
  window. The products of the two tones land on 12, 16 and 20 MHz. Every run
  below is ``signoff sim signoff/felhr.toml hr3 --corner C --samples 0`` on a
  copy of the working tree that was based on commit f4a01b9, with the deck
  changed as stated, on a machine shared by four to ten such runs. Figures are
  I/Q in dB. Where a run changed only the harmonic transient, its HR figures
  use the fundamental record of the shared run at the same corner.

  With both transients at -40 dBm, 60 ns of settling and the earlier step
  settings, the shared tones agree with one tone per transient within 0.04 dB,
  and the second tone added no step:

  =======  =======================  =============  ==============  ==============
  Corner   Run                      Steps, 2.4 G   HR3             HR5
  =======  =======================  =============  ==============  ==============
  tt       one tone each            89 832         57.802/56.893   63.999/62.908
  tt       shared                   89 836         57.786/56.875   64.036/62.933
  ss_cold  one tone each            79 625         52.309/51.246   61.195/58.873
  ss_cold  shared                   79 625         52.301/51.237   61.207/58.884
  =======  =======================  =============  ==============  ==============

  The check at half the step ceiling fails by a little. Halving the harmonic
  run's ceiling from 5 to 2.5 ps moved HR5 at tt by 0.29/0.33 dB, against the
  0.3 dB we allow, and HR3 by 0.33/0.27 dB. At ss_cold the moves were
  0.09/0.08 dB on HR5 and 0.03/0.03 dB on HR3. The half-ceiling run takes 57 %
  more steps (141 327 against 89 836 at tt, 137 347 against 79 625 at
  ss_cold), which CI cannot pay in fourteen runs.

  We tried the harmonic run at -30 dBm, with the fundamental run kept at
  -40 dBm and each gain taken against its own tone at rf_in. At tt the two
  ceilings then agree within 0.03 dB on HR5 and 0.12 dB on HR3, and at
  ss_cold within 0.10 dB on HR5 and 0.03 dB on HR3. This points to an error
  floor of the integration that does not grow with the tones. But at
  -30 dBm the two tones no longer leave each other alone. With the same
  window (read from 40 ns, runs of 291 ns) the shared run at tt read HR3
  57.790/56.991 and HR5 64.578/63.598 dB, against 57.668/56.821 and
  64.261/63.174 dB with one tone each. That fits the 2.404 GHz tone's second
  harmonic, which the LO's sixth brings to 8 MHz, but we did not isolate the
  product. The deck therefore stays at -40 dBm for both runs, and
  ``hr5_half_ceiling`` is listed with its 0.33 dB. Still to try: the
  2.404 GHz tone at -40 dBm beside a 3.992 GHz tone at -30 dBm, and a 4 ps
  ceiling.

  =====================  ==============  ==============
  tt, harmonic run       HR3             HR5
  =====================  ==============  ==============
  -40 dBm, 5 ps          57.786/56.875   64.036/62.933
  -40 dBm, 2.5 ps        57.452/56.610   64.322/63.260
  -30 dBm, 5 ps          57.783/56.968   64.572/63.603
  -30 dBm, 2.5 ps        57.666/56.846   64.582/63.572
  =====================  ==============  ==============

  The rows above read the window from 60 ns and take the fundamental record
  of the shared run.

Cost of hr3 with HR5
  Each lever was run at tt and ss_cold against the shared deck above and kept
  only where no HR3, HR5 or fundamental gain moved by more than 0.1 dB.

  ==============================  ===========================  ===========================  ==============================
  Lever                           Steps at tt                  Steps at ss_cold             Largest move, dB
  ==============================  ===========================  ===========================  ==============================
  804 MHz run at reltol 3e-3      39 822 to 29 865             37 835 to 26 594             0.009, kept
  2.404 GHz run at reltol 2e-4    89 836 to 77 635             79 625 to 77 635             0.32 (HR3 at tt), dropped
  settling 60 to 40 ns            both runs 6.4 % shorter      both runs 6.4 % shorter      0.006, but 0.12 at ss_hot, dropped
  ==============================  ===========================  ===========================  ==============================

  The settling was judged from the 60 ns runs by reading the window from
  40 ns. At tt and ss_cold nothing moved by more than 0.006 dB, but at
  ss_hot, where the baseband is slowest, HR5 on Q moved by 0.12 dB at -40 dBm
  and 0.19 dB at -30 dBm. We take this to be the cancellation following the
  bias while it still settles, which we did not check further, and hr3 keeps
  its 60 ns.

  hr3's CPU at tt, before and after, was measured in one pair of runs that
  shared the machine with nothing else: ``signoff sim signoff/felhr.toml hr3
  --corner tt --samples 0 -j 1`` on copies of the decks and code of commits
  f4a01b9 and a6ac2f2, started together after the CI run below. The old deck took 342.0 and 736.4 CPU
  seconds (39 822 and 89 832 steps), the new one 245.6 and 720.6 s (29 865
  and 89 836 steps), so after over before is 0.90 in CPU and 0.92 in steps,
  with HR5 added. The new run gave the CI run's figures at tt to the last
  digit printed.

Cost of the two-stage LO buffers in hr3
  The two-stage buffers' gate edges are sharper (23 ps from 20 to 80 % at tt
  against 32.5 ps), and at the default trtol the truncation-error estimate
  cut the step around them. In a pair of ``signoff sim ... hr3 --corner tt
  --samples 0`` runs started together on one machine, on commit 6d1a199
  against 0a72cc9, the 804 MHz transient took 39 814 steps and 163.5 s
  against 29 865 and 141.8 s, and the 2.404 GHz one 142 292 steps and 1 585.8 s
  against 89 836 and 1 187.5 s. That is 32 % more CPU for hr3, which is most of
  CI's transient time, with 16 fewer MOS devices making each step 16 %
  cheaper. The harmonic run therefore moved to trtol 28, which puts every step
  at the 5 ps ceiling, so that the half-ceiling check bounds its error.

  On commit 9d989a3 (trtol 28) against the same deck with a 2.5 ps ceiling,
  ``signoff sim ... hr3 --corner tt,ff_cold --samples 0``, two runs each on a
  machine shared with other hr3 runs:

  =======  =========  ===============  ===============  ===============  ===============
  Corner   Ceiling    Steps, 2.4 G     CPU, 2.4 G, s    HR3              HR5
  =======  =========  ===============  ===============  ===============  ===============
  tt       5 ps       89 569           461.0            58.20 / 57.55    61.59 / 61.44
  tt       2.5 ps     135 356          701.5            58.22 / 57.58    61.55 / 61.39
  ff_cold  5 ps       106 654          542.0            57.39 / 57.33    59.41 / 59.48
  ff_cold  2.5 ps     135 356          680.9            56.10 / 55.92    60.64 / 60.68
  =======  =========  ===============  ===============  ===============  ===============

  At tt, where the ten mismatch samples run, halving the ceiling moves HR3 and
  HR5 by 0.05 dB or less, so the deck meets the 0.3 dB half-ceiling check
  there, which the default trtol missed. At ff_cold, where the buffers' edges
  are fastest (17 ps from 20 to 80 %), it moves HR3 by 1.3 to 1.4 dB and HR5 by
  1.2 dB, and the same deck at the default trtol read 0.6 dB from the 2.5 ps
  run there. ss_cold and ss_hot were not checked. Every figure at ff_cold
  stays 20 dB clear of the 34 dB rows, and the 2.5 ps ceiling everywhere
  would cost about half as many steps again, so the deck kept 5 ps and the
  miss stood in ``hr5_half_ceiling``. It has since moved to 2.5 ps (Step
  ceiling of hr3's transients).

Operating point of hr3's harmonic run
  In the CI run at be9cbb6, signoff noted that one hr3 operating point was
  found only by ngspice's transient fallback. Read from the logs: at ss_cold
  the harmonic run (reltol 1e-4) failed dynamic and true gmin stepping and
  source stepping, and its transient operating point then converged; the
  804 MHz run (reltol 3e-3) at ss_cold, and both runs at tt, ss_hot, ff_cold
  and the ten tt samples, converged by dynamic gmin stepping. Comparing the
  two runs' initial solutions at ss_cold, the 475 node voltages that differ by
  more than a millivolt are rf_p, rf_n and nodes inside the mixer core's
  strings, by up to 0.64 V (each section end ``a`` at 0.087 V after gmin
  stepping and 0.731 V after the transient fallback). The bench's LO sources
  start all eight phases at 0 V, so at the operating point every switch is
  off and those nodes hang between the balun's output capacitors and off
  switches, with no DC path; their voltage is whatever the method leaves.
  Once the LO runs, each section's switches tie them to a TIA input every
  cycle, with 60 ns of settling before the window.

  Fix: the bench LO (benches/include/lo_running.spice) now starts phases 180
  to 315 high, falling first, which gives the same waveforms from the first
  edge on and one conducting side in every section at the operating point.
  ``signoff sim ... hr3 --corner tt`` and ``--corner ss_cold`` then found
  every operating point by dynamic gmin stepping, and read HR3 57.55 / 58.20
  and 53.85 / 54.88 dB, HR5 61.44 / 61.59 and 62.17 / 65.25 dB, within
  0.01 dB of the CI run at be9cbb6, so the floating start had not moved the
  figures. ``conv`` at tt and ss_cold read its gains within 0.002 dB, and the
  model bench at tt moved the gates' delays by 0.02 ps or less.

Restoring a source after ``alter``
  The model's front-end deck first opened the I centre section with
  ``alter vlo000 dc = 0`` and restored it from a vector set just before,
  between two analyses. That vector lived in the previous analysis's plot,
  so the restore failed with "no such variable" and the model bench stopped
  on the Error lines of its log. The level is now kept before the first
  analysis, in the const plot, as the mixer deck does, and the front-end
  deck's three data files came out byte for byte the same as with the
  duplicated LO sources and two resets that it replaces.

Cost of conv, second pass
  conv went from reltol 1e-3 to 3e-3 and from 60 to 40 ns of settling. On
  ``signoff sim ... conv --corner C --samples 0`` the 1 and 1.7 GHz
  transients took 45 620 and 64 189 steps at tt against 65 995 and 85 575, and
  37 721 and 51 011 at ss_cold against 46 332 and 80 214. The gains moved by
  0.016 dB or less and the power by 0.015 mW. The shorter settling, read from
  the 60 ns runs, moved no gain by more than 0.007 dB at tt, ss_cold or ss_hot.

Step ceiling of hr3's transients
  The half-ceiling check halves a transient's step ceiling with everything
  else the same, and HR3 and HR5 of I and Q must move by 0.3 dB or less. Two
  records disagreed on hr3's harmonic run at trtol 28 and a 5 ps ceiling. The
  design review (Review of the HR5 landing, finding 26) found it within
  0.18 dB of a 2.5 ps run at tt and ff_cold, but on commit 0a72cc9, with the
  three-stage LO buffers, where trtol 28 left every step at the ceiling
  (73 654 steps at tt). The runs behind ``hr5_half_ceiling`` (commit 9d989a3,
  Cost of the two-stage LO buffers in hr3) had the two-stage buffers, whose
  sharper gate edges still make the error estimate cut the step, and found
  1.41 dB at ff_cold. Both were right for their own deck. The current deck
  gives the second result again: at ff_cold it reads the HR figures of
  9d989a3 to the last digit printed there, with 106 701 steps against
  106 654, so the bench LO's new start (Operating point of hr3's harmonic
  run) changed nothing here.

  The harmonic run had a 2.5 ps ceiling for a while, still at trtol 28. It takes
  135 355 steps at every corner, so the step is cut only at the LO sources'
  breakpoints, and halving the ceiling moves HR3 and HR5 by 0.033 dB or less
  at all four corners. Each row below is ``signoff sim build/half/half.toml
  BENCH --corner C --samples 0 -j 1``, run while the tree went from commit
  07e87d5 to 19a2f6d, which change only the Makefile, post-processing,
  plots and tests, so the circuits and decks are those of 07e87d5. BENCH is
  a scratch copy of benches/hr3.sp under build/ with only the harmonic run's
  ``tran`` ceiling changed, listed in a scratch configuration that includes
  signoff/felhr.toml. Up to three of these ran at once beside up to four
  other simulations on the eight cores, so CPU times vary by 10 to 15 %.
  HR figures are I / Q in dB, and the move is the largest of the four
  against the row above.

  =======  =======  ============  ============  =============  =============  ========
  Corner   Ceiling  Steps, 2.4 G  CPU, 2.4 G s  HR3            HR5            Move, dB
  =======  =======  ============  ============  =============  =============  ========
  tt       5 ps     89 579        354.0         58.20 / 57.55  61.59 / 61.44
  tt       2.5 ps   135 355       513.9         58.22 / 57.58  61.55 / 61.39  0.051
  tt       1.25 ps  260 749       1 017.2       58.22 / 57.59  61.54 / 61.38  0.015
  ss_cold  5 ps     81 616        357.4         54.88 / 53.85  65.25 / 62.17
  ss_cold  2.5 ps   135 355       521.4         54.86 / 53.85  65.20 / 62.13  0.048
  ss_cold  1.25 ps  260 749       1 049.3       54.85 / 53.84  65.18 / 62.12  0.023
  ss_hot   5 ps     81 616        335.9         59.49 / 57.92  63.28 / 62.34
  ss_hot   2.5 ps   135 355       529.9         59.48 / 57.92  63.25 / 62.30  0.035
  ss_hot   1.25 ps  260 749       1 041.2       59.47 / 57.92  63.24 / 62.29  0.012
  ff_cold  5 ps     106 701       445.6         57.39 / 57.33  59.41 / 59.48
  ff_cold  2.5 ps   135 355       570.8         56.10 / 55.92  60.64 / 60.68  1.410
  ff_cold  1.25 ps  260 749       996.6         56.11 / 55.93  60.61 / 60.65  0.033
  =======  =======  ============  ============  =============  =============  ========

  The 5 ps deck met the check at tt, ss_cold and ss_hot and missed it only at
  ff_cold, where the buffers' edges are fastest. There the 2.5 ps run reads
  HR3 1.3 to 1.4 dB lower and HR5 1.2 dB higher, and those are now the
  figures of record. The worst nominal HR3 stays 53.85 dB (ss_cold, Q), and
  the worst nominal HR5 is now 60.64 dB (ff_cold, I). The mismatch seeds at
  ss_cold, ss_hot and ff_cold (Mismatch at three corners) were run at 5 ps
  and not again, so the ff_cold seeds may read about as far off as the
  nominal did. A ceiling between 2.5 and 5 ps was not tried.

  hr3's whole deck before (5 ps) and after (2.5 ps), from the same runs. The
  804 MHz run is the same in both, and its CPU shows the spread:

  =======  ==============  ============  ============  ==========  ==========  =====
  Corner   Steps, 804 M    Steps, 2.4 G  Steps, 2.4 G  CPU before  CPU after   Ratio
                           before        after         s           s
  =======  ==============  ============  ============  ==========  ==========  =====
  tt       39 819          89 579        135 355       143 + 354   166 + 514   1.37
  ss_cold  35 574          81 616        135 355       149 + 357   140 + 521   1.31
  ss_hot   33 848          81 616        135 355       125 + 336   127 + 530   1.43
  ff_cold  47 705          106 701       135 355       196 + 446   196 + 571   1.20
  =======  ==============  ============  ============  ==========  ==========  =====

  CI's run time with the new ceiling was not measured. Eleven of its fourteen
  hr3 runs are at tt, where the harmonic transient now takes 1.5 times the
  steps.

  The 2.5 ps ceiling cost too much for the power-down mode's budget, so a
  3.5 ps ceiling was tried on the design with its power-down devices (commit
  after 07e87d5 with felhr_top, at the same trtol 28), with scratch copies at
  3.5 and 1.75 ps run four at once on eight cores:

  =======  =======  ============  ============  =============  =============  ========
  Corner   Ceiling  Steps, 2.4 G  CPU, 2.4 G s  HR3            HR5            Move, dB
  =======  =======  ============  ============  =============  =============  ========
  tt       3.5 ps   101 518       689.1         58.02 / 57.17  63.19 / 62.40
  tt       1.75 ps  189 096       1 176.4       58.01 / 57.18  63.16 / 62.37  0.035
  ff_cold  3.5 ps   101 519       683.7         56.18 / 56.51  62.12 / 62.46
  ff_cold  1.75 ps  189 096       1 169.4       56.20 / 56.50  62.11 / 62.48  0.017
  ss_cold  3.5 ps   101 518       564.3         53.16 / 52.09  61.87 / 59.48
  ss_cold  1.75 ps  189 096       1 128.4       53.14 / 52.08  61.82 / 59.45  0.048
  ss_hot   3.5 ps   101 518       553.1         58.17 / 56.50  64.63 / 62.40
  ss_hot   1.75 ps  189 096       1 118.7       58.15 / 56.49  64.61 / 62.37  0.026
  =======  =======  ============  ============  =============  =============  ========

  The deck now has the 3.5 ps ceiling, which takes three quarters of the
  2.5 ps steps and 1.13 times the 5 ps steps at tt. The ss_cold and ss_hot
  rows are on the design with one LO enable: the 3.5 ps runs are those of the
  CI run at 0ea949c, and the 1.75 ps runs a scratch copy of the deck on
  f16934d, whose circuit is the same, run beside other jobs, so their CPU is
  high. The check passes at all four corners.

  hr3's fundamental run and conv's two runs (reltol 3e-3, 20 ps) were checked
  the same way, on the same tree, with scratch copies whose ``tran``
  ceilings were 10 ps. The fundamental run's 10 ps record was read with the
  2.5 ps harmonic record of the same corner, and compared with the 20 ps
  record read with that same harmonic record. Moves are 10 ps minus 20 ps,
  I / Q:

  =======  ==============  ===========  ===============  ===============  ===============  ===============  =========
  Corner   hr3 804 M       HR largest   conv 1 GHz       conv 1.7 GHz     Gain move        Edge gain move   Power
           steps, 20/10    move, dB     steps, 20/10     steps, 20/10     dB               dB               move, mW
  =======  ==============  ===========  ===============  ===============  ===============  ===============  =========
  tt       39 819/43 798   0.003        50 723/56 687    60 941/71 094    +0.003/+0.003    +0.006/+0.006    +0.003
  ss_cold  35 574/43 798   0.007        47 739/56 687    66 018/66 017    -0.012/-0.012    +0.003/+0.003    -0.006
  ss_hot   33 848/43 798   0.009        47 739/56 687    66 017/76 171    -0.012/-0.011    +0.004/+0.005    -0.002
  ff_cold  47 705/49 770   0.004        61 537/67 956    90 768/88 865    +0.003/+0.002    -0.000/-0.002    +0.011
  =======  ==============  ===========  ===============  ===============  ===============  ===============  =========

  Both meet the check with room to spare, so they keep their 20 ps. The
  conv records are ``signoff sim`` of scratch copies of benches/conv.sp
  (``conv_base`` unchanged, ``conv_c10`` at 10 ps), since the deck was not
  to change while these ran.

One tone fit for conv and hr3
  conv, hr3 and the model bench's chain gain read their gains through one
  function, ``tone_gains`` in felhr/post.py, which fits each tone at rf_in
  jointly with the LO's first five harmonics and each IF with its first three.
  conv's own fit had taken only three LO harmonics. Read by both, the eight
  conv records above (both ceilings, four corners) give the same figures to
  the six digits printed, and the model bench's chain record at tt gives the
  same gains to 1e-6 dB.

Corners
-------

Where the gain went at ss_cold
  At commit 310f9a5 the gain from rf_in to the balun's differential output
  (mean over 0.8 to 1.7 GHz, .ac with the LO frozen) was 22.1 dB at tt and
  16.8 dB at ss_cold, and the chain's conversion gain fell from 26.0 to
  20.7 dB. An .op of the chain at both corners put the cause in the bias. The
  constant-gm reference holds the gm of its own L = 1 um device (0.63 mS at
  tt, 0.56 mS at ss_cold with an rppd 9 % higher), but its current falls from
  52 to 32 uA, and every copy follows. The LNA lost 2.8 dB of it. Its input
  device fell from 3.34 to 1.64 mA, partly because the cascode replica set
  xm1's VDS as the reference current times an rppd, which put it at 0.15 V
  instead of 0.26 V. The balun lost 2.9 dB on its CG side, where the sink's VDS
  is made the same way and fell to 0.14 V, halving the CG current. The LNA's od
  level was the difference of two mirrored currents times the load, 0.64 V at
  tt, 0.77 V at ss_cold and 0.37 V at ss_hot, which is why the cascode left
  saturation at ss_hot.

Attempts on the bias
  Each was run with ``signoff sim`` on s11, nf or an .ac of the chain at the
  four corners, on the schematic mixer.

  1. The reference resistor, the LNA load and the balun loads all in rsil, so
     that gm and load share one temperature coefficient and the current stays
     near constant over temperature. The current at ss_cold rose to 41 uA, but
     fell to 41 uA at ss_hot too, and S11 at 1.7 GHz went to -7.9 dB at
     ss_cold and -6.8 dB at ss_hot. Dropped.
  2. The reference core at L = 0.13 um, a unit of the LNA's input device. The
     current at ss_cold stayed at 31 uA. Dropped.
  3. The LNA without its cascode, the bleed a diode at DC through rhigh. S11
     was met everywhere (-8.87 dB worst), but without the cascode the gain at
     od fell by 3.7 dB, the balun output was 15.0 dB down from rf_in at
     ss_cold, and NF rose to 10.6 dB there. Dropped.
  4. A resistor in place of the balun's CG sink. It tracks the replica at any
     VDS, but it loaded the follower and the gain at ss_cold did not move.
     Dropped.
  5. Kept: the LNA's reference current up from 50 to 62.5 uA, the bleed's gate
     biased at 0.6 od through an rhigh divider so that od sits near
     (vdd - VSG)/0.6 whatever the two mirrors do, the cascode replica on
     rhigh, whose falling resistance with temperature offsets the rising
     current, and the LNA's Rf down from 550 to 450 ohm, because the input
     resistance rose to 109 ohm at 1.7 GHz and ss_cold as the gain at od
     rolled off. The balun's replica moved to rhigh as well.

  With these (``signoff sim signoff/felhr.toml s11 nf --corner
  tt,ss_cold,ss_hot,ff_cold`` at commit d4ccb0c, schematic mixer) S11 is
  -17.2, -10.3, -12.6 and -14.3 dB and NF 6.06 to 8.49 dB, worst at ss_cold,
  where the TIA is still half the noise factor. conv at tt and ss_cold (commit
  e7bc1f4) gave 26.7 and 23.5 dB of gain and 29.3 mW at tt. The balun's worst
  amplitude imbalance went from 1.09 to 0.81 dB, still above the plan's 0.5 dB,
  because the CG sink's VDS still moves with the reference current.

The supply ramp started the reference
  The planted fault opens the start-up branch of bias_gen (the start-up
  device's drain on a misspelled net). At first the startup row still read
  3.23 us at tt and 6.47 us at ss_cold under it, against 2.95 and 5.04 us
  without it (``signoff sim ... startup`` on a patched copy of commit
  e7bc1f4), so the fault was not caught. The same patched run at tt on
  commit ffc21aa, with the bias nodes written out, shows why. During the 1 us ramp vbp fell
  behind vdd (19 mV at 0.1 us, 0.16 V at 0.5 us) while vbn rose, because the
  gate line of the PMOS mirror has capacitance to the NMOS drains as well as
  to vdd. The core was therefore never in its zero state, and it reached its
  full current at 0.9 us, before the ramp ended. The start-up branch was
  hardly needed, and a slower or noisier supply edge would not give the same
  help.

  Each bias line now has a 1.9 pF MIM capacitor to its own rail (vbp to vdd,
  vbn to vss), which also low-passes the mirrors' gate lines.
  The ramp no longer moves the gate lines, and the start-up branch does the
  work. At commit 15dedfa (``signoff sim signoff/felhr.toml startup --corner
  tt,ss_cold,ss_hot,ff_cold --samples 0``) the design settles in 3.05, 5.12,
  3.60 and 2.19 us, against 2.93 and 5.01 us at tt and ss_cold before. With the
  branch open the reference reaches its current only at 11.45 us at tt and
  5.58 us at ss_hot, and at ss_cold and ff_cold it is still dead at 12 us
  (0.23 nA and 13 nA), so the startup row fails and the fault is caught.

Supply ramps of 10 ns and 100 us
  The startup deck with its ramps changed to 10 ns and 100 us (copies of the
  deck on commit 0fefee5, ``signoff sim`` at ss_cold and ff_cold) settled at
  4.45 and 1.90 us from the start of the 10 ns ramp, and at 98.2 and 98.0 us
  from the start of the 100 us ramp, that is before the supply itself is
  within 2 % of its end value. The start-up branch ends at 9e-7 % and
  7e-5 % of the reference. With the bias line capacitors the review of that
  change ran the same ramps again and got 4.47, 1.91, 98.19 and 98.01 us
  (Design review, Review of the bias line capacitors).

Switch on-resistance
  An .op of one side switch (12 fingers of 3 um, gate at vddlo, channel at
  0.29 V) gives 33 ohm at tt, 69 ohm at ss_cold, 63 ohm at ss_hot and 22 ohm at
  ff_cold. The earlier comment said 34 ohm, scaled from another width.

TIA noise
  After the bias changes NF was 8.49 dB at ss_cold, with the TIA half of the
  noise factor, and of the TIA's own noise the input pair was 45 %, the
  first-stage loads 28 %, Rf 12 % and R_sh 12 %. The pair went to 1020/0.4 um
  at 427 uA a side (gm/ID 19.8 at tt), the tail to 59 fingers so that its
  ratio to the CMFB tail matches the loads' 15:4 to the CMFB diode, the second
  stage a quarter wider for the pair's VDS at ss_hot, and the Miller network
  to 1.18 pF and 595 ohm. NF at ss_cold is 7.65 dB, the TIA's differential
  margin 50.4 degrees at ff_cold, and power at tt 29.65 mW (``signoff sim
  signoff/felhr.toml nf bw loops`` at four corners and ``conv`` at tt, on
  commit 3e551bb of the same tree, schematic mixer). A 1530/0.5 um pair reached
  7.47 dB but put the pair in triode at ss_hot and the margin at 48 degrees at
  ff_cold. Replacing R_sh with a current sink is the remaining lever and was
  not taken.

TIA margin with fast transistors at 105 C
  The four corners put fast transistors only at -40 C. ``signoff sim
  signoff/tia_crossing.toml loops`` on commit 5a8e984 ran the loops at ff,
  1.32 V and 105 C, and the TIA's differential margin read 52.5 degrees with
  the full load but 41.2 with 10 kohm alone and 40.2 with the outputs open
  (Q, 487 and 489 MHz crossover) with wcs passives, and 45.5 open with bcs.
  Without load capacitance the loop crosses over above the pole of the Miller
  nulling resistor and the first stage's capacitance, and that resistor was
  rsil, whose +3100 ppm/K took it from 594 ohm at tt to 841 ohm there (406 ohm
  at ff_cold). Each variant below puts it in rppd, whose value moves far less
  with temperature, and ran the loops at the four corners and both crossings.

  ==========  ============  ==========================================
  rppd, um    Ohm at tt     Worst differential margin
  ==========  ============  ==========================================
  2 x 3.5     487           51.3 deg, ff_cold, 5 pF and 10 kohm, Q
  2 x 3.9     539           52.4 deg, ff_cold, 5 pF and 10 kohm, Q
  2 x 4.3     591           52.2 deg, ff, 1.32 V, 105 C, wcs, open, Q
  ==========  ============  ==========================================

  The 4.3 um resistor is kept. It has rsil's value at tt, so the figures
  there hardly move, and it spans 533 to 653 ohm over the corners and
  crossings. Every differential case gained margin at every corner and
  crossing. The loaded margin at ff_cold, the worst of the four corners
  before, went from 50.3 to 53.3 degrees. The common-mode loop gained 1.4 to
  2.2 degrees at the cold corners and lost 2.7 at ss_hot and 1.6 and 3.1 at
  the crossings, 66.8 degrees at the least.

Model
-----

First runs of the model bench
  ``signoff sim signoff/felhr.toml model --samples 0`` at the four corners, on
  the model branch before the review's fix of the TIA cubic (commits 0790487
  to d3779ef, extracted core), gave:

  ========  ==========  ===============  ================  ==================
  Corner    IIP3, dBm   Gain error, dB   Model gain, dB    Transistor gain, dB
  ========  ==========  ===============  ================  ==================
  tt        -10.42      0.15             25.57             25.42
  ss_cold   -12.05      0.08             22.35             22.27
  ss_hot    -12.21      0.28             25.36             25.08
  ff_cold   -10.32      0.13             22.80             22.67
  ========  ==========  ===============  ================  ==================

  The gains are at 1 GHz with the LO at 990 MHz. The LNA and balun set the
  IIP3 at every corner (about -10.4 dBm on their own at tt), so the stretch
  row's -11 dBm is missed at ss_cold and ss_hot. The model's HR3 (75 to
  85 dB) comes from the switch weights at DC and the gate edges alone, and it
  is far above the transistors' 51 to 58 dB, so the model is no guide to HR3.
  With the planted fault (the LNA's feedback resistor drawn as rhigh) the
  model gave -18.76 dBm at tt, so the iip3 row fails under it.

  The review of the model (Design review, Review of the model) found the TIA
  cubic wrong. We refitted the parameters with the fixed ``felhr.model``
  (commit b02c896) from the block data of the same four runs, without
  rerunning ngspice, and ran the model again:

  ========  ===============  ===============
  Corner    IIP3 I/Q, dBm    Gain error, dB
  ========  ===============  ===============
  tt        -10.43/-10.46    0.15
  ss_cold   -11.10/-12.83    0.08
  ss_hot    -12.02/-12.36    0.28
  ff_cold   -10.40/-10.67    0.13
  ========  ===============  ===============

  The Q path reads lower at ss_cold because its TIA was fitted at 0.55 V of
  swing against the I path's 0.29 V.

Model bench with the fix
  ``signoff sim signoff/felhr.toml model --corner tt,ss_cold,ss_hot,ff_cold
  -j 4`` on commit 9c3698f (extracted core, 12 minutes of wall time beside
  four hr3 runs) gave, I then Q:

  ========  ===============  ===============  ===============  ===============
  Corner    IIP3, dBm        Gain error, dB   Model HR3, dB    Model HR5, dB
  ========  ===============  ===============  ===============  ===============
  tt        -10.42/-10.46    0.15/0.14        81.0/83.7        85.3/87.9
  ss_cold   -11.09/-12.83    0.08/0.07        75.4/77.0        82.1/83.6
  ss_hot    -12.02/-12.36    0.28/0.27        75.0/76.7        81.3/82.9
  ff_cold   -10.40/-10.67    0.13/0.13        78.4/79.5        83.8/84.6
  ========  ===============  ===============  ===============  ===============

  These are the refit's figures to within 0.01 dB, so the rows iip3 (at least
  -15 dBm) and model_gain (at most 1 dB) are met at every corner, and the
  stretch row iip3 (at least -11 dBm) is missed at ss_cold and ss_hot. The
  model's HR3 and HR5 come from switch weights at DC and the gates' 50 %
  points; they lie 20 dB and more above the transistors' HR3, so the model is
  no guide to harmonic rejection.

Two tones on the transistors
  ``make twotone JOBS=4`` on the circuits of commit 5aa67d6 (extracted core,
  bench LO with raised-cosine edges, 38 to 40 CPU minutes and 413 000 to
  448 000 steps a run, 40.5 minutes of wall time beside a signoff run) gave,
  for I and Q:

  =======  ===========  ============  ================  =============
  Corner   Tones, dBm   IM3, dBc      IIP3, dBm         Output tone
  =======  ===========  ============  ================  =============
  tt       -32          -41.8/-42.3   -11.10/-10.83     -16.3 dBV
  tt       -22          -20.5/-20.5   -11.75/-11.77     -8.4 dBV
  ss_cold  -32          -39.9/-41.4   -12.05/-11.28     -18.5 dBV
  ss_cold  -22          -16.8/-16.5   -13.58/-13.74     -12.0 dBV
  =======  ===========  ============  ================  =============

  The products rise 2.92 / 2.98 dB a dB at tt and 2.96 / 3.14 at ss_cold. The
  model bench on the same circuits (``signoff run signoff/felhr.toml``) reads
  -9.90 / -9.93 dBm at tt, 1.20 / 0.90 dB above the transistors' -32 dBm
  figures, and -10.64 / -12.48 dBm at ss_cold, 1.42 dB above on I and 1.20 dB
  below on Q. At tt the model is optimistic on both paths. Every figure
  clears the -15 dBm row.

  The runs below were made on earlier circuits with the pulse LO.

  ``signoff sim sweeps/twotone.toml twotone_low twotone_high --corner tt
  --samples 0`` on a clone of commit 70b57c9 (extracted core, 69 CPU minutes
  and about 410 000 steps each) gave, for I and Q:

  ===========  ============  ================  =============
  Tones, dBm   IM3, dBc      IIP3, dBm         Output tone
  ===========  ============  ================  =============
  -32          -41.2/-41.0   -11.48/-11.38     -15.9 dBV
  -22          -19.8/-19.8   -12.10/-12.12     -8.2 dBV
  ===========  ============  ================  =============

  ``python3 -m felhr.twotone`` reads a rise of 2.90 and 2.92 dB a dB for the
  products, so the lower level is in the cubic region. The output tone rises
  only 7.7 dB for the 10 dB step, so the chain is about 2.3 dB compressed at
  -22 dBm. The model's -10.43 and -10.46 dBm at tt lie 1.0 dB above the
  transistors' -11.4 dBm. The model leaves out the switching mixer's own
  distortion, which we take to be the cause but have not checked.

  The ss_cold half ran as ``signoff sim sweeps/twotone.toml twotone_low
  twotone_high --corner ss_cold --samples 0 -j 2`` on commit 9c3698f (the
  same circuits, 73 minutes of wall time beside other runs):

  ===========  ============  ================  =============
  Tones, dBm   IM3, dBc      IIP3, dBm         Output tone
  ===========  ============  ================  =============
  -32          -40.5/-40.3   -11.75/-11.87     -18.3 dBV
  -22          -16.4/-16.1   -13.82/-13.94     -11.9 dBV
  ===========  ============  ================  =============

  The products rise 3.05 dB a dB on both paths. Against the model bench at
  ss_cold (-11.09 dBm on I, -12.83 dBm on Q) the model is 0.7 dB optimistic
  on I and 1.0 dB pessimistic on Q, so it is within the dB or two that the
  iip3 row needs at both corners that ran. Every figure clears the -15 dBm
  row, and the transistors miss the -11 dBm stretch row at ss_cold as the
  model does.

Harmonic rejection in the model
  The model's HR3 and HR5 came from the DC weights and the gates' 50 % points
  alone and read 81 to 88 dB at tt, some 24 dB above the transistors. Short
  scratch runs of the extracted core with the eight buffers and their real
  load, the RF from an ideal source at 0.85, 2.5 and 4.15 GHz and the LO at
  800 MHz, found three terms that set the transistors' figures.

  - While both gates of a section sit below the switch threshold, the
    section's load leaves the balun. Centre sections switch alone and side
    sections in pairs, so the balun output is modulated at four times the LO
    and moves a harmonic tone onto the fundamental's IF. The gaps were 11, 34,
    21 and 2.5 ps at tt, ss_cold, ss_hot and ff_cold with the three-stage
    buffers, and with the baseband held ideal at ss_cold HR3 fell from
    59.9 / 59.4 dB behind 1 ohm to 49.9 / 48.0 dB behind 200 ohm. This term
    sets HR at the ss corners.
  - The TIA input at RF re-mixes the sections' currents. With the real TIAs
    and a 1 ohm source HR3 at tt was 58.0 / 56.8 dB against 64.3 / 63.9 dB with
    the baseband held ideal. It sets HR at tt and ff_cold.
  - The front end falls by 1.7 to 4.4 dB from 0.8 to 2.4 GHz and by 4.9 to
    9.6 dB to 4 GHz over the corners, which adds to HR3 and HR5 directly. The
    old one-pole fit gave 2.6 and 5.4 dB at tt against 3.0 and 7.2 dB.

  The frozen core's side sections lead the centre by 0.48 to 0.61 ps at tt (a
  true delay, the same at 2.4 and 4 GHz), worth about 58 dB alone, and its
  centre-to-side weight is 0.12 to 0.14 % above sqrt 2 (about 74 dB alone).

  The model bench now fits the first and third terms and the section delays
  from block runs: a second-order front-end rolloff over 0.8 to 4 GHz, the
  balun's source impedance from an .ac with one section opened, each side
  section's weight and delay behind its centre from the extracted core at
  2.404 and 3.992 GHz (``benches/model/mixer.sp``), the switch threshold from
  the core's conduction against its gate, and each gate's crossings of that
  threshold from the buffers with their real load. The TIA input term is not
  modelled. On the circuits of commit 0a72cc9, against the CI run at a6ac2f2
  (HR3 and HR5 of I / Q, or the worse path where only that was printed):

  =======  ===============  ===============  ===============  ===============
  Corner   HR3 model        HR3 transistors  HR5 model        HR5 transistors
  =======  ===============  ===============  ===============  ===============
  tt       59.69 / 58.57    57.79 / 56.88    65.93 / 64.69    64.04 / 62.93
  ss_cold  49.69 / 49.30    52.30 / 51.24    55.39 / 55.04    61.21 / 58.88
  ss_hot   58.51 / 57.19    56.06            64.53 / 63.25    63.55
  ff_cold  63.32 / 62.20    55.75            68.62 / 67.57    60.16
  =======  ===============  ===============  ===============  ===============

  That is within 3 dB at tt, at ss_hot and for HR3 at ss_cold. HR5 at ss_cold
  reads 3.8 to 5.8 dB low and both at ff_cold 6.4 to 7.4 dB high, where the
  TIA input term that the model leaves out is largest. Some of the agreement
  at tt comes from errors that cancel: the model's gaps put about twice the
  measured load modulation on the balun (4.2e-6 S at tt and 1.8e-5 S at
  ss_cold for the current at f_RF - 4 f_LO), and the frozen skew overstates
  what the switching core does. The next step is a baseband node with the
  TIA's RF input impedance in the model, and the section conversion from a
  short switching run instead of the frozen .ac. The figures on the final
  circuits are in the datasheet, from the CI run.

  The model bench's CPU (user and system of ``signoff sim``, one ngspice each,
  before and after run side by side) went from 847 to 911 s over the four
  corners, 7.5 %, which is about the run-to-run noise. The Icarus run took
  46.9 s against 33.5 s at tt, the new mixer deck 0.6 s on KLU (13 s on
  Sparse), and the front-end deck's two added .ac sweeps about 2 s.

Cost of a block deck with the LO held
  The model bench's front-end deck first ran on ngspice's default solver
  without a shunt. 2 ns of its transient took 66 CPU seconds for 208 steps.
  With ``.options rshunt=1e12`` it took 3.1 s for the same steps, and every
  model deck now runs on KLU as well.

Layout
------

Coupling between sections
  The first extraction of the drawn core gave a weight error of 0.64 % on I and
  1.70 % on Q against the 0.2 % budget. Removing classes of extracted
  capacitors traced it to 0.1 to 3.4 fF between the string ends of different
  sections, where an idle section's end follows the RF voltage and couples into
  the conducting one. Grounded Metal3 between the string-end tracks, a track
  order in which no riser crosses another net's track, all strings ending on
  one side, grounded Metal2 fins between switches and Metal1 shields between
  columns brought it to 0.165 to 0.175 %, of which 0.174 % is the 12:17 unit
  count itself. The redraw of e9a5222 (below) took the
  string ends straight down to their own switches, so the tracks and their
  Metal3 shields are gone, while the fins and the column shields stay.

Cost of the extracted core in the chain
  Magic writes each of the core's 384 switch fingers as its own device. With
  that netlist a conv transient at tt had not finished its first 394 ns after
  36 CPU minutes, and a 10 ns run of the same deck took 58 s on KLU and over
  six minutes on Sparse. Fingers on the same gate, bulk and diffusion nets are
  now merged back into one multi-finger device (``layout/merge_fingers.py``,
  which keeps every capacitor and sums widths, areas and perimeters), which
  mixer_core.toml checks by LVS against the schematic. The same 10 ns run then
  takes 24.7 s, against 21.8 s for the schematic chain. conv runs on KLU too.

  The merge also sets the LO load. The kit's lv MOS model divides the outer
  gate fringe (cfrw) by ng, so one device of ng fingers carries it once. conv
  at tt on the circuits of commit 5aa67d6 with Magic's netlist as written
  (``signoff sim`` with the extracted netlist pointed at
  build/extracted/mixer_core.spice, 9.4 CPU minutes) drew 32.53 mW against
  31.49 mW with the merged core, over the 32 mW power row, with the gain
  within 0.02 dB. The chain's figures hold for the merged core alone.

Wire resistance of the mixer core
  The core's extraction is capacitance only, so no chain run saw the
  resistance of its wires. layout/ladder.py now stands in for a resistance
  extraction. layout/mixer_core.py records every conductor that it draws on a
  signal path (wires, cut arrays with their counts, pins, the rsil heads and
  each switch's gate, source and drain straps), and the ladder script puts a
  node at every cut, pin, junction and device terminal along each wire and
  writes the resistance between neighbours from the sheet and cut resistance
  of Magic's extraction tech file for the kit. The parameter wire picks the
  file's typical, high or low values with the kit's resistor corner. A
  switch's straps are lumped into the series resistance that gives the mean
  drop over its fingers, and the poly takes rsil's 7 ohm per square, since the
  tech file gives poly none. The result, build/ladder/mixer_core.spice, is the
  schematic's devices joined by those resistors. signoff/ladder.toml judges it
  alone at every corner (benches/ladder.sp): the spread over a path's twelve
  switch gates of the delay that the wires add at 800 MHz, and the change that
  the wires make to the centre against side weight, for every phase pair at
  0.804 and 2.404 GHz. Both are taken against the same netlist with the wires
  scaled to a thousandth, since the gates' own load differs between switches
  and dummies.

  Magic's own resistance extraction does run on this core (parasitics "rc"
  in a scratch copy of mixer_core.toml), and it served as a check of the
  ladder. The mean drop from a baseband port to a switch's source fingers
  agreed within 0.05 ohm on the drawing of 5d3caf1 (25.83 against 25.79 ohm
  for xi315's m1, 58.20 against 58.16 for xi045's and 39.62 against 39.64 for
  xi000's), and within 2.5 % on the redrawn core (5.33 against 5.39 and 3.66
  against 3.75 ohm). The gate paths agree once the ladder's poly is taken
  out, since Magic gives poly no resistance. That extraction marks every rsil
  unit postsim=1, which makes the kit's model leave its head contacts (4.5 ohm
  a head) and head capacitance to the extraction. The capacitance-only
  extraction that the chain uses leaves the units unmarked, so their contacts
  stay in the model, as they do in the ladder.

The drawn core of 5d3caf1 lost HR3 to its wires
  With the ladder of the drawing as it stood (the shapes unchanged, compared
  polygon for polygon), the ladder rows read an LO spread of 3.10 to 4.93 ps
  and a weight error of 8.1 to 13.0 % over the four corners, against 0.1 ps
  and 0.2 %. From RF pin to baseband pin a section's path held 98 to 143 ohm
  of wire beside R1 of about 1 kohm, and a gate path 94 to 138 ohm, of which
  74 ohm (side) and 89 ohm (centre) were the poly strap, contacted once at its
  end. In the schematic chain (``make ladder_chain``) hr3 with that ladder core
  read HR3 40.40 / 38.10 dB (I / Q) at tt and 40.66 / 38.70 dB at ss_cold,
  against 55.39 / 55.39 and 52.33 / 52.33 dB with the schematic core, and HR5
  50.25 / 50.32 and 46.86 / 45.82 dB against 68.49 / 68.48 and 59.52 / 59.52
  dB. The causes were the LO and baseband buses on 0.4 um of Metal2 fed from
  one end, the string-end tracks on 0.4 um of Metal3 up to 100 um long (38 to
  50 ohm), one cut of the same size in series with every switch whatever its
  weight, one poly contact a switch, and centre-string links twice the length
  of side-string links at the same width.

  The fix is a redraw in which every wire and cut in series with a section has
  the section's weight, its resistance going as 1/fingers. Each section's
  switches sit under its own columns, so that a string end reaches its two
  drains by a short Metal2 path (riser, run, stub, fork bar and drops) whose
  pieces are as wide as their length times the section's fingers. The LO and
  baseband buses are TopMetal2 fed at the middle, reached by TopMetal1 risers
  and cut stacks of fingers cuts, and the RF pair is TopMetal1 over the array,
  also fed at the middle. Each finger has its own poly contact on a Metal1
  strap, and the centre strings' links are 2.16 times as wide as the side
  strings', which gives both strings the same share of link resistance once a
  link is taken a third of a head contact short of its head-to-head length.
  The ladder rows then read 0.018 to 0.031 ps and 0.042 to 0.075 % over the
  four corners (``signoff run signoff/ladder.toml`` at e9a5222, whose wires
  the later LO trim leaves unchanged), and in the
  schematic chain hr3 with the new ladder core reads HR3 55.14 / 55.48 dB at
  tt and 52.20 / 52.45 dB at ss_cold, within 0.26 dB of the core without its
  wires. HR5 reads 68.63 / 68.70 dB at tt, within 0.22 dB, and 59.92 / 59.85
  dB at ss_cold, 0.33 and 0.41 dB above the core without its wires. DRC and
  LVS are clean and the core's own rows read a weight error of 0.155 to 0.169
  % and a skew of 0.64 to 1.27 ps.

  The planted fault tests/faults/centre_link_narrow.patch draws the centre
  links as narrow as the side ones, and the ladder's weight row then reads
  0.32 to 0.48 %.

The redrawn core's capacitance, LO loads and skew
  In the chain with the extracted core (C only), hr3 on the first redraw
  (e9a5222) read HR3 59.82 / 60.72 dB and HR5 56.19 / 56.69 dB at tt, against
  57.18 / 58.02 and 62.43 / 63.24 dB on the core of 5d3caf1 in runs started
  together, and HR3 52.16 / 52.25 and HR5 56.22 / 56.32 dB at ss_cold against
  CI's 52.10 and 59.49 dB. The ladder runs above rule out the wires'
  resistance, so the change lies in the extracted capacitance. Two things
  moved. The eight LO nets were no longer equally loaded, 125.0 to 134.8 fF
  in all against 68.5 to 70.0 fF, growing with the depth of their bus, and the
  core bench's side against centre skew rose from 0.49 to 0.91 ps at tt, the
  centre branch later, since the centre strings' wider links put 0.21 fF more
  on each inner node and the side strings' end nodes lost the long tracks'
  capacitance that had delayed the side branch.

  Each was tried on its own in hr3 at tt and ss_cold, every drawn variant
  with DRC and LVS clean:

  ==================================================  =============  =============  =============  =============
  Core (extracted, C only)                            HR3 tt         HR5 tt         HR3 ss_cold    HR5 ss_cold
  ==================================================  =============  =============  =============  =============
  e9a5222                                             59.82 / 60.72  56.19 / 56.69  52.16 / 52.25  56.22 / 56.32
  the same, LO to baseband capacitors put to ground   59.88 / 60.71  56.20 / 56.70  not run        not run
  the same, LO loads made equal by capacitors to vss  61.44 / 61.44  57.76 / 57.79  not run        not run
  baseband buses nearest the row, grounded strips     58.37 / 59.91  55.31 / 56.40  51.48 / 51.56  55.65 / 55.74
  the same with 0.26 um side links                    59.14 / 60.28  55.92 / 57.08  51.36 / 51.53  55.93 / 55.97
  Metal1 flags on the side links (skew 0.01 ps)       55.73 / 56.33  64.38 / 65.33  50.78 / 50.98  58.10 / 58.28
  Metal1 trim under the gate risers (LO_TRIM)         61.38 / 61.51  57.73 / 57.82  52.37 / 52.42  56.64 / 56.71
  ==================================================  =============  =============  =============  =============

  The LO loads cost HR3 and HR5 about 1.5 dB, while 424 fF of LO to baseband
  coupling where the baseband risers cross the LO buses cost nothing. A Metal1
  trim of 0 to 19.3 um under each net's four gate risers, set from the
  extraction, now brings the eight nets to 134.44 to 134.83 fF, and it is
  kept. The skew trades HR3 against HR5: flags of 4.2 um on the side links
  took it to 0.01 to 0.03 ps at every corner and HR5 up by 8 dB, but HR3 fell
  to 55.73 dB, close to the schematic chain's 55.39 dB. So the extracted
  skew offsets the error that the schematic itself carries at the third
  harmonic (the 12:17 count is 0.174 % off sqrt 2), and with HR3 the
  headline, the flags are not kept. HR5 stays 2.9 dB (ss_cold) to 5.4 dB (tt)
  below the core of 5d3caf1, every HR row met, the stretch rows too.

The first redraw's quads touched
  With a column pitch of 20.75 um the two centre sections' quads of switches
  (41.28 um each) stood 0.22 um apart, so DRC found TopMetal1 risers under the
  1.64 um spacing and LVS found ii_n, iq_p and vss shorted through the grounded
  fin between them. The pitch is now 21.6 um, a quad and one device gap to each
  section, and both are clean.

A merge change built on a misread netlist
  The first look at Magic's resistance extraction showed every rsil unit marked
  postsim=1, which drops the model's head contacts, and layout/merge_fingers.py
  was changed at e9a5222 to remove the mark. The capacitance-only extraction
  that the chain uses carries no such mark (a unit reads 59.1 ohm there, as in
  the schematic, against 50.1 ohm marked), so the change did nothing, and it was
  taken back at 3c4458e.

Cost of the redrawn core
  In hr3 runs at tt started together on this machine, the redrawn core's
  extraction (1 887 capacitors against 2 124) took 54.9 and 302.7 CPU seconds
  for the fundamental and harmonic transients, against 58.3 and 329.1 s for
  the core of 5d3caf1, 0.92 of it, with the same 89 576 harmonic steps.
  signoff/ladder.toml adds about 25 CPU seconds a corner and as much again
  for its planted fault.

Mismatch
--------

Splitting HR over mismatch by device class
  Sample 5 is the worst of the ten at tt in CI and at every corner of make
  mismatch, so the split ran hr3 on it at tt and at ss_cold. Each run took the
  deck that ``signoff sim`` writes for that sample and kept mismatch on in one
  class of devices, with ``mm_ok=0`` on every other kit device.

  Note that ``mm_ok=0`` does not leave the other instances' draws alone. With
  it on every class but the LO buffers, the buffers' gate edges in sample 5
  came out unlike those of the whole sample (one fall 5 ps apart), and no
  other class alone moved any edge by more than 0.2 ps, so the buffers had
  been given other numbers. The kit's mismatch sections pass
  ``(mm_ok != 1 ? 0 : 1)`` as the sigma argument of every ``agauss``, and an
  instance switched off that way evidently takes no number from the
  generator, so every later instance moves one draw along. The split
  therefore ran on a scratch copy of the kit's model folder in which that
  argument reads ``(mm_ok != 1 ? 1e12 : 1)``, which still takes each number
  and scales it to nothing. With it, the buffers alone gave the whole
  sample's gate edges within 0.17 ps. A split made with the kit's own
  ``mm_ok=0`` is a different sample, and its figures are not used here.

  HR3 and HR5 of I and Q in dB, hr3 bench with the extracted core, on the
  circuits of commit 0a72cc9:

  =======================  ===============  ===============  ===============  ===============
  Mismatch on              tt HR3           tt HR5           ss_cold HR3      ss_cold HR5
  =======================  ===============  ===============  ===============  ===============
  every device             42.21 / 43.00    49.26 / 49.81    40.46 / 40.62    47.01 / 46.60
  none                     57.82 / 56.91    64.04 / 62.95    SS_NONE
  LO buffers               41.91 / 42.96    49.03 / 50.04    40.14 / 40.55    46.76 / 46.62
  switches and dummies     59.59 / 56.15    62.48 / 63.49    53.38 / 50.92    60.72 / 59.22
  rsil strings             58.46 / 57.35    64.21 / 63.36    52.61 / 51.37    60.92 / 58.89
  LNA and balun            57.82 / 56.91    64.04 / 62.94    52.34 / 51.28    61.27 / 58.95
  TIAs                     57.81 / 57.03    63.98 / 62.92    52.45 / 51.46    61.58 / 59.11
  bias                     57.81 / 56.94    64.06 / 62.96    52.33 / 51.29    61.27 / 58.94
  =======================  ===============  ===============  ===============  ===============

  The whole-sample run at tt gives CI's 42.21 and 49.26 dB for sample 5. The
  LO buffers take the whole loss at both corners. Every other class leaves
  HR3 within 1.8 dB of the circuit without mismatch, and the switches move it
  most (1.8 dB up on I and 0.8 dB down on Q at tt), so they are next in line
  once the buffers are mended.

Inside the LO buffers
  hr3 costs about ten CPU minutes a run, so the buffers were split further
  with a cheaper proxy: a 7.5 ns transient of the same chain deck, the eight
  gate nets' crossings of vddlo/2 in its last LO period, and the third and
  fifth harmonics of each path's weighted switching waveform built from those
  crossings. It has no front end or baseband in it, so it reads about 15 dB
  high without mismatch (69.4 / 70.8 dB against hr3's 57.8 / 56.9 dB), but it
  follows the loss: 41.2 / 41.0 dB for the buffers alone in sample 5 against
  hr3's 41.9 / 43.0 dB. With the scratch kit copy, mismatch on one stage of
  the three gave 47.7 / 46.9 dB (the 1.5 um input stage), 45.8 / 49.2 dB (the
  6 um stage) and 56.4 / 57.9 dB (the output stage). A second copy with the L
  and W draws alone gave 45.3 / 44.0 dB, and one with the threshold and
  current-factor draws alone 49.2 / 52.7 dB. So the absolute L draw, which
  every L = 0.13 um device takes whatever its width, matters more than the
  area-scaled threshold, and the small early stages carry most of it. The
  gm/ID tables show why L counts twice at that length: VGS at gm/ID 10 rises
  76 mV from L = 0.2 to 0.13 um at tt, so 2 nm of L also moves the threshold
  by about 2 mV.

  The time error of an edge grows with the delay of the chain, and the three
  tapered stages took 142 ps from the LO's 50 % point to the gate's. Each
  candidate below ran the proxy with the buffers' mismatch on in samples 1 to
  6 (10 for the one chosen); a two-stage buffer does not invert, so the top
  level drives each gate net from its own phase.

  ==============================  ============  ===========  ==========  ==============  =========
  Buffer (nmos/pmos um, L 0.13)   Edge spread   Proxy HR3    Proxy HR3   vddlo current   LO input
                                  rms, ps       worst, dB    median, dB  at 800 MHz, mA  load, fF
  ==============================  ============  ===========  ==========  ==============  =========
  1.5/3.5, 6/15, 24/60 (before)   2.16          41.01        44.70       3.57            10
  3/7, 12/30, 24/60               1.67          44.52        48.72       4.01
  6/15, 24/60                     1.26          47.51        52.76       3.28
  12/30, 24/60 (chosen)           0.84          51.41        55.99       3.44            70
  16/40, 24/60                    0.78          52.52        55.62       3.53
  15/38 at L 0.2 um, 24/60        0.69          51.89        56.03       3.57
  ==============================  ============  ===========  ==========  ==============  =========

  The chosen buffer puts 63 ps between the LO's 50 % point and the gate's, and
  the proxy without mismatch reads the same 69.1 / 70.8 dB as before. The last
  two gain little more for a larger input. The price is the LO input: each
  phase now loads the LO source with 70 fF (from the charge of one edge into
  the buffer with its 177 fF load), against 10 fF before, which the bench's
  100 ohm source turns into 7 ps of extra edge, the same on every phase. The
  LO generator outside felhr must drive it, about 0.17 mW a phase at 1.7 GHz.

Power-down mode
---------------

Settling after each enable
  Before the sequencer's counts were chosen, the receiver was woken with ideal
  enables (bias_en at 0.5 us, path_en at 2.1 us, lo_en at 3.7 us) at the four
  corners, in a scratch deck beside the wakeup bench. With the LNA's gate
  pre-charged by an nmos alone, the gate at ss_cold was still 22 mV short of its
  0.601 V at the end of 1.6 us of BIAS, and drifted on with a time constant near
  1 us through the 19 kohm gate resistor, so od and the supply current settled
  only about 0.85 us into PATH. The nmos had 0.48 V of VGS there, hardly above
  its threshold at -40 C. A pmos beside it made the pre-charge a transmission
  gate, after which the gate reached its 2 % band about 0.9 us after bias_en at
  ss_cold, the balun and TIAs settled within about 0.5 us of path_en, and the
  switch gates' kick on the balun outputs at lo_en died in about 30 ns. The
  counts of 64, 32 and 8 cycles cover these at 40 MHz with the last step's
  margin smallest (ready_margin_us 0.16 us at ss_hot in the wakeup bench).

Operating point of s11 at ss_cold
  With the power-down devices in, s11's operating point at ss_cold stalled in
  gmin stepping under the default solver, then in source stepping, and ran for
  over 14 minutes before it was stopped. Taking out any one block's new devices
  let it converge, so no one device was at fault; nf, loops, bw and startup
  converged at ss_cold unchanged. s11 now runs on KLU, which found the point at
  once, and read S11 -10.77 dB at ss_cold against -10.82 dB before the change
  (the pre-charge gate adds about 25 fF at the LNA's gate).

The sequencer at transistor level in ngspice
  felhr_ctrl as the kit's cells is 85 cells and about 1 700 PSP transistors. A
  deck of the sequencer alone at 16 MHz took 10 to 45 ms a step, against about
  3 ms for the whole analog chain, and stopped with 'timestep too small' at
  node vdd in most settings tried: tran steps of 2 and 10 ns, KLU and the
  default solver, gear and trapezoidal integration, gear of order 1, reltol
  1e-3, trtol 28 and 100, gmin 1e-10, rshunt 1e9 to 1e12, cshunt 1 and 10 fF,
  chgtol 1e-16, a 2 pF to 100 nF decoupling capacitor on vdd, 250 fF on each
  input pin and a start from a supply ramp rather than an operating point. It
  ran through with a 0.1 ns ceiling (0.6 us tried), with a 50 ps ceiling and
  100 ps clock edges (4.6 us), with trapezoidal integration and a 2 ns ceiling
  on the sequencer alone (6 us, 236 CPU s), and with the supply's 1 ohm replaced
  by 1 mohm (6 us at a 2 ns ceiling, 321 s, but not at 10 ns). Single cells
  (three inverters, one flip-flop, the clock gate) ran cleanly at 10 ns, at
  about 0.15 to 0.6 ms a step. The stops came at clock edges, after a step of
  several ns, with a floating stack node of the clock gate near -0.12 V. So the
  wakeup bench raises the enables on the sequencer's counts into the analog
  part, and the sequencer runs at transistor level only in pd and pd_lo, whose
  runs are a few clock cycles at a 0.5 ns or 20 ps ceiling, and in make
  crossings' top_ramp at a 0.1 ns ceiling. The whole top's wake-up from en
  now runs outside CI with step markers (Runs outside CI, Wake-up of the
  whole top), where the cause of the stops is also taken up.

Operating point of startup after the power-down devices
  In the CI run at 625dd07 startup's operating point (the live values, at full
  supply) needed source stepping and then ngspice's transient fallback at tt
  under the default solver. With the start-up branch open by the planted fault
  the same operating point at ss_cold failed gmin and source stepping and sat in
  the transient fallback until signoff's 1 800 s time-out, which set the faults'
  wall time of that run (298 s at 8fff7f4). The singular-matrix warnings named
  floating nets of the extracted mixer core. With KLU in the deck, as in s11,
  the operating point converges in gmin stepping in about a second at every
  corner, with and without the fault, and the live values and ready_us are the
  same to the printed digits (2.8665, 4.9284, 3.3485 and 2.1695 us at tt,
  ss_cold, ss_hot and ff_cold on 5c09579). The fault is still caught: ready at
  11.26 us at tt and 5.32 us at ss_hot, never at ss_cold and ff_cold. The
  planted faults' patches were remade on today's bias_gen and lna, since they
  had applied with fuzz.

Cost of the power-down mode
  Runs started together on one machine, each ngspice run's CPU read by
  /usr/bin/time (user and system) around it, ``--samples 0``:

  ================================  ==========  ==========  ======
  Benches, corners                  07e87d5     5c09579     Ratio
  ================================  ==========  ==========  ======
  conv, four corners                2 648       3 234       1.22
  hr3, four corners                 2 776       3 695       1.33
  model, four corners               845         1 047       1.24
  s11, bw, nf, loops, startup       678         564         0.83
  pd, pd_lo, wakeup at tt           none        935
  Every ngspice run                 6 947       9 475       1.36
  The whole, flow and Python too    7 293       10 019      1.37
  ================================  ==========  ==========  ======

  07e87d5 is the design before the mode and 5c09579 the mode with a
  two-inverter enable in each LO buffer. The flow bench printed 92 CPU s of
  OpenROAD. pd_lo ran last, when three more runs had been started beside it, so
  its 650 s is high against the 464 s of the CI run at 625dd07. Most of the
  growth is in the steps. The power-down devices took the chain from 129 to 193
  MOS, and hr3's harmonic run went from 89 579 steps at a 5 ps ceiling to
  101 518 at 3.5 ps (Step ceiling of hr3's transients). s11 and startup got
  cheaper on KLU.

  The enables that sit still in the chain benches cost little, because their
  nodes do not move. The devices that the LO drives do, namely each buffer's
  series nmos and hold pmos. Three levers were tried:

  - One enable for the eight buffers (f16934d) in place of eight, 28 fewer MOS.
    In an 80 ns cut of conv at tt started together with both designs it took
    8.14 ms a step against 8.52 ms with eight enables and 7.20 ms before the
    mode. HR3, HR5, gain, power, pd and wake-up at tt moved by 0.03 or less.
  - Grounding the extracted core's coupling capacitors under 0.05 fF at both of
    their nets (983 of 2 124, 18 fF in all, each net's total kept). It moved the
    core bench's weight error from 0.1717 to 0.1856 % on I at ss_cold and the
    skew from 0.56 to 0.33 ps, so these couplings matter at the level of the
    weight's 0.2 % limit. It was not kept.
  - KLU in startup, which also ended the fault's time-out (Operating point of
    startup after the power-down devices).

  Runs of conv and hr3 at tt started together on 07e87d5 and f16934d took 572
  and 677 CPU s for conv (1.18) and 634 and 814 s for hr3 (1.28). hr3's
  harmonic run took 5.34 and 5.93 ms a step, and its fundamental run 6.67 and
  7.96 ms. The whole run with the single enable was not repeated against
  07e87d5. Scaling the table's conv and hr3 by these two ratios, with the model
  at 1.24 and the ten mismatch seeds as hr3 at tt, puts the whole near 1.28
  (about 17 400 against 13 600 CPU s), against the 15 % allowed, so it stays in
  signoff/pending as ``ci_cost``.

The shared LO enable and the model bench
  The first CI run with one LO enable (cc4ff36) ended SIGNOFF FAIL: iip3 and
  model_gain had no value at any corner. lo_enable sat in lo_buffer.spice
  beside lo_buffer, signoff's cell netlist takes only the subcircuit that names
  each cell, and the model bench builds its decks from that netlist, so its
  front-end deck stopped on an unknown subcircuit. The chain benches include
  design/felhr.spice whole and had run. lo_enable now has its own file and cell.

Power-down current with the LO running
  The first pd deck averaged the vddlo current over five LO cycles at 1.7 GHz
  right after the LO started, under gear, and printed -4.03 uA at tt (review of
  the power-down design). Gear's integration of these capacitive currents was
  off by several uA either way, and the LO's coupling into the disabled buffers
  took about ten cycles to settle. pd_lo now runs the LO at 1.7 GHz with clk at
  40 MHz for 60 ns under trapezoidal integration and averages over the last
  50 ns, two clock cycles and 85 LO cycles: 0.874 uA at tt with a 20 ps ceiling
  and 0.874 uA with 10 ps, of which 0.12 uA from vddlo (0.06 uA over the last
  25 ns). The held-LO runs of pd read 0.270, 0.489 and 0.865 uA at tt with clk
  stopped, at 16 MHz and at 40 MHz under trapezoidal integration, against
  0.249, 0.471 and 0.816 uA under gear. Nearly all of the clock's share is the
  clock gate's own clock inverters, which toggle with en low.

The routed netlist against the RTL
  The logic bench also runs felhr_ctrl's testbench on the routed netlist of the
  stock flow, with the kit's cell models and no delays. It routes the sequencer
  itself, as the flow bench does but in a folder of its own (about a minute on
  one core), because signoff runs the two benches side by side and benches share
  no results. The stimulus is the RTL's, less the cases that set flops from the
  testbench (unknown flops, the random power-up seeds and the forced READY of
  the design review's finding 38). The netlist's flops start unknown in the
  first reset case instead.

  On the RTL and flow of 5d3caf1 both took 107 rising clk edges from en to ready
  at 40 MHz and at 16 MHz: two of the synchroniser, one to leave OFF, then 64,
  32 and 8. ready rose 2.6595 and 6.6532 us after en in both, and the netlist
  failed no check. The RTL of a0d14c8 (counts 64, 64 and 16) through the same
  flow and testbench took 147 edges in both. So we found no difference in cycles
  at either commit. The time from en to ready is not a whole number of cycles,
  since en rises 3 ns after a falling edge: 2.6595 us is 106.4 periods at 40
  MHz, so whole periods of that time read one less than the edges that the
  sequencer counts. The bench now compares edges, prints them, and fails if the
  netlist and the RTL differ.

  A run with the slow corner's delays (OpenSTA's SDF of the routed design at
  1.08 V and 125 C) also took 107 edges at both clocks, about 1.6 ns later. It
  is not part of the bench, because it fails the testbench's checks within 0.1
  ns of en or rst_n falling, which assume zero delay. The zero-delay run is
  sound because every flop sits two buffers down the clock tree, so none takes
  its clock a delta cycle after its neighbour's data has moved. The random
  starts set flops, so they are judged on the RTL alone.

The step encoding of the routed netlist
  Yosys in the stock flow took step for a state machine and recoded it one-hot
  into five flops, OFF among them as a flop that resets high, beside ready_q and
  the enables: 17 flops in the routed netlist of 6990343. Those codes are not
  the RTL's, and the recoded logic tests each step on its own hot bit alone, so
  the 27 unused codes of five flops did whatever that logic made of them. That
  an unused code goes to OFF on the next edge was therefore shown for the RTL
  only. ``(* fsm_encoding = "none" *)`` on step now keeps Yosys' FSM passes off
  it, in the flow and in ``make ctrl`` alike.

  The routed netlist now holds step in the RTL's four-bit code, OFF all zero,
  in four flops: step[0] to step[2] of their own, and step[3] in ready_q's flop.
  Yosys merges those two because they take the same next value and reset
  together. In the RTL they are equal from the first edge or reset on, so every
  state of the netlist is a state of the RTL. The netlist has 15 flops, and
  synthesis gives 110 cells in 1 656 um2 against 101 in 1 707 um2. ``make
  ctrl`` gives 78 cells, 15 of them flops, against 85 and 17.

  The testbench now forces each of the eleven unused codes for one rising edge
  at 40 MHz, in BIAS, PATH, LO or READY, on the RTL and on the routed netlist.
  On the RTL it sets step. On the netlist it forces the four flops' outputs, bit
  3 on ready_q, and releases them after the edge, when they show what the flops
  took. Each case needs OFF in the flops and every output off after that edge,
  then a whole sequence. A copy of the RTL whose unused codes keep their step
  failed the cases with 10 failures. Since the netlist's cases name those
  flops, a netlist whose step flops are any others, such as the five of the
  recoded machine, is not simulated and counts as a failure.

  At first the bench stopped with an error there instead. CI at c1d426a then
  failed the planted fault ctrl_sync_clear, whose clock-edge clear leaves the
  synthesised netlist with no step flops of those names: the logic row gave no
  value rather than a failure, and signoff counts only a row that goes from
  pass to fail. The mismatch now prints a FAIL line and counts one failure, and
  under the patch the bench reads 725 failures.

  We ran the logic and flow benches with ``signoff sim --samples 0 -j 1``, the
  three pytest files of the logic, the flow and the benches (53 passed) and
  ``make ctrl``, but not CI. The logic bench gave failures = 0, with 73 cases on
  the RTL and 54 on the routed netlist, 107 rising clk edges from en to ready at
  40 and 16 MHz in both (2.6595 and 6.6532 us) and the forced READY as its one
  listed miss. The flow gave setup slack of 17.75 ns slow and 19.03 ns fast, hold
  slack of 0.380 and 0.097 ns, no DRC violations, no unrouted nets and 126 cells,
  against 18.18, 19.20, 0.446 and 0.120 ns and 117 cells at 6990343. Hold at the
  fast corner is positive but now sits under the 0.1 ns margin that the repair
  aims for. pd and pd_lo, which simulate the netlist of ``make ctrl``, and
  ``make wakeup_top`` were not run again on its 78 cells.

Runs outside CI
---------------

Supplies apart and the whole top from a ramp
  ``signoff run sweeps/split.toml -j 4`` on commit 7c90e61 (the first three
  jobs beside the quick corner runs, the rest beside the CI run at 7a98be6 at
  the lowest priority). pd_split holds en low and clk stopped and gives the
  supply current of vdd and vddlo together, with the LO held and then at
  1.7 GHz, in uA, and the largest level on a switch gate net with the LO
  running:

  ===========  ================  ======  ======  ===========
  Corner       vdd, vddlo (V)    Held    LO on   Gate, mV
  ===========  ================  ======  ======  ===========
  tt           0, 1.32           0.080   0.342   5.6
  tt           1.08, 1.32        0.236   0.508   5.6
  tt           1.32, 1.08        0.332   0.604   5.9
  ff 105 C     0, 1.32           4.408   4.459   6.2
  ff 105 C     1.08, 1.32        17.29   17.35   6.2
  ff 105 C     1.32, 1.08        18.76   18.69   6.4
  ===========  ================  ======  ======  ===========

  With vdd at 0 the buffers stay disabled and every switch gate stays within
  7 mV of vss, so no buffer runs from vddlo alone and no device is partly on.
  The LO adds about 0.27 uA at tt, the buffers' input stages charged and
  discharged through their own gate capacitance. At ff and 105 C the
  current is leakage, about 4.4 uA of it in the eight buffers from vddlo; the
  plan records these corners and sets no limit there. With vdd at 1.32 V and
  vddlo at 1.08 V at ss_cold, conv read gain_db 25.59/25.61 dB and edge_gain_db
  24.02/24.04 dB, and hr3 read HR3 51.05/49.93 dB and HR5 58.56/56.58 dB
  (I/Q), against 52.13/53.20 and 59.56/61.97 dB with both supplies at 1.08 V
  in the quick runs on the same design (5 ps ceiling there, 3.5 ps here), so
  the buffers' slower edges at the lower vddlo cost about 2 dB of HR3 and
  every row still holds.

  top_ramp woke the whole top, felhr_ctrl as the kit's cells at transistor
  level, from a 1 us supply ramp at tt with en high and rst_n held low until
  1 us after vdd was up, at a 0.1 ns ceiling, in 4 753 s of the sweep's wall
  time at the lowest priority. With vddlo and vdd together, ready rose
  2.676 us after rst_n and 0.180 us after the last node (the mixer strings'
  common mode) had settled within 2 %; with vddlo 2 us ahead, the same, and
  vddlo drew 0.18 uA while vdd was still at 0. Neither run stopped with
  'timestep too small'. The 10 us lead of the plan was shortened to 2 us,
  because the longer lead only adds time in the state that pd_split holds
  with vdd at 0, and at a 0.1 ns ceiling every microsecond costs about ten CPU
  minutes. ``make crossings``' first configuration, sweeps/crossings.toml, was
  not run again on the design with the power-down devices.

Wake-up of the whole top
  benches/wakeup_top.sp is wakeup on felhr_top, felhr_ctrl as the kit's cells
  at transistor level, with wakeup's node list and figures (felhr.post
  wakeup_top, which averages the vdd current over one clock cycle, since that
  current now also feeds the cells' clock edges and reads up to 12 ns after
  ready otherwise). It starts in power-down at its operating point with en low,
  rst_n high and clk stopped low; clk starts with en, its first rising edge a
  quarter cycle later, runs 112 cycles (five more than the sequence needs) and
  stops low, as the port table allows once ready is high. It is a bench with
  no row (``make wakeup_top``, outside CI), and wakeup_top stays in
  signoff/pending.

  Attempts, tt, clk at 40 MHz unless named, by hand on a copy of the signoff
  run folder with the machine loaded (eight other ngspice until 17:15 UTC).
  CPU is ngspice's rusage trantime; on a run that stops it counts the
  analysis time twice (A rerun with all nodes saved: 124 s of trantime, 68 s
  of process CPU), so the process CPU is given beside it. Each run but A and
  the corner runs stopped at 1.5 us, 1 us after en and 40 clock cycles:

  ====  ==========================================  ===========  ============  ===========================
  Run   Setting                                     Reached, us  CPU, s        Outcome
  ====  ==========================================  ===========  ============  ===========================
  A     trap, 2 ns ceiling, 40 MHz (signoff sim)    0.944        166.9         timestep too small, vdd
  A     the same at 16 MHz                          0.641        49.3          timestep too small, vdd
  E1    trap, 2 ns, itl4 100                        0.944        134.3 (74)    the same step, same place
  E7    trap, 2 ns, trtol 1, reltol 1e-3            0.832        118.3 (66)    timestep too small, vdd
  E8    trap, 1 ns ceiling                          1.344        302.1 (157)   timestep too small, vdd
  E2    trap, 2 ns, trtol 1                         1.5          280.5         ran through
  E5    gear, 2 ns, trtol 1                         1.5          400.7         ran through
  E3    trap, 2 ns, step markers                    1.5          265.9         ran through
  E4    trap, 10 ns, step markers                   1.5          268.5         ran through
  E6    trap, 2 ns, step markers, reltol 1e-3       1.5          237.6         ran through
  E9    gear, 2 ns, step markers                    1.5          325.7         ran through
  ====  ==========================================  ===========  ============  ===========================

  The step markers are five pulse sources that drive nothing and stop with the
  clock; their corners are breakpoints every 0.1 ns across each 1 ns clock
  edge and every 0.25 and 0.5 ns for 3 ns after it. After a breakpoint ngspice
  takes a tenth of the gap to the next one, so the step stays under 0.1 ns
  where the cells switch and grows back to the 2 ns ceiling between edges:
  the ceiling only during clock edges. Each run that went through spent
  about 200 accepted steps a clock cycle, most of them in the 2.5 ns after
  each edge, so a 112-cycle wake-up costs about 850 CPU s whatever the
  clock; E3's setting went into the deck at the project's reltol 1e-4,
  as E6's 11 % did not seem worth a looser tolerance beside E7's stop.

  Cause of the stops. In A the step after the breakpoint at the start of
  clk's falling edge was 62 ps and doubled to 125 and 250 ps along the edge's
  straight ramp, which has no curvature for the truncation error to see; the
  next step of 250 ps met the clock gate's and the flops' switching, Newton
  failed, and ngspice cut the step by eight at a time to 2.5e-21 s, with
  'singular matrix' at a flop's internal node (x77.db) on the way, and
  stopped. That it fails at steps where every node's capacitance pins it, and
  equally with 100 Newton iterations (E1), points at the restart rather than
  the step: ngspice (dctran.c, built without PREDICTOR) retries a failed step
  from the last Newton iterate, not from the last accepted point, and the
  built-in MOS models then take their terminal voltages from their own state
  vectors (MODEINITPRED), but an OSDI device such as PSP 103 is evaluated at
  that iterate as it stands (osdiload.c), so each retry starts where the
  diverged one left off. 'trouble with node vdd' names only the first node
  in order that has not converged. The floating stack nodes of the notes are
  real, but not the cause: at the stop one o21ai's stack node was at
  -0.123 V, another at -0.164 V and a flop's at 1.331 V against 1.192 V on
  vdd, charge-pumped by the clock edges and held only by junctions and
  leakage, and the runs that went through pass through the same levels. So
  whatever keeps the step small where the cells switch (a ceiling of 0.1 ns,
  trtol 1, or the markers) runs through, and anything that lets it grow there
  (a looser reltol, E7) stops.

  Corners, deck of commit 52c880a, ``signoff sim signoff/felhr.toml wakeup_top
  --corner tt,ss_cold,ss_hot,ff_cold -j 3``:

  ========  =====  =======  =========  =========  ======
  Corner    Clock  wake_us  settle_us  margin_us  CPU, s
  ========  =====  =======  =========  =========  ======
  tt        40     2.657    2.481      0.177      821.0
  tt        16     6.642    6.163      0.479      827.4
  ss_cold   40     2.658    2.484      0.174      886.5
  ss_cold   16     6.642    6.168      0.474      854.2
  ss_hot    40     2.658    2.492      0.166      852.1
  ss_hot    16     6.642    6.174      0.468      825.7
  ff_cold   40     2.657    2.471      0.186      804.7
  ff_cold   16     6.641    6.155      0.486      752.4
  ========  =====  =======  =========  =========  ======

  rf_cm settles last everywhere. The figures agree with wakeup's on the
  analog part (0.177 us at tt and 0.162 us at ss_hot at 40 MHz in the CI run
  at 625dd07); wake_us is a quarter cycle shorter, as clk's first edge comes
  a quarter cycle after en. The three corners ran side by side with other
  jobs on the machine, about 29 minutes of wall time for both clocks.

Mismatch at three corners
  ``make mismatch JOBS=8`` ran on commit 835fab1 (the redrawn core with its LO
  trim) at the corners ss_cold, ss_hot and ff_cold, 44 minutes of wall time on
  eight cores with nothing else running. Every sample gave its figures. Each is
  the worse of I and Q, in dB:

  =========  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
  Corner     Nominal  Seed 1   Seed 2   Seed 3   Seed 4   Seed 5   Seed 6   Seed 7   Seed 8   Seed 9   Seed 10
  =========  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
  HR3
  ss_cold    52.37    51.91    48.92    50.01    49.21    48.75    48.68    52.72    49.32    52.05    52.19
  ss_hot     58.61    54.53    51.86    51.41    54.11    52.41    50.22    59.83    50.36    53.11    52.79
  ff_cold    62.08    55.69    51.46    55.04    54.89    54.55    53.84    57.96    53.62    57.88    57.84
  HR5
  ss_cold    56.64    54.34    55.36    53.37    56.76    55.01    53.81    55.13    52.66    55.01    53.67
  ss_hot     56.99    53.77    54.17    52.52    57.97    55.92    53.18    55.62    51.92    52.74    52.64
  ff_cold    58.17    54.42    53.90    52.48    59.36    56.29    54.37    56.67    52.30    53.00    52.91
  =========  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======

  The worst HR3 is 48.68 dB at ss_cold (seed 6), 50.22 dB at ss_hot (seed 6)
  and 51.46 dB at ff_cold (seed 2), 0.8 to 2.2 dB above the core of a4efc7d
  below, and the worst HR5 is 52.66, 51.92 and 52.30 dB, all on seed 8, 2.4 to
  2.8 dB under it. Both rows' 34 dB and both stretch rows' 45 dB hold over the
  seeds at every corner.

  Before the redraw:

  ``make mismatch JOBS=8`` ran on commit a4efc7d (the kept decks of Sign-off
  cost, with the power-down devices and the shared LO enable) at the corners
  ss_cold, ss_hot and ff_cold, 43.5 minutes of wall time and 278 CPU minutes
  on eight cores, its last fifteen minutes on six of them beside the start of
  a two-core CI run. Every sample gave its figures. Each is the worse of I and
  Q, in dB:

  =========  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
  Corner     Nominal  Seed 1   Seed 2   Seed 3   Seed 4   Seed 5   Seed 6   Seed 7   Seed 8   Seed 9   Seed 10
  =========  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
  HR3
  ss_cold    52.10    50.68    47.89    52.82    48.43    50.48    49.30    51.74    52.86    51.55    52.63
  ss_hot     56.50    52.06    48.85    55.41    50.73    53.80    51.13    54.54    55.50    54.71    57.11
  ff_cold    56.19    51.13    49.26    57.04    50.71    54.43    52.65    54.04    53.58    53.55    55.95
  HR5
  ss_cold    59.49    57.47    56.03    56.39    57.68    57.06    55.97    58.51    55.49    59.36    58.77
  ss_hot     62.40    57.14    58.29    55.45    61.87    59.12    55.68    60.01    54.32    55.97    56.46
  ff_cold    62.24    56.93    56.36    54.43    61.66    58.42    56.22    58.58    53.83    54.95    55.21
  =========  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======

  The worst HR3 is 47.89 dB at ss_cold, 48.85 dB at ss_hot and 49.26 dB at
  ff_cold, all on seed 2 and all on I, and the worst HR5 is 55.49, 54.32 and
  53.83 dB, all on seed 8, so both rows' 34 dB and both stretch rows' 45 dB
  hold at every corner. The ten seeds at tt run in CI.

  The run before, on the two-stage buffers without the power-down devices,
  follows.

  ``make mismatch`` ran on the two-stage LO buffers with the harmonic run at
  trtol 28 (a clone of commit 9d989a3, whose circuits and decks equal those of
  508118b): ``MISMATCH_CORNERS=ss_cold JOBS=3`` and ``MISMATCH_CORNERS=ss_hot
  JOBS=5`` side by side, 50 minutes of wall time, the last ss_hot sample
  overlapping the first minutes of a CI run that a restart of the machine
  cut off; then ``MISMATCH_CORNERS=ff_cold JOBS=8`` on a clean clone of
  be9cbb6 after its CI run, alone on the machine, 1 497 s of wall time. All
  three ran before the bench LO started phases 180 to 315 high (commit
  8fff7f4), which moved the nominal figures at tt and ss_cold by 0.01 dB or
  less (Benches, Operating point of hr3's harmonic run); the seeds were not
  run again. Each figure is the worse of I and Q, in dB:

  =========  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
  Corner     Nominal  Seed 1   Seed 2   Seed 3   Seed 4   Seed 5   Seed 6   Seed 7   Seed 8   Seed 9   Seed 10
  =========  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
  HR3
  ss_cold    53.85    49.01    55.08    51.11    49.82    51.89    57.64    52.01    51.23    51.07    55.11
  ss_hot     57.90    49.36    59.10    52.29    50.98    53.40    57.27    48.29    52.67    53.24    59.49
  ff_cold    57.33    50.09    60.97    52.11    52.70    53.01    64.57    51.11    51.62    52.89    57.46
  HR5
  ss_cold    62.16    56.59    58.39    59.88    59.59    60.99    57.94    52.36    56.22    61.57    61.97
  ss_hot     62.35    53.33    57.02    60.49    64.55    63.36    54.38    49.33    53.95    58.72    58.92
  ff_cold    59.41    52.27    54.99    59.58    58.96    61.55    52.89    48.57    53.44    56.53    57.40
  =========  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======

  The worst HR3 is 49.01 dB at ss_cold (seed 1), 48.29 dB at ss_hot (seed 7)
  and 50.09 dB at ff_cold (seed 1), against 40.45, 40.49 and 43.27 dB (all
  seed 5) with the three-stage buffers in the run at commit 1a67ea4, and the
  worst HR5 52.36, 49.33 and 48.57 dB, so both stretch rows' 45 dB hold at
  all three corners, as they do at tt in the CI run at be9cbb6 (49.30 and
  48.76 dB, seed 7). Seed 5, which set every corner before, now reads 51.89,
  53.40 and 53.01 dB. At ff_cold every harmonic run's operating point
  converged by gmin stepping (Benches, Operating point of hr3's harmonic
  run); the ss_cold and ss_hot logs of the earlier clone were not kept.
  The nominal HR3 at ss_cold rose from 51.25 to 53.85 dB with the buffers, whose faster edges leave a shorter
  gap between the gates of a section (design notes, Harmonic rejection in the
  model). The worst seeds are no longer one sample at every corner, which
  fits a remainder of several sources of similar size rather than one
  device.

  The run at commit 1a67ea4, with the three-stage buffers and one tone per
  transient, gave for HR3:

  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
  Corner   Nominal  Seed 1   Seed 2   Seed 3   Seed 4   Seed 5   Seed 6   Seed 7   Seed 8   Seed 9   Seed 10
  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
  ss_cold  51.25    42.87    42.66    44.91    48.23    40.45    44.80    46.91    45.74    45.58    52.69
  ss_hot   56.09    43.67    44.21    46.50    52.60    40.49    46.52    50.47    46.37    47.13    50.72
  ff_cold  55.79    44.71    46.19    48.46    53.64    43.27    48.87    51.71    48.67    49.12    55.85
  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======

Crossings on the power-down design
  ``signoff run sweeps/crossings.toml -j 3`` on a clone of commit 5958d17 (the
  power-down devices and one LO enable) ended SIGNOFF PASS, 1 479 s in the spec
  check, beside two other jobs. Every row holds at all four crossing corners.
  The worst of I and Q at each:

  ==============================  ==========  ===========  ==========  ===========
  Figure                          ff_hot_low  ss_cold_bcs  ss_hot_bcs  ff_cold_wcs
  ==============================  ==========  ===========  ==========  ===========
  gain at 1 GHz, dB               24.37       20.90        23.59       25.85
  gain at 1.7 GHz, dB             23.55       19.80        22.70       24.65
  S11, dB                         -12.30      -15.03       -13.52      -14.77
  bandwidth, MHz                  20.25       45.10        26.18       25.66
  LNA loop margin, deg            167.9       156.4        161.7       158.8
  TIA margin, deg                 53.4        49.8         60.7        55.3
  CMFB margin, deg                72.3        58.9         65.9        66.0
  start-up, us                    2.29        2.82         2.02        3.93
  power at 1.7 GHz, mW            31.81       19.99        29.76       31.39
  balun imbalance, dB             0.89        0.86         0.51        0.08
  LNA VDS - VDSAT, mV             +38.7       +91.4        +29.0       +145.3
  xmcref VDS - VDSAT, mV          -165.1      -36.5        -145.9      -60.9
  ==============================  ==========  ===========  ==========  ===========

  Against the run at 6d1a199 below, no figure moved by more than 0.13 dB,
  0.2 degrees or 0.01 us. The LNA's input pre-charge and the other power-down
  devices change neither the match nor the loops.

Crossings
  ``make crossings`` ran on a clean clone of commit 6d1a199 (two-stage LO
  buffers, the LNA's bleed a drop below od), three jobs, 2 230 s in the spec
  check, and ended SIGNOFF PASS. Every row holds at all four crossing corners.
  The worst of I and Q at each:

  ==============================  ==========  ===========  ==========  ===========
  Figure                          ff_hot_low  ss_cold_bcs  ss_hot_bcs  ff_cold_wcs
  ==============================  ==========  ===========  ==========  ===========
  gain at 1 GHz, dB               24.35       20.85        23.56       25.84
  gain at 1.7 GHz, dB             23.53       19.77        22.69       24.64
  S11, dB                         -12.43      -15.13       -13.61      -14.89
  bandwidth, MHz                  20.25       45.07        26.18       25.66
  LNA loop margin, deg            167.9       156.4        161.7       158.8
  TIA margin, deg                 53.5        49.8         60.9        55.3
  CMFB margin, deg                72.4        59.0         66.1        66.0
  start-up, us                    2.29        2.82         2.01        3.92
  power at 1.7 GHz, mW            31.83       19.97        29.75       31.42
  balun imbalance, dB             0.89        0.86         0.51        0.08
  LNA VDS - VDSAT, mV             +38.6       +91.4        +29.0       +145.3
  xmcref VDS - VDSAT, mV          -165.2      -36.5        -145.9      -60.9
  ==============================  ==========  ===========  ==========  ===========

  Every LNA signal device is now in saturation at all four, where the run at
  commit 1a67ea4 had one 11.1 mV inside triode at ff_hot_low and one 15.2 mV
  at ss_hot_bcs, so ``lna_headroom_crossings`` leaves the pending list. The
  cascode reference xmcref stays in triode at all four
  (``lna_cascode_reference``), and the balun's imbalance still reaches
  0.89 dB (``balun_balance``).

Attempts on the LNA's headroom at the crossings
  At 1.08 V and 105 C od follows the supply 1.7 times over, because the bleed's
  gate sits at 0.6 od (od 0.41 V at ss_hot_bcs, 0.96 V at ff_cold), and
  xmcref is in triode (VDS 0.15 V against 0.26 V of VDSAT), so the cascode
  gate sits near vdd - 0.15 V and xm1's VDS carries the whole ss to ff spread
  of xm2's VGS. The headroom in all (200 to 250 mV) is enough, but badly
  shared: xm2 is 11 mV short at ff_hot_low, xm1 15 mV at ss_hot_bcs. A wider
  xmcref, tried in the review of the LNA bias change, did not help (design
  review, row 17). Each attempt below changed design/lna.spice on a copy of
  commit 95e23b7 and ran ``s11`` at the four signoff corners and at
  ff_hot_low and ss_hot_bcs.

  1. The divider's lower rhigh replaced by an NMOS copy of the bias current,
     so that the bleed's gate sits a fixed drop (on an rppd of l = 16 um)
     below od and od follows vdd one for one, and the cascode replica's rhigh
     from l = 4.5 to 5.0 um. lna_margin_v went to +47.9 mV at ff_hot_low but
     only +0.8 mV at ss_hot_bcs.
  2. As 1, with the bleed at L = 0.16 um, xmcref at 10 um in two fingers and
     the drop's rppd at l = 15.5 um. lna_margin_v is +94.6, +79.5, +42.4,
     +179.8, +38.6 and +29.0 mV at tt, ss_cold, ss_hot, ff_cold, ff_hot_low
     and ss_hot_bcs, and S11 -10.82 dB or better. ``nf`` and ``conv`` at
     ss_cold read 7.79 dB and 22.63 dB, against 7.65 and 22.84 dB in the CI
     run at 6b765e5, which ran the baseline in another session.

  Attempt 2 is now in the design (commit de87a80), with the buffer change
  that voided the mismatch runs anyway. On that commit ``s11`` reads
  lna_margin_v of +94.6, +79.5, +42.4 and +179.8 mV at tt, ss_cold, ss_hot and
  ff_cold, and S11 of -10.82 dB at ss_cold against -10.30 dB before. The
  crossings are in Runs outside CI.

Attempts on the cascode reference
  With the bleed fixed, xmcref is in triode at every corner
  (lna_cref_margin_v of -98.6, -55.0, -152.7 and -15.6 mV at tt, ss_cold,
  ss_hot and ff_cold on commit de87a80), so the cascode gate sits a small drop
  below vdd. The gate must sit at xm2's VGS plus xm1's VDS, and at ss, 1.08 V
  and 105 C with bcs passives vdd is 1.059 V behind the bench's 1 ohm, xm2's
  VGS is 0.71 V and xm1 needs 0.195 V, which leaves about 5 mV for xmcref's
  VDSAT and both margins together. No size of xmcref alone can fit there.
  Each attempt below ran on a copy of commit 0a72cc9 with the bleed change of
  attempt 2, first as operating points and then as ``s11`` at the four signoff
  corners and the four crossings.

  3. xm2 twice as wide, the replica's rhigh at 4.88 um, xmcref 100 um at
     L = 0.5 um. xmcref stayed 82.5 mV inside triode at ss_hot, because its
     VDS follows the replica's gate voltage and not xm2.
  4. A sweep of xm2 at 1.5, 2 and 3 times its width against the replica's
     rhigh (1.5 to 2.8 um), with xmcref and its diode at 150 um and L = 0.2 um
     in weak inversion. At 1.5 times the worst margin was +6.0 mV at best. At
     3 times (rhigh 2.0 um) every margin was at least +37.7 mV, but S11 fell to
     -6.76 dB at ss_cold.
  5. xm2 at twice its width, rhigh 2.2 um, xmcref and its diode 150 um, and
     Rf from 450 to 410 ohm to hold S11. Every margin is positive at all eight
     corners (xmcref +22.3 mV at ss_hot, the least), but at ss_cold S11 is
     -8.91 dB, NF 8.51 dB and the gain 21.38 dB, against -10.30, 7.65 and
     22.84 dB before.

  Attempt 5 meets the target at a cost of 1.5 dB of gain, 0.9 dB of NF and
  1.4 dB of S11 at ss_cold, where the NF and S11 rows would keep only 0.5 and
  0.9 dB, for a bias device that sets no signal. It is not in the design, and
  ``lna_cascode_reference`` stays listed. The stage without a stacked cascode
  (a current-reuse inverter with resistive feedback) was not tried.

Attempts on the balun's balance
  Both halves move, in opposite directions. The CG sink runs at 0.14 to
  0.26 V of VDS against its diode's 0.49 V, so its copy of the reference
  falls at cold (28.9 times at tt, 24.2 at ss_cold), while the CS device's
  drain is squeezed at hot and low supply (0.37 V at ff_hot_low against
  0.58 V at tt), so its copy falls there and its gds reaches 1.8 mS beside
  2.6 mS of load. The CG side is 0.82 dB low at ss_cold and 0.79 dB high at
  ff_hot_low, a 1.74 dB spread, so a new resistor ratio alone cannot reach
  0.5 dB. Each attempt changed design/balun.spice on a copy of commit 95e23b7
  and ran ``s11`` at the four signoff corners and the four crossings. All
  three feed the CG replica node from the CS drain, a small change of
  topology.

  ===========  ========  =========  =========  =========
  Corner       Design    Attempt 1  Attempt 2  Attempt 3
  ===========  ========  =========  =========  =========
  tt           0.21      0.44       0.14       0.21
  ss_cold      0.82      0.16       0.20       0.46
  ss_hot       0.67      0.73       0.29       no .op
  ff_cold      0.16      0.28       0.12       0.19
  ff_hot_low   0.88      1.14       0.79       0.43
  ss_cold_bcs  0.86      0.08       0.24       0.46
  ss_hot_bcs   0.50      0.60       0.17       0.25
  ff_cold_wcs  0.08      0.40       0.18       0.15
  ===========  ========  =========  =========  =========

  Amplitude imbalance in dB. Attempt 1 put a 2.7 kohm rppd from the CS drain
  to the replica node over an rhigh replica; attempt 2 raised it to about
  10 kohm and took the replica current back out with an NMOS copy of the
  reference; attempt 3 lengthened the replica and trimmed the CG load to
  about 270 ohm. S11 and lna_margin_v did not move in any of them. Attempt 3
  meets 0.5 dB at seven corners, but its operating point at ss_hot stalled in
  gmin stepping for 24 minutes and was stopped, so it has no figure there.
  The phase imbalance, which the plan also bounds (5 degrees), is 5.12
  degrees at ss_hot and 6.34 degrees at ff_hot_low in the design, and 4.72
  degrees or less in every attempt where it converged. None is in the
  design, and ``balun_balance`` stays listed with the design's 0.88 dB and
  attempt 2's 0.79 dB as the best that converges everywhere.

Bandwidth from RF with the LO running
  ``make bwcheck JOBS=2`` on commit 95e23b7 (extracted core) ran bw and
  bw_tran at ss_hot, where bw is least, in 21 minutes of wall time. Two tones
  of -40 dBm at 1.000 and 1.009 GHz with the LO at 997 MHz gave 26.36 dB of
  conversion gain at 3 MHz IF and 24.50 dB at 12 MHz on both paths. The fall
  from 3 to 12 MHz, 1.86 dB on I and 1.85 dB on Q, is within 0.1 dB of the
  1.78 dB that bw's .ac reads in state 0 between the same two frequencies,
  so the bw row (16.08 MHz there) stands for the running mixer as well.

nf with the extracted core
  The nf deck holds two copies of the chain. With the extracted core its
  operating point crawled through gmin stepping for over 11 CPU minutes at
  each corner, because Magic ties floating metal to ground through 1e15 ohm.
  ``.options rshunt=1e12`` in the nf deck brings it under a minute, and NF at
  tt reads 6.02 dB against 5.99 dB on the schematic core.

Sign-off cost
-------------

A machine of this kind may have two cores, and on two cores the sign-off of
40b756f did not finish inside CI's 120 minutes (hr3's tenth seed at tt was
still running at 119 minutes). The levers below were measured on 30 ns cuts of
hr3's harmonic run and of conv's 1 GHz run, plain decks in sweeps/levers/
run through ``signoff sim sweeps/levers.toml``. They were first run with
40b756f's pulse LO, ceilings (3.5 and 20 ps) and trtol, and each lever was
applied to a copy of that run's deck and cell netlist; the decks now carry
the kept settings. The 22 cuts in the table ran eight at once on this machine, so
the times carry the load of eight runs and compare within the table only.
Steps and Newton iterations come from ngspice's ``rusage all``.

Where a step goes
  A profile of the hr3 cut at tt (``perf record`` with call graphs, each sample
  given to the device model on its stack) splits the deck of 40b756f into PSP
  MOS 49.5 %, r3_cmc resistor units 13.5 %, ngspice itself 33.4 % and other
  libraries 3.6 %. ngspice's share is mostly the matrix: of 54.2 s, load
  (device evaluation and capacitors) took 39.3 s, LU factor 8.2 s, solve 2.0 s
  and truncation 2.1 s, over 2 973 equations and 25 116 non-zeros. The kept
  deck (below) reads PSP 53.0 %, r3_cmc 10.3 %, ngspice 32.5 % and other
  4.2 %, with 2 503 equations. Every run took 3.3 to 3.5 Newton iterations a
  step, and the harmonic cut took 3.29 at reltol 1e-3 against 3.49 at 1e-4, so
  the tolerance is no lever on the iterations. At larger ceilings the
  iterations a step grow (4.2 in hr3's 804 MHz run at 19.5 ps, 4.6 in conv at
  17.9 ps), so the step count falls faster than the CPU.

  =========================================  ========  ======  =====  ======  ======
  Cut, 30 ns (tt / ff_cold)                  Steps     It/st   Eqns   CPU tt  CPU ff
  =========================================  ========  ======  =====  ======  ======
  hr3 harmonic, deck of 40b756f              9 796     3.41    2 973  48.0 s  51.1 s
  bench LO without breakpoints, 3.5 ps       8 579     3.50    2 973  46.3 s  48.1 s
  pulse LO, ceiling T/8 over 45 (3.472 ps)   10 180    3.37    2 973  54.4 s  50.0 s
  LO without breakpoints, T/8 over 45        8 648     3.49    2 973  47.2 s  47.2 s
  rsil end dummies dropped                   9 796     3.41    2 503  46.0 s  44.3 s
  the three together (kept)                  8 648     3.49    2 503  40.2 s  40.7 s
  and core couplings under 0.01 fF grounded  8 648     3.49    2 503  40.3 s  39.8 s
  conv 1 GHz, deck of 40b756f                4 198     3.66    2 971  24.6 s  28.3 s
  LO without breakpoints, 20 ps              2 885     3.96    2 971  16.5 s  23.3 s
  and T/8 over 7 (17.9 ps), trtol 28         1 685     4.54    2 971  11.3 s  12.5 s
  and rsil end dummies dropped (kept)        1 685     4.54    2 501  10.9 s  11.2 s
  =========================================  ========  ======  =====  ======  ======

  Steps and iterations are at tt; ff_cold took the same steps on every
  breakpoint-free deck and 9 796 and 4 679 on the decks of 40b756f.

The levers
  The bench LO (benches/include/lo_running.spice) is now eight behavioural
  sources with raised-cosine edges of 40.66 ps, which keep the 30 ps ramp's
  50 % points and its 24 ps from 10 to 90 % (checked against the pulse source
  to 0.01 ps in a small deck), through the same 100 ohm. It sets no breakpoints,
  so the harmonic run's step sits at its ceiling (8 648 steps in the cut against
  the 8 640 that the ceiling allows) and conv's steps fall by 2.5. Each ceiling
  now divides its LO's T/8 by a whole number: T/8 over 45 (3.472 ps) and over 8
  (19.53 ps) in hr3, over 7 and over 4 in conv's 1 and 1.7 GHz runs, over 7 in
  the model bench's chain run, each held there by trtol 28. A pulse LO at the
  new ceiling alone took more steps, since its breakpoints still cut them.
  T/8 over 36 (4.34 ps) was tried for the harmonic run and dropped: at ff_cold
  it took 82 608 steps, not far under the 89 576 of T/8 over 45, and halving it
  moved HR3 by 0.76 dB, over the 0.3 dB that the half-ceiling check allows.

  The rsil array's 94 end dummies, tied to vss at both ends and body, came
  through extraction as kit resistors, each with five internal nodes, into every
  chain step. layout/merge_fingers.py drops a resistor whose three terminals
  sit on one net, as LVS does, which leaves 2 503 equations. The centre
  strings' dummies hang on string nodes and stay.

  Not kept: grounding the extracted core's couplings under 0.01 fF (500 of
  its 2 124 capacitors) cut the factor time by a third but the whole by 2 % or
  less, and the grounding at 0.05 fF had moved the core weight error from
  0.1717 to 0.1856 % (Cost of the power-down mode). Merging the strings' units
  into fewer kit units was not tried: r3_cmc is 10 % of a step, and each
  string's distributed R.C is what the centre strings' dummies are sized to
  match, so a merged string would need its own skew check. A looser reltol
  gave few iterations back (above). The power-down benches keep the pulse LO
  (benches/include/lo_pulse.spice): pd_lo's step is set by the clock and the
  sequencer's cells (12 660 steps in 60 ns), and with the new LO and trtol 28 at
  T/8 over 4 it read 0.987 uA against 0.943 uA at half that ceiling, and
  0.948 uA at its own settings, against 0.871 uA on the pulse LO, whose
  half-ceiling run agrees within 1 nA.

  bw_tran and the two-tone decks of ``make bwcheck`` and ``make twotone``
  include the same LO file, so they now run on the raised-cosine LO with their
  own ceilings; they were not run again.

  The faults can't be aimed lower. lna_feedback_rhigh must move a model
  figure, and iip3 and model_gain are figures of the one model bench, whose
  run holds the block decks, the chain transient and the Icarus runs, so the
  fault reruns all of it at four corners. The model bench itself got cheaper
  with the chain run on the new LO and ceiling.

Half-ceiling checks on the kept decks
  ``signoff sim build/half/half.toml BENCH --corner C --samples 0 -j 1``, with
  BENCH a scratch copy of the deck in build/half/ whose every ceiling is
  halved, twelve runs at once. HR figures are I / Q in dB and the move is the
  largest of the four against the kept deck.

  =======  ===========  =============  =============  ========
  Corner   Ceiling      HR3            HR5            Move, dB
  =======  ===========  =============  =============  ========
  tt       T/8 over 45  57.18 / 58.02  62.44 / 63.24
  tt       T/8 over 90  57.16 / 58.00  62.38 / 63.19  0.052
  ss_cold  T/8 over 45  52.10 / 53.17  59.49 / 61.87
  ss_cold  T/8 over 90  52.07 / 53.13  59.44 / 61.81  0.062
  ss_hot   T/8 over 45  56.50 / 58.17  62.40 / 64.63
  ss_hot   T/8 over 90  56.48 / 58.14  62.36 / 64.61  0.034
  ff_cold  T/8 over 45  56.19 / 56.50  62.24 / 62.63
  ff_cold  T/8 over 90  56.20 / 56.51  62.13 / 62.52  0.107
  =======  ===========  =============  =============  ========

  conv at halved ceilings moved the 1 GHz gain by 0.005 dB or less and the
  1.7 GHz gain by 0.032, 0.053, 0.050 and 0.037 dB at tt, ss_cold, ss_hot and
  ff_cold, and the power at tt by 0.05 mW, within the 0.1 dB that the hr3 and
  conv levers have been held to before. Against the CI run at 0ea949c the kept
  decks read HR3 and HR5 within 0.02 dB at every corner (worst HR3 52.10 dB
  against 52.09 at ss_cold), conv's 1.7 GHz gain 0.05 dB lower at ss_cold
  (20.77 against 20.82 dB), the 1 GHz gain within 0.02 dB, and the power at tt
  30.15 against 30.03 mW, which the raised-cosine edges move in the LO buffers'
  first stage and the ceiling by 0.05 mW.

Before and after, in runs started together
  ``signoff sim signoff/felhr.toml BENCH --corner tt --samples 0 -j 1`` on a
  worktree of 40b756f and on the kept decks, the six runs started together
  with a pd and a pd_lo run and one half-ceiling run beside them, CPU from
  /usr/bin/time (user):

  ======  ==========  ==========  =====  ==========================================
  Bench   40b756f     Kept        Ratio  Figures of the kept decks against 40b756f
  ======  ==========  ==========  =====  ==========================================
  hr3     724.8 s     529.3 s     0.73   HR3 57.18 / 58.02 against 57.16 / 58.01 dB
  conv    607.7 s     268.5 s     0.44   gain 25.57 dB both, power 30.15 / 30.00 mW
  model   293.1 s     158.2 s     0.54   iip3 -9.94 both, gain error 0.185 / 0.191
  ======  ==========  ==========  =====  ==========================================

  hr3's 804 MHz run went from 40 813 steps and 214.0 s to 15 933 and 94.5 s,
  and its harmonic run from 101 518 steps and 509.1 s to 89 576 and 431.6 s,
  4.82 ms a step at tt against 5.02 before. pd at tt read 0.857 uA and pd_lo
  0.871 uA, as before.

Cost of the TIA loop cases
  The open-output case adds four .ac runs to the loops bench. Three pairs of
  ``signoff sim signoff/felhr.toml loops --corner tt`` on the trees of 8f20a4e
  and 5aa67d6, each pair started together and timed by /usr/bin/time, took
  10.9, 9.5 and 10.4 CPU seconds before and 11.8, 14.1 and 13.0 after, 1.26
  times as much, or about 2.7 s a corner. ``signoff run
  signoff/tia_crossing.toml -j 2`` took 17.9 CPU seconds for its two corners.
  Together they add about 29 CPU seconds to a CI run, 0.3 % of the 9 868 of
  the run at adf517c.

CI run time
-----------

The ``.ci/run`` on a clean clone of commit 9bf66d3 (the TIA's nulling
resistor in rppd, the loops bench's open-output case and
signoff/tia_crossing.toml), with an empty HOME, a new virtual environment
first on PATH and ``env -i``, on the eight cores of this machine with nothing
else running (timed by /usr/bin/time), exited 0 with SIGNOFF PASS for
felhr.toml, ladder.toml, mixer_core.toml and tia_crossing.toml. pytest ran 141
tests in 127 s. The whole took 1 948 s of wall time (``make test`` 1 938 s:
felhr.toml's rows 1 479 s and its faults 245 s, ladder.toml 33 s and its fault
35 s, tia_crossing.toml 5 s) and 10 832 CPU seconds (10 686 user, 146
system). Half of that, 90.3 minutes, is the two-core estimate, just over the
budget. The benches' transients took 8 416 CPU seconds (hr3 6 978 in fourteen
runs, conv 908, pd_lo 387, pd 94, wakeup 49), against 7 931 at adf517c with
the same step counts in hr3 (15 933 and 89 576 a run). hr3's harmonic
transient at tt took 405.6 s, 4.53 ms a step, while its ten seeds at tt took
391 to 479 s for the same steps. The TIA loop cases add about 29 CPU seconds
(Cost of the TIA loop cases), so most of the growth of 964 CPU seconds is in
the time a step takes, which was not measured apart.

The ``.ci/run`` on a clean clone of commit f578928 (after the review of the
diff: one testbench task for two copies, the ladder's junctions by index),
the same way on the eight cores of this machine with nothing else running,
exited 0 with SIGNOFF PASS for felhr.toml, ladder.toml and mixer_core.toml in
1 875 s of wall time and 9 820 CPU seconds (9 701 user, 118 system); pytest
ran 141 tests in 109 s and felhr.toml's rows took 1 360 s.

The ``.ci/run`` on a clean clone of commit adf517c (the redrawn core with its
LO trim, the ladder configuration, the logic bench on the routed netlist), with
an empty HOME, a new virtual environment first on PATH and ``env -i``, on the
eight cores of this machine with nothing else running (timed by
/usr/bin/time), exited 0 with SIGNOFF PASS for felhr.toml, ladder.toml and
mixer_core.toml. pytest ran 141 tests in 134 s. The whole took 1 775 s of wall
time (``make test`` 1 766 s: felhr.toml's rows 1 316 s and its faults 241 s,
ladder.toml 29 s and its fault 30 s) and 9 868 CPU seconds (9 744 user, 124
system). Half of that, 82 minutes, is the two-core estimate that the budget
asks for, against 11 108 CPU seconds at a4efc7d. The benches' transients took
7 931 CPU seconds (hr3 6 515 in fourteen runs, conv 1 022, pd_lo 300, pd 72,
wakeup 22), and hr3's harmonic transient at tt 429.0 s for 89 576 steps, 4.79
ms a step. The CI run before it, at c1d426a, passed all 28 rows but failed
the planted fault ctrl_sync_clear (The step encoding of the routed netlist),
and stopped before mixer_core.toml and ladder.toml.

The ``.ci/run`` on a clean clone of commit a4efc7d, with an empty HOME, a new
virtual environment (``python3 -m venv``) first on PATH and ``env -i``, pinned
to two cores of this eight-core machine (``taskset -c 0,1 bash .ci/run``,
timed by /usr/bin/time), exited 0 with SIGNOFF PASS for felhr.toml and for
mixer_core.toml. It installed matplotlib with the other packages, and pytest
ran 125 tests in 169 s. The whole took 6 032 s of wall time (``make test``
6 018 s: felhr.toml's rows 5 217 s, its faults 608 s, mixer_core.toml about
35 s) and 11 108 CPU seconds (11 014 user, 94 system), 184 % of the two
cores. That is over the 90 minutes budgeted and under CI's 120. For its first
fifteen minutes the last samples of ``make mismatch`` ran on the other six
cores. The benches' transients took 8 776 CPU seconds (hr3 7 263 in fourteen
runs of 497 to 540 s, conv 919, pd_lo 478, pd 77, wakeup 39), against 14 640
in the eight-core run at 0ea949c below. At tt hr3's harmonic transient took
444.1 s for 89 576 steps, 4.96 ms a step, and its 804 MHz one 91.9 s for
15 933. The rows ran two at a time in the order of the limits file, and
pd_lo (480 s), one of the last, ran alone for the final 5 minutes. The
faults' 608 s are mostly lna_feedback_rhigh's four model bench runs.
Redrawing the datasheet from this run first failed: doc/plots.py read the
power-down table's rows from signoff/felhr.toml alone, and the logic and flow
rows had moved to the limits copy, so it stopped on a missing row. It now
reads both files; CI was not run again on that change.

The ``.ci/run`` on a clean clone of commit 0ea949c (one LO enable, lo_enable a
cell of its own, startup on KLU) with an empty HOME exited 0 with SIGNOFF PASS
for felhr.toml (spec 2 380 s, faults 568 s) and for mixer_core.toml, and
``make test`` took 3 122 s of wall time on eight cores with nothing else
running. hr3's 2.404 GHz transient at tt took 561.2 CPU seconds for 101 518
steps, 5.53 ms a step, against 4.51 ms in the run at 625dd07 on a design with
28 more MOS, so this machine's step time moved by a quarter between unshared
runs again; the runs started together (Cost of the power-down mode) are the
measure of growth. The transients took 14 640 CPU seconds (hr3 11 283, conv
2 690, pd 85, pd_lo 540, wakeup 42) and the flow bench 79 s of OpenROAD.
startup's operating point no longer needed the transient fallback, and the
faults took 568 s, set by lna_feedback_rhigh's model runs on two cores. Scaled
by hr3's step time on the slower machine (14.6 ms) the whole would take about
137 minutes there if every run slowed alike, over CI's 120; it was not run
there. The CI run just before, at cc4ff36, failed on the model bench (The
shared LO enable and the model bench).

The ``.ci/run`` on a clean clone of commit 625dd07 (the power-down mode) with an
empty HOME exited 0 with SIGNOFF PASS for felhr.toml (spec 2 102 s, faults
1 803 s) and for mixer_core.toml, and ``make test`` took 4 054 s of wall time
on eight cores with nothing else running. hr3's 2.404 GHz transient at tt took
457.7 CPU seconds for 101 518 steps at its 3.5 ps ceiling, 4.51 ms a step. The
benches' transients took 12 111 CPU seconds (hr3 9 338, conv 2 182, pd 86,
pd_lo 464, wakeup 41), and the flow bench 62 s of OpenROAD. The new benches
and the flow come to about 5 % of the 12 750 transient seconds of the run at
8fff7f4, but the two runs were not started together, so the ratio is not the
measured one that the project asks for. The wall time grew by 73 %, most of it
in the faults: lna_feedback_rhigh's model bench runs spread over 2 843 s and
startup_open's five startup runs over 1 802 s, against 298 s for all the
faults at 8fff7f4. Why was not measured. Scaled by hr3's step time on the
slower machine (14.6 ms), the run would be far over CI's 120 minutes there if
every run slowed alike; it was not run there.

An earlier ``.ci/run`` of this landing, on a clone at the same path as a run
that had been stopped, failed at once with "build/signoff/felhr holds files
that signoff did not write": a fault process of the stopped run was still
writing into the new clone's build folder. The clone was made afresh in
another folder.

The ``.ci/run`` on a clean clone of commit 8fff7f4 (the bench LO starting
phases 180 to 315 high) with an empty HOME exited 0 with SIGNOFF PASS for
felhr.toml (spec 1 903 s, faults 298 s) and SIGNOFF PASS for mixer_core.toml,
and ``make test`` took 2 344 s of wall time on eight cores with nothing else
running, on the same machine as the run at be9cbb6 below. Its transients took
the same steps within 0.1 % (hr3's 2.404 GHz run at tt 89 579 against
89 569) but 5.33 ms a step there against 4.14 ms, so one machine's step time
varied by 29 % between two unshared runs; the transients took 12 750 CPU
seconds, 9 426 of them in hr3 and 2 675 in conv. Scaled to the slower
machine's 14.6 ms a step, the two runs give 34 900 and 36 500 CPU seconds of
transients, 1.12 and 1.17 times the 31 063 of the run at a6ac2f2 (5 049 s of
wall time), so 94 to 98 minutes if every bench's steps slow alike, which was
not measured.

The ``.ci/run`` on a clean clone of commit be9cbb6 with an empty HOME exited 0
with SIGNOFF PASS for felhr.toml (spec 1 614 s, faults 250 s) and SIGNOFF PASS
for mixer_core.toml, and ``make test`` took 2 006 s of wall time on eight cores
with nothing else running. This is the faster kind of machine: hr3's 2.404 GHz
transient at tt took 370.4 CPU seconds for 89 569 steps, 4.14 ms a step,
against 14.6 ms in the run at a6ac2f2, and its 804 MHz transient 154.9 s for
39 814 steps, 3.89 ms a step. The 44 transients that log their CPU (conv,
hr3 and the model bench) took 10 341 CPU seconds, 7 527 of them
in hr3's fourteen runs and 2 117 in conv's eight. The harmonic runs took
81 609 to 106 654 steps (ss_cold and ss_hot alike, ff_cold the most) and
351 to 429 s. Scaled by the step time's ratio of 3.5, the transients would
take about 36 000 CPU seconds on the slower machine against 31 063 at
a6ac2f2, about 16 % more. That estimate assumes that every bench's steps
slow alike, which was not measured, and no run on the slower machine checked
it; either way the whole stays over the 45 minutes the project aims at. Of
hr3's own growth, the 804 MHz runs' 33 % more steps on the two-stage
buffers' sharper edges are the measured part (Cost of the two-stage LO
buffers in hr3). The earlier runs follow.

The ``.ci/run`` on a clean clone of commit a6ac2f2 with an empty HOME exited 0
with SIGNOFF PASS for felhr.toml (spec 4 275 s, faults 594 s) and SIGNOFF PASS
for mixer_core.toml, and ``make test`` took 5 049 s of wall time on eight cores
with nothing else running. This is the slower kind of machine: hr3's 2.404 GHz
transient at tt took 1 311 CPU seconds for 89 836 steps, 14.6 ms a step, and its
804 MHz transient 326 s for 29 865 steps, 10.9 ms a step. The 52 transients that
log their CPU took 31 063 CPU seconds, 23 365 of them in hr3's fourteen runs and 5 084 in conv's
eight. That is 19 % less wall time than the run at bb3c847 (6 237 s), with HR5
added, and still over the 45 minutes the project aims at. The harmonic runs
alone (79 625 to 137 169 steps, ff_cold the dearest) hold 17 605 s, 57 % of the
transient CPU, and their step settings are the ones that the accuracy runs in
Benches, HR5 in hr3's transients and Cost of hr3 with HR5, could not loosen.
The earlier runs follow.

The ``.ci/run`` on a clean clone of commit bb3c847 with an empty HOME took
6 237 s of wall time on eight cores and exited 0, with SIGNOFF PASS for
felhr.toml (spec 5 378 s, faults 676 s) and SIGNOFF PASS for mixer_core.toml.
Nothing else heavy ran beside it, so this is the unshared figure that the run
below did not measure. It is over the 45 minutes the project aims at and under
CI's 120 minutes. The fourteen hr3 runs took 25 900 CPU seconds in it, 447 to
952 s for the 804 MHz transient and 1 083 to 1 701 s for the 2.404 GHz one
(ff_cold the dearest, with 70 659 and 137 250 steps), which is 54 minutes of
all eight cores on their own, so no order of the runs brings the whole under
45 minutes with this deck. The levers tried are in Benches, Cost of hr3 at
ss_cold and Cost of hr3 with the extracted core: KLU, now in the deck, cut the
factorisation of mismatch samples but left the steps as they were; a 10 ps
ceiling took more steps; and reltol 1e-3 with a 20 ps ceiling halved the steps
but moved HR3 by 3 dB, so only the 804 MHz transient runs that way. The faults took
676 s, most of it the model fault's four model bench corners. The two earlier
runs follow.

The ``.ci/run`` on a clean clone of commit 6b765e5 with an empty HOME took
5 755 s of wall time on eight cores and exited 0, with SIGNOFF OPEN for
felhr.toml (spec 5 406 s, faults 259 s) and SIGNOFF PASS for mixer_core.toml.
That is over the 45 minutes the project aims at. For most of the run one or
two model bench runs and a review's start-up runs shared the machine, and for
its last 40 minutes ``make crossings`` (three jobs) and ``make mismatch`` (six
jobs) did too, so an unshared run would be somewhat shorter, but it was not
measured. The cost is in hr3: fourteen runs (four corners and ten seeds at
tt), whose 2.404 GHz transient took 80 000 to 90 000 steps and 1 200 to
1 600 CPU seconds each in that run. What was tried to cut it is in Benches,
Cost of hr3 with the extracted core. The CI run on record for commit ffc21aa, 5 253 s,
failed on the mixer_core fault, whose build step refused the patched
layout before LVS could see it. The fault now rebuilds the GDS alone.

The CI run at commit 40a83cb (``.ci/run`` on a clean clone with an empty HOME,
eight cores, ``signoff run -j 8``) took 1594 s of wall time, 1572 s of it in
the spec check, and ended SIGNOFF OPEN. In that run the conv transients at tt
took 211 and 276 CPU seconds (62 850 and 80 416 steps), a little more than
alone because eight runs shared the machine.
