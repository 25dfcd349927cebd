BIRCA datasheet
===============

BIRCA is a 12-bit, 51.2 kS/s extended-counting ADC channel for the column readout of a sensor
array, on IHP SG13G2 with the 1.2 V sg13_lv devices. A conversion takes 24 clocks of 1.2288 MHz
(48 phases of 406.9 ns). The fully floating, bilinear integrator integrates in every phase: two
reset phases, 32 counting phases with a three-level feedback from two comparators at +-Vref/4,
two phases that hold the residue, and twelve cyclic steps in which the same integrator doubles
the residue. The sequencer adds the count and the cyclic bits into an 18-bit raw word and rounds
it to a 12-bit two's-complement code, clamped to the ends of the scale.

Every block is at transistor level: the integrator core with its OTA (folded cascode, PMOS input
pair, regulated cascodes, switched-capacitor CMFB), two ratioed dynamic comparators, a
beta-multiplier bias cell and a non-overlapping clock generator. The sequencer is synthesisable
SystemVerilog.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 V to 1.32 V
   * - INP, INN
     - analog in
     - Differential input, +-0.5 V full scale, centred on VCM (VDD/2), the input common mode of
       every Performance row. The floating input pair rejects the common mode in the transfer
       but not in the settling (Operating conditions, Source).
   * - VREFP, VREFN
     - analog in
     - VCM + 0.25 V and VCM - 0.25 V from the chip's reference
   * - VCM
     - analog in
     - VDD/2, the output common mode of the integrator
   * - CLK
     - in
     - 1.2288 MHz, 50% duty
   * - RST_N
     - in
     - Asynchronous reset of the sequencer, active low, released through two flip-flops
   * - CODE[11:0]
     - out
     - Two's-complement code, valid from one VALID pulse to the next
   * - VALID
     - out
     - High for one clock (two phases) after each conversion

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Supply
     - 1.08 V to 1.32 V (1.2 V typical)
   * - Temperature
     - 0 C to 85 C
   * - Reference
     - Vref = VREFP - VREFN = 0.5 V, each through 100 Ohm with 10 pF
   * - Clock
     - 1.2288 MHz, 2 ns edges through 200 Ohm
   * - Source
     - Each input through 20 kOhm with 2 pF to ground (the sensor), the pair centred on VCM
       (VDD/2), where every row is simulated. Away from VCM one input of a 0.5 V step sits
       nearer mid-rail, where the input switches are slower, and the settling misses 350 ns at
       ss_cold with the inputs centred on 0.3 V (377.6 ns) and on 0.8 V (380.8 ns), against
       354.2 ns centred on VCM (int_settle's flip case on the extracted core, in copies with the
       inputs moved, 1 ns steps).
   * - Conversion rate
     - 51.2 kS/s, one code every 19.53 us
   * - Corners simulated
     - tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, 0 C), ff_cold (1.32 V, 0 C)

Performance
-----------

Every row of the specification and the project's own rows, from the whole CI run (``.ci/run``)
on a fresh clone of commit 93a2bf9. Apart from the settling rows, now read with 1 ns steps,
every row's worst figure is the same as in the run of commit 84cdf5f. The figure is the worst over
the four corners (30 mismatch samples at ss_cold for the comparator threshold). Rows judged on
the extraction are simulated with the drawn ota and core and the bias cell, clock generator and
comparators from their schematics. The model's rows take their parameters from the schematics'
block runs at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 24 12 26 10 14 14

   * - Row
     - Limit
     - Figure
     - Worst corner
     - Source
     - Run
   * - DC transfer error at tt (transfer_typical)
     - at most 4 LSB
     - 0 LSB
     - tt
     - schematic
     - channel_dc
   * - DC transfer error (transfer_error)
     - at most 4 LSB
     - 0.333 LSB
     - ss_hot
     - schematic
     - channel_dc
   * - Power at 1.2 V, 27 C (power)
     - at most 120 uW
     - 89.6 uW on transistors, 110.5 uW with the sequencer
     - tt
     - schematic, flow
     - channel_dc, logic_flow
   * - OTA DC gain (ota_gain)
     - at least 66 dB
     - 71.07 dB on the schematic, 71.07 dB on the extracted ota
     - ss_hot
     - schematic, extracted ota
     - ota_ac in both configurations
   * - Settling to 0.025% (settling, core_settling)
     - at most 350 ns
     - 343.8 ns on the schematic; 360.3 ns on the extracted core, missed
     - ss_cold
     - schematic, extracted core
     - int_settle in both configurations
   * - Loop phase margin (phase_margin)
     - at least 60 deg
     - 86.27 deg on the schematic, 86.45 deg on the extracted core
     - ff_cold
     - schematic, extracted core
     - int_loop in both configurations
   * - CMFB phase margin (cm_phase_margin)
     - at least 60 deg
     - 78.19 deg on the schematic, 82.69 deg on the extracted core
     - ff_cold
     - schematic, extracted core
     - int_loop in both configurations
   * - Booster loops (booster_phase_margin, project row)
     - at least 60 deg
     - 82.71 deg on the schematic, 83.39 deg on the extracted core
     - ff_cold
     - schematic, extracted core
     - ota_loops in both configurations
   * - Bias start-up (bias_start)
     - at least 0.5 uA
     - 1.27 uA after 1 us and 1 ms ramps
     - ss_cold
     - schematic
     - bias_startup
   * - Comparator threshold, 30 samples (comparator_threshold)
     - at most 45 mV
     - 10.73 mV
     - ss_cold
     - schematic
     - comp_threshold
   * - Comparator threshold without mismatch (comparator_nominal, project row)
     - at most 15 mV
     - 9.26 mV
     - ff_cold
     - schematic
     - comp_threshold
   * - First cyclic step (cyclic_settling, project row)
     - at most 350 ns
     - 339.1 ns on the schematic; 404.8 ns on the extracted core, missed
     - ss_cold
     - schematic, extracted core
     - int_settle in both configurations
   * - SNDR, 1.1625 kHz at -1 dBFS (sndr)
     - at least 66 dB
     - 69.85 dB (70.28 dB at tt)
     - ss_hot
     - model
     - model_sndr
   * - SNDR stretch (sndr_stretch)
     - at least 70 dB
     - 69.85 dB, missed at ss_hot only
     - ss_hot
     - model
     - model_sndr
   * - Model against transistors (model_agreement)
     - at most 2 LSB
     - 1 LSB (0 LSB at tt and ss_cold)
     - ss_hot, ff_cold
     - model, schematic
     - model_agree
   * - Sampling pairs mismatched by 1% (sampling_pair_mismatch, stretch)
     - at most 1 LSB
     - 0 LSB
     - tt
     - schematic
     - cs_mismatch
   * - Sequencer bench failures (sequencer_bench)
     - 0
     - 0 of 290 codes
     - 
     - logic
     - logic_bench
   * - Unknown outputs after reset (sequencer_reset)
     - 0
     - 0 at 272 instants
     - 
     - logic
     - logic_reset
   * - Setup slack (flow_setup_slack)
     - at least 0 ns
     - 4.146 ns
     - slow Liberty
     - routed sequencer
     - logic_flow
   * - Hold slack (flow_hold_slack)
     - at least 0 ns
     - 0.126 ns
     - fast Liberty
     - routed sequencer
     - logic_flow
   * - Routing violations (flow_violations)
     - 0
     - 0
     - 
     - routed sequencer
     - logic_flow

