Design review
=============

The plan was reviewed before any circuit was designed, and again later for the
cases listed at the end. Each finding is kept here with the run or test that
covers it. A run marked "not yet" has no bench or test in the project today, and
its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - 1
     - With a 6 dB balun at 2 mS, R1 had to be 3.4 kohm or more, and the six
       strings, Rf and R_sh then pushed the noise figure to 9.6 dB at tt and
       10.8 dB at ss_hot.
     - blocking
     - Gain split 13, 9 and 4 dB with R1 near 1 kohm (17 rsil units) and the
       balun sized into the mixer load.
     - ``nf`` at every corner, which also prints the share of LNA, balun,
       bias, mixer and TIA (``nf_*_share_*``).
     - yes
   * - 2
     - The 17-unit string has twice the distributed R.C of the 12-unit one,
       which at 3.4 kohm skews side against centre by 8.4 ps at 2.404 GHz and
       takes HR3 to 30.7 dB at ss_hot.
     - blocking
     - R1 near 1 kohm, and one shorted dummy unit on each inner node of the
       centre string to match the side string's R.C.
     - The core bench in ``signoff/mixer_core.toml`` (``core_skew_i``,
       ``core_skew_q`` and the weight rows) on the extracted core at every
       corner; ``hr3`` at every corner on the chain with the extracted core.
     - yes
   * - 3
     - Driving the bw bench through the RF coupling capacitors puts the 1 MHz
       reference 25 dB down.
     - blocking
     - ``bw`` and the baseband half of ``nf`` drive the mixer side of the
       coupling capacitors through the balun's RF output resistance (200 ohm).
     - ``tests/test_post.py`` reads a known Rf Cf network and a two-pole
       response; ``bw`` prints ``rfcf_pole_mhz`` beside ``bw_mhz``.
       ``make bwcheck`` drives the chain from RF with the LO running at 3
       and 12 MHz IF at ss_hot; its fall agrees with bw's .ac within 0.1 dB
       (design notes, Bandwidth from RF with the LO running).
     - yes
   * - 4
     - A startup bench that times each current against its own end value
       passes a dead reference or a start-up branch that never turns off.
     - blocking
     - ``startup`` compares against an operating point of the same circuit,
       prints no ``ready_us`` when the reference or the vdd current ends below
       half its design value or the start-up branch carries over 1 % of the
       reference, and holds the LO static in state 0.
     - ``startup``, and ``tests/test_post.py`` for the dead reference and the
       branch left on. The 10 ns and 100 us ramps ran once (design notes).
       The planted fault that opens the start-up branch fails the startup
       row since the bias lines got their rail capacitors (design notes, The
       supply ramp started the reference).
     - yes
   * - 5
     - The bandwidth budget used the Rf Cf pole alone, which falls to 14 MHz
       at ss_hot; with 200 to 300 MHz of GBW the closed loop lands near 12 MHz.
     - major
     - Rf Cf pole near 26 MHz at tt and a two-stage op-amp with over 500 MHz
       of GBW at tt.
     - ``bw`` at ss_hot with ``rfcf_pole_mhz``; ``loops`` at ff_cold.
     - yes
   * - 6
     - R_CS = R_CG/4 balances only the unloaded balun; with the mixer load the
       two sides were 7.2 dB apart.
     - major
     - The balun is sized with the six strings as its load, and its CS gate
       taps the CG source node so that both sides share one high-pass.
     - ``s11`` prints ``balun_amplitude_imbalance_db`` and
       ``balun_phase_imbalance_deg`` with the real mixer load.
     - yes
   * - 7
     - The LNA's 6 mA in its rppd load left no swing at 1.08 V and 105 C.
     - major
     - A PMOS bleed carries 2.65 of the 3.2 mA beside the load.
     - ``s11`` prints ``lna_margin_v``, the smallest VDS - VDSAT of the LNA's
       signal devices, +0.008 V or more at the locked corners after the bias
       change. Compression at ss_hot is finding 16.
     - yes
   * - 8
     - A worst taken across paths picks the path that leaks least, and power
       written as the mean of two supplies is halved.
     - major
     - HR3 is taken within each path, every per-path figure is printed for I
       and then Q, and power is the sum of both supplies.
     - ``tests/test_post.py`` with unequal values in both orders.
     - yes
   * - 9
     - A three-frequency conv run at 5 CPU minutes a transient overran the
       30-minute run limit and CI's budget.
     - major
     - conv runs two frequencies, one IF cycle after 60 ns of settling, and
       saves only the nodes it reads.
     - One conv run at tt timed in the design notes (Cost of a conv
       transient) with the CI wall time. The conv deck was made faster after
       that timing, from 483 to 262 CPU seconds for its longer transient.
     - yes

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - 1
     - The baseband outputs had no stated load, so TIA stability was judged
       unloaded. A 5 pF ADC input per output moves the second pole below the
       crossover and takes the margin from 60 to about 35 degrees.
     - major
     - The port table states the largest load (5 pF to vss on each output,
       10 kohm or more between the two of a pair), and every bench places it.
     - ``loops`` with the load on the driving side of the break, and again
       with the 5 pF taken out. Both print ``tia_pm_deg`` and ``cmfb_pm_deg``
       for I and Q, and the rows judge the worse. The unloaded case is the
       worse at ss_hot (51.7 against 61.7 degrees).
     - yes

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - 10
     - Gain fell 5.3 dB from tt to ss_cold, taking S11 to -6.33 dB and NF to
       9.16 dB there. The reference current falls from 52 to 32 uA at
       ss_cold, and replica voltages made as that current times an rppd took
       the LNA's input device to 0.15 V of VDS and halved the balun's CG
       current. The plan's 1.2 dB spread did not count the falling current.
     - blocking
     - LNA reference at 62.5 uA, bleed biased from od through a divider,
       cascode and balun replicas on rhigh, LNA Rf 450 ohm, TIA input pair
       doubled (design notes, Corners).
     - ``s11``, ``nf`` and ``conv`` at every corner in CI.
     - yes
   * - 11
     - The LNA's cascode was 54 mV inside triode at ss_hot.
     - major
     - As 10. od now sits near (vdd - VSG)/0.6.
     - ``s11`` prints ``lna_margin_v`` at every corner. Compression at ss_hot
       is in the review of the LNA change below.
     - yes
   * - 12
     - The ten mismatch seeds of hr3 ran at tt only.
     - major
     - ``make mismatch`` runs them at ss_cold, ss_hot and ff_cold.
     - ``make mismatch``, figures in the design notes.
     - see notes
   * - 13
     - The balun's amplitude imbalance was 1.09 dB at ss_cold.
     - minor
     - Balun replica on rhigh: 0.81 dB at ss_cold. Still above 0.5 dB, and
       listed in ``signoff/pending``.
     - ``s11`` prints the imbalance at every corner.
     - yes
   * - 14
     - The switch Ron in the mixer's comment was scaled, not simulated.
     - minor
     - One .op: 33 ohm at tt, 69 ohm at ss_cold; comment corrected.
     - Design notes, Switch on-resistance.
     - yes
   * - 15
     - hr3 at ss_cold took up to 33 minutes for one transient of one seed.
     - major
     - The cause is Sparse's pivot order, which filled the matrix in eightfold
       in that sample. hr3 and conv run on KLU, with the same steps and HR3.
     - Design notes, Cost of hr3 at ss_cold.
     - yes

