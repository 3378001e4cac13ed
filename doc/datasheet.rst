felhr receiver front-end
========================

felhr is an inductorless quadrature receiver front-end for 0.8 to 1.7 GHz, made
for a wireless microcontroller on IHP SG13G2 lv MOS at 1.2 V. A resistive
feedback LNA drives a common-gate/common-source balun, which feeds the I and Q
passive harmonic-reject mixers. Each mixer sums three switched sections, weighted
1 : √2 : 1 by rsil unit strings of 17 and 12 units, so that the LO's third and
fifth harmonics cancel without trimming. Eight LO buffers of two inverters each drive the
switches, and a two-stage Miller op-amp with common-mode feedback turns each
mixer's current into a differential baseband voltage. A constant-gm reference
with a start-up branch biases every block.

Block diagram
-------------

::

                     +--------- I mixer (3 sections) --- TIA I --- i_p, i_n
   rf_in -- LNA -- balun
                     +--------- Q mixer (3 sections) --- TIA Q --- q_p, q_n
                          |
   lo_000 .. lo_315 -- 8 LO buffers (each drives its own phase's gates)

   bias_gen: 62.5 uA to the LNA, 50 uA to the balun and to each TIA

   en, rst_n, clk -- felhr_ctrl -- bias_en, path_en, lo_en to the blocks, ready

The mixer core (both mixers, 24 switches, 8 dummy gate devices and the unit
strings) is drawn by ``layout/mixer_core.py`` and simulated from its extraction
in every chain bench. The other blocks are schematics with estimated wire loads.

Ports
-----

=================  =========  ==========================================================
Port               Direction  Function
=================  =========  ==========================================================
rf_in              in         RF input, 50 ohm source, 0.8 to 1.7 GHz, 250 fF pad load
lo_000 .. lo_315   in         eight LO phases, 0 to vddlo, 45 degrees apart, 50 % duty,
                              about 70 fF of input each
i_p, i_n           out        I baseband, differential, for a load of at most 5 pF
                              to vss on each output and no less than 10 kohm
                              between the two
q_p, q_n           out        Q baseband, differential, the same load
en                 in         receive enable, 0 to vdd, asynchronous; low turns felhr off
clk                in         16 to 40 MHz, 0 to vdd; must run while en and rst_n are
                              high and ready is low
rst_n              in         reset, active low, asynchronous; low while vdd ramps
ready              out        high once every bias and common mode has settled
vdd                supply     1.2 V, LNA, balun, TIAs, bias and felhr_ctrl
vddlo              supply     1.2 V, LO buffers, in either order against vdd
vss                ground
=================  =========  ==========================================================

Operating conditions
--------------------

==================  ==============================================
Supply              1.08 to 1.32 V on vdd and vddlo, in either order
Temperature         -40 to 105 C
LO                  0.8 to 1.7 GHz, eight phases with 24 ps edges
                    from 10 to 90 % behind 100 ohm in the benches
Corners judged      tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs
                    passives), ss_hot (1.08 V, 105 C, wcs), ff_cold
                    (1.32 V, -40 C, bcs), and for the TIA loops also
                    ff at 1.32 V and 105 C with wcs and with bcs
==================  ==============================================

Performance
-----------

.. include:: datasheet_rows.rst

Each figure is the worst of I and Q at its corner, from the run that the table's
first line names. Rows on ``conv``, ``hr3``, ``s11``, ``bw``, ``nf``, ``loops``
and ``startup`` come from transistors: every chain bench simulates the extracted
mixer core inside the otherwise schematic chain. In that netlist each switch is
one device of ng fingers with the summed width and diffusion areas, as the
schematic draws it, and the figures hold for this merge. The kit's model counts
the outer gate fringe once a device, so the same fingers written as separate
devices, as Magic's own extraction writes them, load the LO more, and the chain
then drew 32.53 mW at tt against the 32 mW limit (``signoff sim`` of ``conv`` on
the circuits of commit 5aa67d6). The ``core_*`` rows come from the extracted
core alone. ``iip3`` and ``model_gain`` come from the real-number model, whose
parameters the model bench fits on the same transistors at each corner. The
noise figure is an estimate from .noise with the switches frozen in each of the
eight states, which leaves out harmonic noise folding. The ``power`` and
``function_tt`` rows are judged at tt alone. signoff/tia_crossing.toml also
holds the TIA's loops to 45 degrees at ff, 1.32 V and 105 C with wcs and with
bcs passives, where the differential margin is 52.2 degrees at the least, with
the outputs open. HR3 and HR5 come from the same two transients of ``hr3``, HR3
on a 4 MHz IF and HR5 on 8 MHz. HR3 and HR5 over mismatch at ss_cold, ss_hot and
ff_cold come from ``make mismatch`` (design notes, Runs outside CI, Mismatch at
three corners) and are plotted below; no CI row judges them.

Power-down
----------

