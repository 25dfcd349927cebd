#!/usr/bin/env tclsh
# Comparator threshold error without mismatch at ss_cold, ss_hot and 1.08 V on tt (finding R1).
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set out build/work/comparator_nominal
set limit 15.0

# --at applies to every corner of a run, so the typical case runs on its own.
set runs {
    slow {--corner ss_cold,ss_hot -j 2}
    typical {--corner tt --at vdd=1.08 -j 1}
}
set cases {ss_cold ss_hot {tt vdd=1.08}}

# simulate
set text ""
foreach {name options} $runs {
    if {[catch {exec signoff sim signoff/birca.toml comp_threshold --samples 0 {*}$options --out $out/$name 2>@1} result]} {
        puts $result
        puts stderr "comparator_nominal: signoff sim failed ($name)"
        exit 1
    }
    append text $result \n
}

# One summary line per run: "comp_threshold CASE: name=value, ...".
array set figures {}
foreach line [split $text \n] {
    if {[regexp {^comp_threshold ([^:]+): (.*)$} $line -> case values]} {
        foreach pair [split $values ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value]} {
                set figures($case,$key) $value
            }
        }
    }
}

# judge
set failed 0
foreach case $cases {
    set missing 0
    foreach key {error_mv th_high_mv th_low_mv} {
        if {![info exists figures($case,$key)] || ![string is double -strict $figures($case,$key)]} {
            set missing 1
        }
    }
    if {$missing} {
        puts [format "%-12s no figures" $case]
        set failed 1
        continue
    }
    set error $figures($case,error_mv)
    set verdict [expr {$error <= $limit ? "pass" : "FAIL"}]
    if {$verdict ne "pass"} { set failed 1 }
    set decision [expr {[info exists figures($case,decision_ns)] ? $figures($case,decision_ns) : "-"}]
    puts [format "%-12s error_mv %6.2f  th_high_mv %7.2f  th_low_mv %7.2f  decision_ns %s  limit %.0f  %s" \
        $case $error $figures($case,th_high_mv) $figures($case,th_low_mv) $decision $limit $verdict]
}
exit $failed