Review of the LNA and balun bias change
---------------------------------------

The change to the LNA's bias (bleed from a divider of od, rhigh replicas) was
read against the specification by a reviewer who had no part in it, with
operating points, .ac, .noise and two-tone transients at the locked corners and
at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - 16
     - Two tones at 1.00 and 1.01 GHz with the LO frozen give an IIP3 at od of
       -6.4 dBm at tt and -9.3 dBm at ss_hot against the LNA's -5 dBm budget,
       and -12.0 dBm at the balun output at ss_hot against -10.5 dBm. P1dB at
       ss_hot is near -19 dBm, where xm2 and then xm1 enter triode.
     - major
     - None. The binding -15 dBm row is the model's, and the chain meets it
       with 2 dB or more at every corner.
     - ``iip3`` on the model bench at every corner in CI (-12.02 and
       -12.36 dBm at ss_hot, design notes, Model bench with the fix), and
       ``make twotone`` on the transistors at tt and ss_cold (design notes,
       Two tones on the transistors). The transistor two-tone has not run at
       ss_hot.
     - yes
   * - 17
     - At ss, 1.08 V, 105 C with bcs passives, at ff 1.08 V 105 C and at tt
       1.08 V 105 C, xm1 or xm2 end 11 to 17 mV inside triode, because
       xmcref, which feeds the cascode replica, is in triode. Gain at od is
       1.8 dB lower there than at ss_hot.
     - minor
     - None. A wider xmcref did not help, because the cascode gate wants to
       sit above vdd minus any device's VDSAT there. Listed as
       ``lna_headroom_crossings``.
     - ``make crossings`` with ``lna_margin_v``.
     - see notes
   * - 18
     - At ff, 1.08 V, 105 C with bcs passives the balun's amplitude imbalance
       is 1.02 dB (0.36 dB with the old rppd replica).
     - minor
     - None. Listed as ``balun_balance``.
     - ``make crossings`` prints the imbalance.
     - see notes
   * - 19
     - With the extracted core the s11 deck probed ``xmix.xi315.a``, which
       the flat extracted netlist does not have, so s11 gave no value.
     - blocking
     - The branch skew moved from s11 to the core bench in mixer_core.toml,
       which judges it on the extracted core at every corner.
     - ``core_skew_i`` and ``core_skew_q`` in ``signoff/mixer_core.toml``.
     - yes

