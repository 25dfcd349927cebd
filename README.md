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
| layout | `layout/integrator_core.tcl` | Magic script: the integrator core with the ota as its own cell, switch rows and a 4 x 4 common-centroid cap_cmim array in a dummy ring; picture in `doc/integrator_core_layout.png` |

## Results

Limits are the specification's, and rows that are not met stand in `signoff/pending` with their
reasons. Nothing is from the model yet. `signoff/birca.toml` names the layouts of the ota and the
integrator core, so every channel and block bench simulates their extraction (capacitance only)
with the bias cell, clock generator and comparators from their schematics; signoff judges those
rows on the extraction and notes the undrawn cells. `signoff/integrator_core.toml` holds the
locked row core_settling, DRC, LVS and the layout fault; being of the analog kind, it files the
row as core_settling/schematic while any cell of its bench is undrawn, and the row itself stands
in `signoff/pending` with a 'tool:' reason, although that item simulates the same extraction.

"CI" is the whole `.ci/run` on a fresh clone of commit 1ef853e (the ota with its booster
capacitors of 73 fF). Its figures below were read from its logs while its last runs (the
comparator rows and the planted faults) were still going; integrator_core.toml had ended in
SIGNOFF OPEN.

| Row | Figure | Limit | Worst corner | Source | Run |
|---|---|---|---|---|---|
| transfer_typical | 0.833 LSB, codes -1839 -1225 -610 5 620 1235 1850 | at most 4 LSB | tt | extracted core | CI, channel_dc |
| transfer_error | 0.833 LSB at tt and ff_cold, 0.667 LSB at ss_cold; the run at ss_hot stopped in its seventh conversion (open) | at most 4 LSB | ss_hot | extracted core | CI, channel_dc |
| power | 67.2 uW (42.9 uW to 84.0 uW over the corners) | at most 120 uW | tt | extracted core | CI, channel_dc |
| ota_gain | 75.88 dB (75.88 dB to 80.75 dB) | at least 66 dB | ss_hot | extracted ota | CI, ota_ac |
| settling, core_settling | 341.8 ns, the level step to -1 (308.7 ns to 341.8 ns) | at most 350 ns | ss_hot | extracted core | CI, int_settle in both configurations |
| cyclic_settling (project row) | 337.7 ns (185.6 ns to 337.7 ns) | at most 350 ns | ss_cold | extracted core | CI, int_settle |
| phase_margin | 84.70 deg (84.70 deg to 88.79 deg) | at least 60 deg | ff_cold | extracted core | CI, int_loop |
| cm_phase_margin | 86.69 deg (86.69 deg to 90.40 deg) | at least 60 deg | ff_cold | extracted core | CI, int_loop |
| bias_start | 1.27 uA | at least 0.5 uA | ss_cold, both ramps | schematic | CI, bias_startup |
| comparator_threshold | 14.20 mV, worst of 30 samples, in the CI run on commit daac13e with the ota and core from their schematics; not yet read on the extraction | at most 45 mV | ss_cold | schematic | CI on daac13e, comp_threshold |
| sampling_pair_mismatch (stretch) | 0 LSB in the CI run on commit daac13e; not yet read on the extraction | at most 1 LSB | tt | schematic | CI on daac13e, cs_mismatch |
| sndr, sndr_stretch, model_agreement | not built | 66 dB, 70 dB, 2 LSB | | model | |
| sequencer_bench, sequencer_reset, flow rows | not built | | | | |

The drawn core passes the kit's KLayout DRC deck and LVS, with 96,815 um2 for the core and
16,777 um2 for the ota, and lvs catches its planted fault
(`tests/faults/core_c2_virtual_ground.patch`). Its picture is `doc/integrator_core_layout.png`
(`make layout-png`). The extraction gives the channel an offset of 3 LSB to 7 LSB, which the
endpoint fit removes, and the extracted core's cyclic step gains 2.011 to 2.016 against 1.9996
on the schematic (`signoff/pending`). A channel_dc run takes 2,090 s to 2,280 s of ngspice CPU
for its eight conversions in CI, against 60 s a conversion in the budget. The crossed corners,
the clock generator's order at every corner, the OTA under mismatch and the channel over 40
mismatch samples are in `doc/runs.rst`; they ran on the schematics with their former wire-load
estimates.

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
