#!/usr/bin/env tclsh
# Channel codes with and without 1% between the capacitors of each floating pair
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib measure.tcl]
source [file join $root lib sim.tcl]
source [file join $root lib mismatch.tcl]

set dir $env(SIGNOFF_DIR)
set cells [sim::signoff_netlist]
sim::write [file join $dir cells_nominal.spice] $cells
sim::write [file join $dir cells_mismatch.spice] \
    [mismatch::pairs $cells integrator_core {{XCIA XCIB} {XCRA XCRB}} 0.01]

# The channel and the channel_dc stimulus
set stimulus [sim::channel_files $root $dir]

foreach variant {nominal mismatch} {
    sim::write [file join $dir $variant.sp] "* cs_mismatch, $variant floating pairs
.include \"$env(SIGNOFF_HEADER)\"
.include \"cells_$variant.spice\"
$stimulus"
}

# Both channels run side by side, one thread each.
exec sh -c "cd '$dir' && (ngspice -b nominal.sp > nominal.log 2>&1; echo \$? > nominal.rc) &
    (cd '$dir' && ngspice -b mismatch.sp > mismatch.log 2>&1; echo \$? > mismatch.rc) & wait"

set codes {}
foreach variant {nominal mismatch} {
    set handle [open [file join $dir $variant.log]]
    set text [read $handle]
    close $handle
    set handle [open [file join $dir $variant.rc]]
    set status [string trim [read $handle]]
    close $handle
    set problems [sim::errors $text]
    if {$status ne "0" || [llength $problems]} { error "$variant channel failed: exit $status [lrange $problems 0 3]" }
    set figures [measure::figures $text]
    dict set codes $variant [measure::series $figures code 7]
    puts "cpu_${variant}_s = [measure::number $figures cpu_s]"
}
puts "nominal codes: [dict get $codes nominal]"
puts "mismatched codes: [dict get $codes mismatch]"
puts "shift_lsb = [format %.1f [measure::largest_shift [dict get $codes nominal] [dict get $codes mismatch]]]"
