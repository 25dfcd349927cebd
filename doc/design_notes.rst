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

**Cascodes starved at every level change.** The sinks carried 14 uA against the 20 uA tail, so
about 30 mV of input difference steered more than 14 uA into one fold node and turned its
cascode off. Every level change and most cyclic steps bring 137 mV to 166 mV. The booster then
pulled the cascode gate to ground and climbed back on its 1 uA into CBN or CBP, for 36 ns to 87
ns. In a copy of int_settle at ss_cold that printed them, the landed ota's booster outputs fell
to 1 mV to 11 mV in every case, and this was the slow doublet of the cyclic step (section
Integrator). The sinks now carry 24 uA (twelve units), above the tail, and the output branches
14 uA (seven top units), so a cascode keeps at least 4 uA when the pair steers the whole tail to
its side. In ota_ac the first try, sinks of 22 uA with the tops widened for their 12 uA and
nothing else, read 58.3 dB at ss_cold and 63.3 dB at tt: the PMOS cascodes ran at three times
their current density and took the top sources' headroom. PMOS cascodes of 120 um / 1 um keep
the former density and bring back 71.1 dB (ss_hot) to 75.8 dB (ff_cold). Sinks of 22 uA read 1.3
dB more but leave only 2 uA for the mirror error between tail and sinks and the tail node's own
transient current. The NMOS cascodes went from 10 um to 30 um (three fingers) for the 14 uA,
which lifts the gain at the counting swing of VCM +- 0.21 V at ss_hot from 65.7 dB to 66.4 dB.
The ota with its bias cell draws 77.5 uW at tt in ota_ac, against 52.8 uW before. Lower
overdrive on the PMOS cascode bias (MPCAS 2 um or 1.5 um wide) lost 2 dB to 5 dB, because the
top sources then leave saturation.

**ota_ac held the wrong common mode on the extraction.** The bench held the CMFB sense node at its
value at the end of P1 of the settling run. The node rings by several mV after every phase edge
and is still moving when a phase ends, and 2000 to 6000 of common-mode gain lie between it and
the outputs. On the extracted ota at ss_cold that sample was 14 uV below the value that
reproduces the clocked common mode, which gave the +29.5 mV of the held operating point, and
the period average, 14 uV above it, gives -36.5 mV. The bench now averages the output common mode
over the last whole period and searches the hold source until the held outputs sit there, within
0.5 mV. It stops with an error beyond VCM +- 10 mV. At tt the landed bench had taken the settling
run's first operating point from ngspice's transient fallback, with every CMFB capacitor floating
in the gap. The transient now starts in P1 with the sense node set by .ic, and ``optran 0 1 1 0
10u 0`` with strict error handling makes a failed operating point stop the run instead. The top
sources of the larger ota leak 28 pA (ss_hot) to 87 pA (ff_cold) into the sense node, so the
hold source is aimed a second time once the first run shows that drop.

**Booster loops.** ota_loops breaks each booster loop at the booster's gate on its fold net and
measures it by double injection in the counting phase. The landed ota read 74.3 deg to 79.3 deg
with ff_cold the worst, and the present one 82.7 deg to 89.6 deg on the schematic and the
extraction. Breaking the boost_n loop at the cascode gate instead read 77.10 deg against 77.07
deg (a copy at tt, landed ota), so the figure does not depend on where the loop is broken.

**The extracted cascode still turns off.** In the CI run of commit 92e42ee int_settle on the
schematic kept the booster outputs at 0.35 V or more and the cascodes' gate-source voltage at
138 mV or more at every corner. On the extracted ota and core the P-side booster fell to 64 mV
and the cascode's gate-source voltage to -166 mV at ff_cold (-38 mV at tt, -25 mV at ss_cold),
about 20 ns into the level step to -1, so the transient at that phase start carries more than
the 4 uA of margin into fold_p there. A copy of that case at ff_cold (the CI run's extracted
deck, waveforms saved) shows how. XP - XN jumps to +220 mV within 2 ns of the phase start, the
tail node falls 62 mV in those 2 ns, and the tail's capacitance discharges into the pair on top
of the 20 uA tail, so fold_p rises 130 mV. The cascode's gate-source voltage is below 0.1 V from
2.9 ns to 27.6 ns and negative from about 5 ns to 21 ns, boost_p falls to 65 mV, and fold_p then
undershoots to 30 mV at 35 ns before the booster recovers near 80 ns. The same case on the
schematic keeps 138 mV, and its waveforms were not saved, so how much of the difference is the
extracted virtual grounds' wiring (R17) is not measured. A clamp on the booster outputs, a
smaller step on the virtual grounds from the compact layout, or less capacitance on the tail
node are the levers left. In a copy of the tree with sinks of 28 uA (fourteen units) and tops of
18 uA, drawn and extracted by the same script, int_settle on the extraction kept the cascodes on
(lowest gate-source voltage 88 mV at ff_cold and 144 mV at tt, boosters at 0.31 V and 0.38 V),
but ota_ac on the extracted ota read 68.5 dB at ss_hot against the 70 dB aimed at, so that copy
was not taken.

