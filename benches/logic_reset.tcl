#!/usr/bin/env tclsh
# Sequencer reset test in Icarus
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
source [file join $root lib sim.tcl]

set dir $env(SIGNOFF_DIR)
set vvp [file join $dir logic_reset.vvp]
file delete -force $vvp
exec iverilog -g2012 -o $vvp [file join $root benches logic_reset_tb.sv] [file join $root rtl sequencer.sv] 2>@1
set log [exec vvp -n $vvp 2>@1]
sim::write [file join $dir logic_reset.log] $log

set reports [lsearch -all -inline [split $log \n] "unknown outputs*"]
foreach line [lrange $reports 0 9] { puts $line }
set figures [measure::figures $log]
set checked [measure::number $figures checked_instants]
if {$checked < 1} { error "the reset test checked no output" }
puts "checked_instants = [expr {int($checked)}]"
puts "unknown_outputs = [expr {int([measure::number $figures unknown_outputs])}]"
