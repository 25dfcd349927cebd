Recorded runs
=============

Runs too long for CI are make targets, and what they gave is kept here, failures too. Every
figure is from schematic simulation, but for one run of ``make convert`` on the extracted ota
and core (section One conversion), on commits that named their layouts in
``signoff/birca.toml`` and were taken back (``doc/design_notes.rst``, Layout).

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

The first run converted 0.2 V to code 820 (ideal 819.2). It took 13 minutes of wall time for 62
phases (the supply ramp, 12 reset phases and 50 phases of conversion) on a machine that ran
eight other simulations, about 12 s a phase or 10 minutes a conversion, far over the 60 s
budget. With the lean clock generator, the breakpoint grid, the ramp at reltol 1e-4 and the ota
with its 20 uA tail (the tree of commit c96ed47), ``make convert VIN=0.2`` again gave code 820,
in 261.5 s of ngspice CPU and 270 s of wall time. On the extracted ota and core, with booster
capacitors of 73 fF (commit aaa9825, since taken back), it gave code 825 in 314.5 s of ngspice
CPU and 321 s of wall time: the extraction adds an offset of about 5 LSB, as channel_dc shows at
0 V. The channel decks use reltol 5e-4 after the ramp and a 50 ns step cap. The profile and what
was tried are in ``doc/design_notes.rst``, and the miss stands in ``signoff/pending``.

OTA gain under mismatch
-----------------------

ota_ac was run once at ss_cold with six fixed-seed mismatch samples
(``signoff sim signoff/birca.toml ota_ac --corner ss_cold --samples 6``), with the bias cell
supplying IB and VCMI and the differential servo holding the output at DC (design-review
finding R10). Every sample kept its gain, where the bench without the servo had read 42 dB to
46.5 dB on four of six samples.

.. list-table::
   :header-rows: 1

   * - Run
     - dc_gain_db
     - servo_mv (input offset held)
     - out_cm_error_mv
   * - nominal
     - 77.04
     - 0.00
     - 5.95
   * - sample 1
     - 76.05
     - 0.07
     - -0.13
   * - sample 2
     - 77.97
     - 0.07
     - 11.91
   * - sample 3
     - 77.11
     - -0.47
     - 5.16
   * - sample 4
     - 77.72
     - -0.59
     - 10.12
   * - sample 5
     - 77.59
     - 0.69
     - 12.23
   * - sample 6
     - 76.99
     - -0.67
     - 5.82

Three samples hold the output common mode 10.1 mV to 12.2 mV above VCM in the held operating
point, just outside the 10 mV that the small-signal benches aim for. The gain is read there
and is not affected, but the CMFB offset under mismatch also moves the comparator thresholds,
which comparator_threshold measures with the core's mismatch included.

Mismatch yield
--------------

``make yield`` runs channel_dc over 40 fixed-seed mismatch samples (seeds 1 to 40) at 1.08 V on
the typical process at 27 C, and judges each sample on the transfer error of its seven inputs
(at most 4 LSB). It ran once, as ``tclsh scripts/yield.tcl 6`` (six samples at a time), on a
clone of commit ff51b95: the schematics with their estimated wire loads, the ota with its former
16 uA tail, and the channel deck before it took the supply ramp at reltol 1e-4. It printed
``yield = 36/40 within 4.0 LSB``. The four failing samples, 3, 6, 30 and 39, gave no code: each
stopped with 'timestep too small' between 0.77 us and 0.82 us, in the supply ramp. No sample that
finished missed the limit.

The four stopped samples were then rerun from their own decks of that run with one change, the
supply ramp at reltol 1e-4 and 5e-4 after it (commit 54fdf56), outside signoff. All four
finished within the limit, so on that design every one of the 40 samples converts within
0.833 LSB once the simulator gets through the ramp. The code at 0 V, the channel's offset under
mismatch, lies between -14 and +23 LSB. The yield was not rerun with the ota's 20 uA tail.

