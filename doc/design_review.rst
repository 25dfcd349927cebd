Design review
=============

The plan of BIRCA was reviewed before any design work, and a second review of the plan added two
cases on the conversion sequence. The table keeps each finding with its failing case, its
severity, the fix that the design carries and the test or run that covers it. Where a test belongs
to a part that is not built yet, the table says so and the part stands in ``signoff/pending``.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At 1.08 V a reference device on VREFN (0.29 V) is below the NMOS threshold, so a
       quarter-size reference pair misses Vref/4 by 40 mV to 140 mV at ss_cold.
     - serious
     - The reference pair is driven from decoupled taps of an rppd ladder near VCM, with
       ratio 1/2 and taps at VCM +- Vref/4.
     - The project's row comparator_nominal (no mismatch, at most 15 mV at all four corners),
       which the planted comparator fault aims at, ``make comparator-nominal`` (ss_cold,
       ss_hot and 1.08 V at 27 C) and the row comparator_threshold (30 samples at ss_cold).
   * - R2
     - A full-scale input gives a raw word of 65536 units, which wraps a 17-bit word, and
       CODE reads -2048 at +0.5 V.
     - serious
     - The raw word has 18 bits and CODE is clamped to -2048 and +2047.
     - ``make overrange`` on transistors at +-0.55 V. logic_bench (row sequencer_bench)
       converts +-0.5 V, +-0.55 V and +-0.75 V through the real sequencer around the model and
       expects the end-of-scale codes, and the planted fault
       ``tests/faults/sequencer_code_wraps.patch`` (the clamp taken out) is aimed at it.
   * - R3
     - Decisions change up to 15 ns after the strobe, so a count that reads on the strobe edge
       can take a level that the switches did not use, an error of 64 LSB.
     - serious
     - CLKO rises at the start of the gap and STB about 5 ns later, so the sequencer reads
       the held decision before the strobe replaces it.
     - channel_dc prints ``clko_lead_ns`` and ``order_margin_ns`` at every corner, ff_cold
       and ss_cold included. logic_bench runs five channels of the model side by side, with
       comparator decision delays of 0, 100, 200, 300 and 400 ns, and checks every code
       against the ideal conversion.
   * - R4
     - A 0.5 V step through the 20 kOhm sensor network needs 357 ns by itself, so the
       settling bench would measure the source and not the integrator.
     - serious
     - The input is on from before reset, so the measured step is the floating capacitors'
       own flip. The bench runs with reltol 1e-5.
     - int_settle prints ``sensor_error_uv`` at 350 ns beside ``settle_ns``. The flip itself
       still kicks the sensor every phase: a copy of int_settle with the sensor's resistors at
       20 Ohm settled in 155 ns against 294 ns (``doc/design_notes.rst``, Integrator).
   * - R5
     - kT/C was counted for one sampling capacitor instead of four, which overstated SNDR.
     - serious
     - Cu is 296 fF (14 um square), the input pair's gm is well above 120 uS, and the model
       takes 4kT/C per phase from the netlist.
     - ``make spectrum`` reruns the model with model_sndr's parameters at ss_hot with the
       kT/C term taken out (``doc/runs.rst``).
   * - R6
     - Ten channel runs at 12 minutes each would take CI past 30 minutes.
     - serious
     - One conversion is timed by ``make convert``, and the channel decks use the step
       control recorded in ``doc/design_notes.rst``. The budget is not met yet: channel_dc
       took 922 s to 954 s of ngspice for eight conversions a corner in the CI run of commit
       84cdf5f, about 117 s a conversion against 60 s, and the signoff sim behind ``make
       convert`` took 182.3 s at tt on commit ae9e1f4 for the supply ramp, 12 reset phases and
       one conversion (``signoff/pending``, conversion_cpu_time).
     - ``make convert`` prints the wall time, and CI prints the wall time of each
       sign-off run.
   * - R7
     - The switched-capacitor CMFB leaves its sense node without a DC path, so .op puts the
       outputs far from VCM and small-signal benches measure cascodes in triode.
     - serious
     - ota_ac and int_loop settle the CMFB in a clocked transient, then hold the sense node
       at the value found through a bench resistor and print the output common mode.
     - ota_ac at ss_hot prints ``out_cm_error_mv`` beside ``dc_gain_db``; int_loop prints
       it beside both phase margins.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - VCMI of 0.25 V +- 0.1 V plus drift reached 0.45 V, above what the PMOS pair takes at
       1.08 V.
     - minor
     - VCMI is 0.2 V +- 0.05 V, from a replica of the beta multiplier's resistor voltage.
     - bias_startup prints ``vcmi_v`` at every corner.
   * - M2
     - RST_N released on a CLKO edge races in Icarus and is a recovery path in the flow.
     - minor
     - RST_N is synchronised by two flip-flops.
     - logic_reset (row sequencer_reset) counts unknown output bits in Icarus during and
       after reset, and the flow (logic_flow) times the synchroniser.
   * - M3
     - Reset switches that open after the input switches leave their charge in the first
       sample.
     - minor
     - The reset switches on the OTA inputs are gated by the early phases.
     - Covered in operation by channel_dc and ``make convert``; there is no separate test.
   * - M4
     - channel_dc.power_uw cannot include the sequencer, which draws nothing in d_cosim.
     - minor
     - The transistors are budgeted at 80 uW. The sequencer's power comes from the flow.
     - channel_dc prints ``power_uw`` for the transistors, and logic_flow prints the
       sequencer's ``power_uw`` from the routed design. The datasheet adds the two.
   * - M5
     - Rounding after the endpoint fit reaches 0.83 LSB at an inner input.
     - minor
     - The DC budget carries 0.9 LSB for rounding.
     - channel_dc at every corner.
   * - M6
     - An undecided comparator keeps its last decision rather than falling back to level 0.
     - minor
     - The plan says so. Either level next to the threshold is valid under RSD.
     - The model's comparators keep their decision until a new one arrives, as the SR latch
       does, and logic_bench sweeps the decision delay from 0 to 400 ns.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - If phases 34 and 35 still move charge from the floating capacitors, the cyclic steps
       start from V[33] + (Vin - D[32] Vref)/4 while the code assumes V[33], an error that
       jumps by 32 LSB with D[32].
     - serious
     - The floating pairs are switched only in reset and counting, so V[33] is held through
       phases 34 and 35. S is the sum of D[p-1] + D[p-2] for p = 2 to 33, so D[32] counts
       once and D[1] to D[31] twice.
     - ``tests/test_sequencer.tcl`` checks the reconstruction against a behavioural
       integrator built this way. channel_dc checks the transfer on transistors.
   * - 2
     - Mode outputs that change on CLKO while a phase is still on, or a strobe that fires
       before the early phase falls, can exchange C1 and C3 under a closed switch or move the
       reference level after it was counted.
     - serious
     - The order at every phase boundary is: the old phase falls (early phase first), CLKO
       rises and the mode outputs change, STB fires, the next phase rises. The gap detector
       in clockgen makes CLKO and STB inside the gap.
     - channel_dc prints ``order_margin_ns`` (the smallest of the four steps) and
       ``clko_lead_ns`` at every corner, at the boundary into the first cyclic step. They
       are printed beside the rows and gate nothing, because a goal can bound only a row's
       figure.

