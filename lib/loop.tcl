# Loop breaks for the integrator's stability bench
namespace eval loop {}

# Insert zero-volt sources at the OTA inputs of integrator_core (XPO, XNO are the
# OTA side) and at the gates on the CMFB sense net of ota (cmfb_gate is the gate
# side), with AC values acp, acn and acc, and current sources into the OTA side of
# each break with AC values aip, ain and aci, for double injection. An extracted
# core is flat: there the breaks go to the gates on xp, xn and xota_cmfb.
proc loop::break_netlist {text} {
    if {[loop::flat $text]} { return [loop::break_flat $text] }
    set out {}
    set cell {}
    set ota_broken 0
    set cmfb_gates 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { set cell [string tolower $name] }
        if {$cell eq "integrator_core" && [regexp -nocase {^xota\s} $line]} {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] < 5} { error "XOTA line too short: $line" }
            if {[string toupper [lindex $words 3]] ne "XP" || [string toupper [lindex $words 4]] ne "XN"} {
                error "XOTA inputs are not XP and XN: $line"
            }
            set line [join [lreplace $words 3 4 XPO XNO]]
            lappend out "Vloopp XPO XP dc 0 ac {acp}" "Vloopn XNO XN dc 0 ac {acn}" \
                "Iloopp 0 XPO dc 0 ac {aip}" "Iloopn 0 XNO dc 0 ac {ain}"
            incr ota_broken
        }
        if {$cell eq "ota" && [regexp -nocase {^x\S*\s+\S+\s+cmfb\s+\S+\s+\S+\s+sg13_lv_[np]mos} $line]} {
            set words [regexp -all -inline {\S+} $line]
            set line [join [lreplace $words 2 2 cmfb_gate]]
            incr cmfb_gates
        }
        if {[regexp -nocase {^\.ends} $line]} {
            if {$cell eq "ota" && $cmfb_gates} {
                lappend out "Vloopc cmfb_gate cmfb dc 0 ac {acc}" "Iloopc 0 cmfb_gate dc 0 ac {aci}"
            }
            set cell {}
        }
        lappend out $line
    }
    if {$ota_broken != 1} { error "found $ota_broken OTA instances in integrator_core, expected one" }
    if {$cmfb_gates == 0} { error "no gate on the CMFB sense net cmfb in ota" }
    return [join $out \n]
}

# A flat core has no OTA instance: its OTA nets carry the prefix xota_
proc loop::flat {text} {
    set core [loop::cell_lines $text integrator_core]
    if {![llength $core]} { error "no integrator_core subcircuit" }
    foreach line $core {
        if {[regexp -nocase {^xota\s} $line]} { return 0 }
    }
    return 1
}

proc loop::cell_lines {text cell} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [string equal -nocase $name $cell]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} { set inside 0 }
        if {$inside} { lappend lines $line }
    }
    return $lines
}

# The flat core: every MOS gate on xp, xn or xota_cmfb moves to XPO, XNO or cmfb_gate, and
# the sources join them before the core's .ends. Drains and sources on those nets stay.
proc loop::break_flat {text} {
    set out {}
    set inside 0
    set gates {xp 0 xn 0 xota_cmfb 0}
    set to {xp XPO xn XNO xota_cmfb cmfb_gate}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [string equal -nocase $name integrator_core]
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            lappend out "Vloopp XPO xp dc 0 ac {acp}" "Vloopn XNO xn dc 0 ac {acn}" \
                "Iloopp 0 XPO dc 0 ac {aip}" "Iloopn 0 XNO dc 0 ac {ain}" \
                "Vloopc cmfb_gate xota_cmfb dc 0 ac {acc}" "Iloopc 0 cmfb_gate dc 0 ac {aci}"
            set inside 0
        } elseif {$inside && [regexp -nocase {^x\S*\s+\S+\s+(\S+)\s+\S+\s+\S+\s+sg13_lv_[np]mos\s} $line -> gate]} {
            set gate [string tolower $gate]
            if {[dict exists $gates $gate]} {
                set words [regexp -all -inline {\S+} $line]
                set line [join [lreplace $words 2 2 [dict get $to $gate]]]
                dict incr gates $gate
            }
        }
        lappend out $line
    }
    dict for {net count} $gates {
        if {!$count} { error "no MOS gate on $net in the flat integrator_core" }
    }
    return [join $out \n]
}

# The CMFB sense net, its gate side and the break's source as the bench probes them
proc loop::cmfb_names {text} {
    if {[loop::flat $text]} { return {xdut.xota_cmfb xdut.cmfb_gate v.xdut.vloopc} }
    return {xdut.xota.cmfb xdut.xota.cmfb_gate v.xdut.xota.vloopc}
}
