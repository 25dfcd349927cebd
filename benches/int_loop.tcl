#!/usr/bin/env tclsh
# Integrator loop gains in the counting phase, differential and common mode.
# Both loops are broken at a gate and measured by double injection (voltage and
# current), so the gates' own capacitance does not bias the result.
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib sim.tcl]
source [file join $here .. lib loop.tcl]

set dir $env(SIGNOFF_DIR)
set cells [sim::signoff_netlist]
sim::write [file join $dir loop_cells.spice] [loop::break_netlist $cells]
# the CMFB sense net: inside the ota instance of a schematic, flat in an extracted core
lassign [loop::cmfb_names $cells] cmnet cmgate cmsource

set fixture [loop::fixture $env(SIGNOFF_HEADER) "acp=0 acn=0 acc=0 aip=0 ain=0 aci=0"]

# Clocked settling: two reset phases, then counting at zero input, ending late in P1
sim::write [file join $dir settle.sp] [loop::settle_deck "int_loop settling of the CMFB and the floating nodes" $fixture $cmnet]
set settle_log [sim::ngspice [file join $dir settle.sp]]
set state [loop::settled $settle_log]
puts "settled_output_v = [format %.6f [expr {[dict get $state outp_end] - [dict get $state outn_end]}]]"

# Small-signal runs with the clocks static in P1. Leakage of the off switches is
# tens of pA, so the floating nodes are held at the settled values through 10M
# (a pole near 10 kHz with their 1.4 pF), and the CMFB sense node through 5M (near
# 100 kHz), both two decades below the crossovers. The
# common-mode gain from the sense node is in the thousands, far too steep to set
# by hand, so at DC the hold source follows the output common mode from the
# settled value until it sits on VCM. A 1 F capacitor grounds that source for AC,
# and the distance from the settled value is printed beside the figures.
set control "op
let out_cm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
let sense_shift_mv = 1000*(v($cmnet) - [dict get $state cmfb_end])
print out_cm_error_mv sense_shift_mv

alterparam acp = 0.5
alterparam acn = -0.5
reset
ac dec 40 1k 1g
let tv = -(v(xdut.xp) - v(xdut.xn))/(v(xdut.xpo) - v(xdut.xno))
set first = \"\$curplot\"
alterparam acp = 0
alterparam acn = 0
alterparam aip = 0.5
alterparam ain = -0.5
reset
ac dec 40 1k 1g
let ir = (i(v.xdut.vloopp) - i(v.xdut.vloopn))/2
let ti = ir/(0.5 - ir)
let tvd = {\$first}.tv
let loop_dm = (tvd*ti - 1)/(tvd + ti + 2)
let phase_dm = 180*cph(loop_dm)/pi
meas ac ugf_dm when vdb(loop_dm)=0 fall=last
meas ac angle_dm find phase_dm when vdb(loop_dm)=0 fall=last
let phase_margin_deg = 180 + angle_dm
let ugf_dm_mhz = ugf_dm/1e6
print phase_margin_deg ugf_dm_mhz

alterparam aip = 0
alterparam ain = 0
alterparam acc = 1
reset
ac dec 40 1k 1g
let tv = -v($cmnet)/v($cmgate)
set second = \"\$curplot\"
alterparam acc = 0
alterparam aci = 1
reset
ac dec 40 1k 1g
let ir = i($cmsource)
let ti = ir/(1 - ir)
let tvc = {\$second}.tv
let loop_cm = (tvc*ti - 1)/(tvc + ti + 2)
let phase_cm = 180*cph(loop_cm)/pi
meas ac ugf_cm when vdb(loop_cm)=0 fall=last
meas ac angle_cm find phase_cm when vdb(loop_cm)=0 fall=last
let cm_phase_margin_deg = 180 + angle_cm
let ugf_cm_mhz = ugf_cm/1e6
print cm_phase_margin_deg ugf_cm_mhz
[loop::cpu_control]"
set log [loop::run_counting [file join $dir loop.sp] [loop::counting_deck "int_loop small-signal loop gains" $fixture $state $cmnet $control]]
set result [measure::figures $log]
foreach name {phase_margin_deg cm_phase_margin_deg ugf_dm_mhz ugf_cm_mhz out_cm_error_mv sense_shift_mv} {
    puts "$name = [format %.3f [measure::number $result $name]]"
}
puts "cpu_s = [format %.1f [measure::cpu_seconds $settle_log\n$log]]"
