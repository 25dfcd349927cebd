#!/usr/bin/env tclsh
# Project tests: every test_*.tcl here, with a closing count
set here [file dirname [file normalize [info script]]]
set scratch [file join $here .. build tests]
file delete -force $scratch
file mkdir $scratch
set passed 0
set failed 0
set misses {}

proc test {name body expected} {
    global passed failed misses
    if {[catch {uplevel #0 $body} result]} { set result "error: $result" }
    if {$result eq $expected} {
        incr passed
    } else {
        incr failed
        lappend misses "$name: got {$result}, expected {$expected}"
    }
}

foreach file [lsort [glob -directory $here test_*.tcl]] { source $file }

foreach miss $misses { puts "FAIL $miss" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
