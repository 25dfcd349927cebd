#!/usr/bin/env tclsh
# Compile the sequencer for d_cosim (Icarus).
set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build rtl]
file mkdir $out
set vvp [file join $out sequencer.vvp]
file delete -force $vvp
exec iverilog -g2012 -o $vvp [file join $root rtl sequencer_cosim.sv] [file join $root rtl sequencer.sv] >@stdout 2>@1
if {![file exists $vvp]} { error "iverilog wrote no $vvp" }
puts "rtl -> build/rtl/sequencer.vvp"
