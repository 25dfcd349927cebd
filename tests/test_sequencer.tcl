# Sequencer reconstruction against a behavioural integrator, in Icarus
test sequencer_reconstruction {
    set vvp [file join $::scratch sequencer_tb.vvp]
    exec iverilog -g2012 -o $vvp [file join $::here cases sequencer_tb.sv] [file join $::here .. rtl sequencer.sv]
    set output [exec vvp -n $vvp]
    if {![regexp {sequencer cases: (\d+) checked, (\d+) wrong} $output -> checked wrong]} { error "no summary: $output" }
    list $checked $wrong
} {12 0}
