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
