# Known answers for the reset count and the flow's figures
source [file join $::here .. lib measure.tcl]
source [file join $::here .. lib flow.tcl]

# The reset testbench around a stand-in sequencer whose outputs are fixed
proc reset_count {name outputs} {
    set stub [file join $::scratch $name.sv]
    set handle [open $stub w]
    puts $handle "module sequencer (input logic clk, rst_n, dh, dl,
        output logic reset_mode, count_mode, adjust_mode, cyclic_mode, side, valid, output logic \[11:0\] code);
    assign {reset_mode, count_mode, adjust_mode, cyclic_mode, side, valid, code} = $outputs;
endmodule"
    close $handle
    set vvp [file join $::scratch $name.vvp]
    exec iverilog -g2012 -o $vvp [file join $::here .. benches logic_reset_tb.sv] $stub
    set figures [measure::figures [exec vvp -n $vvp]]
    list [measure::number $figures checked_instants] [measure::number $figures unknown_outputs]
}

test reset_count_known {
    reset_count reset_known 18'h20000
} {272.0 0.0}

test reset_count_x_and_z {
    reset_count reset_x_and_z 18'b100000_x0000000000z
} {272.0 544.0}

set route_log {[INFO DRT-0195] Start detail routing.
    Completing 100% with 52 violations.
[INFO DRT-0199]   Number of violations = 52.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
}

test route_violations_last_count {
    flow::route_violations $route_log
} 3

test route_violations_clean {
    flow::route_violations [string map {"= 3." "= 0."} $route_log]
} 0

test route_violations_missing {
    catch {flow::route_violations "\[INFO DRT-0198\] Complete detail routing.\n"}
} 1

test route_violations_garbled {
    catch {flow::route_violations [string map {"= 3." "= many."} $route_log]}
} 1

test route_violations_unfinished {
    catch {flow::route_violations [string map {"Complete detail routing" ""} $route_log]}
} 1

set power_report {Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
Sequential             7.80e-06   7.72e-07   2.24e-08   8.60e-06  41.3%
----------------------------------------------------------------
Total                  1.30e-05   7.73e-06   7.66e-08   2.08e-05 100.0%
}

test power_total_column {
    format %.2f [flow::total_power_uw $power_report]
} 20.80

test power_missing_total {
    catch {flow::total_power_uw [string map {Total Sum} $power_report]}
} 1

test power_garbled_total {
    catch {flow::total_power_uw [string map {2.08e-05 n/a} $power_report]}
} 1

test worst_slack_both_orders {
    list [flow::worst {0.5 -0.2}] [flow::worst {-0.2 0.5}]
} {-0.2 -0.2}

test worst_slack_needs_numbers {
    list [catch {flow::worst {0.5 INF?}}] [catch {flow::worst {}}]
} {1 1}
