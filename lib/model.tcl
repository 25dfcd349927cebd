# Real-number model runs: block simulations at the corner, the model's parameters, and the model
namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable boltzmann 1.380649e-23
}

# Text with each edit {old new} made, where every old text must be found
proc model::edit {text edits name} {
    foreach {old new} $edits {
        if {[string first $old $text] < 0} { error "$name has no line '$old' to edit" }
        set text [string map [list $old $new] $text]
    }
    return $text
}

# The sndr rows' stimulus, 93 cycles in 4096 conversions of 24 clocks at 1.2288 MHz at -1 dBFS,
# and the bin that holds it
proc model::sndr_sine {} {
    set conversions 4096
    set cycles 93
    set frequency [expr {$cycles * 1.2288e6 / 24 / $conversions}]
    set amplitude [expr {0.5 * pow(10, -1 / 20.0)}]
    return [list [list sine $amplitude $frequency $conversions] $cycles]
}

# A bench deck of the project as a deck of this run: signoff's header and the run's cells
# replace the title line, and each edit must find its text.
proc model::deck {dir name bench edits} {
    variable root
    set lines [split [sim::read [file join $root benches $bench]] \n]
    set body [model::edit [join [lrange $lines 1 end] \n] $edits $bench]
    set body [string map [list {$ROOT} $root] $body]
    set path [file join $dir $name.sp]
    sim::write $path "* model parameters: $name
.include \"$::env(SIGNOFF_HEADER)\"
.include \"cells.spice\"
$body"
    return $path
}

# Capacitors of the integrator core, each simulated alone at the corner (AC at 1 kHz)
proc model::capacitors {dir cells} {
    set wanted {
        CS_IN {XCIA}
        CS_REF {XCRA}
        C1 {XC1PA XC1PB}
        C2 {XC2PA XC2PB}
        C3 {XC3PA XC3PB}
        CP {XCW1}
    }
    if {![regexp -nocase {\n\.subckt integrator_core .*?\n\.ends} "\n$cells" core]} {
        error "the netlist holds no integrator_core"
    }
    set deck "* model parameters: capacitors of the integrator core\n.include \"$::env(SIGNOFF_HEADER)\"\n.include \"cells.spice\"\n"
    set names {}
    foreach {parameter instances} $wanted {
        foreach instance $instances {
            if {![regexp -nocase -line "^${instance}\\s+\\S+\\s+\\S+\\s+(\\S+.*)$" $core -> device]} {
                error "integrator_core has no capacitor $instance"
            }
            set node [string tolower $instance]
            append deck "V$node n_$node 0 dc 0 ac 1\nX$node n_$node 0 $device\n"
            lappend names $node
        }
    }
    append deck ".control\nac lin 1 1k 1k\n"
    foreach node $names {
        append deck "let c_$node = -imag(i(v$node))/(2*pi*1e3)\necho \"c_$node = \$&c_$node\"\n"
    }
    append deck ".endc\n.end\n"
    set path [file join $dir capacitors.sp]
    sim::write $path $deck
    set figures [measure::figures [sim::ngspice $path]]

    set values [dict create]
    foreach {parameter instances} $wanted {
        set total 0.0
        foreach instance $instances {
            set value [measure::number $figures c_[string tolower $instance]]
            if {$value <= 0} { error "capacitor $instance reads $value F" }
            set total [expr {$total + $value}]
        }
        dict set values $parameter $total
    }
    return $values
}

# Settling time constant from a step that settles into a band within a time
proc model::time_constant {settle_ns step band} {
    if {$settle_ns <= 0 || $band <= 0 || abs($step) <= $band} {
        error "no settling time constant from $settle_ns ns, step $step, band $band"
    }
    return [expr {$settle_ns / log(abs($step) / $band)}]
}

