#!/usr/bin/env tclsh
# The model's spectrum at tt (doc/plots/spectrum.png), and its SNDR at ss_hot with the kT/C term
# and the OTA noise term each taken out in turn, in build/spectrum/noise_terms.txt
set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {measure sim model spectrum plot} { source [file join $root lib $library.tcl] }
cd $root

set out [file join $root build spectrum]
set plots [file join $root doc plots]
file mkdir $out $plots
lassign [model::sndr_sine] sine cycles

# spectrum at tt
set dir [model::signoff_run model_sndr tt [file join $out tt]]
set figures [measure::figures [sim::read [file join $dir command.log]]]
set sndr [measure::number $figures sndr_db]
plot::png [file join $plots spectrum.png] [format "Model spectrum at tt, 1.1625 kHz at -1 dBFS, 4096 conversions: SNDR %.1f dB" $sndr] \
    "frequency / conversion rate" "power (dBFS)" [list [list "model_sndr" [file join $dir spectrum.txt] 2:3 lines]] \
    linear {-140 0}

# noise terms at ss_hot: the bench's own parameters, rerun with one term set to zero
set dir [model::signoff_run model_sndr ss_hot [file join $out ss_hot]]
set parameters [model::read_parameters [file join $dir model_params.svh]]
set lines [list "# model_sndr parameters at ss_hot, SNDR in dB"]
foreach {label changes} {
    "every term" {}
    "without kT/C" {KTC_NOISE_V 0.0 CYCLIC_NOISE_V 0.0}
    "without the OTA noise" {OTA_NOISE_V 0.0}
    "without any noise" {KTC_NOISE_V 0.0 CYCLIC_NOISE_V 0.0 OTA_NOISE_V 0.0}
} {
    set run [dict merge $parameters $changes]
    set codes [model::run $out $run $sine]
    set value [format %.2f [spectrum::sndr $codes $cycles]]
    lappend lines "$label: $value"
    puts "ss_hot, $label: SNDR $value dB"
}
sim::write [file join $out noise_terms.txt] "[join $lines \n]\n"
puts "plot: doc/plots/spectrum.png"
