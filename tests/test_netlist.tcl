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
