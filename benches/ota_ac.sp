* ota_ac: OTA DC gain and input-referred noise with its switched-capacitor CMFB settled

.param coarse={vdd-0.45} fine=0 rhold=1e12
.param vhold={coarse+fine*1e-6}
.param cload=0.6p cfb=1.2p cvg=1.2p
.param acd=0.5 acg=0 acf=0 cforce=1e-18 cshort=1e-18
.param pulsed=1
.param servo_gain=0.05 servo_c=0.01p
.param swing=0.42 sign=0
.param period=813.8n phase=406.9n gap=10n edge=1n
.param swing_pos_at={13*period} swing_neg_at={19*period}

Xdut VDD 0 INP INN OUTP OUTN VCM IB P1 P1B P2 P2B ota

* supply, VCM, and the bias cell for IB and VCMI at the corner
Vdd VDD 0 {vdd}
Xbias VDD 0 IB VCMI bias
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src VCM 100 noisy=0
Ccm VCM 0 10p

* Inputs at VCMI, split by the servo. The servo holds the differential output at its
* reference so that input offset cannot rail it. In the clocked transient it is proportional
* with a gain of 0.05, which brings the outputs within 3% of each step of the reference in
* under a period. For the held operating points and the AC runs it integrates, strong at DC
* with a corner near 1e-10 Hz, so it takes under 1e-5 of the loop gain at 1 Hz, where the
* gain is read. The reference steps to +swing and -swing in the transient, and sits at
* sign*swing in the held runs.
Ediff diff 0 OUTP OUTN 1
Vdiff diff_ref 0 pwl(0 {sign*swing} {swing_pos_at} {sign*swing} {swing_pos_at+gap} {swing}
+ {swing_neg_at} {swing} {swing_neg_at+gap} {-swing})
Eservo servo_src 0 diff_ref diff {servo_gain}
Rservo servo_src servo 1meg noisy=0
Cservo servo 0 {servo_c}
Einp inp_src VCMI servo 0 0.5
Einn inn_src VCMI servo 0 -0.5
Vinp inp_ac inp_src dc 0 ac {acd}
Vinn inn_ac inn_src dc 0 ac {acd} 180
Rinp inp_ac INP 1k noisy=0
Rinn inn_ac INN 1k noisy=0

* Clock phases; pulsed=0 holds P1 asserted for the small-signal runs. The transient starts
* in P1, because an operating point taken in the gap, with every CMFB capacitor floating,
* has failed at ss_hot.
Vp1 p1_src 0 pulse({vdd} {(1-pulsed)*vdd} {phase-edge} {edge} {edge} {phase+gap} {period})
Vp1b p1b_src 0 pulse(0 {pulsed*vdd} {phase-edge} {edge} {edge} {phase+gap} {period})
Vp2 p2_src 0 pulse(0 {pulsed*vdd} {phase+gap} {edge} {edge} {phase-gap-2*edge} {period})
Vp2b p2b_src 0 pulse({vdd} {(1-pulsed)*vdd} {phase+gap} {edge} {edge} {phase-gap-2*edge} {period})
Rp1 p1_src P1 200 noisy=0
Rp1b p1b_src P1B 200 noisy=0
Rp2 p2_src P2 200 noisy=0
Rp2b p2b_src P2B 200 noisy=0

* integrator load: next stage and the feedback capacitors towards the virtual ground
Clp OUTP 0 {cload}
Cln OUTN 0 {cload}
Cfp OUTP vgp {cfb}
Cfn OUTN vgn {cfb}
Cvp vgp 0 {cvg}
Cvn vgn 0 {cvg}
Rvp vgp 0 1g noisy=0
Rvn vgn 0 1g noisy=0

* Hold of the CMFB sense node, open (1e12) while the CMFB settles. In the small-signal runs
* 6.8 Mohm with about 0.32 pF on the node puts the hold pole near 73 kHz, two decades below
* the 7 MHz to 8 MHz common-mode crossover. The node has no DC path of its own, so the
* clocked transient starts from an operating point with the node set by .ic.
Vhold hold 0 dc {vhold} ac {acg}
Rhold hold xdut.cmfb {rhold} noisy=0
.ic v(xdut.cmfb)={vdd-0.45}

* probes for gm and for the common-mode loop, inert unless their parameters are set
Vshort OUTP short_mid 0
Cshort short_mid OUTN {cshort}
Vforce force 0 dc 0 ac {acf}
Cforcep force OUTP {cforce}
Cforcen force OUTN {cforce}