Found workable in the same review: the bleed's DC loop (152 to 157 degrees of
margin at a 0.3 to 1.3 MHz crossover, a single operating point), start-up from
the 1 us ramp, the rhigh resistors' noise (under 0.02 dB), and S11 of -10.3 dB
or better over 17 corners and crossings.

Review of the bias line capacitors
----------------------------------

The two 1.9 pF capacitors on the bias lines (commit 15dedfa) were read against
the specification by a reviewer who had no part in the change. It ran the
start-up bench with 10 ns and 100 us ramps at ss_cold and ff_cold, healthy and
with the planted fault, on its own copies of the deck, and reported no failing
case.

========  =======  ==============  ===============================================
Ramp      Corner   Healthy, us     With the start-up branch open
========  =======  ==============  ===============================================
10 ns     ss_cold  4.47            reference dead at 30 us (0.23 nA)
10 ns     ff_cold  1.91            0.19 uA at 30 us, just starting to rise
100 us    ss_cold  98.19           not run
100 us    ff_cold  98.01           not run
1 us      ss_hot   3.60 (ours)     5.58, so the row passes under the fault there
========  =======  ==============  ===============================================

The healthy figures are within 0.02 us of those of the old design at the same
ramps (design notes, Supply ramps of 10 ns and 100 us). The start-up branch ends
at 9e-7 % of the reference at ss_cold and 7e-5 % at ff_cold. The reviewer noted
that the fault is caught with 1.45 us to spare at tt, and not at ss_hot, where
leakage starts the reference. The row fails at three of the four corners under
the fault (design notes, The supply ramp started the reference). Not run in
that review: the old design at any ramp, the faulted copy at 100 us, tt at
10 ns and 100 us, the crossings, and the supply-noise benefit.

Review of the second and third landings
---------------------------------------