**The bias line beside the complement clocks.** The cause was in the layout script. Its track
grouping put every net whose name ends in B with the complement clocks, so IB (the gate of the
tail, of MNFEED and of the booster loads) ran next to P1B and P2B with no gap and took 33.0 fF
from the clock lines, 23.8 fF of it from P1B. When P1 rises P1B falls and pulls IB down, and in
a copy of the level step to -1 at ff_cold (waveforms saved, 0 V probes) the tail current went
from 22.4 uA to 40.6 uA within 0.5 ns and was still 26.9 uA after 20 ns, where the schematic's
tail is back within 3 ns. In diagnosis copies of the extracted netlist, moving only the IB
couplings to VSS brought the lowest cascode gate-source voltage from -166 mV to +162 mV, while
removing all 96.5 fF of tail wiring only reached -131 mV. The script now lists IB as a bias
line, whose tracks and trunk sit beside VDD: IB keeps 14.1 fF to the clocks (5.3 fF to P1B).
int_settle on the new extraction keeps every cascode on, with the lowest gate-source voltage
+152 mV at ff_cold, +179 mV at tt, +239 mV at ss_cold and +193 mV at ss_hot and the boosters at
0.365 V or more, counting settling 346.2 ns at ss_cold, ota_ac 71.07 dB at ss_hot and ota_loops
83.4 deg at ff_cold (runs in a clone of commit a25df03). The cyclic step with d = +1 at ss_cold
became 12.5 ns slower (393.1 ns), because the coupling that is left still pulls IB down 6.8 mV
there. Grounding that remainder in a copy gave back the former timing, and an extra 1 pF from IB
to VDD did not, so the next step is IB's terminals in the ota's switch row.

**A hold search that ran out of steps.** On the extraction with IB beside VDD, ota_ac at ff_cold
stopped with its own error in the whole CI run of commit 45ef747: the held output common mode at
zero output sat at -2.21 mV against the clocked -3.40 mV after the search's 12 steps, a miss of
1.2 mV against the 1 mV that the bench accepts. A copy of that run with up to 24 steps landed at
-3.22 mV and read 75.83 dB. The search now takes up to 24 steps, and the bounds it is held to
are unchanged.

Comparator
----------

**The threshold bench hid the comparators' kick.** comp_threshold now drives both comparators
from an integrator core with the bias cell, the clock generator and the sensor and reference
networks. In a short run at ss_cold without mismatch the first cell, which reset in the gap,
left the output common mode 17.4 mV high at the strobe. Moving its reset to just after the
decision brought that to -3.1 mV, but the cell still read 156.7 mV and -154.1 mV (31.7 mV of
error) against 3.25 mV from ideal sources. Its evaluation pulls OUTP and OUTN down by about
48 mV within a nanosecond of the strobe, as the latch sources fall from VDD through the
saturated input pairs, and with about 0.9 mV of threshold per mV of common mode that kick lands
inside the decision whatever the reset placement. The cell was rebuilt as a ratioed comparator
whose input devices stay in triode below the latch, with its outputs precharged to VDD while
STB is low: 1.48 mV of error at ss_cold without mismatch, and the output common mode 2.9 mV
high at the strobe.

**First triode attempt decided on its PMOS pair.** With the outputs reset to VSS and a PMOS
enable at the top, the core bench read 119.9 mV and -120.2 mV, but in mismatch samples the
cross-coupled PMOS pair decided before the NMOS latch devices conducted, and one sample called
an input 72 mV below its threshold as above it. Precharging the outputs to VDD lets the input
conductances act from the strobe on.

**Reset too weak against the latch.** With 0.5 um / 0.5 um precharge devices the output that
had gone low stayed at 52 mV through the reset, because the latch and input devices conduct
while the other output is at VDD. 2 um / 0.13 um devices overpower them. The price is a static
current in the gap: two comparators with their ladders draw 7.45 uW at ss_cold, against the
5 uW budget.

**Ratio 1/2 reads low.** With 4 um and 2 um devices, side runs from ideal sources read
113.75 mV / -114.25 mV at ss_cold and 116.75 mV / -116.75 mV at ss_hot. A 2.2 um reference
device (ratio 0.55) centres the thresholds. The equal pairs of the first cell on the new bench,
with the reset moved, read 31.7 mV of error at ss_cold, so the ratioed cell was kept.

**Latch mismatch is amplified.** With 1 um / 0.5 um NMOS and 2 um / 0.4 um PMOS latch devices
the threshold sigma was about 10.7 mV (10 samples from ideal sources). With 2 um / 1 um for
both it is 5.6 mV for the high threshold and 4.4 mV for the low.

**The core's drift stalled the staircase.** With the level held at 0 the core integrates its
own offset. In one mismatch sample that drift cancelled the 6 mV steps, the low comparator never
flipped, and the bench read 59.2 mV. A second run now cancels the drift measured in the first
with a constant input, and the same sample reads 8.09 mV.

**Timestep too small in the supply ramp.** In the sign-off run two of the 30 mismatch samples
of comp_threshold at ss_cold (2 and 10) stopped with 'timestep too small' at 0.56 us, in the
supply ramp and before the first clock edge, with ngspice naming vrefp. The same deck with
reltol 1e-4 or with trap passed that point, while gmin did not help. The bench now runs the ramp
at reltol 1e-4 and the rest at 5e-4, and the two samples read 7.08 mV and 1.80 mV.

**Timestep too small 16 ns after a clock edge.** A comp_threshold run at ss_cold stopped at
8.54 us with ngspice naming vrefp, 16 ns after an edge and just past a 1 ns / 15 ns breakpoint
grid. The bench's grid has corners every 0.5 ns for 24 ns, which covers the strobe, the decision
and the start of the next phase.

**The threshold bench cost two thirds of CI.** comp_threshold ran a 64-phase staircase and took
458 s to 500 s of ngspice a sample, and the planted comparator fault reran all 30 samples. A
1 ns breakpoint grid alone only brought a sample at ss_cold from about 440 s to 358 s. Most time
points fall 2 ns to 5 ns and 10 ns to 15 ns after each clock edge, where the circuit itself
switches, so the number of phases sets the cost. The bench now makes one transient and sets each
phase's input from the decisions so far: a bisection brings the output to within 7 mV of a
threshold and a 1 mV staircase then crosses it, 19 to 26 phases in all, 139 s to 152 s a sample
at ss_cold and 117 s to 185 s at the four corners without mismatch. A 2-phase reset moved the
high threshold by 2.8 mV and a bisection alone read up to 1 mV low, so both were dropped. On
three mismatch samples at ss_cold (seeds 1 to 3) it read within 0.06 mV to 0.58 mV of a copy
with 0.25 mV steps. The former bench read 0.13 mV to 0.78 mV from the new one where its figure
came from its 1 mV pass, but 1.4 mV to 3.7 mV where its fine window missed the threshold and its
6 mV pass gave the figure (sample 2: 4.83 mV of error against 8.49 mV now and 7.91 mV with
0.25 mV steps), so the 0.5 mV agreement with it that was aimed for is not met on every figure.
A run that stops or finds no threshold now prints no figure.

