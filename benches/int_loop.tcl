#!/usr/bin/env tclsh
# Integrator loop gains in the counting phase, differential and common mode.
# Both loops are broken at a gate and measured by double injection (voltage and
# current), so the gates' own capacitance does not bias the result.
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib sim.tcl]
source [file join $here .. lib loop.tcl]

set dir $env(SIGNOFF_DIR)
set handle [open $env(SIGNOFF_NETLIST)]
set cells [read $handle]
close $handle
sim::write [file join $dir loop_cells.spice] [loop::break_netlist $cells]
# the CMFB sense net: inside the ota instance of a schematic, flat in an extracted core
lassign [loop::cmfb_names $cells] cmnet cmgate cmsource

set fixture {
.include "HEADER"
.include "loop_cells.spice"
.param acp=0 acn=0 acc=0 aip=0 ain=0 aci=0
.param tphase=406.9n vcm={vdd/2}

Rrefp refp_s vrefp 100
Rrefn refn_s vrefn 100
Rcm cm_s vcm 100
Crefp vrefp 0 10p
Crefn vrefn 0 10p
Ccm vcm 0 10p
Xbias vdd 0 ibota vcmi bias
Rclk clk_s clk 200
Xclock clk p1 p1b p2 p2b p1e p1eb p2e p2eb stb clko vdd 0 clockgen
Rres res_s res 1k
Rcnt cnt_s cnt 1k
Vdh dh 0 0
Vdlb dlb 0 0
Rinp inp_s inp 20k
Rinn inn_s inn 20k
Cinp inp 0 2p
Cinn inn 0 2p
Xdut vdd 0 inp inn vrefp vrefn vcm vcmi ibota outp outn p1 p1b p2 p2b p1e p1eb p2e p2eb
+ res cnt 0 0 dh dhb dl dlb integrator_core
* The comparators load the outputs with their strobe held high: their decisions are not
* used here, and their regenerations stopped the settling run at the cold corners.
Xhigh vdd 0 outp outn vrefp vrefn vdd qh qhb comparator
Xlow vdd 0 outp outn vrefn vrefp vdd ql qlb comparator
Cqh qh 0 20f
Cql ql 0 20f
}
set fixture [string map [list HEADER $env(SIGNOFF_HEADER)] $fixture]

# Clocked settling: two reset phases, then counting at zero input, ending late in P1
set settle "* int_loop settling of the CMFB and the floating nodes
$fixture
.param tramp=1u tclk=2u
.param tres={tclk + 8*tphase} tcount={tres + 2*tphase} tstop={tcount + 15*tphase - 20n}
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vrefp refp_s 0 pwl(0 0 {tramp} {vcm + 0.25})
Vrefn refn_s 0 pwl(0 0 {tramp} {vcm - 0.25})
Vcm cm_s 0 pwl(0 0 {tramp} {vcm})
Vclk clk_s 0 pulse(0 {vdd} {tclk} 2n 2n {tphase - 2n} {2*tphase})
* Simulator breakpoints for the 15 ns after each clock edge, driving only their resistor, as in
* int_settle: without them this run stopped at ss_hot 12 ns after a clock edge
Vgrid grid 0 pwl(0n 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0 11n 1 12n 0 13n 1 14n 0 15n 1 20n 0 {tphase} 0) r=0 td={tclk - 1n}
Rgrid grid 0 1k
Vres res_s 0 pwl(0 0 {tramp} {vdd} {tcount + 5n} {vdd} {tcount + 6n} 0)
Vcnt cnt_s 0 pwl(0 0 {tcount + 5n} 0 {tcount + 6n} {vdd})
Vdhb dhb 0 pwl(0 0 {tramp} {vdd})
Vdl dl 0 pwl(0 0 {tramp} {vdd})
Vinp inp_s 0 pwl(0 0 {tramp} {vcm})
Vinn inn_s 0 pwl(0 0 {tramp} {vcm})
.save v(xdut.xp) v(xdut.xn) v($cmnet) v(xdut.c3po) v(xdut.c3no) v(outp) v(outn)
* reltol 1e-4, because looser settings stopped this run with 'timestep too small'
.option reltol=1e-4
.tran 5n {tstop} 0 20n
.control
run
let last = length(time) - 1
let xp_end = v(xdut.xp)\[last\]
let xn_end = v(xdut.xn)\[last\]
let cmfb_end = v($cmnet)\[last\]
let c3p_end = v(xdut.c3po)\[last\]
let c3n_end = v(xdut.c3no)\[last\]
let outp_end = v(outp)\[last\]
let outn_end = v(outn)\[last\]
print xp_end xn_end cmfb_end c3p_end c3n_end outp_end outn_end
.endc
.end
"
sim::write [file join $dir settle.sp] $settle
set state [measure::figures [sim::ngspice [file join $dir settle.sp]]]
foreach name {xp_end xn_end cmfb_end c3p_end c3n_end outp_end outn_end} {
    set $name [measure::number $state $name]
}
puts "settled_output_v = [format %.6f [expr {$outp_end - $outn_end}]]"

# Small-signal runs with the clocks static in P1. Leakage of the off switches is
# tens of pA, so the floating nodes are held at the settled values through 10M
# (a pole near 10 kHz with their 1.4 pF), and the CMFB sense node through 5M (near
# 100 kHz), both two decades below the crossovers. The
# common-mode gain from the sense node is in the thousands, far too steep to set
# by hand, so at DC the hold source follows the output common mode from the
# settled value until it sits on VCM. A 1 F capacitor grounds that source for AC,
# and the distance from the settled value is printed beside the figures.
set vx [expr {($xp_end + $xn_end) / 2}]
set loop "* int_loop small-signal loop gains
$fixture
.param cmfb_source=$cmfb_end
Vdd vdd 0 {vdd}
Vrefp refp_s 0 {vcm + 0.25}
Vrefn refn_s 0 {vcm - 0.25}
Vcm cm_s 0 {vcm}
Vclk clk_s 0 {vdd}
Vres res_s 0 0
Vcnt cnt_s 0 {vdd}
Vdhb dhb 0 {vdd}
Vdl dl 0 {vdd}
Vinp inp_s 0 {vcm}
Vinn inn_s 0 {vcm}
Rhxp xdut.xp hold_x 10meg
Rhxn xdut.xn hold_x 10meg
Vhx hold_x 0 $vx
Rhc3p xdut.c3po hold_c3p 10meg
Vhc3p hold_c3p 0 $c3p_end
Rhc3n xdut.c3no hold_c3n 10meg
Vhc3n hold_c3n 0 $c3n_end
Rhcm $cmnet hold_cm 5meg
Chcm hold_cm 0 1
Rhcs hold_cm servo 1
Bservo servo 0 v={cmfb_source + 10*((v(outp) + v(outn))/2 - v(vcm))}
.control
op
let out_cm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
let sense_shift_mv = 1000*(v($cmnet) - $cmfb_end)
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
.endc
.end
"
sim::write [file join $dir loop.sp] $loop
set result [measure::figures [sim::ngspice [file join $dir loop.sp]]]
foreach name {phase_margin_deg cm_phase_margin_deg ugf_dm_mhz ugf_cm_mhz out_cm_error_mv sense_shift_mv} {
    puts "$name = [format %.3f [measure::number $result $name]]"
}
