#!/usr/bin/env tclsh
# The channel at +0.55 V and -0.55 V must read +2047 and -2048
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
cd $root

set out build/overrange
exec signoff sim signoff/birca.toml overrange --corner tt -j 1 --out $out >@stdout 2>@stderr
set logs [glob -nocomplain $out/spec/overrange/*/run.log]
if {[llength $logs] != 1} { error "expected one run log under $out, found [llength $logs]" }
set handle [open [lindex $logs 0]]
set text [read $handle]
close $handle
set figures [measure::figures $text]

set high [expr {round([measure::number $figures code_high])}]
set low [expr {round([measure::number $figures code_low])}]
puts "+0.55 V: code $high (end of scale +2047)"
puts "-0.55 V: code $low (end of scale -2048)"
if {$high != 2047 || $low != -2048} {
    puts "overrange FAILED"
    exit 1
}
puts "overrange passed, [measure::number $figures cpu_s] s of ngspice CPU"