The first cyclic step on the extracted core is not met and stands in ``signoff/pending`` with
its reason and attempts, beside the budgets of the plan that are not met. The stretch SNDR is
missed at ss_hot by 0.15 dB and, as a stretch row, gates nothing.

Power
-----

The transistors draw 89.6 uW at 1.2 V and 27 C in channel_dc, counting VDD and the
current drawn from VREFP, VREFN and VCM (the comparators' ladders load the reference). The
sequencer runs in d_cosim and draws no simulated current, so its power comes from the routed
design in logic_flow: 20.9 uW at the typical Liberty, with dh and dl toggling in half the
phases. The channel then draws about 110.5 uW against the specification's 120 uW. The plan
budgeted 80 uW for the transistors and 10 uW for the sequencer, and the OTA (with its sinks above
the tail), the comparators and the sequencer are each over their share (``signoff/pending``).

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise in
the model is an estimate. Every phase's input sample carries 4kT/Cu, with Cu read from the
netlist at the corner (296 fF at tt) and the corner's temperature, which gives about 45 uV at the
input after the 32 integrations at 85 C. The OTA's input-referred noise comes from .noise in
ota_ac, integrated from 12.5 Hz to 40 kHz (24.9 uV at tt, 28.8 uV at ss_hot), and enters the
conversion twice because every floating capacitor alternates between the two virtual grounds.
With the OTA's noise at ss_hot the model reads 69.85 dB of SNDR, against 73.0 dB with no
noise at all (``doc/runs.rst``).

Comparator thresholds
---------------------

Each comparator is a ratioed dynamic comparator: the signal devices and the reference devices sit
in triode below a latch precharged to VDD, and the reference devices are 0.55 times as wide as the
signal devices and sit on rppd ladder taps at VCM +- Vref/4. The second comparator has its
reference inputs swapped, so the pair decides at +Vref/4 and -Vref/4 of the integrator's
differential output. A plain ratio of 1/2 on equal taps was tried first and missed Vref/4 near
weak inversion, and equal pairs on taps at VCM +- Vref/8 read 31.7 mV of error at ss_cold where
the ratioed cell read 1.48 mV on that bench (``doc/design_notes.rst``, Comparator). As built, the
comparators miss +-Vref/4 by at most 9.26 mV without mismatch (comparator_nominal) and by
10.73 mV in the worst of 30 mismatch samples at ss_cold (comparator_threshold).

Plots
-----

.. figure:: plots/transfer.png

   Code error against Vin x 4096 at tt: the model with its noise off (dense, ``make model``)
   and the transistor channel at seven inputs (model_agree). The channel's slope is its
   reference, 0.5 mV low behind the source's 100 Ohm.

.. figure:: plots/spectrum.png

   The model's spectrum at tt for 1.1625 kHz at -1 dBFS, 4096 conversions (``make spectrum``).

.. figure:: plots/settling.png

   Output error of the integrator core after the 0.5 V flip at tt, schematic (``make model``,
   from model_agree's settling run). The band of the settling row is 60 uV.

.. figure:: integrator_core_layout.png

   The drawn integrator core with its OTA (``make layout-png``).