**Decisions that depend on the last one.** The first whole CI run of the present tree gave no
comparator_threshold figure in 22 of its 30 mismatch samples at ss_cold: each high staircase was
already beyond at its first level. In sample 5 the high comparator decided below the threshold
at an output of 149 mV during the bisection, above it at 160 mV, and then stayed above on every
level down to 139 mV, where the staircase on a constant input finally crossed at 122.4 mV. At the
same output level its decision thus followed the decision before, by up to about 27 mV in that
sample. A staircase that is beyond at its first level now starts again 8 mV lower, up to four
times, and nine runs at ss_cold (the nominal one and samples 1 to 8) then read 1.24 mV to 10.73
mV. The threshold is read on a rising staircase, as the channel's counting mostly meets it, and
the size of this history dependence is not yet a figure of any bench (``signoff/pending``).

The notes below come from the first comparator, equal pairs on ladder taps at VCM +- Vref/8,
which the ratioed cell replaced.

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

Clock generator
---------------

**Half the channel's CPU time and the trigger of its stops.** The first generator had 62
transistors and three rppd RC sections for its delays. Inside the channel it held about half of
the ngspice time, and its delayed edges, which no source marks, were where the runs stopped. It
was replaced by 44 transistors with one delay, a 0.15 um x 8.5 um NMOS that CLKO turns on to
discharge the gates of a 1 um long inverter. Each phase gate is P1EB = not(CLK and (STB and
delayed gap, or P1E)), so the old phase turning off raises CLKO, CLKO starts the delay, the
delay raises STB, and only then can the next phase start: the order cannot reverse. The convert
deck at tt (0.2 V, code 820) took 123 s of ngspice against 165 s with the first generator, on
the same copy and settings.

**A starved delay stage got faster with a longer starving device.** The first delay stage put
an always-on long NMOS below the switching device. Its channel capacitance shared charge with
the delay node when the switch closed, and at ff_cold the delay fell from 1.28 ns to 1.17 ns as
L went from 8 um to 12 um (side run with lumped loads). The delay now comes from one long NMOS
driven by CLKO, and it scales with L.

**A strobe taken from the delay node rose slowly.** With STB = nand(CLKO, RAMP), STB followed
the ramp and rose in 1.6 ns at ff_cold and 3.1 ns at ss_hot (10% to 90%, lumped loads). STB now
comes from the delayed node through one minimum inverter and rises in 0.15 ns to 0.3 ns. The
ramp node lost the NAND's gates as load, so its inverter is 1 um long to restore it.

**Order margin at ff_cold.** With plain sizes the smallest step at ff_cold was 0.269 ns (old
phase off to CLKO) and STB to the next phase 0.345 ns (clockgen_order); the first generator
gave 0.284 ns. A 0.2 um long PMOS in the CLKO NOR and 0.5 um long enable devices in the phase
gates raise them to 0.423 ns and 0.476 ns, and the gap stays within 6.2 ns to 12.6 ns.

**rusage reports wall-clock time.** This ngspice build times its runs with clock_gettime, so
every line of ``rusage`` is wall-clock time: with two runs sharing one core each read 9.9 s
against 4.9 s of CPU from /usr/bin/time. The benches take CPU seconds from utime and stime of
the ngspice process in /proc. The control language expands a dollar sign even inside quotes
and drops quotes, so the shell line is a pipeline without quotes.

Integrator
----------

**Slow cyclic step at ss_cold.** With the VCM gates widened (design-review finding R12),
the level steps settle within 335.6 ns at every corner, but the first cyclic step with d = 0
took 356.6 ns at ss_cold (sign-off run of birca.toml), against 203.4 ns at tt. In the cyclic
steps beta is 0.3 and C1 and C3 take VCM through two mid-rail gates, which are slowest at 1.08 V
and 0 C. The step is held to 350 ns by the project's row cyclic_settling. The ota's tail went
from 16 uA to 20 uA and its sinks from 12 uA to 14 uA, so the output branches keep 4 uA and the
input pair gains about a quarter in gm, for 4.8 uW more. int_settle on the schematic
(``signoff sim signoff/birca.toml int_settle``) then read 339.8 ns for the cyclic step at
ss_cold, and 330.1 ns against 335.6 ns for the worst counting case there.

