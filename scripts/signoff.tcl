#!/usr/bin/env tclsh
# signoff run, whole, on each configuration in signoff/, side by side, with their wall times
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
source [file join $root lib verdict.tcl]
cd $root
file mkdir build/logs
file delete build/logs/verdicts.txt

# Logs of the simulations in a run folder: a deck's run.log beside its run.sp, and a command
# bench's command.log
proc run_logs {dir} {
    set logs {}
    if {[file exists [file join $dir run.sp]]} { lappend logs [file join $dir run.log] }
    lappend logs {*}[glob -nocomplain -types f -directory $dir command.log]
    foreach sub [lsort [glob -nocomplain -types d -directory $dir *]] {
        lappend logs {*}[run_logs $sub]
    }
    return $logs
}

# ngspice CPU seconds of every run that a configuration left, and their sum
proc cpu_table {config} {
    set dir build/signoff/[file rootname [file tail $config]]
    set total 0.0
    foreach log [run_logs $dir] {
        set name [string range [file dirname $log] [string length $dir/] end]
        if {[catch {open $log} handle]} {
            puts [format "  %-60s no log" $name]
            continue
        }
        set text [read $handle]
        close $handle
        if {[catch {measure::cpu_seconds $text} seconds]} {
            puts [format "  %-60s no cpu seconds (%s)" $name $seconds]
            continue
        }
        puts [format "  %-60s %9.1f s" $name $seconds]
        set total [expr {$total + $seconds}]
    }
    puts [format "  %-60s %9.1f s" "ngspice CPU of $config" $total]
}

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

# each log in turn, with its wall time, and then every verdict with what failed under it, last,
# where the tail of a long CI log still shows it
set failed 0
set verdicts {}
foreach config [dict keys $starts] {
    lassign [dict get $starts $config] start log
    set handle [open $log]
    set text [read $handle]
    close $handle
    puts -nonewline $text
    puts "ngspice CPU seconds of each run of $config:"
    cpu_table $config
    puts "wall time of signoff run $config: [expr {[dict get $ends $config] - $start}] s, beside the other configurations"
    set status [dict get $statuses $config]
    lappend verdicts {*}[verdict::summary $config $text $status]
    if {$status} { set failed 1 }
}
# .ci/run prints build/logs/verdicts.txt again after the open items
set summary [join $verdicts \n]
set handle [open build/logs/verdicts.txt w]
puts $handle $summary
close $handle
puts "\nVerdicts:\n$summary"
exit $failed
