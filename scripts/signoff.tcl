#!/usr/bin/env tclsh
# signoff run, whole, on each configuration in signoff/, with its wall time
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set failed 0
foreach config [lsort [glob signoff/*.toml]] {
    if {[string match *.limits.toml $config]} continue
    set start [clock seconds]
    set status [catch {exec signoff run $config >@stdout 2>@stderr}]
    puts "wall time of signoff run $config: [expr {[clock seconds] - $start}] s"
    if {$status} { set failed 1 }
}
exit $failed
