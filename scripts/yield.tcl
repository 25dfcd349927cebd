#!/usr/bin/env tclsh
# The whole channel over 40 fixed-seed mismatch samples at 1.08 V on the typical process
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
source [file join $root lib sim.tcl]
cd $root

set samples 40
set limit 4.0
set cores [expr {[llength $argv] ? [lindex $argv 0] : 8}]
set out build/yield

# A sample whose run stops is a failure like any other, so the exit status is not used here.
catch {exec signoff sim signoff/birca.toml channel_dc --corner tt --at vdd=1.08 --samples $samples \
    -j $cores --out $out >@stdout 2>@stderr}

# judge each sample on its own transfer error
set passed 0
set failures {}
for {set sample 1} {$sample <= $samples} {incr sample} {
    set log [file join $out spec channel_dc tt_vdd_1.08_sample_$sample run.log]
    if {![file exists $log]} {
        lappend failures "sample $sample: no run log"
        continue
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set problems [sim::errors $text]
    if {[llength $problems]} {
        lappend failures "sample $sample: [lindex $problems 0]"
        continue
    }
    if {[catch {
        set figures [measure::figures $text]
        set codes [measure::series $figures code 7]
        set error [measure::transfer_error [measure::series $figures vin 7] $codes]
    } message]} {
        lappend failures "sample $sample: $message"
        continue
    }
    set line [format "sample %2d: codes %s, transfer error %.2f LSB" $sample $codes $error]
    if {$error <= $limit} {
        incr passed
        puts $line
    } else {
        lappend failures $line
    }
}

foreach failure $failures { puts "FAIL $failure" }
puts "yield = $passed/$samples within $limit LSB"