.. list-table::
   :header-rows: 1

   * - Sample
     - Codes at -0.45, -0.3, -0.15, 0, 0.15, 0.3, 0.45 V
     - Transfer error (LSB)
     - ngspice CPU (s)
   * - 1
     - -1831 -1216 -602 13 627 1242 1856
     - 0.500
     - 1893.6
   * - 2
     - -1836 -1220 -605 10 625 1240 1855
     - 0.833
     - 1882.7
   * - 3
     - stopped at 0.79 us in the supply ramp; rerun: -1830 -1215 -600 14 629 1244 1859
     - rerun: 0.500
     - 7.8; rerun: 1772.7
   * - 4
     - -1824 -1209 -593 22 637 1252 1867
     - 0.667
     - 1874.5
   * - 5
     - -1838 -1223 -608 7 622 1237 1852
     - 0.000
     - 1892.3
   * - 6
     - stopped at 0.77 us in the supply ramp; rerun: -1822 -1207 -592 23 639 1254 1869
     - rerun: 0.500
     - 8.7; rerun: 1773.9
   * - 7
     - -1857 -1242 -628 -13 602 1217 1831
     - 0.667
     - 1887.8
   * - 8
     - -1852 -1237 -623 -8 607 1222 1837
     - 0.667
     - 1763.4
   * - 9
     - -1859 -1244 -629 -14 601 1216 1831
     - 0.000
     - 1748.3
   * - 10
     - -1853 -1237 -621 -5 611 1226 1842
     - 0.667
     - 1752.7
   * - 11
     - -1849 -1234 -620 -6 609 1223 1838
     - 0.500
     - 1775.8
   * - 12
     - -1846 -1232 -617 -3 612 1226 1840
     - 0.667
     - 1775.1
   * - 13
     - -1848 -1233 -619 -4 611 1225 1840
     - 0.333
     - 1750.3
   * - 14
     - -1838 -1223 -608 7 622 1237 1852
     - 0.000
     - 1791.2
   * - 15
     - -1857 -1241 -626 -11 605 1220 1835
     - 0.667
     - 1788.0
   * - 16
     - -1851 -1236 -620 -5 610 1226 1841
     - 0.333
     - 1775.4
   * - 17
     - -1857 -1242 -626 -11 604 1219 1834
     - 0.667
     - 1848.3
   * - 18
     - -1853 -1238 -623 -8 607 1222 1837
     - 0.000
     - 1778.8
   * - 19
     - -1836 -1221 -606 8 623 1238 1852
     - 0.667
     - 1770.2
   * - 20
     - -1838 -1223 -609 6 620 1235 1850
     - 0.667
     - 1847.8
   * - 21
     - -1844 -1230 -615 0 615 1229 1844
     - 0.667
     - 1837.7
   * - 22
     - -1846 -1231 -617 -2 613 1228 1843
     - 0.667
     - 1833.1
   * - 23
     - -1841 -1226 -611 4 618 1233 1848
     - 0.500
     - 1860.4
   * - 24
     - -1837 -1221 -606 10 626 1241 1857
     - 0.333
     - 1829.8
   * - 25
     - -1838 -1223 -609 6 620 1235 1849
     - 0.500
     - 1840.4
   * - 26
     - -1851 -1235 -620 -5 610 1225 1840
     - 0.833
     - 1707.5
   * - 27
     - -1848 -1233 -619 -5 610 1224 1839
     - 0.500
     - 1723.1
   * - 28
     - -1833 -1218 -603 11 626 1241 1856
     - 0.500
     - 1750.4
   * - 29
     - -1845 -1230 -615 1 616 1231 1846
     - 0.500
     - 1732.3
   * - 30
     - stopped at 0.82 us in the supply ramp; rerun: -1855 -1239 -623 -7 609 1224 1840
     - rerun: 0.667
     - 8.4; rerun: 1559.3
   * - 31
     - -1844 -1229 -615 0 615 1230 1845
     - 0.667
     - 1719.8
   * - 32
     - -1854 -1239 -624 -9 606 1221 1836
     - 0.000
     - 1694.9
   * - 33
     - -1858 -1244 -629 -14 601 1216 1831
     - 0.833
     - 1642.4
   * - 34
     - -1836 -1221 -606 9 624 1239 1854
     - 0.000
     - 1688.4
   * - 35
     - -1855 -1240 -624 -9 606 1221 1836
     - 0.667
     - 1688.1
   * - 36
     - -1850 -1234 -619 -3 612 1227 1843
     - 0.500
     - 1691.3
   * - 37
     - -1840 -1225 -610 6 621 1236 1852
     - 0.667
     - 1670.0
   * - 38
     - -1846 -1231 -616 -1 614 1229 1844
     - 0.000
     - 1660.4
   * - 39
     - stopped at 0.82 us in the supply ramp; rerun: -1822 -1208 -593 21 636 1250 1865
     - rerun: 0.500
     - 8.2; rerun: 1488.9
   * - 40
     - -1846 -1232 -617 -2 613 1228 1842
     - 0.667
     - 1512.3

