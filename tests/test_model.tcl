# Known answers for the model's parameter measurements and runs
foreach library {measure sim model} { source [file join [file dirname [file normalize [info script]]] .. lib $library.tcl] }

# a single pole settles into 1/4000 of its step in ln(4000) time constants
test model_time_constant_known {
    format %.2f [model::time_constant [expr {35.0 * log(4000)}] 0.25 [expr {0.25 / 4000}]]
} 35.00

test model_time_constant_step_sign {
    format %.2f [model::time_constant [expr {35.0 * log(4000)}] -0.25 [expr {0.25 / 4000}]]
} 35.00

test model_time_constant_factor_two {
    format %.2f [model::time_constant [expr {35.0 * log(4000)}] 0.25 [expr {0.5 / 4000}]]
} [format %.2f [expr {35.0 * log(4000) / log(2000)}]]

test model_time_constant_step_inside_band {
    catch {model::time_constant 300 1e-5 6e-5}
} 1

test model_time_constant_no_time {
    catch {model::time_constant 0 0.25 6e-5}
} 1

# ideal blocks: every code is the rounded input, and the ends of the scale clamp
proc ideal_parameters {} {
    return [dict create CS_IN 3e-13 CS_REF 3e-13 C1 6e-13 C2 6e-13 C3 6e-13 CP 0.0 \
        GAIN_DB 200 GAIN_HIGH_DB 200 GAIN_LOW_DB 200 SWING_V 0.42 OFFSET_V 0 \
        TAU_COUNT_NS 1e-3 TAU_CYCLIC_NS 1e-3 TH_HIGH_V 0.125 TH_LOW_V -0.125 DECISION_NS 10 \
        KTC_NOISE_V 0 OTA_NOISE_V 0 CYCLIC_NOISE_V 0 VREF 0.5 SEED 1]
}

test model_ideal_codes {
    set dir [file join $::scratch model_ideal]
    file mkdir $dir
    model::run $dir [ideal_parameters] {dc -0.45 -0.15 0 0.2 0.45 0.5 -0.6}
} {-1843 -614 0 819 1843 2047 -2048}

# Half the feedback capacitor on the cyclic side gains 3 a step: far from the ideal codes
test model_cyclic_gain_matters {
    set dir [file join $::scratch model_gain]
    file mkdir $dir
    set codes [model::run $dir [dict replace [ideal_parameters] C2 3e-13] {dc 0.2}]
    expr {abs([lindex $codes 0] - 819) > 10}
} 1

# a reference 0.1% low reads 0.1% more codes: 1843.2 becomes 1845.0
test model_reference_scales_codes {
    set dir [file join $::scratch model_reference]
    file mkdir $dir
    model::run $dir [dict replace [ideal_parameters] VREF 0.4995] {dc -0.45 0.45}
} {-1845 1845}

test model_garbled_parameter {
    set dir [file join $::scratch model_garbled]
    file mkdir $dir
    catch {model::run $dir [dict replace [ideal_parameters] GAIN_DB high] {dc 0}}
} 1

test model_unknown_stimulus {
    set dir [file join $::scratch model_stimulus]
    file mkdir $dir
    catch {model::run $dir [ideal_parameters] {ramp 0 1}}
} 1

test model_parameters_round_trip {
    set dir [file join $::scratch model_round_trip]
    file mkdir $dir
    model::write_parameters $dir [dict create GAIN_DB 71.5 SEED 3]
    model::read_parameters [file join $dir model_params.svh]
} {GAIN_DB 71.5 SEED 3}

test model_parameters_garbled_file {
    set path [file join $::scratch model_garbled.svh]
    sim::write $path "localparam real GAIN_DB = ;\n"
    catch {model::read_parameters $path}
} 1
