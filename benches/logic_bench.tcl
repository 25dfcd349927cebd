#!/usr/bin/env tclsh
# Self-checking sequencer bench around the real-number channel, in Icarus
set root [file dirname [file dirname [file normalize [info script]]]]
set dir $env(SIGNOFF_DIR)
set vvp [file join $dir logic_bench.vvp]
file delete -force $vvp

exec iverilog -g2012 -o $vvp [file join $root benches logic_bench_tb.sv] \
    [file join $root model channel_model.sv] [file join $root rtl sequencer.sv] 2>@1
set output [exec vvp -n $vvp 2>@1]
puts $output

if {![regexp {logic_bench: (\d+) codes checked} $output -> checked] || $checked == 0} {
    error "the bench checked no code"
}
if {![regexp -line {^failures = (\d+)$} $output -> failures]} { error "the bench printed no failure count" }
puts "codes_checked = $checked"