Crossed corners
---------------

``make crossed`` runs each block's shortest bench once at four crossings that the
specification's ranges allow and the locked corners do not cover (``scripts/crossed.toml``): slow
and cold at 1.32 V (ss_cold_high), fast and hot at 1.08 V (ff_hot_low), and the passives at the
opposite extreme to the transistors (ss_passive_fast: ss devices with bcs resistors and
capacitors at 1.08 V and 0 C; ff_passive_slow: ff devices with wcs passives at 1.32 V and 0 C).
The run of this landing used the schematics without estimated wire loads, and comp_threshold
ran without mismatch.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_cold_high
     - ff_hot_low
     - ss_passive_fast
     - ff_passive_slow
   * - ota_ac dc_gain_db (at least 66)
     - 79.98
     - 73.27
     - 76.71
     - 80.46
   * - int_settle settle_ns (at most 350)
     - 323.99
     - 291.82
     - 305.30
     - 324.05
   * - bias_startup iref_ua, both ramps (at least 0.5)
     - 1.43
     - 3.21
     - 1.56
     - 1.67
   * - clockgen_order gap_ns (5 to 15)
     - 7.51
     - 9.89
     - 9.80
     - 6.30
   * - clockgen_order clko_lead_ns (at least 4)
     - 6.30
     - 8.47
     - 8.11
     - 5.35
   * - clockgen_order order_margin_ns
     - 0.57
     - 0.63
     - 0.78
     - 0.46
   * - comp_threshold error_mv (at most 45)
     - 3.42
     - 8.07
     - stopped; 3.07 when rerun
     - 8.89

Every block kept its figures at the crossings but one run: comp_threshold at ss_passive_fast
stopped with 'timestep too small' at 0.396 us, during the supply ramp and before the first clock
edge, with ngspice naming vrefp. After comp_threshold took the supply ramp at reltol 1e-4
(``doc/design_notes.rst``), that case alone was rerun with
``signoff sim scripts/crossed.toml comp_threshold --corner ss_passive_fast`` on commit c96ed47
(the ota with its 20 uA tail, schematics with estimated wire loads): it finished and read
3.07 mV (thresholds +128.07 mV and -125.87 mV, 7.17 uW, 471 s of ngspice CPU). The other
columns were not rerun on the new ota.

Clock generator order
---------------------

clockgen_order is bound to no row of the locked limits, so ``signoff run`` does not run it. It
was run with ``signoff sim signoff/birca.toml clockgen_order --corner C`` at the four locked
corners on the present generator, loaded by an integrator core and both comparators.

.. list-table::
   :header-rows: 1

   * - Corner
     - gap_ns (smallest / largest)
     - early_lead_ns
     - clko_lead_ns
     - order_margin_ns
     - strobe_reset_ns
   * - tt
     - 8.21 / 8.23
     - 0.46
     - 6.93
     - 0.60
     - 6.70
   * - ss_hot
     - 12.57 / 12.59
     - 0.73
     - 10.51
     - 0.93
     - 10.11
   * - ss_cold
     - 9.95 / 9.97
     - 0.68
     - 8.16
     - 0.86
     - 7.70
   * - ff_cold
     - 6.23 / 6.24
     - 0.32
     - 5.33
     - 0.42
     - 5.19

The gap stays within 5 ns to 15 ns, CLKO leads STB by at least 4 ns (3 ns beyond the 1 ns
bridge delay), and the smallest step of the order at ff_cold is 0.42 ns, against 0.28 ns for
the first generator in the same bench (design-review finding R13).

Comparator threshold after the ramp mend
----------------------------------------