With en or rst_n low, every block is off through its bias line and the LO
buffers hold every switch gate low, so felhr draws leakage and the clock gate's
own clock inverters alone. When en rises, felhr_ctrl raises bias_en, path_en and
lo_en after 64, 32 and 8 cycles of clk, following a synchroniser of two or three
cycles, and then ready: 2.7 us at 40 MHz and 6.7 us at 16 MHz. The table gives
every value that the run printed for the mode's rows. pd is the supply current
with the LO held and clk stopped, at 16 MHz and at 40 MHz; pd_lo has the LO at
1.7 GHz and clk at 40 MHz. wakeup gives the time from en to ready at 40 and
16 MHz, and wakeup_order the time from the last bias or common mode within 2 %
of its live value to ready. The ctrl rows are felhr_ctrl's slack in ns after the
stock OpenROAD flow at 40 MHz with a 5 % derate, and its DRC violations and
unrouted nets.

.. include:: datasheet_power_down.rst

The plot shows one wakeup run. The enables there rise on the sequencer's counts
into the transistor chain; clk and the sequencer's cells are not simulated in
that bench (they are in pd and pd_lo).

.. image:: wakeup.png

Open items
----------

Every item that ``signoff/pending`` lists, as the generated list below states
it. SIGNOFF PASS is the only verdict that signs felhr off.

.. include:: datasheet_pending.rst

Real-number model
-----------------

``model/felhr_rx.sv`` is the behavioural view for system simulation, in
real-number SystemVerilog that runs in Icarus (``iverilog -g2012``).

=========  =========  ===========  ==================================================
Port       Direction  Type         Function
=========  =========  ===========  ==================================================
rf_in      in         real         RF voltage at the rf_in pin, volts
lo         in         logic [7:0]  the eight LO phases, bit p for lo_(45 p)
i_out      out        real         I baseband, i_p - i_n, volts
q_out      out        real         Q baseband, q_p - q_n, volts
=========  =========  ===========  ==================================================

The LNA and balun are a gain, a second-order rolloff and a cubic term on rf_in.
Each mixer multiplies the front end's output by the sum of its eight switch
weights, each counted for the share of a 2 ps step that its gate is above the
switch threshold, and each side section sees the front end's output shifted by
its own small delay behind the centre. Gate p follows LO phase p after its own
rise and fall delays to that threshold. While neither gate of a section
conducts, the section's load leaves the balun, whose output then rises through
its source impedance, so the balun output carries the mixer's load at four
times the LO. Each TIA is a transimpedance, one pole and a cubic term. The model
bench writes ``felhr_rx_params.svh`` at each corner; the parameters of the run
that the table names:

.. include:: datasheet_model.rst

Not in the model: noise, the TIA input's own impedance at RF, the weights'
change with frequency beyond one delay per section, and TIA nonlinearity beyond
the swing of its fit (0.3 V on I and 0.7 V on Q). Against two-tone runs on the
transistors with tones of -32 dBm, the model reads IIP3 1.2 dB high on I and
0.9 dB high on Q at tt, which is optimistic. At ss_cold it reads 1.4 dB high on I
and 1.2 dB low on Q (design notes, Two tones on the transistors). Its HR3 and
HR5 with the LO at 800 MHz stand beside the transistors' below, both from the
same run:

.. include:: datasheet_hr_model.rst

They differ by more than the 3 dB aimed at. HR3 agrees within 3 dB at
ss_cold and ss_hot, but the model reads it 3.7 dB high on I at tt and 4.3 to
5.3 dB high at ff_cold; HR5 lies 2.9 to 9.7 dB off, high at every corner but
ss_cold, where it reads 4.5 to 7.0 dB low. The cause is what the model leaves
out: the TIA input at RF re-mixes the sections' currents (design notes,
Harmonic rejection in the model), and the item stays open in
``signoff/pending``. Use the model for trends in HR, not for a figure to sign.

Plots
-----

Each plot names on its face the run that made it; ``doc/plots.py`` draws them
all from a signoff run's output folder and from ``make mismatch`` (its folder,
or its table in the design notes).

.. figure:: gain_band.png

   Conversion gain over 0.8 to 1.7 GHz with the LO 3 MHz below: lines from
   the model with the parameters fitted at tt and ss_cold, points from the
   transistor ``conv`` bench at 1 and 1.7 GHz.

.. figure:: s11.png

   S11 over the band at the four corners, from the ``s11`` bench.

.. figure:: hr3.png

   HR3 (left) and HR5 (right) at the four corners, nominal and over the ten
   fixed mismatch seeds at tt (I and Q), from the CI run at 9bf66d3. The
   seeds at the other corners (the worse of I and Q) come from ``make
   mismatch`` on commit 835fab1, before the TIA's nulling resistor moved to
   rppd (which moved the nominal figures there by 0.12 dB or less), as its
   table in the design notes (Runs outside CI, Mismatch at three corners)
   gives them.

.. figure:: baseband.png

   Baseband response of mixer and TIA with the switches frozen in state 0,
   from the ``bw`` bench.

.. figure:: mixer_core_layout.png

   The drawn I and Q mixer core, from ``layout/mixer_core.py``.