**A slow doublet from the booster compensation.** On the extracted core the cyclic step with d =
0 still took 380.8 ns at ss_cold after the larger tail (second layout). In copies of that case
at ss_cold (the extraction of commit 1704050, the cyclic case alone, the band of the sign-off
run), the error left the step with an overshoot of about 20 mV at 160 ns and then fell with a
time constant of about 38 ns. Holding VCMI with an ideal buffer gave 392.5 ns, the VCM gates or
the level gates of C1 and C3 three times as wide 376.3 ns and 375.4 ns (369.7 ns both), a tail
of 24 uA with sinks of 16 uA 380.0 ns and 26 uA with 18 uA 551.4 ns. 0.5 uA more into IB, which
raises every current of the ota by about a quarter, gave 331.0 ns, and twice the current in the
booster loads 435.4 ns. Halving the replica booster's capacitor CBR left 381.3 ns, while halving
CBN and CBP, the capacitors on the gates of the regulated cascodes, gave 282.0 ns. The booster
loops thus leave a slow pole-zero doublet in the step at beta = 0.3. With less capacitance the
booster loop rings, as the first ota had shown, and the counting steps at ss_cold slow down: the
level step to -1 there read 253.5 ns with 100 fF, 323.6 ns with 84 fF (7.5 um), 339.2 ns with 73
fF (6.9 um) and 347.7 ns with 51 fF (5.8 um), and the cyclic step 380.8 ns, 357.9 ns, 336.6 ns
and 278.3 ns. With CBN and CBP as 6.9 um squares (73 fF, commit aaa9825) both cases lay near 338
ns at ss_cold, and int_settle on the extraction read 341.8 ns for the counting cases (ss_hot)
and 337.7 ns for the cyclic step (ss_cold). That change was taken back together with the
channel's move to the extraction (section Layout), so the ota keeps 100 fF and the cyclic step
on the extraction stays open.

**int_loop stopped at ss_hot.** In the whole CI run on commit daac13e (the ota with its 20 uA
tail) the clocked settling transient of int_loop stopped at ss_hot with 'timestep too small' at
5.267 us, 12 ns after a clock edge, naming vrefp; the other three corners finished. That deck
had no breakpoint grid, which int_settle and the channel decks carry for this kind of stop, so
it now has the same grid (a corner every 1 ns for 15 ns after each clock edge, into its own
resistor).

**The sensor sets the counting settling.** The flip step's last 0.1% decays with a time
constant of 42 ns to 47 ns, which the ota does not have. Each phase a floating input capacitor
arrives at an input from the other one, so the sensor gives 0.3 pF times the 0.5 V difference,
its 2 pF drops by about 65 mV, and it recovers through its 20 kOhm, with 20 kOhm x 2.3 pF =
46 ns. In a copy of the level step to -1 at tt (new ota, reltol 1e-5 throughout, the error read
from the waveform), the core settled in 294 ns with the sensor of the specification and in
155 ns with its resistors at 20 Ohm. About 140 ns of the 350 ns thus go to the sensor's recovery
at every corner, and the output error follows the sensor's own error at about 0.4 of it. Only a
smaller kick helps: less capacitance on the input capacitors' bottom plates and less coupling
between the two, which swing opposite ways. The bench keeps the specification's sensor.

**C3's bottom plates floated through reset and counting.** Their switches to the outputs and to
the level (SWD, SWE) are low while CYC is 0, so C3PO and C3NO held whatever the last cyclic step
left and landed on the outputs at the first cyclic step. In a copy of int_settle at ss_cold that
printed the virtual grounds, the OTA input common mode fell to 0.081 V against VCMI 0.175 V in
both cyclic cases, and design-review finding R16 saw 0.096 V against 0.207 V in a conversion at
tt. A 1 um / 2 um transmission gate on CYCB and CYC now ties each bottom plate to VCM outside
the cyclic steps, so C3 enters them with VCMI - VCM across it, the charge that the first step
expects. In channel_dc the OTA input common mode then stays between VCMI - 24.2 mV and VCMI +
41.2 mV over the seven conversions at all four corners.

**Cyclic steps after the cascode repair.** With the sinks above the tail the booster doublet is
gone. In the CI run of commit 92e42ee the cyclic step with d = 0 settles on the schematic in
125.2 ns (ff_cold) to 288.2 ns (ss_cold), against 339.8 ns at ss_cold before, and the step with
d = +1 from 0.25 V is now the slower one at ss_cold, 327.0 ns. On the extraction at ss_cold it
reads 380.6 ns: the output common mode dips about 35 mV at the step and recovers with a time
constant near 60 ns, and the extracted OUTP carries 234 fF of wiring against 186 fF on OUTN, so
part of that recovery shows in the differential output. The counting cases on the extraction
read 346.5 ns at ss_cold, where the sensor's error 350 ns into the phase is 185 uV against 130
uV on the schematic: its recovery from the flip kick decays with 49 ns there against 46 ns. The
landed ota had read 302.7 ns for the same case on its extraction, because the cascodes that
turned off made the virtual grounds' common mode swing by about 90 mV and that swing happened to
speed up the sensor's recovery.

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
matrix: a conversion at tt took 6,730 time points and 41,000 Newton iterations, about 5 ms an
iteration for some 360 PSP transistors. The channel decks cap the step at 50 ns.