.save v(OUTP) v(OUTN) v(VCM) v(VDD) v(VCMI) v(servo) v(diff) v(xdut.cmfb) i(Vdd) i(Vshort)

.control
* An operating point must come from Newton, gmin or source stepping. A step of 0 switches off
* ngspice's transient operating point, its last and silent fallback, and strict error
* handling makes the failed analysis stop the run.
set strict_errorhandling
optran 0 1 1 0 10u 0

* Settle the CMFB with the clocks running: 13 periods with the outputs together, then 6 with
* OUTP - OUTN at +0.42 V and 6 at -0.42 V, the counting swing of VCM +- 0.21 V on each output
tran 0.5n 20.35u 0 2n
set home = $curplot
let cm = (v(OUTP) + v(OUTN)) / 2 - v(VCM)

* The sense node rings by several mV after every phase edge and is still moving when a phase
* ends, and 2000 to 6000 of common-mode gain lie between it and the outputs. Neither a sample
* nor the average of the node holds the outputs where the clocked circuit has them, so the
* output common mode is averaged over the last whole period of each step, and the hold is
* searched until the held outputs sit at that average. The period before it shows whether
* the CMFB has settled.
meas tran sense_zero avg v(xdut.cmfb) from=9.7656u to=10.5794u
meas tran cm_zero avg cm from=9.7656u to=10.5794u
meas tran cm_zero_before avg cm from=8.9518u to=9.7656u
meas tran sense_pos avg v(xdut.cmfb) from=14.6484u to=15.4622u
meas tran cm_pos avg cm from=14.6484u to=15.4622u
meas tran cm_pos_before avg cm from=13.8346u to=14.6484u
meas tran sense_neg avg v(xdut.cmfb) from=19.5312u to=20.345u
meas tran cm_neg avg cm from=19.5312u to=20.345u
meas tran cm_neg_before avg cm from=18.7174u to=19.5312u
let drift = max(abs(cm_zero - cm_zero_before), max(abs(cm_pos - cm_pos_before), abs(cm_neg - cm_neg_before)))
let cm_drift_mv = drift * 1e3
echo "cm_drift_mv = $&cm_drift_mv"
let sign_zero = 0
let sign_pos = 1
let sign_neg = -1

* OTA and bias cell together
meas tran supply_current avg i(Vdd) from=9.7656u to=10.5794u
let power_uw = -supply_current * mean(v(VDD)) * 1e6
let cm_tran_mv = cm_zero * 1e3
echo "power_uw = $&power_uw"
echo "cm_tran_mv = $&cm_tran_mv"

* Held operating points, clocks static in P1. The sense node is aimed at its average, and
* aimed again once the first run has shown the drop across the hold resistor, because the
* leakage into the node (tens of pA at ss_hot and ff_cold) moves it by hundreds of uV. Then
* secant steps of at most 10 uV follow, until the held output common mode is within 0.5 mV
* of the settled one. That is about the scatter that the operating point's own tolerance
* leaves with up to 6000 of common-mode gain. A secant flatter than 200 comes from an output
* on its rail and is not used. ngspice prints six digits, so the source is carried in two
* parts (mV and uV).
alterparam rhold = 6.8meg
alterparam pulsed = 0
alterparam servo_gain = 1
alterparam servo_c = 1e4
foreach point pos neg zero
  let target = cm_{$point}
  let aim = sense_{$point}
  let drop = 0
  let sign = sign_{$point}
  let slope = -2000
  let miss = 1
  let tries = 0
  alterparam sign = $&sign
  while (tries < 24) & (abs(miss) > 0.5e-3)
    let source = aim + drop
    let coarse = floor(source * 1e3) / 1e3
    let fine = (source - coarse) * 1e6
    alterparam coarse = $&coarse
    alterparam fine = $&fine
    reset
    op
    set held_plot = $curplot
    setplot $home
    let node = {$held_plot}.v(xdut.cmfb)
    let held = ({$held_plot}.v(OUTP) + {$held_plot}.v(OUTN)) / 2 - {$held_plot}.v(VCM)
    if tries > 0
      if abs(node - node_before) > 0.2e-6
        let secant = (held - held_before) / (node - node_before)
        if secant < -200
          let slope = secant
        end
      end
    end
    let miss = held - target
    let held_before = held
    let node_before = node
    let source_before = source
    let drop = source - node
    let step = -miss / slope
    if abs(step) > 10e-6
      let step = 10e-6 * step / abs(step)
    end
    let aim = node + step
    if tries < 0.5
      let aim = sense_{$point}
    end
    let tries = tries + 1
  end
  let coarse_{$point} = floor(source_before * 1e3) / 1e3
  let fine_{$point} = (source_before - coarse_{$point}) * 1e6
  let held_{$point} = held
  let miss_{$point} = miss
  let node_{$point} = node
  let servo_{$point} = {$held_plot}.v(servo)
  let vcmi_{$point} = {$held_plot}.v(VCMI)
  let diff_{$point} = {$held_plot}.v(diff) - sign * 0.42
