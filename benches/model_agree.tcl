#!/usr/bin/env tclsh
# The model with its noise off against the transistor channel at channel_dc's seven inputs
set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {measure sim model} { source [file join $root lib $library.tcl] }

set dir $env(SIGNOFF_DIR)
sim::write [file join $dir cells.spice] [sim::signoff_netlist]

# the channel, with the project's path filled in, runs beside the block simulations
set stimulus [sim::channel_files $root $dir]
sim::write [file join $dir channel.sp] "* model_agree: the transistor channel
.include \"$env(SIGNOFF_HEADER)\"
.include \"cells.spice\"
$stimulus"
set channel [open "|sh -c {cd '$dir' && ngspice -b channel.sp > channel.log 2>&1; echo \$? > channel.rc}" r]

lassign [model::parameters $dir] parameters cpu
dict set parameters KTC_NOISE_V 0.0
dict set parameters OTA_NOISE_V 0.0
dict set parameters CYCLIC_NOISE_V 0.0
model::print_parameters $parameters

close $channel
set text [sim::read [file join $dir channel.log]]
set status [string trim [sim::read [file join $dir channel.rc]]]
set problems [sim::errors $text]
if {$status ne "0" || [llength $problems]} { error "the channel failed: exit $status [lrange $problems 0 3]" }
set figures [measure::figures $text]
set inputs [measure::series $figures vin 7]
set channel_codes [measure::series $figures code 7]
set cpu [expr {$cpu + [measure::cpu_seconds $text]}]

set model_codes [model::run $dir $parameters [concat dc $inputs]]
foreach input $inputs channel_code $channel_codes model_code $model_codes index {1 2 3 4 5 6 7} {
    puts "vin$index = $input"
    puts "channel_code$index = $channel_code"
    puts "model_code$index = $model_code"
}
puts "difference_lsb = [format %.1f [measure::largest_shift $channel_codes $model_codes]]"
puts "cpu_s = [format %.1f $cpu]"
