# BIRCA

BIRCA is a 12-bit, 51.2 kS/s extended-counting ADC channel for the column readout of a sensor
array, on IHP SG13G2 with the 1.2 V sg13_lv devices. It runs from 1.08 V to 1.32 V over 0 C to
85 C with Vref = 0.5 V, so the differential full scale is +-0.5 V, with the inputs centred on
VCM (VDD/2), where every row is simulated; centred on 0.3 V or 0.8 V the settling misses 350 ns
at ss_cold (`doc/datasheet.rst`, Operating conditions). A conversion takes 24 clocks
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
| model | `model/channel_model.sv` | Real-number model of the integrator, cyclic stage and comparators, with parameters from the block benches at the corner, around the real sequencer |
| layout | `layout/integrator_core.tcl` | Magic script: the integrator core with the ota as its own cell, switch rows and a 4 x 4 common-centroid cap_cmim array in a dummy ring; picture in `doc/integrator_core_layout.png` |

## Results

Limits are the specification's, and rows that are not met stand in `signoff/pending` with their
reasons. The rows of `signoff/birca.toml` simulate the schematics with their estimated wire
loads, and the model's rows take their parameters from the schematics' block runs at the same
corner. The drawn ota and integrator core are simulated in `signoff/integrator_core.toml` on
their extracted layout (capacitance only), with the bias cell, clock generator and comparators
from their schematics. signoff files those rows as ROW/schematic items, because it judges a row
as extracted only once every cell of its bench is drawn, and the rows themselves stand in
`signoff/pending` with that reason. The datasheet (`doc/datasheet.rst`) holds the same table
with the plots.

"CI" is the whole `.ci/run` on a fresh clone of commit a0fa9ca under `/tmp/CI/main` (a folder
with capitals) with an empty HOME: it passed in 2,096 s of wall time on 8 cores, with birca.toml
in SIGNOFF PASS (2,088 s) and integrator_core.toml in SIGNOFF OPEN (757 s), and 11,001 s and
2,305 s of ngspice CPU in their runs. Every row's figure is the same as in the CI runs of
commits 725f1f9, ecf04cd and 93a2bf9, and apart from the settling rows, now read with 1 ns
steps, the same as in the CI runs of commits a6ecb28, 79cddec and 84cdf5f (`doc/runs.rst`,
Whole CI runs). The commits after it change documents only.

| Row | Figure | Limit | Worst corner | Source | Run |
|---|---|---|---|---|---|
| transfer_typical | 0 LSB, codes -1845 -1230 -615 0 615 1230 1845 | at most 4 LSB | tt | schematic | CI, channel_dc |
| transfer_error | 0.333 LSB (0 at tt, ss_cold and ff_cold) | at most 4 LSB | ss_hot | schematic | CI, channel_dc |
| power | 89.6 uW on transistors (56.7 uW to 111.0 uW over the corners), 110.5 uW with the sequencer's 20.9 uW from the flow | at most 120 uW | tt | schematic, flow | CI, channel_dc and logic_flow |
| ota_gain | 71.07 dB on the schematic, 71.07 dB on the extracted ota | at least 66 dB | ss_hot | schematic, extracted ota | CI, ota_ac in both configurations |
| settling | 343.8 ns (306.0 ns to 343.8 ns) | at most 350 ns | ss_cold | schematic | CI, int_settle |
| core_settling | 360.3 ns (321.9 ns at ff_cold, 336.6 ns at tt, 352.9 ns at ss_hot), open after three attempts | at most 350 ns | ss_cold | extracted core | CI, int_settle in integrator_core.toml |
| cyclic_settling (project row) | 339.1 ns on the schematic (139.9 ns to 339.1 ns); 404.8 ns on the extracted core (178.6 ns to 404.8 ns), open | at most 350 ns | ss_cold | schematic, extracted core | CI, int_settle in both configurations |
| phase_margin | 86.27 deg on the schematic, 86.45 deg on the extracted core | at least 60 deg | ff_cold | schematic, extracted core | CI, int_loop in both configurations |
| cm_phase_margin | 78.19 deg on the schematic, 82.69 deg on the extracted core | at least 60 deg | ff_cold | schematic, extracted core | CI, int_loop in both configurations |
| booster_phase_margin (project row) | 82.71 deg on the schematic, 83.39 deg on the extracted core | at least 60 deg | ff_cold | schematic, extracted core | CI, ota_loops in both configurations |
| bias_start | 1.27 uA | at least 0.5 uA | ss_cold, both ramps | schematic | CI, bias_startup |
| comparator_threshold | 10.73 mV, worst of 30 samples | at most 45 mV | ss_cold | schematic | CI, comp_threshold |
| comparator_nominal (project row) | 9.26 mV (1.24 mV to 9.26 mV) | at most 15 mV | ff_cold | schematic | CI, comp_threshold |
| sndr | 69.85 dB (69.85 dB to 70.56 dB) | at least 66 dB | ss_hot | model | CI, model_sndr |
| sndr_stretch | 69.85 dB, missed at ss_hot only | at least 70 dB | ss_hot | model | CI, model_sndr |
| model_agreement | 1 LSB (0 LSB at tt and ss_cold) | at most 2 LSB | ss_hot, ff_cold | model, schematic | CI, model_agree |
| sampling_pair_mismatch (stretch) | 0 LSB | at most 1 LSB | tt | schematic | CI, cs_mismatch |
| sequencer_bench | 0 failures in 290 codes | 0 | | logic | CI, logic_bench |
| sequencer_reset | 0 unknown output bits at 272 instants | 0 | | logic | CI, logic_reset |
| flow_setup_slack, flow_hold_slack, flow_violations | 4.146 ns, 0.126 ns, 0 violations (474 cells) | at least 0 ns, 0 ns, at most 0 | slow and fast Liberty | routed sequencer | CI, logic_flow |

