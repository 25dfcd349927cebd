#!/usr/bin/env tclsh
# Phase margins of the OTA's booster loops inside the integrator core, counting phase.
# Each loop is broken at its booster's gate and measured by double injection.
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib sim.tcl]
source [file join $here .. lib loop.tcl]

set dir $env(SIGNOFF_DIR)
set cells [sim::signoff_netlist]
sim::write [file join $dir loop_cells.spice] [loop::break_boosters $cells]
lassign [loop::cmfb_names $cells] cmnet
set probes [loop::booster_probes $cells]

set params {}
dict for {name probe} $probes { lappend params vac_$name=0 iac_$name=0 }
set fixture [loop::fixture $env(SIGNOFF_HEADER) [join $params]]

# CMFB and floating nodes settled in a clocked run
sim::write [file join $dir settle.sp] [loop::settle_deck "ota_loops settling of the CMFB and the floating nodes" $fixture $cmnet]
set settle_log [sim::ngspice [file join $dir settle.sp]]
set state [loop::settled $settle_log]

# Operating point, then both injections for each loop with the core held in P1
set control "set wr_singlescale
set wr_vecnames
op
let out_cm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
let sense_shift_mv = 1000*(v($cmnet) - [dict get $state cmfb_end])
print out_cm_error_mv sense_shift_mv
"
dict for {name probe} $probes {
    lassign $probe driven gate source output
    append control "let ${name}_v = v($output)
print ${name}_v
"
}
dict for {name probe} $probes {
    lassign $probe driven gate source output
    append control "
alterparam vac_$name = 1
reset
ac dec 40 1k 10g
let tv = -v($driven)/v($gate)
set voltage_plot = \"\$curplot\"
alterparam vac_$name = 0
alterparam iac_$name = 1
reset
ac dec 40 1k 10g
let ir = i($source)
let ti = ir/(1 - ir)
let tv = {\$voltage_plot}.tv
wrdata [file join $dir $name.ac] tv ti
alterparam iac_$name = 0
"
}
append control \n[loop::cpu_control]
set deck [file join $dir loops.sp]
set log [loop::run_counting $deck [loop::counting_deck "ota_loops booster loop gains" $fixture $state $cmnet $control]]
set point [measure::figures $log]
foreach name {out_cm_error_mv sense_shift_mv} {
    puts "$name = [format %.3f [measure::number $point $name]]"
}
if {abs([measure::number $point out_cm_error_mv]) > 10} { error "the output common mode is more than 10 mV from VCM" }
dict for {name probe} $probes {
    puts "${name}_v = [format %.4f [measure::number $point ${name}_v]]"
}

# Margins and the worst loop
set margins [dict create]
dict for {name probe} $probes {
    set rows {}
    foreach row [loop::read_injections [file join $dir $name.ac]] {
        lassign $row frequency tv ti
        lappend rows [list $frequency [loop::return_ratio $tv $ti]]
    }
    lassign [loop::margin $rows] margin crossover
    dict set margins $name $margin
    puts "${name}_pm_deg = [format %.2f $margin]"
    puts "${name}_crossover_mhz = [format %.3f [expr {$crossover / 1e6}]]"
}
lassign [loop::worst $margins] worst margin
puts "booster_pm_deg = [format %.2f $margin]"
puts "worst booster loop: $worst"
puts "cpu_s = [format %.1f [measure::cpu_seconds $settle_log\n$log]]"