Review of the first landing
---------------------------

The first landing was reviewed as netlists and benches, with its block benches rerun at single
corners and the channel simulated at the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R8
     - Long channel runs stop with 'timestep too small' a few ns after a clock edge, and a
       conversion costs about 600 s of ngspice against 60 s.
     - serious
     - Every channel deck carries a breakpoint grid source (a corner every 1 ns for 15 ns
       after each clock edge, driving only its resistor), the clock generator is leaner, and
       the channel decks run trap with ``chgtol=3e-14`` and ``set xtrtol=7``, a setting that
       reproduced the reference code at all four corners (``doc/design_notes.rst``).
     - channel_dc at every corner and cs_mismatch at tt complete in the sign-off run, and
       each prints ``cpu_s``. The conversion budget of 60 s is not met (``signoff/pending``).
   * - R9
     - comp_threshold drives the comparators from an ideal source, which hides the kick of
       their reset on the integrator's output common mode.
     - serious
     - comp_threshold drives both comparators from a clocked integrator core with its
       mismatch, and the threshold is read from the core's own output at the strobes around
       each flip. The comparator was rebuilt with its outputs precharged to VDD and its input
       devices in triode, which moves the common mode at the strobe by 2.9 mV instead of
       17.4 mV.
     - comparator_threshold, 30 samples at ss_cold, and ``make comparator-nominal``.
   * - R10
     - ota_ac holds only the output common mode, so 33 uV of input offset rails the output
       and mismatch samples read 42 dB to 46.5 dB. Its bias was ideal.
     - serious
     - A slow servo on the input difference holds the differential output at DC, and the bias
       cell supplies IB and VCMI at the corner.
     - ota_ac at ss_cold with six mismatch samples, recorded in ``doc/runs.rst``.
   * - R11
     - The OTA's noise and offset enter twice, because every floating capacitor alternates
       between XP and XN.
     - serious
     - The model counts the OTA's noise twice, from .noise up to about 40 kHz.
     - ``make spectrum`` reruns the model with model_sndr's parameters at ss_hot with the
       OTA noise term taken out (``doc/runs.rst``). ota_ac prints the OTA's input noise
       (``noise_uv``, 12.5 Hz to 40 kHz), which the model doubles through the offset term.
   * - R12
     - The VCM feedback level passes two mid-rail transmission gates of 54 kOhm each at
       ss_cold, 73 ns with C1 in a cyclic step.
     - serious
     - The VCM gates are 4 um / 8 um, the level gates of C1 and C3 are 3 um / 6 um and those
       of the reference pair 2 um / 4 um.
     - int_settle prints ``settle_high_ns`` and ``settle_low_ns`` (level from 0 to +1 and
       -1) beside the input flip, and its ``settle_ns`` for the row settling is the worst of
       the three. ``settle_cyclic_ns`` (the worse of the cyclic steps with d = 0 and d = +1) is
       held to the same limit by the project's row cyclic_settling, in birca.toml on the
       schematic and in integrator_core.toml on the extracted core. With the sinks above the
       tail the schematic reads 327.0 ns at ss_cold; the extracted core misses there with
       380.6 ns (CI run of commit 92e42ee, ``signoff/pending``).
   * - R13
     - The order margin at the phase boundary was 0.27 ns at ff_cold.
     - serious
     - The clock generator was redesigned so that each step of the order starts the next
       (old phase off, CLKO, delay, STB, next phase). The smallest step is 0.42 ns at ff_cold.
     - clockgen_order prints ``order_margin_ns``, ``clko_lead_ns`` and ``gap_ns`` at every
       corner, and channel_dc prints the order at the boundary into the first cyclic step.
   * - R14
     - The specification names ratioed input pairs, while the comparator sets its thresholds
       with equal pairs on ladder taps.
     - minor
     - The comparator is now ratioed as the specification names it: reference devices of
       0.55 times the signal devices' width on taps at VCM +- Vref/4, all in triode below the
       latch. On the core bench at ss_cold without mismatch it reads 1.48 mV of error, where
       equal pairs on VCM +- Vref/8 taps read 31.7 mV (``doc/design_notes.rst``).
     - comparator_threshold and ``make comparator-nominal``.