**Timestep too small at a phase boundary.** Channel and integrator runs stopped at phase
boundaries with 'timestep too small', and ngspice named a reference node of the bench (vrefp,
vcm) or no node at all. Any small change moved the stop or removed it at that point (1 Ohm in
series with the reference capacitor, ideal ladder resistors, ideal tap capacitors, trapezoidal
integration), and it came back elsewhere. The cause is a large time step that runs into an edge
made inside the channel (the clock generator's delayed edges, STB, the next phase), which no
source marks as a breakpoint. Newton then fails from a wild iterate, a device model returns NaN
and the run never recovers. Every channel deck and int_settle now carry ``Vgrid``, a PWL source
that drives only its own 1 kOhm resistor and has a corner every 1 ns for the 15 ns after each
clock edge. With it the convert deck finished at all four corners (0.2 V read 820 or 821),
where the same settings had stopped at 1.8 us without it.

**Integration method of the channel decks.** Each setting was run on the convert deck (supply
ramp, 12 reset phases and one conversion of 0.2 V, 62 phases) and held to a reference run with
gear, reltol 1e-4 and a 0.25 ns grid, which read 820 at tt, ss_hot, ss_cold and ff_cold in
1495 s to 1568 s of ngspice. The figures are ngspice CPU seconds on a loaded machine.

.. list-table::
   :header-rows: 1

   * - Setting (all with the 1 ns grid and reltol 5e-4)
     - Result
   * - gear, trtol forced to 1 by the XSPICE devices
     - 820 at tt in 600 s
   * - gear, ``set xtrtol=7``
     - 820 at tt in 383 s, 'timestep too small' at 5.9 us at ff_cold
   * - trap, ``chgtol=1e-13``, ``set xtrtol=7``
     - 820 at tt (218 s), 820 at ss_hot (237 s), 821 at ss_cold (171 s), but 437 at ff_cold
   * - the same with ``xmu=0.3``
     - 416 at ff_cold
   * - trap with KLU
     - 'timestep too small' at 0.71 us at tt
   * - trap, ``set xtrtol=7``, default chgtol
     - stopped at tt, ss_cold and ff_cold (below)
   * - trap, ``chgtol=3e-14``, ``set xtrtol=7``
     - 820 at all four corners in 216 s to 326 s

At ff_cold with ``chgtol=1e-13`` the comparators decided wrongly in about one phase in four,
even with both outputs of the integrator shorted in reset, and showed DH high with DL low. The
latch regenerates in well under 0.3 ns there, and a charge tolerance of 1e-13 C lets the step
control ignore its femtofarad nodes, so a whole regeneration fell inside one time step. With the
default chgtol of 1e-14 a short run of the same 18 decisions at ff_cold gave no wrong decision
(trap or gear, xtrtol 1, 3 or 7). The default chgtol stopped longer runs, though, and
``chgtol=3e-14`` was kept (below).

**Channel runs that finish, and their cost.** Three attempts were recorded on the whole
channel_dc deck (eight conversions), each at the corners named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - First clock generator and comparator, trap with ``chgtol=1e-13``, ``xtrtol=7``, 1 ns grid
     - convert right at tt, ss_hot and ss_cold (171 s to 237 s for 62 phases), wrong at ff_cold
   * - The same with the default chgtol
     - convert stopped at tt (2.6 us), ss_cold (11.2 us) and ff_cold (10.4 us); with
       ``chgtol=3e-14`` convert read 820 at all four corners, but channel_dc at tt stopped
       at 77.9 us after two right codes
   * - Lean clock generator, ratioed comparator, trap with ``chgtol=3e-14``, ``xtrtol=7``,
       grid every 0.25 ns
     - channel_dc finished at all four corners with codes -1845 -1230 -615 0 615 1230 1845
       (-1844 and 1844 at ss_hot), in 1601 s to 1675 s of ngspice CPU, and cs_mismatch's two
       channels in 1679 s each

The third setting was held to runs of the convert deck with gear, reltol 1e-4 and the same
grid, which read 820 at tt, ss_cold and ff_cold with the present blocks in 428 s each. A run is
still about 27 minutes of ngspice against the 20 minutes aimed at, and a conversion about
200 s against 60 s, so the miss stands in ``signoff/pending``. The same setting stopped the
convert deck at ss_cold at 0.96 us, in the supply ramp. Removing one part at a time in a copy
of that deck, the stop went away only when the mode outputs of the sequencer were not driven
through the dac bridge (the input bridges, the code outputs and the co-simulation alone did not
matter), and a 1 kOhm resistor after the bridge, 2 ns bridge edges or gear each moved it. The
mode interface is the place to look next.

**A coarser breakpoint grid stopped at tt.** The corners every 0.25 ns for 15 ns after each
clock edge cost about 1,700 s of ngspice a channel_dc run. Corners every 1 ns for 20 ns, which
design-review's profile of the convert deck had found safe, stopped channel_dc at tt at 18.505
us, 8.4 ns after a clock edge, on the landed tree, and finished the other three corners with the
reference codes in about 900 s. Corners every 0.5 ns to 16 ns after the edge and every 1 ns to
20 ns finished all four corners on the present tree in 1,323 s to 1,356 s (loaded machine) with
the ideal codes, but stopped the landed tree at ff_cold, 7.2 ns after an edge, so no grid is
proof against a stop. The channel decks carry it, and the runs are in ``doc/runs.rst``.

**Mismatch samples stopped in the supply ramp.** In the first ``make yield`` run, at 1.08 V on
the typical process, samples 3, 6, 30 and 39 of channel_dc stopped with 'timestep too small'
between 0.77 us and 0.82 us, in the supply ramp. The channel decks now run the ramp at reltol
1e-4 and go back to 5e-4 after it (``stop when``, ``delete all``, ``resume``, as comp_threshold
does). The stopped samples' own decks, with that change and nothing else, then ran to the end
(``doc/runs.rst``). A first version without ``delete all`` stopped again at once after
``resume``, and the convert deck read nothing; the breakpoint has to be deleted.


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

**A stop at ss_hot on the extracted core.** In the whole CI runs on commits 68addac and
1ef853e, the first with the extracted ota and core (booster capacitors of 73 fF) in every
channel run, channel_dc finished at tt, ss_cold and ff_cold (0.833 LSB at most) but stopped at
ss_hot with 'timestep too small' at 158.08 us, 14.6 ns after a clock edge and so inside the
breakpoint grid's last nanosecond, in the seventh conversion; ngspice recorded no cause. The six
codes before the stop were -1841, -1226, -612, 3, 618 and 1233. In a copy of that run with the
booster capacitors at 100 fF it finished (codes -1841 to 1848, 2,345.5 s), and with 73 fF it
finished with the breakpoint grid carried on to 30 ns after each clock edge (codes -1841 to 1848,
3,347.7 s) and with the grid's first 15 ns at 0.125 ns (codes -1841 to 1848, 3,595.0 s). These
three copies ran beside the CI run, outside the project. The move to the extraction was taken
back (section Layout).

Layout
------

The integrator core is drawn by ``layout/integrator_core.tcl`` in Magic, which takes every size
from the netlist. The kit's generators draw the devices in rows, every terminal rises on Metal2
to a Metal3 track of its net in the channel above its row, the capacitor plates drop to tracks
in the band below, and Metal4 trunks on the left join the tracks of a net. The ota is a cell of
its own, placed as a row. The 16 units sit in a 4 x 4 common-centroid array inside a ring of 20
dummy units tied to VSS. The layout is matched against the netlist without the schematics'
estimated wire loads (``build/netlist/drawn``), which the schematic simulations of the channel
keep. Removing them from the schematics themselves stopped channel_dc at ff_cold at 0.56 us, in
the supply ramp, where the run with them had finished.

**Stale cells in the layout folder.** Magic's ``load`` reads a cell of the same name from its
working folder. A rebuild in a folder that still held integrator_core.mag drew the new layout
over the old one, and in the planted-fault build the misrouted unit then sat on both virtual
grounds. ``scripts/layout.tcl`` empties build/layout before Magic starts, and only GDS is
written.

**First DRC run.** The first layout had 104 Metal1 areas under 0.09 um2 (the contacts of the
0.3 um and 0.6 um switches), 350 Via1 endcap errors (M2.c1) where straps ended at a via, and 8
Metal4 trunks under 0.144 um2. Source and drain Metal1 now grows downward to 0.36 um, straps
run 0.05 um past their vias, and every trunk is at least 0.8 um long. The kit's KLayout deck
then found nothing.

**Plate-to-plate coupling.** With tracks in alphabetical order the two nets of a capacitor ran
side by side for up to 300 um, which put 41 fF to 48 fF of wiring in parallel with every
floating unit and with C1, against 2.7 fF on C2. The flip step of int_settle at tt read
0.285 V instead of 0.250 V. Tracks and trunks now come in groups (top plates, other nets,
complements, bottom plates) with an empty track or 2 um between groups, and the parallel wiring
is 1.2 fF per floating unit, 2.4 fF on C1 and C3 and 2.7 fF to 2.9 fF on C2.

**Virtual grounds, outputs and complementary clocks.** The same order put XN beside XP (93 fF),
the ota's INP trunk beside OUTN (15.8 fF), and each switch clock beside its complement (P1F and
P1FB 45 fF, SWD and SWDB 55 fF). The virtual grounds and outputs now take opposite ends of
every channel and swap sides from channel to channel, and complements form their own group.
XN to XP is 7 fF, OUTP to OUTN 17 fF, and the complement couplings are under 0.2 fF.

