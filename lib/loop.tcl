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

# The OTA's booster loops, each named by its booster output and broken at the
# booster's gate on the fold net
set loop::boosters {boost_n fold_n boost_p fold_p boost_rep fold_rep}

# Every MOS gate on a fold net moves to NET_gate, and a zero-volt source V<loop>
# (AC value vac_<loop>) with a current source I<loop> (AC value iac_<loop>) into the
# gate side rejoins it for double injection. In a schematic the breaks are made inside
# the ota cell, in a flat extraction inside integrator_core on the nets xota_NET.
proc loop::break_boosters {text} {
    if {[loop::flat $text]} {
        set cell integrator_core
        set prefix xota_
    } else {
        set cell ota
        set prefix {}
    }
    set nets [dict create]
    set sources {}
    foreach {name net} $loop::boosters {
        dict set nets $prefix$net 0
        lappend sources "V$name $prefix${net}_gate $prefix$net dc 0 ac {vac_$name}" \
            "I$name 0 $prefix${net}_gate dc 0 ac {iac_$name}"
    }
    set out {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [string equal -nocase $name $cell]
            if {$inside} { incr found }
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            lappend out {*}$sources
            set inside 0
        } elseif {$inside && [regexp -nocase {^x\S*\s+\S+\s+(\S+)\s+\S+\s+\S+\s+sg13_lv_[np]mos(\s|$)} $line -> gate]} {
            set gate [string tolower $gate]
            if {[dict exists $nets $gate]} {
                set words [regexp -all -inline {\S+} $line]
                set line [join [lreplace $words 2 2 ${gate}_gate]]
                dict incr nets $gate
            }
        }
        lappend out $line
    }
    if {$found != 1} { error "found $found $cell subcircuits, expected one" }
    dict for {net count} $nets {
        if {!$count} { error "no MOS gate on $net in $cell" }
    }
    return [join $out \n]
}

# Probes of each booster loop as the bench sees them: driven side, gate side, the
# break's voltage source and the booster output
proc loop::booster_probes {text} {
    if {[loop::flat $text]} {
        set prefix xdut.xota_
        set source v.xdut.v
    } else {
        set prefix xdut.xota.
        set source v.xdut.xota.v
    }
    set probes {}
    foreach {name net} $loop::boosters {
        dict set probes $name [list $prefix$net $prefix${net}_gate $source$name $prefix$name]
    }
    return $probes
}

# The counting-phase fixture of the integrator core: bias cell, clock generator,
# reference and sensor networks, and both comparators as its load
proc loop::fixture {header params} {
    return [string map [list HEADER $header PARAMS $params] {
.include "HEADER"
.include "loop_cells.spice"
.param PARAMS
.param tphase=406.9n vcm={vdd/2}

Rrefp refp_s vrefp 100
Rrefn refn_s vrefn 100
Rcm cm_s vcm 100
Crefp vrefp 0 10p
Crefn vrefn 0 10p
Ccm vcm 0 10p
Xbias vdd 0 ibota vcmi bias
Rclk clk_s clk 200
Xclock clk p1 p1b p2 p2b p1e p1eb p2e p2eb stb clko vdd 0 clockgen
Rres res_s res 1k
Rcnt cnt_s cnt 1k
Vdh dh 0 0
Vdlb dlb 0 0
Rinp inp_s inp 20k
Rinn inn_s inn 20k
Cinp inp 0 2p
Cinn inn 0 2p
Xdut vdd 0 inp inn vrefp vrefn vcm vcmi ibota outp outn p1 p1b p2 p2b p1e p1eb p2e p2eb
+ res cnt 0 0 dh dhb dl dlb integrator_core
* The comparators load the outputs with their strobe held high: their decisions are not
* used here, and their regenerations stopped the settling run at the cold corners.
Xhigh vdd 0 outp outn vrefp vrefn vdd qh qhb comparator
Xlow vdd 0 outp outn vrefn vrefp vdd ql qlb comparator
Cqh qh 0 20f
Cql ql 0 20f
}]
}