After the bench was changed to run the supply ramp at reltol 1e-4, comp_threshold was rerun
alone at ss_cold with its 30 mismatch samples
(``signoff sim signoff/birca.toml comp_threshold --corner ss_cold --samples 30``). Every
sample finished, and the worst error was 12.98 mV (sample 26) against the 45 mV limit, with
1.49 mV without mismatch. Samples 2 and 10, which had stopped in the sign-off run, read
7.08 mV and 1.80 mV.

Breakpoint grid of the channel decks
------------------------------------

The channel decks carried a corner every 0.25 ns for 15 ns after each clock edge, which cost
about 1,700 s of ngspice for a channel_dc run in CI. Each candidate grid below ran channel_dc
with ``signoff sim signoff/birca.toml channel_dc --corner C`` in a clone outside the project,
beside other simulations, so the CPU seconds are those of a loaded machine. "Landed" is the
tree of commit ba9403d (ota with 14 uA sinks, C3 floating outside the cyclic steps), whose CI
run with the 0.25 ns grid read -1845 -1230 -615 0 615 1230 1845 at tt, ss_cold and ff_cold and
-1844 at -0.45 V at ss_hot. "Present" is the ota with 24 uA sinks and C3 held at VCM.

.. list-table::
   :header-rows: 1

   * - Grid, circuit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 1 ns to 20 ns, landed
     - stopped at 18.505 us (8.4 ns after a clock edge), 102 s
     - same codes, 909.5 s
     - same codes, 903.8 s
     - same codes, 973.6 s
   * - 0.5 ns to 20 ns, landed
     - same codes, 1072.2 s
     -
     -
     -
   * - 0.5 ns to 16 ns and 1 ns to 20 ns, landed
     - same codes, 1016.6 s
     - same codes, 1140.1 s
     - same codes, 1181.6 s
     - stopped at 77.504 us (7.2 ns after a clock edge), 558.1 s
   * - 0.5 ns to 16 ns and 1 ns to 20 ns, present
     - -1845 to 1845, 1322.7 s
     - -1844 to 1844, 1336.8 s
     - -1845 to 1845, 1324.1 s
     - -1845 to 1845, 1355.7 s

Mismatch samples (seeds 1 and 2 at 1.08 V on the typical process, ``--samples 2``) gave the
following. On the landed tree, the nominal run read the reference codes with both grids (1,527.8
s with 0.25 ns, 1,134.6 s with the new grid). Sample 1 read -1832 -1217 -603 12 626 1241 1855
with 0.25 ns (1,527.3 s) and stopped with the new grid at 1.035 us, in the supply ramp and 35 ns
after the first clock edge, outside both grids' windows. Sample 2 read -1836 -1221 -606 9 625
1240 1855 with the new grid (1,318.5 s). Sample 2 with the 0.25 ns grid was stopped unfinished,
to free the cores for the CI run. On the present tree with the new grid, the nominal run at 1.08
V read the ideal codes (1,103.2 s) and sample 1 read -1836 -1222 -607 7 622 1236 1851 (1,115.8
s), with the OTA input common mode between VCMI - 17.2 mV and VCMI + 56.0 mV. Its sample 2 was
stopped unfinished for the same reason.

The channel decks now carry the last grid, which cuts a run by about a quarter and finished
every run on the present tree. It does not rule out a stop, and neither did the 0.25 ns grid,
which stopped the channel on the extracted core at ss_hot (section Channel simulation of
``doc/design_notes.rst``): each grid tried stopped some run, mostly between 7 ns and 15 ns after
a clock edge, where the strobe and the comparators' regeneration fall, and the new grid once in
the supply ramp.

One conversion read as waveforms
--------------------------------

A copy of the convert deck (0.2 V at tt) saved the ota's inner nodes, the core's plates and the
virtual grounds, and the figures below cover the 48 phases of the conversion. It read code 820 in
187.8 s of ngspice. The same reading was repeated on the tree of commit ae9e1f4 (the deck that
``signoff sim signoff/birca.toml convert --corner tt --at vin=0.2`` wrote, with those nodes
saved): code 820 in 198.4 s, and every range in the table within 1 mV.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Booster outputs boost_n, boost_p
     - 0.430 V to 0.478 V
   * - NMOS cascode gate-source voltage
     - 0.218 V to 0.280 V
   * - NMOS cascode drain-source voltage
     - 0.251 V to 0.542 V
   * - PMOS cascode source-drain voltage
     - 0.276 V to 0.541 V
   * - Top sources, source-drain voltage
     - 0.162 V to 0.204 V
   * - OTA input common mode against VCMI
     - -20.7 mV to +19.9 mV
   * - Output common mode (VCM 0.6 V)
     - 0.585 V to 0.626 V
   * - C3 bottom plates in reset and counting
     - 0.599 V to 0.601 V (VCM)

