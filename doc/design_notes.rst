Design notes
============

Each failure met while building the channel, with its cause and the fix. Figures name the run
that gave them, and all of them come from schematic simulation.

OTA
---

**Plain folded cascode short of gain.** NMOS gm/gds in sg13_lv is only 20 to 30, even at
L = 4 um, so a plain folded cascode gave 55 dB to 59 dB. Each NMOS cascode now has a
one-transistor booster on its gate, and the NMOS reference is a replica of the regulated sink so
that the mirror ratio holds. ota_ac gives 75.4 dB to 80.2 dB over the four corners.

**Booster loop rang at ss_cold.** The first booster (14 um x 4 um, 300 fF compensation) had
its crossover above the fold-node pole, and the fold node jumped between 0.16 V and 0.26 V from
period to period. The held operating point then put the outputs at 0.94 V. A 7 um x 2 um
booster with 100 fF keeps the fold node steady and leaves 75 to 77 degrees of margin in ota_ac's
loop estimate.

**Leakage through the CMFB hold resistor.** About 6 pA to 12 pA of leakage into ``cmfb`` drops
across the hold resistor. At tt that moved the node by 57 uV, and with a common-mode gain of
several thousand the held .op read -180 mV at the outputs. The benches now correct the hold
source until the node equals the transient value. ngspice's ``$&`` prints six digits, so
ota_ac carries each value in a millivolt and a microvolt part.

**Output common-mode offset.** The top current sources run at 0.15 V against 0.45 V in the IB
diode, which gave -8 mV to -9 mV of offset. Widening them from 5 um to 5.8 um brings the
transient offset to -0.3 mV to +3 mV.

**Gain at the edge of the swing (open).** At 1.08 V four stacked weak-inversion devices leave
little of the 0.58 V of headroom. At VCM +- 0.25 V on each output the gain falls to 63.7 dB to
64.3 dB at the slow corners, against 66 dB across the swing in the plan's budget. The counting
swing of about +-0.21 V keeps 71 dB or more. This was measured in a side run with ideal bench
loops, and the row ota_gain, which is measured at the output common mode, is met.

Bias
----

**Core current too high and VCMI process-dependent.** With R1 at 15.6 kOhm the core ran 6 uA
in moderate inversion and VCMI came out at 0.30 V to 0.38 V. The core now runs in weak
inversion (M1 W/L of 10 at 1 uA) with R1 near 55 kOhm, so the resistor voltage follows
n UT ln 4 and VCMI stays at 0.175 V to 0.227 V over the corners (bias_startup).

**Start-up stayed on.** In weak inversion NG sits at only 0.13 V to 0.19 V, and a 1 um sense
device has a higher threshold than M1, so the start-up kept injecting and IBOTA rose to
3.1 uA to 7.5 uA. The sense device now has M1's length and half its width, and three pull-up
devices in series draw 25 nA to 75 nA.

**Mirror error from drain voltage.** The IBOTA output device sees 0.6 V to 0.8 V on its drain
against 0.13 V to 0.19 V on M1, which added about 20%. A cascode biased from the VCMI replica
holds its drain near 0.2 V.

**bias_startup does not exercise the start-up circuit.** In simulation the beta multiplier
leaves the zero state on its own during the ramp, and removing the start-up device left the
figures unchanged. With 20 MOhm leakage paths added from NG to VSS and from PG to VDD in a
scratch copy, the core stayed off without the start-up device and started at every corner with
it. The bench as committed cannot catch a start-up fault. That is an open item.

Channel simulation
------------------

**Step control.** The first channel deck used ``.tran 1n``, which also caps the step at 1 ns,
and ran about 1.5 s of ngspice a phase with reltol 1e-4. Most of the time goes into device
evaluation (327 s of 365 s in a profiled run), with about 110 time points a phase, 76 of them in
the 15 ns around each phase boundary. The channel decks now use a 20 ns step cap with
reltol 1e-3, chgtol 1e-13 and trtol 10, which cut the time by about five. The comparators' two
regenerations a phase cost about a third of the remaining time.

**A missing d_cosim library hangs ngspice.** A deck copied out of signoff's run folder kept
the relative link to the sequencer's vvp file. ngspice did not fail but slept. The benches name
the file through ``$ROOT``, and signoff links it into each run folder.

**Clock generator polarity.** In the first clock generator the late phase was taken one
inverter too early, so P1 and P2 were inverted and both stayed high during reset. The chain is
now NAND, early phase, complement, late phase, complement.
