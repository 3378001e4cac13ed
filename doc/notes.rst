Design notes
============

Short notes on what failed on the way to the first-cut chain, each with its
cause and the fix that went in. Figures are at tt unless a corner is named.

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

  conv now runs at reltol 1e-3 with a 20 ps ceiling. With ``signoff sim ...
  conv --corner tt`` at commit ec3a727 a transient took 198 CPU seconds and
  62 850 steps at 1 GHz, and 262 s and 80 416 steps at 1.7 GHz. The edge gain
  moved from 24.434 to 24.419 dB and the power from 27.309 to 27.284 mW.

HR3 needs the tighter tolerance
  hr3 was tried at reltol 1e-3 as well. Its two transients took 253 and 235 s
  against 287 and 312 s, but HR3 at tt moved from 56.69 to 56.04 dB, so the
  step error is no longer small against the third-harmonic response. hr3 stays
  at the project's reltol 1e-4 and 5 ps ceiling, under 6 CPU minutes at tt.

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

Left open at the corners
------------------------

The first cut was sized at tt. The CI run at commit 40a83cb met every row
there, and left these at the other corners, each listed in ``signoff/pending``
for the corner tuning that comes next.

S11 at ss_cold
  -6.33 dB against at most -8 (-11.40 at tt). The LNA's input match comes from
  the gm of its input device, which falls at ss, 1.08 V and -40 C.

Noise figure at ss_cold
  9.16 dB on I against at most 9 (6.30 at tt). The TIA's share of the noise
  factor rises from 0.37 to 0.53 as the gain ahead of it falls by 5 dB.

LNA headroom at ss_hot
  The smallest VDS - VDSAT of the LNA's signal devices is -0.054 V at ss_hot
  (0.098 V at tt), so one device leaves saturation there. No row reads it yet,
  but headroom is budgeted at ss_hot.

Power at ff_cold
  At ff_cold, with both supplies at 1.32 V, the receiver draws 32.8 mW. The
  power row is judged at tt alone (27.3 mW), so this is noted and not listed.

CI run time
-----------

The CI run at commit 40a83cb (``.ci/run`` on a clean clone with an empty HOME,
eight cores, ``signoff run -j 8``) took 1594 s of wall time, 1572 s of it in
the spec check, and ended SIGNOFF OPEN. In that run the conv transients at tt
took 211 and 276 CPU seconds (62 850 and 80 416 steps), a little more than
alone because eight runs shared the machine.
