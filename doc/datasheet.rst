felhr receiver front-end
========================

felhr is an inductorless quadrature receiver front-end for 0.8 to 1.7 GHz, made
for a wireless microcontroller on IHP SG13G2 lv MOS at 1.2 V. A resistive
feedback LNA drives a common-gate/common-source balun, which feeds the I and Q
passive harmonic-reject mixers. Each mixer sums three switched sections, weighted
1 : √2 : 1 by rsil unit strings of 17 and 12 units, so that the LO's third and
fifth harmonics cancel without trimming. Eight inverter-chain LO buffers drive the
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
   lo_000 .. lo_315 -- 8 LO buffers (each drives the opposite gate phase)

   bias_gen: 62.5 uA to the LNA, 50 uA to the balun and to each TIA

The mixer core (both mixers, 24 switches, 8 dummy gate devices and the unit
strings) is drawn by ``layout/mixer_core.py`` and simulated from its extraction
in every chain bench. The other blocks are schematics with estimated wire loads.

Ports
-----

=================  =========  ==========================================================
Port               Direction  Function
=================  =========  ==========================================================
rf_in              in         RF input, 50 ohm source, 0.8 to 1.7 GHz, 250 fF pad load
lo_000 .. lo_315   in         eight LO phases, 0 to vddlo, 45 degrees apart, 50 % duty
i_p, i_n           out        I baseband, differential, loads up to 10 kohm and 5 pF
q_p, q_n           out        Q baseband, differential, same load
vdd                supply     1.2 V, LNA, balun, TIAs and bias
vddlo              supply     1.2 V, LO buffers
vss                ground
=================  =========  ==========================================================

felhr has no enable, register or calibration, so it contains no logic and has no
OpenROAD flow.

Operating conditions
--------------------

==================  ==============================================
Supply              1.08 to 1.32 V on vdd and vddlo together
Temperature         -40 to 105 C
LO                  0.8 to 1.7 GHz, eight phases with 30 ps edges
                    behind 100 ohm in the benches
Corners judged      tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs
                    passives), ss_hot (1.08 V, 105 C, wcs), ff_cold
                    (1.32 V, -40 C, bcs)
==================  ==============================================

Performance
-----------

.. include:: datasheet_rows.rst

Each figure is the worst of I and Q at its corner. Rows on ``conv``, ``hr3``,
``s11``, ``bw``, ``nf``, ``loops`` and ``startup`` come from transistors with the
extracted mixer core, and ``iip3`` and ``model_gain`` from the real-number model,
whose parameters the model bench measures on the same transistors at each corner.
The noise figure is an estimate from .noise with the switches frozen in each of
the eight states, which ignores harmonic noise folding.