**Extracted settling.** Every extracted case of int_settle is slower than the schematic
without wire loads. In the sign-off run of integrator_core.toml on the first layout the worst
counting case read 333.5 ns at tt, 351.9 ns at ss_hot (the level step to -1) and 316.4 ns at
ff_cold, and the cyclic step with d = 0 374.7 ns at ss_cold. An earlier side run, which held
each case to 0.025% of its own step, read 354.7 ns at tt for the level step to +1 against
327.1 ns on the schematic without wire loads. Removing the extracted wiring of one group of nets
at a time (in copies, tt, that level step) gave -0.7 ns for the ota's own nets, -4 ns for XP,
XN, OUTP and OUTN, -3.6 ns for the switch clocks, -3.5 ns for the top plates, nothing for DP
and DN, and -23 ns for everything but the ota, the virtual grounds and the outputs. Moving the
virtual-ground and top-plate trunks next to the rows cut XP from 130 fF to 105 fF but
lengthened every other track and gave 371 ns at tt, so it was reverted. A copy of the level
step to -1 at tt gave 302.6 ns on the drawn netlist and 325.7 ns on the extraction: there the
sensor's own error was 17% larger 240 ns into the phase and the output's 30% larger, so the
wiring adds to the kick that the sensor recovers from (section Integrator). The input
capacitors' bottom plates IAL and IBL carried 47 fF and 50 fF of wiring, 7.9 fF of it between
the two.

The second attempt keeps an empty track between the members of the other-nets group and of
the bottom plates, as the top plates had (the core grew from 403 um to 460 um in height), and
comes with the ota's larger tail (section Integrator). IAL to IBL fell to 5.8 fF, DP to DN
from 31.8 fF to 18.4 fF and C1PO to C1NO from 28.1 fF to 16.7 fF. int_settle on the
extraction (``signoff sim signoff/integrator_core.toml int_settle --corner C``) then read
324.7 ns at tt, 339.3 ns at ss_hot, 302.7 ns at ss_cold and 309.5 ns at ff_cold for the worst
counting case, so core_settling is met. The cyclic step with d = 0 read 233.9 ns, 264.0 ns,
380.8 ns and 196.4 ns: at ss_cold it misses 350 ns, against 339.8 ns on the schematic. Booster
capacitors of 73 fF met it (section Integrator), but that change was taken back.

**Cyclic gain of the extracted core (open).** The cyclic step with d = 0 gained 2.0141 at tt
and 2.0114 at ss_hot on the first layout, against 1.9996 on the schematic, three times the 0.2%
that C1 = C2 may cost. With the wiring of the C1 and C3 top plates removed the gain is 2.0103,
without XP, XN, OUTP and OUTN 2.0038, and without the C1 and C3 bottom plates and DP, DN
2.0021. The second layout, with the bottom-plate tracks spaced, gains 2.0136 at tt, 2.0110 at
ss_hot, 2.0115 at ss_cold and 2.0163 at ff_cold, so the coupling between bottom-plate tracks was
not the cause. The cause is not found yet. Among the couplings left, the wiring between C1PX
and C1PO (2.4 fF) alone would add 0.4% to C1, and C1NX couples 9.3 fF to XP and 9.6 fF to XN
against 3.3 fF and 0.2 fF for C1PX, because the first top-plate track of a channel lies next to
the virtual-ground track, whose side swaps from channel to channel. None of these was removed
one at a time on this layout.

