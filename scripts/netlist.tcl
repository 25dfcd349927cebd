#!/usr/bin/env tclsh
# Netlist the leaf schematics with xschem into build/netlist.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib netlist.tcl]
source [file join $root lib sim.tcl]
set cells [expr {[llength $argv] ? $argv : {ota integrator_core comparator bias clockgen}}]
set out [file join $root build netlist]
file mkdir $out [file join $out drawn]

# drawn cells: their layouts must match the netlist without estimated wire loads
set drawn {ota integrator_core}
if {![info exists env(HOME)] || $env(HOME) eq ""} { set env(HOME) [file join $root build home] }
file mkdir [file join $env(HOME) .xschem]
set env(PDK) ihp-sg13g2

foreach cell $cells {
    set sch [file join $root xschem $cell.sch]
    if {![file exists $sch]} { error "missing schematic $sch" }
    set netlist [file join $out $cell.spice]
    file delete -force $netlist
    # Parallel xschem starts can drop their netlist unless undo stays in memory.
    exec xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] \
        --tcl {set undo_type memory} -o $out -N $cell.spice $sch >@stdout 2>@1
    if {![file exists $netlist] || [file size $netlist] == 0} { error "xschem wrote no netlist for $cell" }
    puts "netlist $cell -> build/netlist/$cell.spice"

    if {$cell in $drawn} {
        set handle [open $netlist]
        set text [read $handle]
        close $handle
        sim::write [file join $out drawn $cell.spice] [netlist::without_wire_loads $text]
        puts "netlist $cell without wire loads -> build/netlist/drawn/$cell.spice"
    }
}
