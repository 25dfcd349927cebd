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
| ota | `xschem/ota.sch` | Folded cascode, PMOS input pair, sinks of 24 uA above the 20 uA tail so that no cascode turns off, regulated NMOS cascodes, switched-capacitor CMFB of constant load |
| integrator_core | `xschem/integrator_core.sch` | Floating input and reference pairs, C2 fixed and C1, C3 switched per side (C3 held at VCM outside the cyclic steps), reset, feedback-level selection, switch gating, the ota |
| comparator | `xschem/comparator.sch` | Ratioed dynamic comparator: input and reference devices in triode below a latch precharged to VDD, reference devices 0.55 times as wide on rppd ladder taps at VCM +- Vref/4, SR latch |
| bias | `xschem/bias.sch` | Beta multiplier in weak inversion with start-up, IB_OTA and VCMI |
| clockgen | `xschem/clockgen.sch` | 44 transistors: non-overlapping P1, P2 with early phases, CLKO from the gap, one gate delay to STB, and STB releasing the next phase |
| channel | `spice/channel.spice` | The blocks above, the sequencer in d_cosim and the mode drivers |
| sequencer | `rtl/sequencer.sv` | Phase count, mode outputs, decision capture and code reconstruction |
| layout | `layout/integrator_core.tcl` | Magic script: the integrator core with the ota as its own cell, switch rows and a 4 x 4 common-centroid cap_cmim array in a dummy ring; picture in `doc/integrator_core_layout.png` |

## Results

Limits are the specification's, and rows that are not met stand in `signoff/pending` with their
reasons. Nothing is from the model yet. The rows of `signoff/birca.toml` simulate the schematics
with their estimated wire loads. The drawn ota and integrator core are judged in
`signoff/integrator_core.toml` on their extracted layout (capacitance only), with the bias cell,
clock generator and comparators from their schematics; signoff files those rows as ROW/schematic
items, because it counts a row as extracted only when every cell of its bench is drawn, and the
rows themselves stand in `signoff/pending` with a 'tool:' reason.

The figures below are from the runs named in the last column, on the present design (the ota
with its 20 uA tail). "CI" is the whole `.ci/run` on a fresh clone of commit daac13e, which ran
beside `make yield`: its integrator_core.toml ended in SIGNOFF OPEN, and the figures of its
birca.toml runs are read from their logs, because that run had not ended when this was written.
In it, int_loop's settling run stopped at ss_hot; the deck now has the breakpoint grid of the
other clocked benches, and `signoff sim signoff/birca.toml int_loop --corner C` on commit
5b97e54 read the figures below at all four corners.

| Row | Figure | Limit | Worst corner | Source | Run |
|---|---|---|---|---|---|
| transfer_typical | 0 LSB, codes -1845 -1230 -615 0 615 1230 1845 | at most 4 LSB | tt | schematic | CI, channel_dc |
| transfer_error | 0.833 LSB (0 at tt, ss_cold and ff_cold) | at most 4 LSB | ss_hot | schematic | CI, channel_dc |
| power | 64.8 uW (41.1 uW to 81.0 uW over the corners) | at most 120 uW | tt | schematic | CI, channel_dc |
| ota_gain | 75.93 dB on the schematic, 75.89 dB on the extracted ota | at least 66 dB | ss_hot | schematic, extracted ota | CI, ota_ac in both configurations |
| settling, core_settling | 339.3 ns, the level step to -1 (302.7 ns to 339.3 ns over the corners) | at most 350 ns | ss_hot | extracted core | CI, integrator_core.toml |
| settling | 330.1 ns (295.4 ns to 330.1 ns) | at most 350 ns | ss_cold | schematic | CI, int_settle |
| cyclic_settling (project row) | 339.8 ns on the schematic (152.2 ns to 339.8 ns); 380.8 ns on the extracted core, open | at most 350 ns | ss_cold | schematic, extracted core | CI, int_settle in both configurations |
| phase_margin | 83.12 deg on the schematic, 83.95 deg on the extracted core | at least 60 deg | ff_cold | schematic, extracted core | int_loop on 5b97e54; CI, integrator_core.toml |
| cm_phase_margin | 87.49 deg on the schematic, 86.67 deg on the extracted core | at least 60 deg | ff_cold | schematic, extracted core | int_loop on 5b97e54; CI, integrator_core.toml |
| bias_start | 1.27 uA | at least 0.5 uA | ss_cold, both ramps | schematic | CI, bias_startup |
| comparator_threshold | 14.20 mV, worst of 30 samples | at most 45 mV | ss_cold | schematic | CI, comp_threshold |
| sampling_pair_mismatch (stretch) | 0 LSB | at most 1 LSB | tt | schematic | CI, cs_mismatch |
| sndr, sndr_stretch, model_agreement | not built | 66 dB, 70 dB, 2 LSB | | model | |
| sequencer_bench, sequencer_reset, flow rows | not built | | | | |

The drawn core passes the kit's KLayout DRC deck and LVS, with 98,011 um2 for the core and
17,120 um2 for the ota and 3.97 pF of extracted wiring capacitance in the core, and lvs catches
its planted fault (`tests/faults/core_c2_virtual_ground.patch`). Its picture is
`doc/integrator_core_layout.png` (`make layout-png`). The extracted core's cyclic step gains
2.011 to 2.016 against 1.9996 on the schematic (`signoff/pending`). A channel_dc run takes
1,650 s to 1,710 s of ngspice CPU for its eight conversions in CI, against 60 s a conversion
in the budget. The crossed corners, the clock generator's order at every corner, the OTA under
mismatch and the channel over 40 mismatch samples are in `doc/runs.rst`.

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
mismatch samples at 1.08 V). `make layout` draws the integrator core into `build/layout`, and
`make layout-png` renders it to `doc/integrator_core_layout.png` with KLayout's Python module
(`$PYTHON_EXE`).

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