Every cascode conducts through every phase, C3's plates sit at VCM until the first cyclic step,
and both common modes stay well inside their budgets.

The second reading also covered the start-up reset before the conversion. About 1 us after the
supply ramp ends (at 3.0 us, with the clock running since 1.0 us) the output common mode dips to
0.057 V and VCMI to 0.126 V, and both are back at 0.60 V and 0.205 V by 3.5 us, 3.2 us before
counting starts. This is the bias cell and the ota's switched-capacitor common-mode loop starting
up in reset; it does not reach the conversion. In the reset after the conversion C3's plates
come back from the cyclic steps to VCM (0.599 V to 0.601 V) within that reset.

Comparator threshold bench, former and present
----------------------------------------------

The present comp_threshold searches each threshold in 19 to 26 phases. Both benches ran three
mismatch samples at ss_cold (seeds 1 to 3) on the same netlists, frozen before the ota change,
beside a copy of the present bench with 0.25 mV steps as a reference. "c" marks a figure of the
former bench that came from its 6 mV pass, because its 1 mV window did not hold the threshold.

.. list-table::
   :header-rows: 1

   * - Sample
     - Bench
     - th_high_mv
     - th_low_mv
     - error_mv
     - cpu_s
   * - 1
     - former
     - 121.459
     - -115.109 c
     - 9.891
     - 437.4
   * - 1
     - present
     - 121.590
     - -116.787
     - 8.213
     - 150.2
   * - 1
     - 0.25 mV steps
     - 121.646
     - -117.182
     - 7.818
     - 206.0
   * - 2
     - former
     - 129.827 c
     - -123.970
     - 4.827
     - 399.7
   * - 2
     - present
     - 133.488
     - -123.399
     - 8.488
     - 151.9
   * - 2
     - 0.25 mV steps
     - 132.909
     - -123.652
     - 7.909
     - 175.5
   * - 3
     - former
     - 128.183
     - -121.079 c
     - 3.921
     - 448.4
   * - 3
     - present
     - 127.406
     - -119.658
     - 5.342
     - 138.9
   * - 3
     - 0.25 mV steps
     - 127.748
     - -119.149
     - 5.851
     - 145.6

The present bench is within 0.58 mV of the reference on every figure. Against the former
bench it is within 0.78 mV where the former read its 1 mV pass, and 1.4 mV to 3.7 mV off where
it fell back to its 6 mV pass, so the 0.5 mV agreement with the former bench is not met on every
figure. Without mismatch, on the present netlists, the four corners read 6.52 mV (tt), 5.27 mV
(ss_hot), 1.16 mV (ss_cold) and 9.27 mV (ff_cold) in 116.5 s to 185.0 s, and the planted
comparator fault left both comparators flipped below the search window at all four corners, so
the row comparator_nominal had no figure and failed.

Real-number model
-----------------

The model benches were run one corner at a time with ``signoff sim`` while they were built
(``--out build/run_*``), on the benches of commit e0b5ed6 (model_sndr) and 0e81bee (model_agree),
before comp_threshold printed the reference. Every figure is the model's, with its parameters
from the schematics' block runs at that corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - sndr_db
     - Gain at 0 V and +-0.21 V (dB)
     - OTA noise (uV)
     - Time constants, counting and cyclic (ns)
     - model_agree (LSB)
     - CPU of model_agree (s)
   * - tt
     - 70.41
     - 74.06, 72.67
     - 24.9
     - 36.3, 19.6
     - 1
     - 1,300
   * - ss_hot
     - 70.00
     - 71.07, 66.42
     - 28.8
     - 38.4, 27.8
     - 0
     -
   * - ss_cold
     - 70.64
     - 73.31, 70.71
     - 24.6
     - 38.8, 34.8
     - 1
     -
   * - ff_cold
     - 70.65
     - 75.80, 74.72
     - 22.6
     - 34.5, 15.1
     - 2
     -

