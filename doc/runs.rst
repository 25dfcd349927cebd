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

OVERRANGE_RESULT

One conversion and its CPU time
-------------------------------

``make convert`` runs the supply ramp, twelve reset phases and one conversion at the typical
corner, and prints the code with the ngspice time of the run. The budget of design-review
finding R6 is 60 s of ngspice for one conversion.

CONVERT_RESULT
