#!/usr/bin/env tclsh
# Sequencer through the kit's OpenROAD flow into build/flow
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
source [file join $root lib flow.tcl]

set work [file join $root build flow]
file delete -force $work
flow::report $root $work