# Clocked settling of the CMFB and the floating nodes: two reset phases, then
# counting at zero input, ending late in P1. The extra nodes are saved and printed
# as NAME_end beside the seven of the state.
proc loop::settle_deck {title fixture cmnet {extra {}}} {
    set save [list v(xdut.xp) v(xdut.xn) v($cmnet) v(xdut.c3po) v(xdut.c3no) v(outp) v(outn)]
    set lets [list xp_end xdut.xp xn_end xdut.xn cmfb_end $cmnet c3p_end xdut.c3po \
        c3n_end xdut.c3no outp_end outp outn_end outn]
    foreach {name node} $extra {
        lappend save v($node)
        lappend lets $name $node
    }
    set control {}
    foreach {name node} $lets {
        append control "let $name = v($node)\[last\]\n"
    }
    append control "print [join [dict keys $lets]]\n[loop::cpu_control]"
    return "* $title
$fixture
.param tramp=1u tclk=2u
.param tres={tclk + 8*tphase} tcount={tres + 2*tphase} tstop={tcount + 15*tphase - 20n}
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vrefp refp_s 0 pwl(0 0 {tramp} {vcm + 0.25})
Vrefn refn_s 0 pwl(0 0 {tramp} {vcm - 0.25})
Vcm cm_s 0 pwl(0 0 {tramp} {vcm})
Vclk clk_s 0 pulse(0 {vdd} {tclk} 2n 2n {tphase - 2n} {2*tphase})
* Simulator breakpoints for the 15 ns after each clock edge, driving only their resistor, as in
* int_settle: without them this run stopped at ss_hot 12 ns after a clock edge
Vgrid grid 0 pwl(0n 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0 11n 1 12n 0 13n 1 14n 0 15n 1 20n 0 {tphase} 0) r=0 td={tclk - 1n}
Rgrid grid 0 1k
Vres res_s 0 pwl(0 0 {tramp} {vdd} {tcount + 5n} {vdd} {tcount + 6n} 0)
Vcnt cnt_s 0 pwl(0 0 {tcount + 5n} 0 {tcount + 6n} {vdd})
Vdhb dhb 0 pwl(0 0 {tramp} {vdd})
Vdl dl 0 pwl(0 0 {tramp} {vdd})
Vinp inp_s 0 pwl(0 0 {tramp} {vcm})
Vinn inn_s 0 pwl(0 0 {tramp} {vcm})
.save [join $save]
* reltol 1e-4, because looser settings stopped this run with 'timestep too small'
.option reltol=1e-4
.tran 5n {tstop} 0 20n
.control
run
let last = length(time) - 1
$control
.endc
.end
"
}

# Control lines printing the run's ngspice CPU seconds as cpu_s. rusage reports
# wall-clock time in this ngspice build, so the seconds come from the kernel's account
# of the process (utime and stime, 100 ticks a second). $d passes a dollar sign to the
# shell, which the control language would expand.
proc loop::cpu_control {} {
    return {set d = $
shell echo
shell xargs -n1 -a /proc/$d{PPID}/stat | sed -n -e 14p -e 15p | paste -s -d+ | bc | numfmt --to-unit=100 --format=%.2f | xargs echo cpu_s \=}
}

# The settled state read from the settling log, as a dict
proc loop::settled {log {extra {}}} {
    set figures [measure::figures $log]
    set state [dict create]
    foreach name [concat {xp_end xn_end cmfb_end c3p_end c3n_end outp_end outn_end} [dict keys $extra]] {
        dict set state $name [measure::number $figures $name]
    }
    return $state
}

# The core held static in P1 at the settled state, for small-signal runs. Leakage of
# the off switches is tens of pA, so the floating nodes are held through 10M (a pole
# near 10 kHz with their 1.4 pF) and the CMFB sense node through 5M (near 100 kHz).
# The common-mode gain from the sense node is in the thousands, so at DC its hold
# follows the output common mode from the settled value until it sits on VCM, and a
# 1 F capacitor grounds the hold for AC.
proc loop::counting_deck {title fixture state cmnet control} {
    set vx [expr {([dict get $state xp_end] + [dict get $state xn_end]) / 2}]
    return "* $title
$fixture
.param cmfb_source=[dict get $state cmfb_end]
Vdd vdd 0 {vdd}
Vrefp refp_s 0 {vcm + 0.25}
Vrefn refn_s 0 {vcm - 0.25}
Vcm cm_s 0 {vcm}
Vclk clk_s 0 {vdd}
Vres res_s 0 0
Vcnt cnt_s 0 {vdd}
Vdhb dhb 0 {vdd}
Vdl dl 0 {vdd}
Vinp inp_s 0 {vcm}
Vinn inn_s 0 {vcm}
Rhxp xdut.xp hold_x 10meg
Rhxn xdut.xn hold_x 10meg
Vhx hold_x 0 $vx
Rhc3p xdut.c3po hold_c3p 10meg
Vhc3p hold_c3p 0 [dict get $state c3p_end]
Rhc3n xdut.c3no hold_c3n 10meg
Vhc3n hold_c3n 0 [dict get $state c3n_end]
Rhcm $cmnet hold_cm 5meg
Chcm hold_cm 0 1
Rhcs hold_cm servo 1
Bservo servo 0 v={cmfb_source + 10*((v(outp) + v(outn))/2 - v(vcm))}
.control
$control
.endc
.end
"
}