**The channel on the extracted core (tried, taken back).** Commits 1704050 to 23f66e8 named the
layouts of the ota and the integrator core in ``signoff/birca.toml``, so that every bench of the
channel simulated their extraction (capacitance only) with the bias cell, the clock generator and
the comparators from their schematics, and removed the estimated wire loads from ota.sch and
integrator_core.sch. birca.toml is of the kind models, whose spec check judges a row on the
extracted netlists and notes the undrawn cells, unlike the analog kind of integrator_core.toml,
which files a row as ROW/schematic while any cell of its bench is undrawn. With the booster
capacitors of 73 fF, channel_dc on the extraction read codes -1839 to 1850 at tt (0.833 LSB,
67.2 uW), -1841 to 1848 at ss_cold (0.667 LSB, 42.9 uW) and -1838 to 1853 at ff_cold (0.833 LSB,
84.0 uW), with an offset of 3 LSB to 7 LSB that the endpoint fit removes and 2,090 s to 2,280 s
of ngspice a run; ``make convert VIN=0.2`` gave code 825 in 314.5 s. ota_ac read 75.88 dB at
worst, int_loop 84.70 deg and 86.69 deg (ff_cold), and int_settle 341.8 ns for the counting
cases and 337.7 ns for the cyclic step. The whole CI run on commit 1ef853e then showed four
problems, and the tree went back to the configuration of commit b97277a, the last whose whole CI
run passed:

- channel_dc at ss_hot stopped at 158.08 us (section Channel simulation);
- comp_threshold sample 27 stopped in the supply ramp at 0.384 us, naming vrefp, and with no
  strobe to read it printed 125 mV, the error of a threshold of 0 V: comparator_threshold fails,
  and the planted comparator fault, which must turn that passing row into a failing one, cannot
  be caught. The deck should also stop with an error when its run stops rather than print a
  figure;
- the finished comp_threshold samples read up to 38.7 mV (samples 5 to 8 read 35.0 mV to
  38.7 mV) against 14.2 mV with the ota and core from their schematics, within 45 mV but with
  little margin;
- cs_mismatch stopped at once: ``mismatch::pairs`` names the capacitors XCIA and XCRA, which the
  flat extraction calls by number, so the bench must find them by their nodes, as
  ``loop::break_flat`` does for the ota's gates.

Model and sequencer
-------------------

The real-number model (``model/channel_model.sv``) follows the charge balance of the floating
integrator phase by phase. With the virtual ground at Vos - V/A, the flipped floating
capacitors bring

    V[p] (Cf + (Cf + Cp - Cs,all)/A) = V[p-1] (Cf + (Cf + Cp + Cs,all)/A)
                                       + Cs,in (Vin[p] + Vin[p-1]) - Cs,ref Vref (D[p-1] + D[p-2])
                                       - 2 Cs,all Vos

so the offset and the OTA's noise enter at twice their value (design-review finding R11), and
finite gain makes the integrator's pole slightly larger than one, not a leak. A is read at the
output swing from ota_ac's gains at 0 V and +-0.21 V, and the reference charge of a decision that
lands late in a phase settles only for the rest of the phase. The cyclic steps double through
1 + C1/C2 with the feedback factor C2/(C1 + C2 + C3 + Cp).

Each model bench takes its parameters from its own runs at the corner: the integrator core's
capacitors one at a time (AC at 1 kHz), ota_ac (gain, gain at the swing, offset, input noise
from .noise), int_settle's 0.5 V flip and first cyclic step (time constants from the time into
the 60 uV band), and comp_threshold without mismatch (both thresholds and the decision time).
kT/C is 4kT/Cu on each phase's input sample at the corner's temperature, and 2kT/C3 on each
cyclic step. The OTA's noise from 12.5 Hz to 40 kHz is drawn once a conversion, as the noise
budget counts it, which is pessimistic for its white part above the conversion rate.

**A coherent sine that was not.** With ideal blocks the first model run read 66.8 dB of SNDR
instead of 73 dB. The sine was computed from the simulator's time, and the half period of
203.4505 ns rounds to 1 ps in Icarus, so the record held slightly more than 93 cycles and leaked.
The sine is now evaluated at whole phases of the exact period, and ideal blocks read 73.01 dB.

**Codes two conversions early.** The first model run reported each input's code for the input two
places later. The testbench counted a conversion at every CLKO edge with the phase at 0, which
also happens while the release synchroniser still holds the sequencer in reset. It now counts
only once the synchroniser has released.

**A planted slip that the comparator bench could not search through.** The circuit fault aimed
at the model draws one unit of the P-side C2 7 um long, so the P side's feedback capacitance in
counting is 3.5 units against 4. In the whole CI runs of commits 45ef747 and 84cdf5f, model_sndr
read 44.9 dB at ss_cold and 44.7 dB at ff_cold with the slip, but at tt and ss_hot comp_threshold
in the model's parameter runs ended without a threshold ("the search did not end within its
phases"), so signoff saw no figure there and did not count the fault as caught.

Cause, from a copy of the fault run's comparator deck at tt that echoed each phase: comp_threshold
sets its staircase input from the drift that it reads in the phase after a large input step, on
the assumption that each counting phase adds (Vin[p] + Vin[p-1])/4. With the two sides' gains
unequal, that drift read 0.85 mV where the core drifts by about 0.02 mV, so the staircase input
was 0.3 mV and the output rose 0.13 mV a phase instead of 1 mV. The high comparator's staircase
was still 1.2 mV below its threshold when the 44 phases ran out.