The netlists, decks, layout script, fault patches, model and documents at
commit f4a01b9 were read against the specification, with ``.ci/run`` on a
clean clone of that commit (SIGNOFF PASS for both configurations, 1968 s of wall
time on eight cores, 11 530 CPU seconds of transient analysis).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - 21
     - The same CI took 6237 s on another machine of the same kind, whose
       ngspice steps were about 3.5 times slower (13 to 17 ms against 4 ms).
       hr3 is 70 % of the transient CPU (14 runs of two transients), so an
       HR5 transient of its own in every hr3 run would add about 58 % and
       leave no room on the slower machine.
     - blocking
     - HR5's tones ride in hr3's two transients on an IF bin of their own
       (8 MHz against 4 MHz). hr3's fundamental run and both conv runs moved
       to a looser tolerance, and conv to shorter settling, where no figure
       moved by more than 0.02 dB.
     - hr3's CPU at tt before and after in one session (design notes, Cost
       of hr3 with HR5), and the CI run's wall time and transient CPU (design
       notes, CI run time).
     - yes
   * - 22
     - At reltol 1e-4 the hr3 step is set by the tolerance, not by the LO
       sources' breakpoints, and a ceiling above 5 ps takes more steps. An
       ``option`` placed before ``reset`` has no effect, because ``reset``
       restores the deck's .option line.
     - note
     - The hr3 deck sets each run's options after ``reset``. The tolerance of
       each run was tried against the figures it could move.
     - The accuracy runs in the design notes (Cost of hr3 with HR5).
     - yes
   * - 23
     - The model's HR3 and HR5 (81 to 88 dB at tt) lie 24 dB and more above
       the transistors' HR3 (57 dB at tt), because they come from DC weights
       and 50 % gate points alone.
     - major
     - The model bench fits the front end's rolloff to 4 GHz, each side
       section's weight and delay from the extracted core at 2.404 and
       3.992 GHz, the balun's source impedance under the mixer load that
       changes at 4 f_lo, and the gates' crossings of the switch threshold.
       The TIA input's impedance at RF is not modelled yet, so the model stays
       several dB off at ff_cold and for HR5. Listed as
       ``model_harmonic_rejection``.
     - The datasheet's table of the model's HR3 and HR5 beside the
       transistors' from the same CI run; ``tests/test_model_fit.py``.
     - yes
   * - 24
     - HR3 over mismatch is the headline's weakest margin (40.45 dB worst at
       ss_cold in make mismatch, 42.26 dB at tt in CI), and which devices set
       it has not been measured. I and Q of one seed differ by up to 7 dB.
     - major
     - Split by device class on sample 5 at tt and ss_cold: the LO buffers
       alone take the whole loss, mostly through the absolute L draw of their
       small early stages. The buffers are now two strong stages (63 ps
       against 142 ps of delay), each driving its own phase's gate net.
     - ``hr3_mismatch`` and ``hr5_mismatch`` with their stretch rows over the
       ten samples at tt; ``make mismatch`` at the other three corners; the
       split and the buffer candidates in the design notes (Mismatch).
     - yes
   * - 25
     - The LNA's cascode gate follows vdd at tt and ss_hot, because its
       reference device xmcref sits in triode, so the input device ends inside
       triode at two crossing corners.
     - major
     - The bleed's gate now sits a fixed drop below od on an NMOS copy of the
       reference, so od follows vdd one for one and every signal device keeps
       its margin. xmcref is still in triode; saturating it needed xm2 at
       twice the width, at 1.5 dB of gain and 0.9 dB of NF at ss_cold, and
       was not taken. Listed as ``lna_cascode_reference``.
     - ``s11`` prints ``lna_margin_v`` and ``lna_cref_margin_v`` at every
       corner; ``make crossings``.
     - yes

Review of the LO buffer and LNA bleed change
--------------------------------------------

The two-stage LO buffers, the top level that drives each gate net from its own
phase, and the LNA's bleed biased a drop below od (commits de87a80 and
6d1a199) were read against the specification by a reviewer who had no part in
them. It ran s11, bw, nf, loops and startup at the four signoff corners, conv
at tt and ss_cold, the model bench at tt, s11 at the four crossings, a Tian
probe of the bleed loop at all eight corners, and the buffers alone at tt,
ss_cold and ff_cold. It did not run hr3, conv at ss_hot and ff_cold, the
model bench at the other corners, or the buffers at sf and fs or with vdd and
vddlo apart.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - 26
     - The model bench's weight runs held every LO input high but the one
       opposite the gate under test, which put seven gates high once the
       buffers stopped inverting. gain_error_db read 4.47 dB at tt against
       the 1 dB row, with a centre-to-side weight of 1.530.
     - blocking
     - The weight runs hold the gate's own phase alone high, the opened
       centre section of the front-end deck falls through its own phase, and
       the bench fails when a path's centre-to-side weight is more than 2 %
       off sqrt 2.
     - ``model_gain`` at every corner; ``tests/test_model_fit.py`` (weights
       of several gates fail).
     - yes
   * - 27
     - The model, its bench and the datasheet still said that gate p follows
       the inverted phase p + 4. The figures were right only because the
       bench's phases are exact complements.
     - minor
     - Gate p follows lo[p] in the model and its fit, and the datasheet says
       so.
     - ``tests/test_model.py``; the model bench's gate delays.
     - yes
   * - 28
     - ``lna_headroom_crossings`` in the pending list and the README still
       gave the old triode figures (-11.1 and -15.2 mV), while s11 at the
       crossings now reads +38.6 and +29.0 mV.
     - minor
     - ``make crossings`` on the new design, and the list and README from it.
     - ``make crossings`` (design notes, Runs outside CI).
     - yes
   * - 29
     - The bleed's drop below od is the reference current times an rppd, so
       it is not fixed: xmbleedsink carries 59.7 uA at tt and 32.5 uA at
       ss_cold. Every row still holds.
     - note
     - The comment says that the drop tracks ib.
     - ``s11`` prints ``lna_margin_v`` at every corner.
     - yes

Found right in the same review: the frozen LO states put the same gates high
as before, the bleed loop has at least 130 degrees of margin at all eight
corners, power at tt is 30.04 mW, and the buffers' edges are 23 ps (20 to
80 %) at tt with 51.1 % gate duty and 42 ps a period with both opposite gates
above 0.35 V (50 ps before). conv at tt read 25.56 dB against 26.02 dB before,
which the reviewer put down to the bleed's 4 kohm rppd from od to its AC
grounded gate.

