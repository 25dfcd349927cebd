# Known answers for the measurement code
source [file join [file dirname [file normalize [info script]]] .. lib measure.tcl]

set ideal_in {-0.45 -0.3 -0.15 0 0.15 0.3 0.45}
set ideal_code {-1843 -1229 -614 0 614 1229 1843}

test transfer_ideal {
    expr {[measure::transfer_error $ideal_in $ideal_code] < 0.5}
} 1

test transfer_bow_is_three {
    set codes [lreplace $ideal_code 3 3 3]
    format %.2f [measure::transfer_error $ideal_in $codes]
} 3.00

test transfer_sign_ignored {
    set codes [lreplace $ideal_code 3 3 -3]
    format %.2f [measure::transfer_error $ideal_in $codes]
} 3.00

test transfer_worst_in_both_orders {
    set inputs {-3 -2 -1 0 1 2 3}
    set first {-300 -200 -98 0 97 200 300}
    set second {-300 -200 -103 0 102 200 300}
    list [format %.2f [measure::transfer_error $inputs $first]] [format %.2f [measure::transfer_error $inputs $second]]
} {3.00 3.00}

test transfer_removes_offset_and_gain {
    set codes {}
    foreach code {-2000 -1000 -500 0 500 1000 2000} { lappend codes [expr {1.1 * $code + 50}] }
    format %.2f [measure::transfer_error {-0.4 -0.2 -0.1 0 0.1 0.2 0.4} $codes]
} 0.00

test transfer_unsorted_inputs {
    format %.2f [measure::transfer_error {0.45 -0.45 0} {1843 -1843 3}]
} 3.00

test transfer_needs_equal_lists {
    catch {measure::transfer_error {0 1 2} {0 1}}
} 1

test transfer_needs_numbers {
    catch {measure::transfer_error {0 1 2} {0 x 2}}
} 1

test transfer_needs_three_points {
    catch {measure::transfer_error {0 1} {0 1}}
} 1

test shift_picks_largest {
    list [measure::largest_shift {0 5 10} {1 5 7}] [measure::largest_shift {1 5 7} {0 5 10}]
} {3.0 3.0}

test shift_needs_equal_lists {
    catch {measure::largest_shift {0 1} {0}}
} 1

test figures_reads_name_value_lines {
    set figures [measure::figures "junk line\ncode1 = -12\n  power_uw = 71.5\nv(x) = 3"]
    list [measure::number $figures code1] [measure::number $figures power_uw] [dict size $figures]
} {-12.0 71.5 2}

test figures_rejects_repeated_name {
    catch {measure::figures "code1 = 1\ncode1 = 2"}
} 1

test number_rejects_nan {
    catch {measure::number [dict create code4 nan] code4}
} 1

test number_rejects_missing {
    catch {measure::number [dict create] code4}
} 1

# The post script of channel_dc, run on logs written here
proc run_post {case} {
    set dir [file join $::scratch $case]
    file mkdir $dir
    file copy -force [file join $::here cases $case.log] [file join $dir run.log]
    set ::env(SIGNOFF_DIR) $dir
    if {[catch {exec tclsh [file join $::here .. benches channel_dc_post.tcl] 2>@1} output]} { return "failed" }
    return $output
}

test post_ideal { run_post channel_dc_ideal } {transfer_error_lsb = 0.333}
test post_bow { run_post channel_dc_bow } {transfer_error_lsb = 3.000}
test post_missing_code_fails { run_post channel_dc_missing } failed
test post_garbled_code_fails { run_post channel_dc_garbled } failed

test cpu_seconds_sum {
    format %.2f [measure::cpu_seconds "x = 1\ncpu_s = 12.5\ncpu_mismatch_s = 3.25\n"]
} 15.75

test cpu_seconds_missing {
    measure::cpu_seconds "settle_ns = 300\n"
} {error: no cpu seconds in the log}

test cpu_seconds_garbled {
    measure::cpu_seconds "cpu_s = 1.2.3\n"
} {error: cpu seconds are not a number: 1.2.3}

test cpu_seconds_empty_value {
    measure::cpu_seconds "cpu_s = \n"
} {error: cpu seconds are not a number: }
