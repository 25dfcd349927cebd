#!/usr/bin/env tclsh
# SNDR of the real-number model for a 1.1625 kHz sine at -1 dBFS, parameters from this corner
set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {measure sim model spectrum} { source [file join $root lib $library.tcl] }

set dir $env(SIGNOFF_DIR)
lassign [model::parameters $dir] parameters cpu
model::print_parameters $parameters

# 93 cycles in 4096 conversions of 24 clocks at 1.2288 MHz
set conversions 4096
set cycles 93
set frequency [expr {$cycles * 1.2288e6 / 24 / $conversions}]
set amplitude [expr {0.5 * pow(10, -1 / 20.0)}]
set codes [model::run $dir $parameters [list sine $amplitude $frequency $conversions]]
spectrum::write_db [file join $dir spectrum.txt] $codes

puts "signal_dbfs = [format %.3f [spectrum::signal_dbfs $codes $cycles 2048]]"
puts "sndr_db = [format %.2f [spectrum::sndr $codes $cycles]]"
puts "cpu_s = [format %.1f $cpu]"