Review of the model
-------------------

The real-number model, its testbench and the model bench were read against the
specification by a reviewer who had no part in them. It ran the model in Icarus
on the parameters of the first model bench runs at tt, ss_cold and ff_cold, and
did not rerun ngspice.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - 20
     - The TIA's cubic was the mean of two per-path fits that disagree in sign
       (+0.107 and -0.100 per V^2 at ff_cold, written as +0.0033), and each fit
       charged the TIA with third harmonic already present in its input
       current. At ss_cold the model's IIP3 moves from -12.04 to -11.10 dBm
       with the I path's own cubic.
     - major
     - Each path gets its own cubic, from its own output less Z(3 MHz) times
       the third harmonic of its input current (-0.137 and -0.478 per V^2 at
       ss_cold).
     - The model bench prints both paths' ``tia_cubic_per_v2``.
     - yes

Checked by the same review and found right: the gate mapping and conduction
windows against the LO buffers and the mixer's wiring, the fractional
conduction and the DFT scaling (the model's gain at tt, 25.571 dB, against
25.572 dB from the Fourier sum of the weights), the front end's cubic with its
4/3 factor and sign, the IIP3 reference to 50 ohm available power, the like
for like comparison in ``gain_error_db``, and the bench's exit on a failed
simulation. Its limitations, which the datasheet states: no noise, HR3 and HR5
from DC weights and gate edges at vddlo/2, a memoryless front end with one pole
fitted over 0.8 to 1.7 GHz, and TIA fits at 0.3 V (I) and 0.7 V (Q) of swing.
Not checked: the transistors' own IIP3 (``make twotone``) and the planted model
fault.

Review of the power-down plan
-----------------------------

The power-down mode was reviewed before design by a reviewer who had no part in
it, reading the specification, the plan, the kit notes and the netlists of the
time, with hand estimates and no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - 30
     - vdd ramps with en and rst_n already high, so the reset is never
       asserted and the flops wake at random: READY with an enable low gates
       the clock and reports a dead receiver as ready, and a random count skips
       steps.
     - blocking
     - rst_n low while vdd ramps, as a port rule (README, Ports). Every
       unused step code, and every step whose output flops or count disagree
       with it, goes to OFF; ready and the clock gate need all three enables.
     - ``logic``: 16 fixed seeds of random flops with en and rst_n high,
       outputs known and ready only after a whole sequence. Outside CI,
       ``top_ramp`` in ``make crossings`` ramps the whole top with rst_n low
       until vdd is up.
     - yes
   * - 31
     - A count sized for the worst corner at 40 MHz lasts 2.5 times as long at
       16 MHz, and the LNA's gate network alone takes 3 to 4 us to settle, so
       the steps would take 10 to 13 us at 16 MHz.
     - major
     - The LNA's gate is pre-charged through a transmission gate until
       path_en rises, and the counts (64, 32 and 8 cycles) come from the
       settling measured at four corners: 2.7 us at 40 MHz and 6.7 us at
       16 MHz.
     - ``wakeup`` at every corner at 16 and 40 MHz, with ``ready_margin_us``
       (ready after the last node within 2 %) held at zero or more.
     - yes
   * - 32
     - With en low and clk running at 40 MHz, 15 to 20 flops and the clock
       tree toggle in reset, 3 to 6 uA, and a pd bench with clk held passes
       wrongly.
     - major
     - The clock gate is closed while en or rst_n is low and in READY.
     - ``pd`` at every corner with clk stopped and at 16 and 40 MHz, and
       ``pd_lo`` at tt, averaged over whole clock cycles.
     - yes
   * - 33
     - A disable from the vdd domain reads 0 when vdd is absent, so with
       vddlo up the eight buffers run, and at vdd 1.08 V with vddlo 1.32 V a
       vdd-level high leaves 0.24 V of VSG on a vddlo pmos.
     - major
     - The gating sits in every buffer's input stage, driven from inside
       vddlo by two inverters from lo_en, the first with a weak pmos, one pair
       for the row of eight since f16934d.
     - Outside CI, ``pd_split`` in ``make crossings`` at tt and at ff 1.32 V
       105 C with (vdd, vddlo) at (0, 1.32), (1.08, 1.32) and (1.32, 1.08) V,
       LO held and running, ``top_ramp`` with vddlo ahead of vdd, and hr3 and
       conv at ss_cold with vdd 1.32 V and vddlo 1.08 V.
     - yes
   * - 34
     - In READY with clk stopped, an rst_n pulse or an en glitch turns
       everything off, and a driver that runs clk only from en rising leaves
       the receiver off with en high.
     - minor
     - The port table asks for clk whenever en and rst_n are high and ready
       is low.
     - ``logic``: an rst_n pulse and an en glitch in READY with clk stopped,
       then resumed, and ready only after a whole sequence.
     - yes