At ff_cold the transistor channel read -1845 at -0.45 V and the model -1843. The channel's codes
run 0.1% above Vin x 4096 at every corner, and the reason is its reference: the comparators'
ladders draw about 2.5 uA through each of the bench's 100 Ohm reference resistors, so the
reference at the core is about 0.5 mV low. comp_threshold now prints that reference
(``reference_v``, 0.49944 V at ff_cold), and the model takes it as Vref. model_agree at ff_cold
then read 1 LSB (model -1846 -1230 -615 0 615 1230 1846 against the channel's -1845 -1230 -615 0
615 1230 1845).

``make spectrum`` (on commit a25df03, with Vref from comp_threshold) reran model_sndr
at tt and ss_hot, plotted the tt spectrum (70.27 dB), and took the noise terms out one at a time
with the parameters of its ss_hot run (design-review findings R5 and R11):

.. list-table::
   :header-rows: 1

   * - Model at ss_hot
     - SNDR (dB)
   * - every term
     - 69.85
   * - without kT/C
     - 70.65
   * - without the OTA noise
     - 71.51
   * - without any noise
     - 72.84

The OTA's noise, counted twice, costs more than kT/C, and the 70 dB stretch row is missed at
ss_hot by 0.15 dB. With Vref at the nominal 0.5 V the same corner had read 70.00 dB. The
difference is within the spread of one record: the noise power of 2,047 bins is known to about
3%, or 0.13 dB.

Sequencer
---------

logic_bench checked 290 codes (58 inputs, five decision delays from 0 ns to 400 ns) with no
failure. A copy with the decisions 10 ns later (410 ns for the last channel) failed all 58 codes of
that channel and none of the others, because a decision that lands after the phase end is used a
phase late by the switches and the count alike, and the cyclic steps then double the wrong
residue. A copy of the sequencer without the clamp failed 20 codes, the inputs at and beyond the
ends of the scale.