Review after the core was drawn
-------------------------------

The landed channel was read as netlists and waveforms (one conversion at tt with the OTA's inner
nodes, block runs at ss_cold on the schematic and on the extraction, and the whole of CI on a
fresh clone with each bench's ngspice CPU).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R15
     - The sinks carried 14 uA against a 20 uA tail, so every level change and most cyclic
       steps turned one NMOS cascode off, and its booster output fell to 4 mV and took 36 ns
       to 87 ns to climb back.
     - serious
     - Sinks of 24 uA, above the tail, with output branches of 14 uA, PMOS cascodes of
       120 um / 1 um and NMOS cascodes of 30 um, which keep the gain at 71 dB or more. In the
       layout the bias line IB runs beside VDD, away from the complement clocks, whose kick on
       IB had raised the tail current at every phase start.
     - int_settle prints ``boost_min_v`` and ``cascode_vgs_min_v`` over its five cases,
       including a cyclic step with d = +1 from 0.25 V (``settle_cyclic_high_ns``), at every
       corner on the schematic (birca.toml) and the extraction (integrator_core.toml), and
       ota_gain in both configurations. The schematic and the extraction keep every cascode
       on at every corner (``doc/design_notes.rst``, OTA).
   * - R16
     - C3's bottom plates floated through reset and counting and landed on the outputs at the
       first cyclic step, which pulled the OTA input common mode to 0.096 V against VCMI
       0.207 V.
     - serious
     - A 1 um / 2 um transmission gate ties each C3 bottom plate to VCM while CYC is low.
     - channel_dc prints ``ota_input_cm_low_mv`` and ``ota_input_cm_high_mv`` against VCMI
       over its seven conversions at every corner.
   * - R17
     - The drawn core is a track router's layout with five to seven times the estimated
       wiring, 98,011 um2 for what fits in 20,000 um2.
     - serious
     - Not fixed here. The hand placement comes with the channel's move to the extracted core,
       after the model. The layout script places the new devices of R15 and R16, and DRC and
       LVS stay clean.
     - The pending rows on the extracted settling and cyclic gain (``signoff/pending``).
   * - R18
     - No bench showed the OTA's three booster loops stable.
     - serious
     - None needed: the loops keep more than 80 degrees.
     - ota_loops breaks each booster loop (boost_n, boost_p and the replica) by double
       injection in the counting phase, at every corner, with the project's row
       booster_phase_margin (at least 60 degrees) in both configurations.
   * - R19
     - Five pending reasons called signoff's documented rule a tool fault.
     - minor
     - The reasons now give the row's figure on the extracted ota and core and say why
       signoff still files it as ROW/schematic.
     - ``signoff/pending``, printed by CI.
   * - R20
     - ota_ac's held output common mode sat 18.2 mV (ss_hot) and 29.5 mV (ss_cold) from VCM
       on the extracted ota, and at tt the operating point came from ngspice's transient
       fallback.
     - serious
     - The hold is searched until the held outputs sit at the common mode that the clocked
       CMFB gives, the fallback is switched off, and the bench stops with an error beyond
       VCM +- 10 mV.
     - ota_ac in both configurations, with ``gain_swing_pos_db`` and ``gain_swing_neg_db`` at
       VCM +- 0.21 V beside ``dc_gain_db``.
   * - CPU
     - comp_threshold took 458 s to 500 s a sample, and the planted comparator fault reran all
       30 samples, two thirds of CI's CPU.
     - serious
     - comp_threshold searches each threshold in about 20 phases (139 s to 152 s a sample at
       ss_cold), the fault aims at the project's row comparator_nominal (four corners without
       mismatch), and the channel decks' breakpoint grid is coarser after the comparators'
       regeneration.
     - Every bench prints ``cpu_s``, and ``make test`` prints each run's CPU seconds and each
       configuration's wall time.
   * - STEP
     - int_settle's 20 ns steps read the extracted core's settling early: 346.2 ns, not 360.3 ns.
     - serious
     - A breakpoint every 1 ns through the measured phase; the miss stays pending.
     - int_settle, both configurations; a 0.5 ns copy agreed.
   * - R30
     - On a clone under a folder with capitals, cs_mismatch and model_agree stopped at every
       corner: ngspice lowercased the absolute path of the compiled sequencer.
     - serious
     - ``sim::channel_files`` copies the compiled sequencer into the run folder and names it
       relatively, and fails on a project path left in the channel files.
     - ``tests/test_sim.tcl`` (a root with capitals, a missing compiled file, a path left over)
       and the whole ``.ci/run`` on a clone under ``/tmp/CI``.
