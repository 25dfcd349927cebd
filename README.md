# BIRCA

BIRCA is a 12-bit, 51.2 kS/s extended-counting ADC channel for the column readout of a sensor
array, on IHP SG13G2 with the 1.2 V sg13_lv devices. It runs from 1.08 V to 1.32 V over 0 C to
85 C with Vref = 0.5 V, so the differential full scale is +-0.5 V. A conversion takes 24 clocks
of 1.2288 MHz: two reset phases, 32 bilinear integrations of a fully floating double-sampling
integrator, two phases that hold the residue, and twelve cyclic steps in the same hardware. The
sequencer combines the count and the cyclic bits into an 18-bit raw word and rounds it to a
12-bit two's-complement code.

The fully floating integrator flips each sampling capacitor between the two inputs and the two
virtual grounds every phase, so every phase is an integration, and the mismatch between the two
capacitors of a pair drops out of the differential transfer.

## Block diagram

```
            20k, 2p                                              +Vref/4
 INP, INN ─────────► integrator_core ──── OUTP, OUTN ──┬──► comparator ──── DH ──┐
                     floating input pair               └──► comparator ──── DL ──┤
 VREFP, VREFN, VCM ─► floating reference pair                    -Vref/4          │
                     C1, C2, C3 and ota ◄─── DH, DL (feedback level) ◄────────────┤
                        ▲       ▲                                                 ▼
 bias ── IB_OTA, VCMI ──┘       │ RES, CNT, CYC, SIDE                      sequencer
                                └───────────────── mode drivers ◄─────── (d_cosim, Icarus)
 CLK ──► clockgen ── P1, P2, P1E, P2E ──► core, ota                        ├─► CODE[11:0]
                  ── STB ──► comparators      ── CLKO ──► sequencer         └─► VALID
```

| Block | Source | Contents |
|---|---|---|
| ota | `xschem/ota.sch` | Folded cascode, PMOS input pair, regulated NMOS cascodes, switched-capacitor CMFB of constant load |
| integrator_core | `xschem/integrator_core.sch` | Floating input and reference pairs, C2 fixed and C1, C3 switched per side, reset, feedback-level selection, switch gating, the ota |
| comparator | `xschem/comparator.sch` | Ratioed dynamic comparator: input and reference devices in triode below a latch precharged to VDD, reference devices 0.55 times as wide on rppd ladder taps at VCM +- Vref/4, SR latch |
| bias | `xschem/bias.sch` | Beta multiplier in weak inversion with start-up, IB_OTA and VCMI |
| clockgen | `xschem/clockgen.sch` | 44 transistors: non-overlapping P1, P2 with early phases, CLKO from the gap, one gate delay to STB, and STB releasing the next phase |
| channel | `spice/channel.spice` | The blocks above, the sequencer in d_cosim and the mode drivers |
| sequencer | `rtl/sequencer.sv` | Phase count, mode outputs, decision capture and code reconstruction |
| layout | `layout/integrator_core.tcl` | Magic script: the integrator core with the ota as its own cell, switch rows and a 4 x 4 common-centroid cap_cmim array in a dummy ring |

## Results

The figures come from one `.ci/run` on a fresh clone, in which both configurations of
`signoff/` ran side by side (4737 s for birca.toml, 741 s for integrator_core.toml). That run
ended in SIGNOFF FAIL for three items, which were then mended: the cyclic step with d = 0
(356.6 ns at ss_cold) counted in settle_ns and now has a row of its own, two mismatch samples of
comp_threshold stopped in the supply ramp and the bench now runs the ramp at reltol 1e-4 (its
30 samples were rerun alone), and the planted comparator fault could not be judged while that
row failed. The rows of `signoff/birca.toml` simulate the schematics with their estimated wire
loads. The drawn integrator core is judged in `signoff/integrator_core.toml` on its extracted
layout (capacitance only), with the bias cell, clock generator and comparators from their
schematics, and a second run of that configuration alone ended in SIGNOFF OPEN. Nothing is from
the model yet. Limits are the specification's, and rows that are not met stand in
`signoff/pending` with their reasons.

