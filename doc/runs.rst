Recorded runs
=============

Runs too long for CI are make targets, and what they gave is kept here, failures too. Every
figure is from schematic simulation.

Comparator without mismatch
---------------------------

``make comparator-nominal`` runs comp_threshold with ``--samples 0`` at ss_cold and ss_hot, and
at 1.08 V on the typical process at 27 C. Design-review finding R1 asks for at most 15 mV
before the mismatch samples run.

.. list-table::
   :header-rows: 1

   * - Case
     - error_mv
     - th_high_mv
     - th_low_mv
     - Result
   * - ss_cold
     - 4.25
     - 129.25
     - -129.25
     - pass
   * - ss_hot
     - 3.75
     - 128.75
     - -128.75
     - pass
   * - tt, 1.08 V
     - 4.25
     - 129.25
     - -129.25
     - pass

Overrange
---------

``make overrange`` converts +0.55 V and -0.55 V on transistors at the typical corner and
expects +2047 and -2048.

The run of this landing gave +2047 at +0.55 V and -2048 at -0.55 V, so the raw word is clamped
and does not wrap. The run took two conversions after the reset phases and finished without a
simulator stop.

One conversion and its CPU time
-------------------------------

``make convert`` runs the supply ramp, twelve reset phases and one conversion at the typical
corner, and prints the code with the ngspice time of the run. The budget of design-review
finding R6 is 60 s of ngspice for one conversion.

The run of this landing converted 0.2 V to code 820 (ideal 819.2). It took 13 minutes of wall
time for 62 phases (the supply ramp, 12 reset phases and 50 phases of conversion) on a machine
that ran eight other simulations, about 12 s a phase or 10 minutes a conversion, far over the
60 s budget. The channel decks use reltol 5e-4 and a 50 ns step cap. The profile and what was
tried are in ``doc/design_notes.rst``, and the miss stands in ``signoff/pending``.
