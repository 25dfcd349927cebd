#!/usr/bin/env tclsh
# Sequencer through the kit's OpenROAD flow, routed
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
source [file join $root lib flow.tcl]

flow::report $root [file normalize $env(SIGNOFF_DIR)]
