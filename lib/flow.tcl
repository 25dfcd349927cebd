# The sequencer through the kit's OpenROAD flow, and the figures of its routed design
namespace eval flow {}

# Run the whole flow in work. ORFS writes results, logs and reports there.
proc flow::run {root work} {
    file mkdir $work
    set config [file join $root flow config.mk]
    set log [file join $work flow.log]
    # Yosys's abc can hang with TERM unset and a long TMPDIR, as in CI
    set ::env(TMPDIR) /tmp
    if {[catch {exec make -C $work -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$config WORK_HOME=$work >& $log}]} {
        set tail [lrange [split [string trim [flow::contents $log]] \n] end-5 end]
        error "the flow failed, see $log:\n[join $tail \n]"
    }
}

proc flow::contents {path} {
    if {![file exists $path]} { error "missing $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Violations that detailed routing left: the last count in its log, which must also
# record that routing completed
proc flow::route_violations {text} {
    set counts [regexp -all -inline -line {Number of violations = (\S*?)\.?$} $text]
    if {![llength $counts]} { error "the routing log has no violation count" }
    if {![regexp {Complete detail routing} [string range $text [string last "Number of violations" $text] end]]} {
        error "the routing log ends before detailed routing completed"
    }
    set count [lindex $counts end]
    if {![string is digit -strict $count]} { error "violation count is not a number: $count" }
    return $count
}

# Total power in uW from the Total row of report_power, which is in W
proc flow::total_power_uw {text} {
    if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $text -> internal switching leakage total]} {
        error "the power report has no Total row"
    }
    if {![string is double -strict $total]} { error "total power is not a number: $total" }
    return [expr {$total * 1e6}]
}

proc flow::worst {values} {
    if {![llength $values]} { error "no slack to compare" }
    foreach value $values {
        if {![string is double -strict $value]} { error "slack is not a number: $value" }
    }
    return [tcl::mathfunc::min {*}$values]
}

# One openroad session on the routed design with one Liberty, printing "name = value" lines.
# Cells are the placed instances less the fillers.
proc flow::analyse {root work library} {
    set results [file join $work results ihp-sg13g2 sequencer base]
    set script [file join $work analyse_[file rootname [file tail $library]].tcl]
    set handle [open $script w]
    puts $handle [subst -nocommands {
        read_db $results/6_final.odb
        read_liberty $library
        read_sdc $root/flow/constraint.sdc
        set_propagated_clock [all_clocks]
        read_spef $results/6_final.spef

        # Power at an assumed activity: dh and dl toggle in half the phases (random levels) and
        # rst_n stays high. OpenSTA propagates these through the logic and the registers.
        set_power_activity -input -activity 0.5 -duty 0.5
        set_power_activity -input_ports rst_n -activity 0 -duty 1
        report_power

        set cells 0
        foreach instance [[ord::get_db_block] getInsts] {
            if {![[\$instance getMaster] isFiller]} { incr cells }
        }
        puts "cells = \$cells"
        puts "setup_slack = [format %.4f [sta::worst_slack -max]]"
        puts "hold_slack = [format %.4f [sta::worst_slack -min]]"
    }]
    close $handle
    set log [file rootname $script].log
    if {[catch {exec openroad -no_init -no_splash -exit -threads 1 $script >& $log}]} {
        error "openroad failed on [file tail $script]:\n[join [lrange [split [flow::contents $log] \n] end-5 end] \n]"
    }
    return [flow::contents $log]
}

# Run the flow into work and print the routed design's figures
proc flow::report {root work} {
    set start [clock milliseconds]
    flow::run $root $work
    set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
    set setup {}
    set hold {}
    foreach corner {slow_1p08V_125C fast_1p32V_m40C} {
        set figures [measure::figures [flow::analyse $root $work $platform/sg13g2_stdcell_$corner.lib]]
        lappend setup [measure::number $figures setup_slack]
        lappend hold [measure::number $figures hold_slack]
    }
    set typical [flow::analyse $root $work $platform/sg13g2_stdcell_typ_1p20V_25C.lib]
    set figures [measure::figures $typical]
    set routing [flow::contents [file join $work logs ihp-sg13g2 sequencer base 5_2_route.log]]

    puts "setup_slack_ns = [format %.3f [flow::worst $setup]]"
    puts "hold_slack_ns = [format %.3f [flow::worst $hold]]"
    puts "route_violations = [flow::route_violations $routing]"
    puts "power_uw = [format %.3f [flow::total_power_uw $typical]]"
    puts "cells = [expr {int([measure::number $figures cells])}]"
    puts "wall_s = [expr {([clock milliseconds] - $start) / 1000}]"
}