| Row | Figure | Limit | Worst corner | Source | Bench |
|---|---|---|---|---|---|
| transfer_typical | 0 LSB, codes -1845 -1230 -615 0 615 1230 1845 | at most 4 LSB | tt | schematic | channel_dc |
| transfer_error | 0.667 LSB (0 at tt, ss_cold and ff_cold) | at most 4 LSB | ss_hot | schematic | channel_dc |
| power | 59.9 uW (38.0 uW to 75.0 uW over the corners) | at most 120 uW | tt | schematic | channel_dc |
| ota_gain | 75.33 dB | at least 66 dB | ss_hot | schematic | ota_ac |
| settling | 335.6 ns, the level step to -1 | at most 350 ns | ss_cold | schematic | int_settle |
| cyclic_settling (project row) | 356.6 ns, open | at most 350 ns | ss_cold | schematic | int_settle |
| phase_margin | 84.90 deg | at least 60 deg | ff_cold | schematic | int_loop |
| cm_phase_margin | 86.88 deg | at least 60 deg | ff_cold | schematic | int_loop |
| bias_start | 1.27 uA | at least 0.5 uA | ss_cold, both ramps | schematic | bias_startup |
| comparator_threshold | 12.98 mV, worst of 30 samples (rerun alone after the mend; 1.49 mV without mismatch) | at most 45 mV | ss_cold | schematic | comp_threshold |
| sampling_pair_mismatch (stretch) | 0 LSB | at most 1 LSB | tt | schematic | cs_mismatch |
| core_settling | 351.9 ns at ss_hot, 374.7 ns cyclic at ss_cold, open | at most 350 ns | ss_hot | extracted | int_settle |
| sndr, sndr_stretch, model_agreement | not built | 66 dB, 70 dB, 2 LSB | | model | |
| sequencer_bench, sequencer_reset, flow rows | not built | | | | |

Other figures of the same run follow. Each channel_dc run took 1590 s to 1680 s of ngspice CPU
for its eight conversions, against 60 s a conversion in the budget. At the phase boundary into
the first cyclic step the order margin was 0.37 ns to 0.78 ns, and CLKO led STB by 5.3 ns to
10.4 ns. VCMI was 0.164 V to 0.217 V, and the bias cell drew 6.4 uW to 12.1 uW. The OTA with
the bias cell drew 30.1 uW to 58.0 uW. The loop crossover was 11.9 MHz to 17.6 MHz
differential and 7.6 MHz to 9.4 MHz common mode. The drawn core passed the kit's KLayout DRC
deck and LVS, with 85,864 um2 for the core and 15,365 um2 for the ota, and lvs caught its
planted fault. The crossed corners, the clock generator's order at every corner and the OTA
under mismatch are in `doc/runs.rst`.

## Setting up

The project needs `signoff`, the sign-off command of this team, on the PATH. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off; SIGNOFF OPEN means that every
failure is on the list in `signoff/pending`. The other tools are ngspice 45 with the XSPICE
d_cosim model and Icarus' libvvp, xschem, Icarus Verilog, Magic, tclsh and make, with the IHP
SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages among them (bc, coreutils,
findutils and sed serve the CPU-time line of the channel decks).

One conversion at the typical corner, with its input and code:

    make convert VIN=0.2

The tests (measurement code, netlist changes, sequencer reconstruction, then `signoff run` on
each configuration in `signoff/`):

    make test

Longer runs are make targets of their own and their results are kept in `doc/runs.rst`:
`make overrange` (the channel at +-0.55 V), `make comparator-nominal` (the comparator without
mismatch at ss_cold, ss_hot and 1.08 V at 27 C), `make crossed` (each block's shortest bench at
crossed corners of supply, temperature and passives) and `make yield` (the channel over 40
mismatch samples at 1.08 V). `make layout` draws the integrator core into `build/layout`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics and symbols |
| `layout/` | The Magic script of the integrator core |
| `spice/` | The channel above the leaf cells |
| `rtl/` | The sequencer and its d_cosim wrapper |
| `benches/` | ngspice testbenches and the command benches in Tcl |
| `lib/` | Tcl measurement and netlist code used by the benches |
| `scripts/` | The Tcl scripts behind the make targets |
| `signoff/` | Sign-off configuration, locked limits and the list of open items |
| `tests/` | Unit tests, their cases and the planted faults |
| `doc/` | Review table, design notes and recorded runs |