Review of the power-down design
-------------------------------

The power-down devices, felhr_top, the sequencer and the pd and wakeup benches
at commit 52c3aa5 were read against the specification and the plan by a
reviewer who had no part in them, with pd, wakeup and scratch decks at tt and
ss_cold and the sequencer in Icarus.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - 35
     - wakeup on the whole top, sequencer at transistor level, stopped with
       'timestep too small' at node vdd at tt and ss_cold, at both clocks, so
       its rows had no value.
     - blocking
     - No setting short of a 0.1 ns ceiling ran through (design notes, The
       sequencer at transistor level in ngspice). wakeup now raises the
       enables on the sequencer's counts into the analog part; the whole top
       wakes from a supply ramp in ``top_ramp`` outside CI.
     - ``wakeup`` at every corner in CI; ``top_ramp`` in ``make crossings``.
       The wake-up of the whole top from en at every corner is not run and
       stands in ``signoff/pending`` as ``wakeup_top``.
     - partly
   * - 36
     - pd's run with the LO at 1.7 GHz averaged five LO cycles right after
       the LO started, under gear, and printed -4.03 uA at tt.
     - blocking
     - ``pd_lo``: 60 ns under trapezoidal integration, averaged over the last
       two clock cycles, agreeing within 1 nA with the ceiling halved.
     - ``pd_lo`` at tt, ``make pd_corners`` at the other corners.
     - yes
   * - 37
     - No pd run had the LO at 1.7 GHz and clk at 40 MHz together, and a hand
       sum put that case at about 1.33 uA at tt.
     - major
     - ``pd_lo`` runs the two together.
     - ``pd_lo`` at tt.
     - yes
   * - 38
     - Flops forced into the one consistent READY state (synchroniser 11,
       step READY, enables and ready flop high, count 0) with en and rst_n
       high give ready at 3 ns and keep it, with nothing settled.
     - minor
     - None in the logic. A forced READY can't be told from a counted one by
       any flops, added ones included, and the kit's standard cells hold no
       power-on reset. rst_n low while vdd ramps is a port rule, stated in
       the README, which excludes the case.
     - ``logic``: the case "forced READY with no count" sets those flops
       with en and rst_n high, and prints ready and its hold for 20 cycles
       as a listed miss (``misses = 1``) that counts no failure. If ready no
       longer follows, the case fails.
     - yes, as a listed miss

Found sound by the same review: pd with the LO held (0.249, 0.471 and
0.816 uA at tt with clk stopped, at 16 and at 40 MHz under gear), the supplies
apart at tt with the LO held, where with vdd at 0 the switch gates sit near 0
and the buffers' disable node at vddlo, the transistor netlist against the RTL,
the clamps that hold the start-up branch off, the bias-line power-down of the
LNA, balun and TIA with no current path left on, and the reset's assertion
without a clock. Observed without a failure: the mixer strings, rf_p, rf_n and
the balun's common-gate source hang on off switches and capacitors in
power-down, held near vss by junctions alone, and the pre-charge gate sits on
the LNA's input gate, an RF node, though it carries no RF when off. Not checked
by that review: HR3, HR5, conv, S11, NF and bw with the new devices, the supply
ramps, pd at ff 1.32 V 105 C, the logic and flow benches, and mismatch.

Review of the shared LO enable
------------------------------

The change at f16934d, one two-inverter enable (lo_enable) for the eight LO
buffers in place of one in each, was read against the specification, the
power-down plan and the diff by a reviewer who had no part in it, with hr3 at
tt, hr3 at ss_cold with vdd 1.32 V and vddlo 1.08 V, pd_split, pd and pd_lo at
tt, pd at ss_hot, wakeup at ss_cold and decks of its own for the load and
ripple on lo_on and the edges of the eight phases, each against a clone of the
design before.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - 39
     - The comment in lo_enable gave about 0.9 pF on lo_on. An AC run of the
       eight buffers' enable pins at tt reads 0.63 pF at 1.2 V, 0.56 pF at
       0.6 V and 0.28 pF at 0 V.
     - minor
     - The comment says about 0.65 pF.
     - The reviewer's AC deck; no CI row judges a comment.
     - yes

