# Deliberate capacitor mismatch in a copy of a netlist
namespace eval mismatch {}

# Widen the first capacitor of each pair by ratio/2 and narrow the second by
# ratio/2, inside subcircuit cell, so that the pair differs by ratio.
proc mismatch::pairs {text cell pairs ratio} {
    set scale [dict create]
    foreach pair $pairs {
        lassign $pair first second
        dict set scale [string toupper $first] [expr {1 + $ratio / 2.0}]
        dict set scale [string toupper $second] [expr {1 - $ratio / 2.0}]
    }
    set done [dict create]
    set out {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { set inside [string equal -nocase $name $cell] }
        if {[regexp -nocase {^\.ends} $line]} { set inside 0 }
        set name [string toupper [lindex [regexp -inline {^\S+} $line] 0]]
        if {$inside && [dict exists $scale $name]} {
            if {![regexp -nocase {^(.*\sw=)(\S+)(.*)$} $line -> head width tail]} { error "no width on $name" }
            if {![regexp -nocase {^(\d+(?:\.\d+)?)(?:e(-?\d+))?$} $width -> mantissa exponent]} { error "width of $name is not a plain number: $width" }
            set value [expr {$mantissa * 10.0 ** ($exponent eq "" ? 0 : $exponent)}]
            set line "$head[format %.6e [expr {$value * [dict get $scale $name]}]]$tail"
            dict incr done $name
        }
        lappend out $line
    }
    foreach name [dict keys $scale] {
        if {![dict exists $done $name] || [dict get $done $name] != 1} { error "capacitor $name not found once in $cell" }
    }
    return [join $out \n]
}