Fix, in the bench: each staircase step that runs on the staircase's own input alone is
measured, and the first one more than half a unit off sets the input once from it. On the
same faulted deck both thresholds are found at tt (130.61 mV and -130.82 mV, 36 phases) and at
ss_hot (128.19 mV and -128.56 mV, 31 phases), and the unfaulted deck at tt prints the same
figures as in the CI run of 84cdf5f (131.541 mV, -131.271 mV, 20 phases), since its steps are
within half a unit and the retune does not act. ``signoff sim`` model_sndr at tt on a copy with
the slip reads 44.76 dB against 66 dB, and in the whole CI run of commit 79cddec signoff caught
the slip through sndr at all four corners (44.66 dB to 44.92 dB), with every comp_threshold run
of the row, its 30 mismatch samples included, printing the same thresholds as before.

**Sequencer power over its budget.** logic_flow reads 20.9 uW at the typical Liberty (474 cells,
44 flip-flops), against 10 uW in the plan, and 7.4 uW with no input activity, most of it the
clock tree and the flip-flops. The channel stays within its 120 uW with it, and the item stands
in ``signoff/pending`` (sequencer_power).

**A clone under a folder with capitals failed CI.** The whole ``.ci/run`` on a fresh clone in
``/tmp/CI/main`` ended in SIGNOFF FAIL for birca.toml: cs_mismatch and model_agree stopped at
every corner with 'sequencer.vvp: Unable to open input file' under ``/tmp/ci/main``, because
``sim::channel_files`` wrote the compiled sequencer's absolute path into the channel netlist and
ngspice lowercases the netlist. The deck benches passed, as signoff copies that file into each
run folder. ``sim::channel_files`` now does the same for the command benches: it copies the file
beside the channel files and names it relatively.

**The project's CI failed where the same tree passed here.** Its run of commit 1642d02 ended
with exit 2 after 2,376 s, from make's signoff target. The end of its log, all of it that could
be read, showed integrator_core.toml in SIGNOFF OPEN and the open items, but not the verdict of
birca.toml. Two whole ``.ci/run`` runs of the same commit here passed (rc 0, birca.toml SIGNOFF
PASS with the same figures as before): a fresh clone in ``/tmp/CI/main`` (2,349 s), and one in
``/tmp/Ci2/Birca`` with TERM and LANG unset and a long TMPDIR (2,359 s). The cause is not known.
``scripts/signoff.tcl`` now ends with each configuration's verdict and every check and item that
failed off the pending list (``lib/verdict.tcl``), and ``.ci/run`` prints them again after the
open items, so that the end of a CI log shows what failed.

**int_settle read its band crossing early with 20 ns steps.** Its transient allowed steps of up
to 20 ns through the settling tail, so the waveform there was coarse and the band's crossing
was read early: on the extracted core at ss_cold the worst counting case read 346.2 ns with
20 ns steps (CI run of commit a6ecb28), and the flip case alone reads 354.2 ns with 1 ns steps
and 354.19 ns with a 1 ns step cap on the .tran line. The bench now puts a breakpoint every
1 ns from 40 ns before the measured phase to its end. A copy with 0.5 ns read the same figures
within 0.05 ns at ss_cold (360.3 ns for the level step to -1, 404.8 ns for the cyclic step with
d = +1). With the corrected step the extracted core misses 350 ns at ss_cold (360.3 ns) and at
ss_hot (352.9 ns), and the schematic holds at 343.8 ns. The tail is the sensor's recovery from
the flip kick (above); three attempts at a repair follow.

**Counting settling on the extraction: three attempts, none landed (open).** Copies of
int_settle outside the project, on the extracted ota and core at ss_cold with 1 ns steps, each
printing the sensor's error against the end of the phase, gave the diagnosis. The sensor's error
decays with 49.1 ns, that is 20 kOhm with 2.46 pF: its 2 pF, Cu with 326 fF at cap wcs, and
about 130 fF more. With all extracted wiring capacitance of the input-side plates IAL and IBL
(41 fF each) deleted, the flip case read 342.0 ns against 354.2 ns and the level step to -1,
read against its own band, 10.8 ns less; deleting the wiring of INP and INN instead gave 351.0
ns, and doubling the input gates 352.9 ns. In the copy of attempt 2 below, the virtual grounds
stayed 91 mV to 133 mV apart from 6 ns to 30 ns into the phase and 31 mV apart at 50 ns while
the ota slewed its step; while they are apart the input capacitor draws less from the sensor,
which must give that charge later. The attempts, each read on the flip case and the level step
to -1 with the flip's band:

1. Layout: the tracks of IAL, IBL, INP and INN with two empty tracks on each side and their
   trunks 3 um from the next. IAL fell from 41.3 fF to 36.7 fF, part of the coupling moving to
   VSS and the clocks; 352.8 ns and 358.9 ns.
2. Charge sharing: a 4 um / 8 um gate between IAL and IBL, closed for a window at the start of
   each phase while the top plates are already on the virtual grounds, so that the two bottom
   plates meet near VCM and the sensor gives about half the charge; the input gates close only
   after the window (40 devices, a slow inverter with a 4 um x 2 um gate load). The plates met
   within 8 ns, but the input gates closed 16 ns after P1; 350.5 ns and 360.8 ns.
3. The same with the slow inverter's load cut to 1.8 um x 2 um; 349.8 ns and 360.2 ns.

None met 350 ns in the level step, so none landed, and core_settling stays in
``signoff/pending`` at 360.3 ns. Two diagnoses on the copy of attempt 3 point at the next step:
with the wiring of IAL and IBL deleted it read 333.3 ns and 345.0 ns, and without the 0.3 pF
between the outputs (the ota slewing faster, its loop not checked) 336.2 ns and 344.4 ns. A
hand placement that puts the input gates and the sharing gate against the input capacitors,
with faster slewing at ss_cold within the power row, is the next step.
