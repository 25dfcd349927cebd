* ota_ac: OTA DC gain with its switched-capacitor CMFB settled

.param coarse={vdd-0.45} fine=0 rhold=1e12
.param vhold={coarse+fine*1e-6}
.param cload=0.6p cfb=1.2p cvg=1.2p
.param acd=0.5 acg=0 acf=0 cforce=1e-18 cshort=1e-18
.param pulsed=1
.param servo_gain=0.01 servo_c=20p
.param period=813.8n phase=406.9n gap=10n edge=1n

Xdut VDD 0 INP INN OUTP OUTN VCM IB P1 P1B P2 P2B ota

* supply, VCM, and the bias cell for IB and VCMI at the corner
Vdd VDD 0 {vdd}
Xbias VDD 0 IB VCMI bias
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src VCM 100
Ccm VCM 0 10p

* Inputs at VCMI, split by the servo. The servo holds the differential output at DC so
* that input offset cannot rail it. It is fast and weak while the CMFB settles, and for
* the held operating point and the AC runs it is strong at DC with a corner near 1e-10 Hz,
* so it takes under 1e-5 of the loop gain at 1 Hz, where the gain is read.
Eservo servo_src 0 OUTP OUTN {-servo_gain}
Rservo servo_src servo 1meg
Cservo servo 0 {servo_c}
Einp inp_src VCMI servo 0 0.5
Einn inn_src VCMI servo 0 -0.5
Vinp inp_ac inp_src dc 0 ac {acd}
Vinn inn_ac inn_src dc 0 ac {acd} 180
Rinp inp_ac INP 1k
Rinn inn_ac INN 1k

* clock phases; pulsed=0 holds P1 asserted for the small-signal runs
Vp1 p1_src 0 pulse({(1-pulsed)*vdd} {vdd} {gap} {edge} {edge} {phase-gap-2*edge} {period})
Vp1b p1b_src 0 pulse({pulsed*vdd} 0 {gap} {edge} {edge} {phase-gap-2*edge} {period})
Vp2 p2_src 0 pulse(0 {pulsed*vdd} {phase+gap} {edge} {edge} {phase-gap-2*edge} {period})
Vp2b p2b_src 0 pulse({vdd} {(1-pulsed)*vdd} {phase+gap} {edge} {edge} {phase-gap-2*edge} {period})
Rp1 p1_src P1 200
Rp1b p1b_src P1B 200
Rp2 p2_src P2 200
Rp2b p2b_src P2B 200

* integrator load: next stage and the feedback capacitors towards the virtual ground
Clp OUTP 0 {cload}
Cln OUTN 0 {cload}
Cfp OUTP vgp {cfb}
Cfn OUTN vgn {cfb}
Cvp vgp 0 {cvg}
Cvn vgn 0 {cvg}
Rvp vgp 0 1g
Rvn vgn 0 1g

* hold of the CMFB sense node, open (1e12) while the CMFB settles. In the small-signal
* runs 6.8 Mohm with about 0.32 pF on the node puts the hold pole near 73 kHz, two
* decades below the 7 MHz to 8 MHz common-mode crossover.
Vhold hold 0 dc {vhold} ac {acg}
Rhold hold xdut.cmfb {rhold}

* probes for gm and for the common-mode loop, inert unless their parameters are set
Vshort OUTP short_mid 0
Cshort short_mid OUTN {cshort}
Vforce force 0 dc 0 ac {acf}
Cforcep force OUTP {cforce}
Cforcen force OUTN {cforce}

.save v(OUTP) v(OUTN) v(VCM) v(VDD) v(VCMI) v(servo) v(xdut.cmfb) i(Vdd) i(Vshort)

.control
* settle the CMFB with the clocks running, ending late in P1 of the 21st period
tran 0.5n 16.67u 0 2n
let last = length(time) - 1
let vsense = v(xdut.cmfb)[last]
let cm_tran_mv = ((v(OUTP)[last] + v(OUTN)[last]) / 2 - v(VCM)[last]) * 1e3
* OTA and bias cell together
meas tran supply_current avg i(Vdd) from=15.856u to=16.67u
let power_uw = -supply_current * v(VDD)[last] * 1e6
echo "power_uw = $&power_uw"
echo "cm_tran_mv = $&cm_tran_mv"

* hold the sense node at the value found, clocks static in P1. Leakage into the
* sense node (about 10 pA) drops across the hold resistor, so the source is
* corrected until the node itself sits at the value found. ngspice prints six
* digits, so each value is carried in two parts (mV and uV).
let coarse = floor(vsense * 1e3) / 1e3
let fine = (vsense - coarse) * 1e6
set sense_coarse = "$&coarse"
set sense_fine = "$&fine"
set source_coarse = "$&coarse"
set source_fine = "$&fine"
alterparam rhold = 6.8meg
alterparam pulsed = 0
alterparam servo_gain = 1
alterparam servo_c = 1e4
repeat 5
  alterparam coarse = $source_coarse
  alterparam fine = $source_fine
  reset
  op
  let source = $source_coarse + $source_fine * 1e-6 + $sense_coarse + $sense_fine * 1e-6 - v(xdut.cmfb)
  let coarse = floor(source * 1e3) / 1e3
  let fine = (source - coarse) * 1e6
  set source_coarse = "$&coarse"
  set source_fine = "$&fine"
end
let out_cm_error_mv = ((v(OUTP) + v(OUTN)) / 2 - v(VCM)) * 1e3
let out_diff_mv = (v(OUTP) - v(OUTN)) * 1e3
let servo_mv = v(servo) * 1e3
let vcmi_mv = v(VCMI) * 1e3
echo "out_cm_error_mv = $&out_cm_error_mv"
echo "out_diff_mv = $&out_diff_mv"
echo "servo_mv = $&servo_mv"
echo "vcmi_mv = $&vcmi_mv"

* differential gain, integrator load
ac dec 20 0.1 1g
let gain = v(OUTP) - v(OUTN)
meas ac gain_low_db find vdb(gain) at=1
let dc_gain_db = gain_low_db
echo "dc_gain_db = $&dc_gain_db"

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

* common-mode loop: forward gain from the driven sense node, then the capacitive
* feedback from the outputs back to it
alterparam cload = 0.6p
alterparam acd = 0
alterparam acg = 1
alterparam rhold = 1
reset
ac dec 50 1k 1g
let forward_cm = (v(OUTP) + v(OUTN)) / 2
set forward_plot = $curplot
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
.endc

.end