end

let out_cm_error_mv = held_zero * 1e3
let out_cm_error_pos_mv = held_pos * 1e3
let out_cm_error_neg_mv = held_neg * 1e3
let out_diff_mv = diff_zero * 1e3
let out_diff_pos_mv = diff_pos * 1e3
let out_diff_neg_mv = diff_neg * 1e3
echo "out_cm_error_mv = $&out_cm_error_mv"
echo "out_cm_error_pos_mv = $&out_cm_error_pos_mv"
echo "out_cm_error_neg_mv = $&out_cm_error_neg_mv"
echo "out_diff_mv = $&out_diff_mv"
echo "out_diff_pos_mv = $&out_diff_pos_mv"
echo "out_diff_neg_mv = $&out_diff_neg_mv"
let servo_mv = servo_zero * 1e3
let vcmi_mv = vcmi_zero * 1e3
echo "servo_mv = $&servo_mv"
echo "vcmi_mv = $&vcmi_mv"

* A held point outside VCM +- 10 mV, a CMFB still moving by more than 0.25 mV a period, a
* hold search that did not land or a servo that did not reach its level is no operating
* point of the integrator, and the run stops without a gain
setplot $home
let worst_cm = max(abs(held_zero), max(abs(held_pos), abs(held_neg)))
let worst_miss = max(abs(miss_zero), max(abs(miss_pos), abs(miss_neg)))
let worst_diff = max(abs(diff_zero), max(abs(diff_pos), abs(diff_neg)))
if (worst_cm > 10e-3) | (drift > 0.25e-3) | (worst_miss > 1e-3) | (worst_diff > 1e-3)
  echo "Error: held output common mode off: out_cm_error_mv $&out_cm_error_mv, $&out_cm_error_pos_mv, $&out_cm_error_neg_mv against VCM +- 10 mV, drift $&cm_drift_mv mV a period, search miss $&worst_miss V, servo miss $&worst_diff V"
  quit
end

* differential gain at the counting swing, integrator load
foreach point pos neg
  let sign = sign_{$point}
  let coarse = coarse_{$point}
  let fine = fine_{$point}
  alterparam sign = $&sign
  alterparam coarse = $&coarse
  alterparam fine = $&fine
  reset
  ac lin 1 1 1
  set swing_plot = $curplot
  setplot $home
  let gain_swing_{$point}_db = db({$swing_plot}.v(OUTP) - {$swing_plot}.v(OUTN))
end
let gain_swing_pos_db = real(gain_swing_pos_db)
let gain_swing_neg_db = real(gain_swing_neg_db)
echo "gain_swing_pos_db = $&gain_swing_pos_db"
echo "gain_swing_neg_db = $&gain_swing_neg_db"

* differential gain with the outputs together, integrator load
alterparam sign = 0
let coarse = coarse_zero
let fine = fine_zero
alterparam coarse = $&coarse
alterparam fine = $&fine
reset
ac dec 20 0.1 1g
let gain = v(OUTP) - v(OUTN)
meas ac gain_low_db find vdb(gain) at=1
let dc_gain_db = gain_low_db
echo "dc_gain_db = $&dc_gain_db"

* Input-referred noise at the same held point. Vinp and Vinn carry 0.5 V each in antiphase,
* which makes ngspice refer the noise to the differential input. Every bench resistor has
* noisy=0 to keep it out of the figure. Under the .save list the noise analysis writes
* nothing, hence save all. ngspice refuses .noise with option KLU, so the deck must keep the
* default solver.
save all
noise v(OUTP,OUTN) Vinp dec 20 12.5 50k
setplot previous

