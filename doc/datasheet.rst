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
     - Differential input, +-0.5 V full scale. The floating input pair rejects the common mode.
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
     - Each input through 20 kOhm with 2 pF to ground (the sensor)
   * - Conversion rate
     - 51.2 kS/s, one code every 19.53 us
   * - Corners signed off
     - tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, 0 C), ff_cold (1.32 V, 0 C)

Performance
-----------

PERFORMANCE_TABLE

Power
-----

The transistors draw POWER_TRANSISTORS at 1.2 V and 27 C in channel_dc, counting VDD and the
current drawn from VREFP, VREFN and VCM (the comparators' ladders load the reference). The
sequencer runs in d_cosim and draws no simulated current, so its power comes from the routed
design in logic_flow: POWER_SEQUENCER at the typical Liberty, with dh and dl toggling in half the
phases. The channel then draws about POWER_TOTAL against the specification's 120 uW. The plan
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
With the OTA's noise at ss_hot the model reads NOISE_SNDR dB of SNDR, against 73.0 dB with no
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
comparators miss +-Vref/4 by at most COMP_NOMINAL without mismatch (comparator_nominal) and by
COMP_THRESHOLD in the worst of 30 mismatch samples at ss_cold (comparator_threshold).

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
