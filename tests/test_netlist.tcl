# Netlist changes made by the command benches
source [file join [file dirname [file normalize [info script]]] .. lib loop.tcl]
source [file join [file dirname [file normalize [info script]]] .. lib mismatch.tcl]

proc case_text {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

test loop_breaks_ota_inputs {
    set text [loop::break_netlist [case_text netlist_core.spice]]
    list [regexp -line {^XOTA VDD VSS XPO XNO OUTP OUTN} $text] [regexp -line {^Vloopp XPO XP dc 0 ac \{acp\}$} $text] [regexp -line {^Vloopn XNO XN dc 0 ac \{acn\}$} $text] [regexp -line {^Iloopp 0 XPO dc 0 ac \{aip\}$} $text]
} {1 1 1 1}

test loop_breaks_cmfb_gates_only {
    set text [loop::break_netlist [case_text netlist_core.spice]]
    list [regexp -all -line {^XMTOP\S+ source_\S+ cmfb_gate VDD} $text] [regexp -line {^XMS2N cmfb P1} $text] [regexp -line {^XC2P OUTP cmfb } $text] [regexp -line {^Vloopc cmfb_gate cmfb dc 0 ac \{acc\}$} $text] [regexp -line {^Iloopc 0 cmfb_gate dc 0 ac \{aci\}$} $text]
} {2 1 1 1 1}

test loop_needs_ota_instance {
    catch {loop::break_netlist [string map {XOTA XAMP} [case_text netlist_core.spice]]}
} 1

test loop_needs_cmfb_gate {
    catch {loop::break_netlist [string map {" cmfb VDD" " other VDD"} [case_text netlist_core.spice]]}
} 1

test loop_flat_breaks_gates_only {
    set text [loop::break_netlist [case_text netlist_core_flat.spice]]
    list [regexp -all -line {^X[02] xota_tail XPO xota_fold_n} $text] [regexp -all -line {^X1 xota_tail XNO } $text] \
        [regexp -line {^X3 VDD cmfb_gate xota_source_n} $text] [regexp -line {^X4 xp p1ef iar} $text] \
        [regexp -line {^X5 OUTP xota_cmfb cap_cmim} $text] [regexp -line {^C0 xp xn 7.7f$} $text] \
        [regexp -line {^Vloopn XNO xn dc 0 ac \{acn\}$} $text] [regexp -line {^Vloopc cmfb_gate xota_cmfb dc 0 ac \{acc\}$} $text]
} {2 1 1 1 1 1 1 1}

test loop_flat_sources_inside_the_core {
    set lines [split [loop::break_netlist [case_text netlist_core_flat.spice]] \n]
    expr {[lsearch -regexp $lines {^Iloopc }] < [lsearch -regexp $lines {^\.ends}]}
} 1

test loop_flat_needs_cmfb_gate {
    catch {loop::break_netlist [string map {"VDD xota_cmfb" "VDD xota_other"} [case_text netlist_core_flat.spice]]}
} 1

test loop_needs_the_core {
    catch {loop::break_netlist [string map {integrator_core other_cell} [case_text netlist_core_flat.spice]]}
} 1

test loop_names_follow_the_netlist {
    list [lindex [loop::cmfb_names [case_text netlist_core.spice]] 0] [lindex [loop::cmfb_names [case_text netlist_core_flat.spice]] 2]
} {xdut.xota.cmfb v.xdut.vloopc}

test mismatch_one_percent {
    set text [mismatch::pairs [case_text netlist_core.spice] integrator_core {{XCIA XCIB} {XCRA XCRB}} 0.01]
    regexp -line {^XCIA \S+ \S+ cap_cmim w=(\S+)} $text -> first
    regexp -line {^XCIB \S+ \S+ cap_cmim w=(\S+)} $text -> second
    regexp -line {^XC2PA \S+ \S+ cap_cmim w=(\S+)} $text -> other
    list [format %.4f [expr {$first / $second}]] [format %.3g $other]
} {1.0101 1.4e-05}

test mismatch_sign_follows_pair_order {
    set text [mismatch::pairs [case_text netlist_core.spice] integrator_core {{XCRB XCRA}} 0.01]
    regexp -line {^XCRA \S+ \S+ cap_cmim w=(\S+)} $text -> first
    regexp -line {^XCRB \S+ \S+ cap_cmim w=(\S+)} $text -> second
    expr {$second > $first}
} 1

test mismatch_needs_every_capacitor {
    catch {mismatch::pairs [case_text netlist_core.spice] integrator_core {{XCIA XCIX}} 0.01}
} 1

test mismatch_only_inside_cell {
    catch {mismatch::pairs [case_text netlist_core.spice] ota {{XCIA XCIB}} 0.01}
} 1

source [file join [file dirname [file normalize [info script]]] .. lib netlist.tcl]

test drawn_drops_wire_loads {
    set text "XM1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u\nXCW1 OUT VSS cparasitic C=10f\nXC1 OUT VSS cap_cmim w=14e-6 l=14e-6 m=1\nxcw2 IN VSS CPARASITIC C=5f"
    split [netlist::without_wire_loads $text] \n
} {{XM1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u} {XC1 OUT VSS cap_cmim w=14e-6 l=14e-6 m=1}}

test drawn_keeps_the_rest_of_the_core {
    set core [case_text netlist_core.spice]
    set text [netlist::without_wire_loads "XCW9 XP VSS cparasitic C=20f\n$core"]
    expr {$text eq $core}
} 1

test drawn_needs_wire_loads {
    catch {netlist::without_wire_loads "XM1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u\n"}
} 1

# Booster loops of the ota
source [file join [file dirname [file normalize [info script]]] .. lib measure.tcl]

test boosters_break_booster_gates_only {
    set text [loop::break_boosters [case_text netlist_boosters.spice]]
    list [regexp -line {^XMBOOSTN boost_n fold_n_gate VSS VSS } $text] [regexp -line {^XMBOOSTP boost_p fold_p_gate VSS } $text] \
        [regexp -line {^XMRBOOST boost_rep fold_rep_gate VSS } $text] [regexp -line {^XMNCN OUTN boost_n fold_n VSS } $text] \
        [regexp -line {^XMSINKN fold_n nbias } $text] [regexp -line {^XMNREF fold_rep nbias } $text] [regexp -line {^XCWFN fold_n VSS} $text]
} {1 1 1 1 1 1 1}

test boosters_sources_inside_the_ota {
    set lines [split [loop::break_boosters [case_text netlist_boosters.spice]] \n]
    list [lsearch -inline -regexp $lines {^Vboost_n }] [lsearch -inline -regexp $lines {^Iboost_rep }] \
        [expr {[lsearch -regexp $lines {^Iboost_rep }] < [lsearch -regexp $lines {^\.ends ota}]}]
} {{Vboost_n fold_n_gate fold_n dc 0 ac {vac_boost_n}} {Iboost_rep 0 fold_rep_gate dc 0 ac {iac_boost_rep}} 1}

test boosters_flat_break_by_net {
    set text [loop::break_boosters [case_text netlist_boosters_flat.spice]]
    list [regexp -line {^X3 xota_boost_n xota_fold_n_gate VSS} $text] [regexp -line {^X1 xota_boost_rep xota_fold_rep_gate VSS} $text] \
        [regexp -line {^X4 xota_boost_p xota_fold_p_gate VSS} $text] [regexp -line {^X2 OUTN xota_boost_n xota_fold_n VSS} $text] \
        [regexp -line {^X7 xota_tail xp xota_fold_n } $text] [regexp -line {^C0 xota_fold_n xota_boost_n} $text] \
        [regexp -line {^Vboost_p xota_fold_p_gate xota_fold_p dc 0 ac \{vac_boost_p\}$} $text]
} {1 1 1 1 1 1 1}

test boosters_need_every_gate {
    list [catch {loop::break_boosters [string map {"boost_rep fold_rep VSS" "boost_rep other VSS"} [case_text netlist_boosters.spice]]}] \
        [catch {loop::break_boosters [string map {"xota_boost_p xota_fold_p" "xota_boost_p xota_other"} [case_text netlist_boosters_flat.spice]]}]
} {1 1}

test boosters_need_the_ota {
    catch {loop::break_boosters [string map {".subckt ota" ".subckt amp"} [case_text netlist_boosters.spice]]}
} 1

test boosters_probes_follow_the_netlist {
    list [dict get [loop::booster_probes [case_text netlist_boosters.spice]] boost_n] \
        [dict get [loop::booster_probes [case_text netlist_boosters_flat.spice]] boost_rep]
} {{xdut.xota.fold_n xdut.xota.fold_n_gate v.xdut.xota.vboost_n xdut.xota.boost_n} {xdut.xota_fold_rep xdut.xota_fold_rep_gate v.xdut.vboost_rep xdut.xota_boost_rep}}

test fixture_takes_header_and_parameters {
    set text [loop::fixture /kit/header.spice "vac_boost_n=0 iac_boost_n=0"]
    list [regexp -line {^\.include "/kit/header.spice"$} $text] [regexp -line {^\.param vac_boost_n=0 iac_boost_n=0$} $text] \
        [regexp -all -line {^X(high|low) vdd 0 outp outn } $text] [regexp -line {^Xbias vdd 0 ibota vcmi bias$} $text]
} {1 1 2 1}

test settle_deck_saves_and_prints_the_state {
    set text [loop::settle_deck "bench settling" FIXTURE xdut.xota.cmfb {boost_end xdut.xota.boost_n}]
    list [regexp -line {^\* bench settling$} $text] [regexp -line {^\.save .*v\(xdut\.xota\.cmfb\) .*v\(xdut\.xota\.boost_n\)$} $text] \
        [regexp -line {^let cmfb_end = v\(xdut\.xota\.cmfb\)\[last\]$} $text] \
        [regexp -line {^print xp_end xn_end cmfb_end c3p_end c3n_end outp_end outn_end boost_end$} $text]
} {1 1 1 1}

test settled_reads_the_state {
    set log "xp_end = 0.21\nxn_end = 0.19\ncmfb_end = 0.6\nc3p_end = 0.3\nc3n_end = 0.31\noutp_end = 0.61\noutn_end = 0.59\nboost_end = 0.45"
    set state [loop::settled $log {boost_end xdut.xota.boost_n}]
    list [dict get $state xn_end] [dict get $state boost_end] [catch {loop::settled [string map {"c3n_end = 0.31" ""} $log]}] \
        [catch {loop::settled [string map {"outp_end = 0.61" "outp_end = nan"} $log]}]
} {0.19 0.45 1 1}

test counting_deck_holds_the_settled_state {
    set state {xp_end 0.21 xn_end 0.19 cmfb_end 0.6 c3p_end 0.3 c3n_end 0.31 outp_end 0.61 outn_end 0.59}
    set text [loop::counting_deck "bench gains" FIXTURE $state xdut.cmfb "op"]
    list [regexp -line {^Vhx hold_x 0 0.2$} $text] [regexp -line {^\.param cmfb_source=0.6$} $text] \
        [regexp -line {^Vhc3n hold_c3n 0 0.31$} $text] [regexp -line {^Rhcm xdut.cmfb hold_cm 5meg$} $text]
} {1 1 1 1}

# loop_two_pole.ac: A0 / ((1 + jf/1 kHz)(1 + jf/p2)) with p2 set for a 60 degree margin
# at 10 MHz, seen through a gate side of ratio r = jf / 50 MHz: tv = T(1 + r) + r and
# ti = T(1 + 1/r) + 1/r, 40 points a decade from 1 kHz to 10 GHz
proc two_pole_gain {{text {}}} {
    set path [file join $::here cases loop_two_pole.ac]
    if {$text ne {}} {
        set path [file join $::scratch loop_case.ac]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }
    set rows {}
    foreach row [loop::read_injections $path] {
        lassign $row frequency tv ti
        lappend rows [list $frequency [loop::return_ratio $tv $ti]]
    }
    return $rows
}

test margin_of_two_pole_loop {
    lassign [loop::margin [two_pole_gain]] margin crossover
    list [format %.1f $margin] [format %.3f [expr {$crossover / 1e7}]]
} {60.0 1.000}

test margin_needs_both_injections {
    set rows {}
    foreach row [loop::read_injections [file join $::here cases loop_two_pole.ac]] {
        lassign $row frequency tv
        lappend rows [list $frequency $tv]
    }
    expr {abs([lindex [loop::margin [lrange $rows 0 172]] 0] - 60) > 5}
} 1

test margin_of_twice_the_gain {
    set rows {}
    foreach row [two_pole_gain] {
        lassign $row frequency gain
        lappend rows [list $frequency [list [expr {2 * [lindex $gain 0]}] [expr {2 * [lindex $gain 1]}]]]
    }
    lassign [loop::margin $rows] margin crossover
    list [expr {$margin < 50}] [expr {$crossover > 1.3e7}]
} {1 1}

test margin_refuses_positive_feedback {
    set rows {}
    foreach row [two_pole_gain] {
        lassign $row frequency gain
        lappend rows [list $frequency [list [expr {-[lindex $gain 0]}] [expr {-[lindex $gain 1]}]]]
    }
    catch {loop::margin $rows}
} 1

test margin_needs_a_crossover_in_the_sweep {
    set rows [two_pole_gain]
    list [catch {loop::margin [lrange $rows 0 150]}] [catch {loop::margin [lrange $rows 200 end]}] \
        [catch {loop::margin [lreverse $rows]}]
} {1 1 1}

test return_ratio_known_answer {
    list [loop::return_ratio {7 0} {7 0}] [loop::return_ratio {1 2} {1 2}]
} {{3.0 0.0} {0.0 1.0}}

test injections_refuse_garbled_files {
    set text [read [set handle [open [file join $::here cases loop_two_pole.ac]]]]
    close $handle
    set lines [split $text \n]
    list [catch {two_pole_gain [join [lreplace $lines 5 5 " 1.2e+03 nan 0 1 1 "] \n]}] \
        [catch {two_pole_gain [join [lreplace $lines 5 5 " 1.2e+03 1 0 1 "] \n]}] \
        [catch {two_pole_gain [join [lreplace $lines 0 0 " frequency tv tv"] \n]}] \
        [catch {two_pole_gain [join [lrange $lines 0 1] \n]}] \
        [catch {loop::read_injections [file join $::scratch no_such.ac]}]
} {1 1 1 1 1}

test worst_booster_in_either_order {
    list [loop::worst {boost_n 72.5 boost_p 64.1 boost_rep 80}] [loop::worst {boost_rep 80 boost_p 64.1 boost_n 72.5}] \
        [loop::worst {boost_n 58 boost_p 64.1}] [loop::worst {boost_p 64.1 boost_n 58}]
} {{boost_p 64.1} {boost_p 64.1} {boost_n 58} {boost_n 58}}

test worst_refuses_missing_figures {
    list [catch {loop::worst {}}] [catch {loop::worst {boost_n 72.5 boost_p nan}}] [catch {loop::worst {boost_n 72.5 boost_p {}}}]
} {1 1 1}

test cpu_seconds_from_the_kernel {
    set text [loop::cpu_control]
    list [regexp -line {^set d = \$$} $text] [regexp -line {/proc/\$d\{PPID\}/stat .* xargs echo cpu_s \\=$} $text]
} {1 1}