Found sound by the same review: HR3 and HR5 at tt (57.16 and 62.42 dB, same
steps as before), at ss_cold with the supplies apart (HR3 49.90 dB, HR5
56.54 dB, within 0.04 dB of the design before), the ripple on lo_on with the LO
at 1.7 GHz (2.8 mV peak to peak at tt against 28.5 mV on each buffer's own
node before), the eight phases' edges (the same to 0.1 ps), pd_split at tt
within 15 nA of before, pd at tt and ss_hot and pd_lo at tt within 8 nA, and
wake-up at ss_cold (the same times, margin 0.174 us). Observed without a
failure: the disable edge is slower (lo_on falls in 4.0 ns at tt against
1.1 ns), because the weak first pmos now charges the larger second inverter,
and each power-down entry draws about 22 pJ more from vddlo. The review also
noted that signoff's cell netlist held lo_buffer but not lo_enable, which sat
in the same file. The CI run at cc4ff36 showed the failing case: the model
bench builds its decks from that cell netlist, its front-end deck stopped on
the unknown subcircuit lo_enable at every corner, so iip3 and model_gain had
no value and the lna_feedback_rhigh fault could catch nothing. lo_enable is
now a cell of its own in design/lo_enable.spice, and the model bench ran
again at tt (iip3 -9.94 dBm, gain error 0.19 dB). Not
checked by that review: conv, the mismatch seeds, hr3 at ss_hot and ff_cold,
pd_split at ff 1.32 V 105 C and top_ramp.

Review of the sign-off cost and drawn-block plan
------------------------------------------------

The plan for a sign-off that lands on two cores and for the drawn blocks after
the core was reviewed before design by a reviewer who had no part in it,
reading the specification, the plan, the netlists, decks and layout script and
the records of the CI run at 0ea949c, with hand estimates. Finding 42 was then
checked by simulation. The numbers follow the project's own table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - 40
     - A step-count lever alone reaches about 0.7 of the CPU, because hr3's
       harmonic run would still take 88 857 steps at its 3.5 ps ceiling
       against 101 518, and a step is mostly device evaluation (28.5 of 39.0 s
       in a 20 ns cut at tt, 3.41 Newton iterations a step).
     - blocking
     - Every lever measured on 30 ns cuts at tt and ff_cold, per-step ones
       too, and the budget set from them.
     - Design notes, Sign-off cost: the cut table, the profile by device
       class, the half-ceiling checks at four corners and the runs started
       together before and after.
     - yes
   * - 41
     - On two cores the transients of 0ea949c (14 640 CPU seconds) take about
       122 minutes, over CI's 120, so no landing passes on such a machine.
     - blocking
     - Budget: ``.ci/run`` within 90 minutes on two cores
       (``taskset -c 0,1``), with the same rows, corners, seeds, tones and
       windows.
     - The two-core ``.ci/run`` at a4efc7d, 6 032 s and 11 108 CPU seconds,
       over the 90 minutes; the design notes (CI run time) and ci_cost in
       signoff/pending keep the figure.
     - yes
   * - 42
     - The core's LO and baseband buses are 0.4 um of Metal2 fed from one
       end, so each section sees a different resistance to its LO driver and
       to the TIA. A ladder of those resistances in the schematic core took
       hr3 at tt from 55.37 to 43.87 dB, which no CI run sees, since extraction
       is capacitance only.
     - blocking
     - Buses redrawn for equal resistance, and a ladder check generated from
       the layout script standing in for resistance extraction.
     - signoff/ladder.toml's four rows at every corner (LO spread 0.018 to
       0.031 ps, weight error 0.042 to 0.075 %) with its planted fault, the
       generator's tests in tests/test_ladder.py, and ``make ladder_chain``
       at tt and ss_cold on the drawings before and after the redraw (design
       notes, Wire resistance of the mixer core). The ladder's figures went
       beyond the buses: the string-end tracks, single cuts, single poly
       contacts and centre links cost as much again.
     - yes
   * - 43
     - A drawn balun judged on the 0.5 dB and 5 degree balance target would
       fail from the start, since the schematic balun already misses it.
     - major
     - The drawn balun is judged against its own schematic (0.1 dB, 0.1 dB
       and 1 degree); the target stays in balun_balance.
     - not yet: drawn_balun_row in signoff/pending.
     - no
   * - 44
     - Unmerged fingers of a drawn block cost a device evaluation each per
       step and shrink its mismatch by the square root of its fingers, so HR
       over the seeds would read better than it is.
     - major
     - Every drawn block's extraction goes through layout/merge_fingers.py,
       and lo_drive joins the model bench's cells.
     - not yet: drawn_fingers_merged in signoff/pending. The core's own
       merge is tested in tests/test_merge.py.
     - no
   * - 45
     - On a fresh machine pytest stopped while collecting tests/test_plots.py,
       because .ci/run installed no matplotlib.
     - major
     - .ci/run installs every package that the project imports, and the
       last CI run of a change starts from a new virtual environment.
     - The two-core ``.ci/run`` at a4efc7d, on a clean clone with an empty
       HOME and a new virtual environment first on PATH, which passed.
     - yes