# Write and run a counting deck. Its operating point must come from Newton, gmin or source
# stepping, because ngspice's transient fallback can leave the latches and floating nodes anywhere.
proc loop::run_counting {path deck} {
    sim::write $path $deck
    set log [sim::ngspice $path]
    if {[string match "*Transient op started*" $log]} { error "the operating point came from ngspice's transient fallback" }
    return $log
}

# Frequencies and the two injections' loop gains tv and ti from a wrdata file
# written with wr_singlescale and wr_vecnames
proc loop::read_injections {path} {
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {frequency tv tv ti ti}} {
        error "[file tail $path] has no header 'frequency tv tv ti ti'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 5} { error "[file tail $path]: not five columns: $line" }
        foreach word $words {
            if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
                error "[file tail $path]: not a number: $word"
            }
        }
        lassign $words frequency tvre tvim tire tiim
        lappend rows [list $frequency [list $tvre $tvim] [list $tire $tiim]]
    }
    if {[llength $rows] < 2} { error "[file tail $path] holds fewer than two frequencies" }
    return $rows
}

# Loop gain from voltage and current injection, (tv ti - 1) / (tv + ti + 2), on
# complex numbers given as {re im}
proc loop::return_ratio {tv ti} {
    foreach value [concat $tv $ti] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} { error "not a number: $value" }
    }
    lassign [lmap value [concat $tv $ti] {expr {double($value)}}] a b c d
    set nre [expr {$a*$c - $b*$d - 1}]
    set nim [expr {$a*$d + $b*$c}]
    set dre [expr {$a + $c + 2}]
    set dim [expr {$b + $d}]
    set den [expr {$dre*$dre + $dim*$dim}]
    if {$den == 0} { error "tv + ti + 2 is zero" }
    return [list [expr {($nre*$dre + $nim*$dim) / $den}] [expr {($nim*$dre - $nre*$dim) / $den}]]
}

# Phase margin in degrees and crossover in Hz of a loop gain sampled at rising
# frequencies, {frequency {re im}} a row, at its last fall through unity. The
# gain must be negative feedback (phase within 90 degrees of zero) at the first
# frequency and below unity at the last.
proc loop::margin {rows} {
    set previous {}
    set phase 0.0
    set points {}
    foreach row $rows {
        lassign $row frequency gain
        lassign $gain re im
        if {![string is double -strict $frequency] || $frequency <= 0} { error "bad frequency: $frequency" }
        if {[llength $previous] && $frequency <= [lindex $previous 0]} { error "frequencies do not rise at $frequency" }
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} { error "zero loop gain at $frequency Hz" }
        set angle [expr {atan2($im, $re) * 180 / acos(-1)}]
        if {![llength $previous]} {
            if {abs($angle) >= 90} { error "the loop gain is positive feedback at $frequency Hz (phase $angle degrees)" }
            set phase $angle
        } else {
            set step [expr {$angle - [lindex $previous 2]}]
            set step [expr {$step - 360 * round($step / 360)}]
            set phase [expr {$phase + $step}]
        }
        set previous [list $frequency $magnitude $angle]
        lappend points [list $frequency [expr {20 * log10($magnitude)}] $phase]
    }
    if {[lindex $points end 1] >= 0} { error "the loop gain is still above unity at [lindex $points end 0] Hz" }
    for {set i [expr {[llength $points] - 2}]} {$i >= 0} {incr i -1} {
        lassign [lindex $points $i] f1 db1 phase1
        lassign [lindex $points [expr {$i + 1}]] f2 db2 phase2
        if {$db1 >= 0 && $db2 < 0} {
            set x [expr {$db1 / ($db1 - $db2)}]
            set crossover [expr {$f1 * pow($f2 / $f1, $x)}]
            return [list [expr {180 + $phase1 + $x * ($phase2 - $phase1)}] $crossover]
        }
    }
    error "the loop gain never reaches unity"
}

# The smallest of a dict of name and figure, as {name figure}
proc loop::worst {figures} {
    if {![dict size $figures]} { error "no figures to compare" }
    set worst {}
    dict for {name value} $figures {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "figure $name is not a number: $value"
        }
        if {![llength $worst] || $value < [lindex $worst 1]} { set worst [list $name $value] }
    }
    return $worst
}
