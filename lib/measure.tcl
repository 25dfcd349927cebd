# Figures computed from bench output
namespace eval measure {}

# "name = number" lines of a run log, as a dict. A name printed twice is an error,
# because a failed .meas can leave an older value under the same name.
proc measure::figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {[dict exists $found $name]} { error "figure $name is printed twice" }
        dict set found $name $value
    }
    return $found
}

# One figure as a finite number, or an error naming what is wrong
proc measure::number {figures name} {
    if {![dict exists $figures $name]} { error "figure $name is missing" }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "figure $name is not a number: $value"
    }
    return [expr {double($value)}]
}

# Numbered figures prefix1 .. prefixN as a list
proc measure::series {figures prefix count} {
    set values {}
    for {set i 1} {$i <= $count} {incr i} { lappend values [measure::number $figures $prefix$i] }
    return $values
}

# Largest distance of a code from the line through the codes at the lowest and
# highest input, in LSB: endpoint offset and gain are removed.
proc measure::transfer_error {inputs codes} {
    if {[llength $inputs] != [llength $codes]} { error "[llength $inputs] inputs but [llength $codes] codes" }
    if {[llength $inputs] < 3} { error "a transfer error needs at least three points" }
    foreach value [concat $inputs $codes] {
        if {![string is double -strict $value]} { error "not a number: $value" }
    }
    set low 0
    set high 0
    for {set i 1} {$i < [llength $inputs]} {incr i} {
        if {[lindex $inputs $i] < [lindex $inputs $low]} { set low $i }
        if {[lindex $inputs $i] > [lindex $inputs $high]} { set high $i }
    }
    set span [expr {double([lindex $inputs $high]) - [lindex $inputs $low]}]
    if {$span <= 0} { error "the inputs span no range" }
    set slope [expr {([lindex $codes $high] - [lindex $codes $low]) / $span}]
    set worst 0.0
    foreach input $inputs code $codes {
        set line [expr {[lindex $codes $low] + $slope * ($input - [lindex $inputs $low])}]
        set worst [expr {max($worst, abs($code - $line))}]
    }
    return $worst
}

# Largest code difference between two runs at the same inputs
proc measure::largest_shift {codes other} {
    if {[llength $codes] != [llength $other] || [llength $codes] == 0} {
        error "[llength $codes] codes against [llength $other]"
    }
    set worst 0.0
    foreach code $codes second $other {
        if {![string is double -strict $code] || ![string is double -strict $second]} { error "not a number: $code $second" }
        set worst [expr {max($worst, abs($code - $second))}]
    }
    return [expr {double($worst)}]
}

# ngspice CPU seconds that a run log reports: the sum of its cpu_s and cpu_NAME_s lines
proc measure::cpu_seconds {text} {
    set total 0.0
    set found 0
    foreach line [split $text \n] {
        if {![regexp {^\s*cpu(_\w+)?_s\s*=\s*(\S*)\s*$} $line -> name value]} continue
        if {![string is double -strict $value] || $value < 0} { error "cpu seconds are not a number: $value" }
        set total [expr {$total + $value}]
        incr found
    }
    if {!$found} { error "no cpu seconds in the log" }
    return $total
}