Review of the redrawn mixer core
--------------------------------

The redraw at e9a5222 (every series wire and cut with its section's weight,
top-metal buses fed at the middle, the ladder check) was read against the
specification, the plan and the new scripts by a reviewer who had no part in
it, in a clone of that commit. It ran DRC, LVS, the core's and the ladder's
rows, Magic's resistance extraction, hr3 on the chain with each core, decks of
its own for the LO crossing times into eight schematic lo_buffers, and scripts
that matched the wire records against the drawn shapes. The numbers follow the
project's own table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - 46
     - With its wires, the core's side against centre weight error is over
       the HR3 budget's 0.2 %: benches/core.sp on the ladder core reads
       0.226 / 0.196 % (I / Q) at tt and 0.247 / 0.205 % at ss_cold, and on
       Magic's resistance extraction 0.313 / 0.285 % at tt, since the wires'
       share adds to the 12:17 count's 0.174 %. The ladder rows judge the
       wires' share alone, and the core rows see no wire resistance.
     - minor
     - Judge the total, or trim the wiring to oppose the count's error (about
       1.3 ohm more in each centre branch).
     - not yet: core_weight_with_wires in signoff/pending.
     - no
   * - 47
     - The eight LO nets no longer carried equal wire load: 124.9 to
       134.8 fF in the extraction of e9a5222 against 68.5 to 70.0 fF before.
       Eight schematic lo_buffers driving the extracted core from the bench
       LO at 800 MHz put the gate crossings up to 0.665 / 0.684 ps (rising /
       falling) off k T/8 at tt and 0.937 / 1.016 ps at ss_cold, against 0.10
       / 0.12 and 0.145 / 0.175 ps on the core before, and 0.035 / 0.013 ps
       with the loads made equal by capacitors to vss.
     - major
     - Equal neighbours or equal extracted load for every LO net.
     - A Metal1 trim under each net's gate risers (e109937) brings the nets to
       134.44 to 134.83 fF; hr3 then reads HR3 61.38 / 61.51 dB at tt and
       52.37 / 52.42 dB at ss_cold (design notes, The redrawn core's
       capacitance, LO loads and skew). No row judges the crossings yet; the
       lo_drive row of the drawn blocks will.
     - yes
   * - 48
     - Magic's resistance extraction reads 2.4 to 2.8 times the ladder's
       wire-added weight error (0.148 / 0.139 % against 0.055 / 0.045 % at
       tt), the difference lying in the string-end paths and the links, while
       the RF and baseband paths agree.
     - minor
     - Compare the junctions segment by segment and keep Magic's resistance
       extraction, its head contacts taken out, as a second reference.
     - not yet: ladder_against_magic in signoff/pending.
     - no

Found sound by the same review: DRC and LVS, the core's rows (0.155 to
0.169 % and 0.64 to 1.27 ps) and its planted fault, the ladder rows at four
corners, tests/test_ladder.py, every wire record drawn and every drawn signal
shape from Metal2 up recorded, one net to each metal component, the gate
paths' resistance times fingers within 160 to 167 for the sections, the
TopVia counts' 1.5 ratio (under 0.02 %), and no coupling from LO or baseband
to RF. Not run by it: hr3 at ss_hot and ff_cold, the seeds, conv, bw, nf, the
model and the whole sign-off.

Crossings of the TIA loop
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - 49
     - At ff, 1.32 V, 105 C with wcs passives, outputs open, the TIA's
       differential margin was 40.2 degrees.
     - minor
     - Miller nulling resistor in rppd, not rsil.
     - ``tia_stability_hot`` in ``signoff/tia_crossing.toml``, wcs and bcs.
     - yes
