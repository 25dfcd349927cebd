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

Comparator
----------

**Ratio 1/2 does not give Vref/4 near weak inversion.** A reference pair of half width on taps
at VCM +- Vref/4 gives Vref/4 only under the square law. At 1.08 V the gates sit near weak
inversion, so the pair is drawn at the same size as the signal pair and the ladder taps are at
VCM +- Vref/8. At the threshold both sides then hold identical device pairs, and the threshold is
the tap difference whatever the device law. ``make comparator-nominal`` gives 3.75 mV to
4.25 mV of error.

**Tail kick on the ladder taps.** During the reset the floating tail rises about 0.5 V and
kicks all four gates by about 20 mV. The inputs recover, but the 94 kOhm taps did not, and the
nominal error was 15 mV to 20 mV. Strobe switches above the input pairs removed the kick but
raised the mismatch sigma to 10 mV to 16 mV through charge sharing and strobe skew. The cell keeps
one tail switch, with 1.18 pF on each tap and a local strobe buffer.

**SR latch hysteresis.** A NAND latch on the latch outputs loaded the side of the last decision
more, which kept the old decision at 5 mV above the threshold. Inverters between them and a NOR
latch made the two thresholds symmetric.

**Reset fought the input pairs.** A version without the tail switch drew 14.5 uW of static
current for two comparators while the outputs were reset. The tail switch stays.

**Timestep too small on a strobe edge.** One mismatch sample stopped with ngspice's
'timestep too small'. comp_threshold sets ``rshunt=1e12``, which lets it run with no change in
the ss_cold figures.

**Threshold follows the output common mode.** A -10 mV integrator output common mode against
the VCM that the ladder is built from gives 13.25 mV of error at ss_cold, and +10 mV gives
3.75 mV, so the CMFB's accuracy at the strobe enters the threshold budget.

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

**bias_startup did not exercise the start-up circuit.** In simulation the beta multiplier
leaves the zero state on its own during the ramp, and removing the start-up device left the
figures unchanged. With 20 MOhm leakage from NG to VSS and from PG to VDD the core stays off
without the start-up device. The bench now carries these two leakage paths, so the ramp relies
on the start-up circuit, and it starts at every corner on both ramps (1.27 uA to 2.04 uA).

**Kicks from the cyclic steps stopped the channel run at the bias.** A channel run stopped
with 'timestep too small' at the start of a cyclic step, with ngspice naming the bias core's
PMOS gate. The C1 and C3 plates switch to VCMI every cyclic phase, and the kick reached PG
through the VCMI replica's mirror. PG and NG now have 0.6 pF of MIM decoupling each.

Integrator
----------

**The integrator loop oscillated near 60 MHz.** In the first channel runs the outputs rang at
about 70 MHz with 100 mV of amplitude, in reset and in counting, from the supply ramp on. The
switch on-resistance in the feedback path (an NMOS and a TG of 0.5 um, about 5 kOhm with C1's
0.6 pF) put a pole at about 50 MHz, close to the loop crossover of about 60 MHz (int_loop:
57.6 degrees with the output common mode 388 mV off, so only a rough figure). The ringing also
made each phase take several hundred time points. The switches in the feedback and summing paths
are now 1 um to 2 um wide, and 0.3 pF between the outputs brings the counting loop down towards
20 MHz.

Channel simulation
------------------

**Step control.** The first channel deck used ``.tran 1n``, which also caps the step at 1 ns,
and ran more than 2 s of ngspice a phase. Most of the time goes into device evaluation (327 s of
365 s in a profiled run), so the cost is set by time points and Newton iterations, not by the
matrix. With the clock generator replaced by ideal sources the same integrator ran three times
faster, and the comparators' regenerations add about half again, because each phase boundary
carries some 25 gate transitions in the clock generator alone. The channel decks now cap the step
at 50 ns and use reltol 5e-4, which gives about 6 s of ngspice a phase on a loaded machine.

**Timestep too small at a phase boundary (open).** Channel and integrator runs stop at phase
boundaries with 'timestep too small', and ngspice names a reference node of the bench (vrefp,
vcm) or no node at all. The failure is chaotic: any small change moves it or removes it at that
point (1 Ohm in series with the reference capacitor, ideal ladder resistors, ideal tap
capacitors, trapezoidal integration), and it came back elsewhere. Series resistance on all bench
capacitors did not remove it from int_settle at ss_cold and ff_cold, so it is not only the
conditioning of the 10 pF capacitors. The block benches, where the comparators serve only as
load, now hold their strobe high and run at reltol 1e-4. The channel runs still stop (at 70 us
at tt, ss_hot and ff_cold, after two right codes, and at 19.7 us at ss_cold), so their rows
stand in ``signoff/pending``. ``rshunt=1e12`` is set for every run.

**A .meas card ran the channel twice, the second time without its sequencer.** With .meas
cards in the netlist and ``run`` in the control block, ngspice ran the transient twice. Icarus'
vvp simulation loads only once in a process, so the second run reported 'This VVP simulation has
already run' and 'mismatched XSPICE/co-simulator input counts: 4/0', left every mode output
undriven, and its figures replaced the first run's. The floating OTA inputs then drifted to the
output level. The channel decks now measure only in the control block.

**A missing d_cosim library hangs ngspice.** A deck copied out of signoff's run folder kept
the relative link to the sequencer's vvp file. ngspice did not fail but slept. The benches name
the file through ``$ROOT``, and signoff links it into each run folder.

**Clock generator polarity.** In the first clock generator the late phase was taken one
inverter too early, so P1 and P2 were inverted and both stayed high during reset. The chain is
now NAND, early phase, complement, late phase, complement.

**xschem's exit code.** xschem exits with 10 when an instance name repeats or when a symbol's pin
directions differ from the schematic's, and still writes the netlist. The schematics now give
every label its own name and every supply pin the direction inout, and ``scripts/netlist.tcl``
fails on any non-zero exit.

**Kit selection in xschem.** The kit's xschemrc takes the process from ``$PDK``, which the
machine sets to another kit. The symbol path of the project was then never appended and the OTA
came out as a missing subcircuit. ``scripts/netlist.tcl`` sets ``PDK=ihp-sg13g2``.
