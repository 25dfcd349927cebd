#!/usr/bin/env tclsh
# The model at the typical corner: its agreement with the transistor channel, the dense transfer
# curve, and the settling waveform of its block run, as doc/plots/transfer.png and settling.png
set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {measure sim model plot} { source [file join $root lib $library.tcl] }
cd $root

set out [file join $root build model]
set plots [file join $root doc plots]
file mkdir $plots
set dir [model::signoff_run model_agree tt [file join $out signoff]]
file mkdir $out
set parameters [model::read_parameters [file join $dir model_params.svh]]
set figures [measure::figures [sim::read [file join $dir command.log]]]
puts "model_agree at tt: [measure::number $figures difference_lsb] LSB"

# dense transfer on the model, noise off as in model_agree, against the ideal code
set inputs {}
for {set step -200} {$step <= 200} {incr step} { lappend inputs [expr {$step * 0.0025}] }
set codes [model::run $out $parameters [concat dc $inputs]]
set lines {}
set worst 0.0
foreach input $inputs code $codes {
    set error [expr {$code - $input * 4096}]
    if {abs($input) <= 0.45} { set worst [expr {max($worst, abs($error))}] }
    lappend lines [format "%.4f %d %.3f" $input $code $error]
}
sim::write [file join $out transfer_model.txt] "[join $lines \n]\n"
puts [format "model: largest code error from Vin x 4096 within +-0.45 V: %.2f LSB" $worst]

set channel [measure::figures [sim::read [file join $dir channel.log]]]
set lines {}
foreach input [measure::series $channel vin 7] code [measure::series $channel code 7] {
    lappend lines [format "%.4f %.0f %.3f" $input $code [expr {$code - $input * 4096}]]
}
sim::write [file join $out transfer_channel.txt] "[join $lines \n]\n"

plot::png [file join $plots transfer.png] "Code error against Vin x 4096 at tt (model, noise off, and transistor channel)" \
    "differential input (V)" "code - Vin x 4096 (LSB)" [list \
    [list "model" [file join $out transfer_model.txt] 1:3 lines] \
    [list "transistors (model_agree)" [file join $out transfer_channel.txt] 1:3 points]] linear {-3 3}

# settling of the 0.5 V flip, from the same block run's deck with the waveform written out
set deck [model::edit [sim::read [file join $dir settling.sp]] {
    {set cases = ( flip cyclic_zero )} {set cases = ( flip )}
    {  echo "settle_{$case}_ns = $&settle"} {  echo "settle_{$case}_ns = $&settle"
  let time_ns = 1e9*(time - tb)
  let error_uv = 1e6*(output - vfinal_$case)
  wrdata settling_wave.txt error_uv}
} "the settling deck"]
sim::write [file join $dir settling_wave.sp] $deck
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
set handle [open [file join $dir .spiceinit] a]
puts $handle "set num_threads=1\nset xtrtol=7"
close $handle
set env(PDK) ihp-sg13g2
cd $dir
set text [sim::ngspice settling_wave.sp]
cd $root

# wrdata writes time and value; keep the measured phase, in ns from its start
set figures [measure::figures $text]
set lines {}
set start [expr {[measure::number $figures tbegin_flip]}]
foreach line [split [sim::read [file join $dir settling_wave.txt]] \n] {
    if {[llength $line] < 2} continue
    lassign $line time value
    set since [expr {1e9 * ($time - $start)}]
    if {$since >= 0 && $since <= 406.9} { lappend lines [format "%.3f %.3f" $since $value] }
}
if {[llength $lines] < 10} { error "the settling run wrote no waveform of the measured phase" }
sim::write [file join $out settling.txt] "[join $lines \n]\n"
plot::png [file join $plots settling.png] "Integrator output error after the 0.5 V flip at tt (schematic)" \
    "time from the phase start (ns)" "output error (uV)" [list [list "output - final value" [file join $out settling.txt] 1:2 lines]] linear {-500 500}
puts "plots: doc/plots/transfer.png, doc/plots/settling.png"
