#!/usr/bin/env tclsh
# Draw the integrator core and its ota with Magic into build/layout.
set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
# Magic would read a cell of the same name left from an earlier run and draw over it.
file delete -force $out
file mkdir $out
set env(BIRCA_ROOT) $root
set env(BIRCA_LAYOUT) $out
set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
cd $out
set log [file join $out magic.log]
exec magic -dnull -noconsole -rcfile $rc [file join $root layout integrator_core.tcl] > $log 2>@1
set text [read [set handle [open $log]]]
close $handle
if {![file exists [file join $out integrator_core.gds]] || [regexp -line {^Error} $text]} {
    puts [string range $text end-3000 end]
    error "magic did not write the layout; see build/layout/magic.log"
}
puts [lindex [regexp -inline -line {^integrator_core .* um$} $text] 0]