* ngspice's inoise_total takes the gain at the upper end of each step for both ends and reads
* 1.6% high at 20 points a decade. The spectrum is integrated by the trapezoid rule instead,
* and read at 40 kHz and 20 kHz by linear interpolation.
let noise_power = integ(inoise_spectrum * inoise_spectrum)
let upper = floor(mean(frequency lt 40e3) * length(frequency) + 0.5)
let lower = upper - 1
let weight = (40e3 - frequency[lower]) / (frequency[upper] - frequency[lower])
let noise_uv = sqrt(noise_power[lower] + weight * (noise_power[upper] - noise_power[lower])) * 1e6
let upper = floor(mean(frequency lt 20e3) * length(frequency) + 0.5)
let lower = upper - 1
let weight = (20e3 - frequency[lower]) / (frequency[upper] - frequency[lower])
let noise_density = inoise_spectrum[lower] + weight * (inoise_spectrum[upper] - inoise_spectrum[lower])
let noise_density_nv = noise_density * 1e9
if (noise_uv > 0) & (noise_density_nv > 0)
  echo "noise_uv = $&noise_uv"
  echo "noise_density_nv = $&noise_density_nv"
else
  echo "Error: no input-referred noise: noise_uv $&noise_uv, noise_density_nv $&noise_density_nv"
  quit
end

* input-pair gm from the short-circuit output current
alterparam cshort = 1
reset
ac lin 1 1k 1k
let gm_us = 2 * abs(i(Vshort)) * 1e6
echo "gm_us = $&gm_us"
alterparam cshort = 1e-18

* counting step estimate: beta 0.6, 0.6 pF a side
alterparam cload = 0.6p
alterparam cfb = 1e-18
reset
ac dec 50 1k 1g
let loop_count = 0.6 * (v(OUTP) - v(OUTN))
let phase_count = cph(loop_count) * 180 / pi
meas ac ugf_count when vdb(loop_count)=0
meas ac angle_count find phase_count when vdb(loop_count)=0
let ugf_count_mhz = ugf_count / 1e6
let pm_count_deg = 180 + angle_count
echo "ugf_count_mhz = $&ugf_count_mhz"
echo "pm_count_deg = $&pm_count_deg"

* cyclic step estimate: beta 0.3, 1.1 pF a side
alterparam cload = 1.1p
reset
ac dec 50 1k 1g
let loop_cyclic = 0.3 * (v(OUTP) - v(OUTN))
let phase_cyclic = cph(loop_cyclic) * 180 / pi
meas ac ugf_cyclic when vdb(loop_cyclic)=0
meas ac angle_cyclic find phase_cyclic when vdb(loop_cyclic)=0
let ugf_cyclic_mhz = ugf_cyclic / 1e6
let pm_cyclic_deg = 180 + angle_cyclic
echo "ugf_cyclic_mhz = $&ugf_cyclic_mhz"
echo "pm_cyclic_deg = $&pm_cyclic_deg"

* Common-mode loop: forward gain from the driven sense node, then the capacitive
* feedback from the outputs back to it. The source drives the node directly at the voltage
* that it held through the resistor, so that the leakage drop across the resistor cannot
* move the operating point.
setplot $home
let coarse = floor(node_zero * 1e3) / 1e3
let fine = (node_zero - coarse) * 1e6
alterparam coarse = $&coarse
alterparam fine = $&fine
alterparam cload = 0.6p
alterparam acd = 0
alterparam acg = 1
alterparam rhold = 1
reset
ac dec 50 1k 1g
let forward_cm = (v(OUTP) + v(OUTN)) / 2
set forward_plot = $curplot
setplot $home
let coarse = coarse_zero
let fine = fine_zero
alterparam coarse = $&coarse
alterparam fine = $&fine
alterparam acg = 0
alterparam rhold = 6.8meg
alterparam acf = 1
alterparam cforce = 1
reset
ac dec 50 1k 1g
let loop_cm = -1 * {$forward_plot}.forward_cm * v(xdut.cmfb) / ((v(OUTP) + v(OUTN)) / 2)
let phase_cm = cph(loop_cm) * 180 / pi
meas ac ugf_cm when vdb(loop_cm)=0
meas ac angle_cm find phase_cm when vdb(loop_cm)=0
let ugf_cm_mhz = ugf_cm / 1e6
let pm_cm_deg = 180 + angle_cm
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "pm_cm_deg = $&pm_cm_deg"

* ngspice CPU seconds of the run. rusage reports wall-clock time in this ngspice build, so
* they come from the kernel's account of the process (utime and stime in /proc, 100 ticks a
* second). $d passes a dollar sign to the shell, which the control language would expand.
set d = $
shell echo
shell xargs -n1 -a /proc/$d{PPID}/stat | sed -n -e 14p -e 15p | paste -s -d+ | bc | numfmt --to-unit=100 --format=%.1f | xargs echo cpu_s \=
.endc

.end