logic_flow (the kit's OpenROAD flow scripts, slow and fast Liberty with a 5% derate) routed the
sequencer in 474 cells with no violation: 4.146 ns of setup slack (the outputs' 5 ns window at the
slow corner), 0.126 ns of hold slack (fast corner) and 20.9 uW at the typical Liberty, in 290 s.
logic_reset found no unknown output bit at 272 checked instants.

Whole CI runs of this landing
-----------------------------

The whole ``.ci/run`` on a fresh clone of commit 45ef747 (4,141 s of wall time, the last 20
minutes beside a second CI run) failed in two places. On integrator_core.toml, ota_ac on the
extracted ota at ff_cold stopped with its own error, because its hold search ran out of steps
(``doc/design_notes.rst``, OTA). On birca.toml every row passed (19 of 19 items), and the planted
C2 slip was not caught through sndr (``doc/design_notes.rst``, Model and sequencer). The CPU of its
runs: channel_dc 1,101 s to 1,127 s a corner, model_agree 1,321 s to 1,403 s (its channel and its
block runs), model_sndr 298 s to 342 s, the C2 fault's reruns 669 s of wall time. A second run,
on commit ad84e79, was stopped once the first had shown the fault. The third, on commit 84cdf5f,
passed in 3,610 s of wall time with both configurations in SIGNOFF OPEN, and its figures are the
README's and the datasheet's. signoff started model_agree after most other benches, so its four
channel runs (1,122 s to 1,214 s each) and the C2 fault's reruns set the end of the run.

After comp_threshold's staircase retune (``doc/design_notes.rst``, Model and sequencer), the
whole ``.ci/run`` on a fresh clone of commit 79cddec passed in 4,315 s of wall time, with
birca.toml in SIGNOFF PASS (19 of 19 rows, 3 of 3 faults) and integrator_core.toml in SIGNOFF
OPEN. The planted C2 slip was caught: model_sndr read 44.66 dB (ff_cold) to 44.92 dB with it.
Every row's text in both reports is the same as in the run of commit 84cdf5f, and each
comp_threshold run printed the same phases and thresholds, yet the runs took more CPU:
comp_threshold's mismatch samples 132 s to 260 s against 93 s to 178 s, channel_dc 1,266 s to
1,308 s against 922 s to 954 s, cs_mismatch 2,490 s, int_settle on the extraction 594 s to
613 s. Nothing else ran on the machine during it, so the host itself was slower on this occasion;
the cause was not looked into further. ngspice CPU: 23,901 s (birca.toml) and 4,551 s
(integrator_core.toml).

The whole ``.ci/run`` on a fresh clone of commit a6ecb28 (``sim::read`` and a plainer
``sim::channel_files``, whose files were checked byte-identical beforehand) passed in 3,871 s of
wall time, with birca.toml in SIGNOFF PASS and integrator_core.toml in SIGNOFF OPEN, and every
row and fault item the same as in the run of commit 79cddec. ngspice CPU: 21,086 s and 3,613 s;
channel_dc 945 s to 973 s a corner, model_agree 1,322 s to 1,392 s, comp_threshold's mismatch
samples 102 s to 169 s, cs_mismatch 1,893 s. These figures are the README's.

The whole ``.ci/run`` on a fresh clone of commit 85d8548 under ``/tmp/CI/main``, a folder with
capitals, failed (2,274 s): on birca.toml cs_mismatch and model_agree stopped at every corner
because ngspice lowercased the compiled sequencer's absolute path in their channel netlists
(design-review finding R30, ``doc/design_notes.rst``); integrator_core.toml ended in SIGNOFF
OPEN. After the fix, the whole ``.ci/run`` on a fresh clone of commit 93a2bf9 in the same folder
passed in 2,223 s of wall time, with birca.toml in SIGNOFF PASS (19 of 19 rows, 3 of 3 faults)
and integrator_core.toml in SIGNOFF OPEN. Its settling figures, read with 1 ns steps: 305.98 ns to
343.83 ns on the schematic and 321.86 ns to 360.31 ns on the extracted core (352.88 ns at ss_hot),
and the first cyclic steps 139.88 ns to 339.13 ns and 178.65 ns to 404.85 ns. Every other row's
worst figure is the same as in the run of commit a6ecb28. The runs took less CPU than before on
the same decks: ngspice CPU 11,679 s and 2,620 s, channel_dc 551 s to 563 s a corner,
model_agree 624 s to 645 s, comp_threshold's mismatch samples 55 s to 97 s, cs_mismatch 1,101 s,
int_settle on the extraction 276 s to 285 s. Nothing else ran on the machine during it.

The whole ``.ci/run`` on a fresh clone of commit ecf04cd, in the same folder, passed in 2,197 s
of wall time with the same verdicts and every row's figure the same as in the run of commit
93a2bf9 (its channel files are byte-identical to that run's). ngspice CPU: 11,616 s and 2,505 s,
channel_dc 514 s to 533 s a corner, model_agree 655 s to 679 s, cs_mismatch 1,028 s.

The project's own CI failed on commit 1642d02 (exit 2 after 2,376 s, from make's signoff target;
the end of its log showed integrator_core.toml in SIGNOFF OPEN, not the verdict of birca.toml).
Here the whole ``.ci/run`` on fresh clones of the same commit passed twice: in ``/tmp/CI/main``
in 2,349 s, and in ``/tmp/Ci2/Birca`` with TERM and LANG unset and a long TMPDIR in 2,359 s,
each with birca.toml in SIGNOFF PASS and every row's figure as in the run of commit ecf04cd
(``doc/design_notes.rst``). The whole ``.ci/run`` on a fresh clone of commit 725f1f9, which ends
with the verdicts, in ``/tmp/CI/main`` with TERM unset, passed in 2,323 s of wall time with the
same verdicts and figures. ngspice CPU: 12,229 s and 2,790 s, channel_dc 555 s to 583 s a
corner, model_agree 665 s to 704 s, cs_mismatch 1,130 s.

The whole ``.ci/run`` on a fresh clone of commit a0fa9ca (the verdict lines joined once, the
verdict test sourcing its own helpers), in ``/tmp/CI/main``, passed in 2,096 s of wall time with
the same verdicts and figures. ngspice CPU: 11,001 s and 2,305 s. These figures are the
README's.
