# Loop breaks for the integrator's stability bench
namespace eval loop {}

# Insert zero-volt sources at the OTA inputs of integrator_core (XPO, XNO are the
# OTA side) and at the gates on the CMFB sense net of ota (cmfb_gate is the gate
# side), with AC values acp, acn and acc, and current sources into the OTA side of
# each break with AC values aip, ain and aci, for double injection.
proc loop::break_netlist {text} {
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
