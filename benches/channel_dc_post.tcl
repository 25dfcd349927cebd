#!/usr/bin/env tclsh
# Transfer error of channel_dc from the codes in its run log
source [file join [file dirname [file normalize [info script]]] .. lib measure.tcl]

set log [file join $env(SIGNOFF_DIR) run.log]
set handle [open $log]
set figures [measure::figures [read $handle]]
close $handle

set inputs [measure::series $figures vin 7]
set codes [measure::series $figures code 7]
puts "transfer_error_lsb = [format %.3f [measure::transfer_error $inputs $codes]]"
