#!/usr/bin/env tclsh
# One conversion at the typical corner: input, code and wall time
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
cd $root

set input [expr {[llength $argv] ? [lindex $argv 0] : 0.2}]
set out build/convert
set start [clock seconds]
exec signoff sim signoff/birca.toml convert --corner tt -j 1 --out $out --at vin=$input >@stdout 2>@stderr
set wall [expr {[clock seconds] - $start}]

set logs [glob -nocomplain $out/spec/convert/*/run.log]
if {[llength $logs] != 1} { error "expected one run log under $out, found [llength $logs]" }
set handle [open [lindex $logs 0]]
set text [read $handle]
close $handle
set figures [measure::figures $text]
if {[measure::number $figures valid] != 1} { error "VALID was not high when the code was read" }
puts [format "input %.4f V, code %d, expected %.1f" [measure::number $figures input_v] \
    [expr {round([measure::number $figures code])}] [expr {[measure::number $figures input_v] * 4096}]]
puts "wall time $wall s and [measure::number $figures cpu_s] s of ngspice CPU for the supply ramp, 12 reset phases and one conversion (62 phases)"