# Every block simulation that the model takes its parameters from, in one run folder.
# Returns the parameters and the ngspice CPU seconds of the runs.
proc model::parameters {dir} {
    set cells [sim::signoff_netlist]
    sim::write [file join $dir cells.spice] $cells
    set parameters [model::capacitors $dir $cells]
    set cpu 0.0

    # OTA gain, offset and noise
    set text [sim::ngspice [model::deck $dir ota ota_ac.sp {}]]
    set cpu [expr {$cpu + [measure::cpu_seconds $text]}]
    set ota [measure::figures $text]
    dict set parameters GAIN_DB [measure::number $ota dc_gain_db]
    dict set parameters GAIN_HIGH_DB [measure::number $ota gain_swing_pos_db]
    dict set parameters GAIN_LOW_DB [measure::number $ota gain_swing_neg_db]
    # ota_ac reads those two at VCM +- 0.21 V on each output
    dict set parameters SWING_V 0.42
    dict set parameters OFFSET_V [expr {[measure::number $ota servo_mv] * 1e-3}]
    dict set parameters OTA_NOISE_V [expr {[measure::number $ota noise_uv] * 1e-6}]

    # settling of the 0.5 V flip and of the first cyclic step
    set text [sim::ngspice [model::deck $dir settling int_settle.sp {
        {set cases = ( flip high low cyclic_zero cyclic_high )} {set cases = ( flip cyclic_zero )}
        {set levels = ( 0 1 -1 0 1 )} {set levels = ( 0 0 )}
        {set inputs = ( 0.5 0.5 0.5 0.25 0.25 )} {set inputs = ( 0.5 0.25 )}
        {set counts = ( 0 0 0 2 2 )} {set counts = ( 0 2 )}
        {set adjusts = ( 0 0 0 2 2 )} {set adjusts = ( 0 2 )}
        {set cyclics = ( 0 0 0 1 1 )} {set cyclics = ( 0 1 )}
    }]]
    set cpu [expr {$cpu + [measure::cpu_seconds $text]}]
    set settling [measure::figures $text]
    set flip_step [measure::number $settling step_flip_v]
    set band [expr {0.00025 * abs($flip_step)}]
    dict set parameters TAU_COUNT_NS [model::time_constant [measure::number $settling settle_flip_ns] $flip_step $band]
    dict set parameters TAU_CYCLIC_NS [model::time_constant [measure::number $settling settle_cyclic_zero_ns] \
        [measure::number $settling step_cyclic_zero_v] $band]

    # comparator thresholds and decision time
    set text [sim::ngspice [model::deck $dir comparator comp_threshold.sp {}]]
    set cpu [expr {$cpu + [measure::cpu_seconds $text]}]
    set comparator [measure::figures $text]
    dict set parameters TH_HIGH_V [expr {[measure::number $comparator th_high_mv] * 1e-3}]
    dict set parameters TH_LOW_V [expr {[measure::number $comparator th_low_mv] * 1e-3}]
    dict set parameters DECISION_NS [measure::number $comparator decision_ns]
    dict set parameters VREF [measure::number $comparator reference_v]

    # kT/C at the corner's temperature: each phase's input sample carries 4kT/C of the floating
    # capacitors, and each cyclic step 2kT/C3 of its two sampling capacitors
    variable boltzmann
    set kelvin [expr {$::env(SIGNOFF_TEMP) + 273.15}]
    dict set parameters KTC_NOISE_V [expr {sqrt(4 * $boltzmann * $kelvin / [dict get $parameters CS_IN])}]
    dict set parameters CYCLIC_NOISE_V [expr {sqrt(2 * $boltzmann * $kelvin / [dict get $parameters C3])}]
    dict set parameters SEED 1

    return [list $parameters $cpu]
}

# The model's parameter file
proc model::write_parameters {dir parameters} {
    set text "// Written by lib/model.tcl from this run's block simulations\n"
    dict for {name value} $parameters {
        if {![string is double -strict $value]} { error "parameter $name is not a number: $value" }
        if {$name eq "SEED"} {
            append text "localparam int $name = $value;\n"
        } else {
            append text "localparam real $name = $value;\n"
        }
    }
    sim::write [file join $dir model_params.svh] $text
}

# Run the model on a stimulus ("dc" with levels, or "sine" with amplitude, frequency and count)
# and return its codes
proc model::run {dir parameters stimulus} {
    variable root
    model::write_parameters $dir $parameters
    sim::write [file join $dir stimulus.txt] "[join $stimulus \n]\n"
    file delete -force [file join $dir codes.txt]
    set vvp [file join $dir model.vvp]
    exec iverilog -g2012 -I $dir -o $vvp [file join $root model model_top.sv] \
        [file join $root model channel_model.sv] [file join $root rtl sequencer.sv] 2>@1
    set output [exec sh -c "cd '$dir' && vvp -n model.vvp" 2>@1]
    if {[regexp -nocase {error} $output] || ![regexp {model: (\d+) conversions} $output -> count]} {
        error "the model run failed: $output"
    }
    set codes [split [string trim [sim::read [file join $dir codes.txt]]] \n]
    if {[llength $codes] != $count} { error "the model wrote [llength $codes] codes for $count conversions" }
    foreach code $codes {
        if {![string is integer -strict $code]} { error "the model wrote a code '$code'" }
    }
    return $codes
}

proc model::print_parameters {parameters} {
    dict for {name value} $parameters {
        puts "[string tolower $name] = $value"
    }
}

# Parameters back from a model_params.svh that model::write_parameters wrote
proc model::read_parameters {path} {
    set parameters [dict create]
    foreach line [split [sim::read $path] \n] {
        if {[string match //* $line] || [string trim $line] eq ""} continue
        if {![regexp {^localparam (real|int) (\w+) = (\S+);$} $line -> type name value]} {
            error "unreadable line in $path: $line"
        }
        dict set parameters $name $value
    }
    if {![dict size $parameters]} { error "$path holds no parameter" }
    return $parameters
}

# The run folder of a one-corner signoff sim of a model bench
proc model::signoff_run {bench corner out} {
    variable root
    exec signoff sim [file join $root signoff birca.toml] $bench --corner $corner -j 1 --out $out >@stdout 2>@stderr
    set dir [file join $out spec $bench $corner]
    if {![file exists [file join $dir model_params.svh]]} { error "$bench at $corner left no model parameters in $dir" }
    return $dir
}