Beside the rows, the same CI run printed these figures.

| Figure | Value | Source |
|---|---|---|
| Lowest booster output over int_settle's cases | 0.352 V to 0.493 V on the schematic, 0.365 V to 0.510 V on the extraction | CI, int_settle in both configurations |
| Lowest cascode gate-source voltage over int_settle's cases | 138 mV to 220 mV on the schematic, 152 mV to 239 mV on the extraction | CI, int_settle in both configurations |
| OTA input common mode against VCMI over seven conversions | -24.2 mV to +41.2 mV | CI, channel_dc at every corner |
| Gain at VCM +- 0.21 V on each output | 66.4 dB at ss_hot, 70.7 dB to 74.7 dB elsewhere | CI, ota_ac |
| OTA input noise, 12.5 Hz to 40 kHz | 22.6 uV (ff_cold) to 28.8 uV (ss_hot) | CI, ota_ac |
| ngspice CPU of a channel_dc run | 945 s to 973 s for eight conversions | CI, channel_dc |
| ngspice CPU of a model_agree run (its channel and block runs) | 1,322 s to 1,392 s | CI, model_agree |
| ngspice CPU of a comp_threshold sample | 102 s to 169 s | CI, comp_threshold |

The drawn core passes the kit's KLayout DRC deck and LVS, with 104,270 um2 for the core and
18,752 um2 for the ota, and lvs catches its planted fault
(`tests/faults/core_c2_virtual_ground.patch`). The planted comparator fault
(`tests/faults/comparator_half_reference_pair.patch`) is caught through comparator_nominal, and
the sequencer's planted fault (`tests/faults/sequencer_code_wraps.patch`) through logic_bench.
The planted C2 slip (`tests/faults/core_c2_unit_short.patch`) is caught through sndr: with it,
model_sndr reads 44.66 dB to 44.92 dB at the four corners against 66 dB. The
layout's picture is `doc/integrator_core_layout.png` (`make layout-png`). The breakpoint grid,
one conversion read as waveforms, the crossed corners, the clock generator's order at every
corner, the OTA under mismatch and the channel over 40 mismatch samples are in `doc/runs.rst`.

## Setting up

The project needs `signoff`, the sign-off command of this team, on the PATH. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off; SIGNOFF OPEN means that every
failure is on the list in `signoff/pending`. The other tools are ngspice 45 with the XSPICE
d_cosim model and Icarus' libvvp, xschem, Icarus Verilog, Magic, the OpenROAD flow scripts under
`$FLOW_HOME` (with OpenROAD and Yosys, whose read_slang reads the sequencer), gnuplot, tclsh and
make, with the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages among
them (bc, coreutils, findutils and sed serve the CPU-time line of the channel decks, and
gnuplot-nox the plots).

One conversion at the typical corner, with its input and code:

    make convert VIN=0.2

The tests (measurement code, netlist changes, sequencer reconstruction, then `signoff run` on
each configuration in `signoff/`, ending with each configuration's verdict and what failed under
it off the open items; `.ci/run` prints those verdicts again after the open items):

    make test

Longer runs are make targets of their own and their results are kept in `doc/runs.rst`:
`make overrange` (the channel at +-0.55 V), `make comparator-nominal` (the comparator without
mismatch at ss_cold, ss_hot and 1.08 V at 27 C), `make crossed` (each block's shortest bench at
crossed corners of supply, temperature and passives) and `make yield` (the channel over 40
mismatch samples at 1.08 V). `make layout` draws the integrator core into `build/layout`, and
`make layout-png` renders it to `doc/integrator_core_layout.png` with KLayout's Python module
(`$PYTHON_EXE`). `make model` runs model_agree at tt and draws the model's dense transfer curve
and the settling waveform (`doc/plots/transfer.png`, `doc/plots/settling.png`), `make spectrum`
draws the model's spectrum at tt (`doc/plots/spectrum.png`) and reruns the model at ss_hot with
each noise term taken out, and `make flow` takes the sequencer through the kit's OpenROAD flow
into `build/flow`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics and symbols |
| `layout/` | The Magic script of the integrator core |
| `spice/` | The channel above the leaf cells |
| `rtl/` | The sequencer and its d_cosim wrapper |
| `model/` | The real-number SystemVerilog model of the analog channel and its top for model runs |
| `flow/` | The sequencer's configuration and constraints for the OpenROAD flow scripts |
| `benches/` | ngspice testbenches and the command benches in Tcl |
| `lib/` | Tcl measurement and netlist code used by the benches |
| `scripts/` | The Tcl scripts behind the make targets |
| `signoff/` | Sign-off configuration, locked limits and the list of open items |
| `tests/` | Unit tests, their cases and the planted faults |
| `doc/` | Datasheet, review table, design notes, recorded runs and plots |
