#!/usr/bin/env tclsh
# SNDR of the real-number model for a 1.1625 kHz sine at -1 dBFS, parameters from this corner
set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {measure sim model spectrum} { source [file join $root lib $library.tcl] }

set dir $env(SIGNOFF_DIR)
lassign [model::parameters $dir] parameters cpu
model::print_parameters $parameters

lassign [model::sndr_sine] sine cycles
set codes [model::run $dir $parameters $sine]
spectrum::write_db [file join $dir spectrum.txt] $codes

puts "signal_dbfs = [format %.3f [spectrum::signal_dbfs $codes $cycles 2048]]"
puts "sndr_db = [format %.2f [spectrum::sndr $codes $cycles]]"
puts "cpu_s = [format %.1f $cpu]"
