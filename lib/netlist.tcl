# Netlists of drawn cells
namespace eval netlist {}

# The netlist that a layout must match: every estimated wire load (a cparasitic instance) is
# dropped, because the extracted layout brings its own wiring. A netlist with no such instance
# is an error, so a cell drawn without wire-load estimates is noticed.
proc netlist::without_wire_loads {text} {
    set kept {}
    set dropped 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^X\S+\s+\S+\s+\S+\s+cparasitic(\s|$)} $line]} {
            incr dropped
            continue
        }
        lappend kept $line
    }
    if {$dropped == 0} { error "no estimated wire load in the netlist" }
    return [join $kept \n]
}
