#!/usr/bin/env tclsh
# signoff run, whole, on each configuration in signoff/, side by side, with their wall times
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
file mkdir build/logs

proc collect {config pipe log} {
    global ends statuses
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} return
    close $log
    fconfigure $pipe -blocking 1
    dict set statuses $config [catch {close $pipe}]
    dict set ends $config [clock seconds]
}

# start every configuration
set starts {}
set ends {}
set statuses {}
foreach config [lsort [glob signoff/*.toml]] {
    if {[string match *.limits.toml $config]} continue
    set path build/logs/[file rootname [file tail $config]].log
    set pipe [open "|signoff run $config 2>@1" r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list collect $config $pipe [open $path w]]
    dict set starts $config [list [clock seconds] $path]
}
while {[dict size $ends] < [dict size $starts]} { vwait ends }

# each log in turn, with its wall time
set failed 0
foreach config [dict keys $starts] {
    lassign [dict get $starts $config] start log
    set handle [open $log]
    puts -nonewline [read $handle]
    close $handle
    puts "wall time of signoff run $config: [expr {[dict get $ends $config] - $start}] s, beside the other configurations"
    if {[dict get $statuses $config]} { set failed 1 }
}
exit $failed
