# Magic layout of the integrator core and its ota, sizes from build/netlist
set root [expr {[info exists ::env(BIRCA_ROOT)] ? $::env(BIRCA_ROOT) : [pwd]}]
set out [expr {[info exists ::env(BIRCA_LAYOUT)] ? $::env(BIRCA_LAYOUT) : "$root/build/layout"}]

# rows from bottom to top: segments of {kind body devices}, a device name taking all its
# parallel copies and NAME/k one copy
set ota_rows {
    {{n VSS {MSINKN/1 MSINKP/1 MSINKP/2 MSINKN/2 MSINKN/3 MSINKP/3 MSINKP/4 MSINKN/4
             MSINKN/5 MSINKP/5 MSINKP/6 MSINKN/6 MSINKN/7 MSINKP/7 MSINKP/8 MSINKN/8
             MSINKN/9 MSINKP/9 MSINKP/10 MSINKN/10 MSINKN/11 MSINKP/11
             MSINKP/12 MSINKN/12 MNCN MNCP MBOOSTN MBOOSTP}}}
    {{n VSS {MNREF MRCAS MRBOOST MPCSINK}} {p VDD {MREF MNFEED MRLOAD MPCAS MBLOADN MBLOADP}}}
    {{p tail {MINP/1 MINN/1 MINN/2 MINP/2 MINP/3 MINN/3 MINN/4 MINP/4 MINP/5 MINN/5 MINN/6 MINP/6}}
     {p source_n {MPCN}} {p source_p {MPCP}}}
    {{p VDD {MTAIL/1 MTAIL/2 MTAIL/3 MTAIL/4 MTAIL/5 MTAIL/6 MTAIL/7 MTAIL/8 MTAIL/9 MTAIL/10 MTOPN MTOPP}}}
    {{n VSS {MS*N}} {p VDD {MS*P}}}
}
set ota_caps {
    {CBN CBP CBR C2P C2N C1PA C1PB C1NA C1NB}
}

# gating logic with the n and p devices of a gate in one row, level switches, then the ota
# and the switch rows next to the array to keep the virtual grounds and the plates short
set core_rows {
    {{n VSS {MG[1-9][NP]* MG1[0-3]*}} {p VDD {MG[1-9][NP]* MG1[0-3]*}}}
    {{n VSS {MG1[4-9]* MG2*}} {p VDD {MG1[4-9]* MG2*}}}
    {{n VSS {MD*}} {p VDD {MD*}}}
    {{macro ota}}
    {{n VSS {MP* MN* MR*}} {p VDD {MP* MN* MR*}}}
    {{n VSS {MIA* MIB* MRA* MRB*}} {p VDD {MIA* MIB* MRA* MRB*}}}
}
# compensation caps, then the unit array with its dummy ring, bottom row first: each group
# of two units and each floating pair sits point-symmetric about the centre, and the P side
# mirrors the N side
set core_caps {
    {CCA CCB}
    {D D D D D D}
    {D C2NB C1NB C1PB C2PB D}
    {D C3NB CRB CIB C3PB D}
    {D C3PA CIA CRA C3NA D}
    {D C2PA C1PA C1NA C2NA D}
    {D D D D D D}
}
set dummy_size 14

# track, strap and trunk grid
set pitch 0.5
set trunk_pitch 1.0
set half 0.1

proc g {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}

proc microns {value} {
    if {[regexp {^([-0-9.eE+]+)u$} $value -> number]} { return $number }
    return [expr {$value * 1e6}]
}

# Wire coupling between the two plates of a cap adds to it, and unequally so between C1 and
# C2, and coupling between top plates loads the virtual grounds. Tracks therefore come in
# groups with an empty track between them: a virtual ground, the top plates, an output,
# other nets, their complements (names ending in B, which swing the other way), the other
# output, bottom plates, the other virtual ground. Top plates, other nets and bottom plates
# also keep an empty track between members, because pairs such as DP and DN or C1PO and
# C1NO swing opposite ways. The two sides swap from one channel to the next. Trunks keep
# the same groups 2 um apart.
proc group {net} {
    if {$net in $::tops} { return 0 }
    if {$net in $::bottoms} { return 3 }
    expr {[string match *B $net] && $net ni $::bias ? 2 : 1}
}

# IB is a mirror gate rather than a complement, so its tracks and trunk sit beside VDD. Next
# to P1B it took 24 fF, and the kick at each phase start raised the tail current enough to
# turn a cascode off.
proc bias_beside_vdd {nets} {
    set others [lmap net $nets {expr {$net in $::bias ? [continue] : $net}}]
    set lines [lmap net $nets {expr {$net in $::bias ? $net : [continue]}}]
    set at [lsearch -exact $others VDD]
    if {$at < 0 || ![llength $lines]} { return [concat $others $lines] }
    linsert $others [expr {$at + 1}] {*}$lines
}

proc arrange {nets} {
    lassign $::apart grounds outputs
    if {[incr ::channel] % 2} {
        set grounds [lreverse $grounds]
        set outputs [lreverse $outputs]
    }
    set groups [lrepeat 8 {}]
    foreach net $nets {
        if {$net in $grounds} {
            set slot [expr {$net eq [lindex $grounds 0] ? 0 : 7}]
        } elseif {$net in $outputs} {
            set slot [expr {$net eq [lindex $outputs 0] ? 2 : 5}]
        } else {
            set slot [lindex {1 3 4 6} [group $net]]
        }
        lset groups $slot [concat [lindex $groups $slot] [list $net]]
    }
    lset groups 3 [bias_beside_vdd [lindex $groups 3]]
    set order {}
    foreach members $groups spaced {0 1 0 1 0 0 1 0} {
        foreach net $members {
            lappend order $net
            if {$spaced} { lappend order {} }
        }
        if {[llength $members] && !$spaced} { lappend order {} }
    }
    return [lrange $order 0 end-1]
}

# devices of one subcircuit: name -> {kind nodes w l copies}, estimated wire loads left out
proc read_cell {file cell} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    regsub -all {\n\*?\+} $text { } text
    set ports {}
    set devices [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\*{0,2}\\.subckt\\s+$cell\\s+(.*)" $line -> rest]} {
            set ports $rest
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\*{0,2}\.ends} $line]} break
        if {![string match X* $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set first [lsearch -glob $words *=*]
        if {$first < 0} { set first [llength $words] }
        set model [lindex $words [expr {$first - 1}]]
        set nodes [lrange $words 1 [expr {$first - 2}]]
        set params [dict create ng 1 m 1]
        foreach pair [lrange $words $first end] {
            lassign [split $pair =] key value
            dict set params [string tolower $key] $value
        }
        set name [string range [lindex $words 0] 1 end]
        switch $model {
            sg13_lv_nmos - sg13_lv_pmos {
                set fingers [dict get $params ng]
                dict set devices $name [list kind [string index $model 8] nodes $nodes \
                    w [expr {[microns [dict get $params w]] / $fingers}] \
                    l [microns [dict get $params l]] \
                    copies [expr {$fingers * [dict get $params m]}]]
            }
            cap_cmim {
                dict set devices $name [list kind c nodes $nodes \
                    w [microns [dict get $params w]] l [microns [dict get $params l]] \
                    copies [dict get $params m]]
            }
            cparasitic {}
            default {
                if {[cellname list exists $model] eq "0"} { error "no layout for $model ($name)" }
                dict set devices $name [list kind macro nodes $nodes model $model copies 1]
            }
        }
    }
    return [list $ports $devices]
}

proc copies_of {devices name} {
    set count [dict get $devices $name copies]
    if {$count == 1} { return [list $name] }
    set names {}
    for {set k 1} {$k <= $count} {incr k} { lappend names $name/$k }
    return $names
}

# copies of kind that a segment names, in netlist order, each taken once
proc pick {devices kind patterns placedVar} {
    upvar $placedVar placed
    set picked {}
    foreach pattern $patterns {
        foreach name [dict keys $devices] {
            if {[dict get $devices $name kind] ne $kind} continue
            foreach copy [copies_of $devices $name] {
                if {[dict exists $placed $copy]} continue
                if {[string match $pattern $name] || [string match $pattern $copy]} {
                    dict set placed $copy 1
                    lappend picked [list $copy $name]
                }
            }
        }
    }
    return $picked
}

# one MOS copy with its diffusion bottom at base: returns {terminals right top}
proc place_mos {device copy x base} {
    dict with device {}
    set sd [expr {$l / 2.0 + 0.19}]
    set drain [expr {$x + 0.25}]
    set cx [expr {$drain + $sd}]
    set cy [expr {$base + $w / 2.0 + 0.095}]
    set source [expr {$cx + $sd}]
    set outline [expr {$kind eq "p" ? 0.46 : 0.15}]
    set below [expr {$kind eq "p" ? 0.405 : 0.275}]
    box values [g [expr {$cx - $sd - $outline}]]um [g [expr {$cy - $w / 2.0 - $below}]]um \
        [g [expr {$cx - $sd - $outline}]]um [g [expr {$cy - $w / 2.0 - $below}]]um
    magic::gencell sg13g2::sg13_lv_${kind}mos [string map {/ _} $copy] \
        w $w l $l nf 1 m 1 topc 1 botc 0 viagate 0
    lassign $nodes d gate s
    set gy [expr {$cy + $w / 2.0 + 0.125}]
    set gx [expr {$source + 0.45}]

    # metal1 on narrow contacts grown downward to the minimum area
    set top [expr {$cy - 0.095 + $w / 2.0 - 0.07}]
    set bottom [expr {min($cy - 0.095 - $w / 2.0 + 0.07, $top - 0.36)}]
    foreach column [list $drain $source] {
        rect m1 [expr {$column - 0.13}] $bottom [expr {$column + 0.13}] $top
    }

    # gate out to its own strap beside the source
    rect m1 [expr {$cx - 0.13}] [expr {$gy - 0.08}] [expr {$gx + 0.15}] [expr {$gy + 0.08}]
    rect m1 [expr {$gx - 0.15}] [expr {$gy - 0.105}] [expr {$gx + 0.15}] [expr {$gy + 0.105}]
    rect via1 [expr {$gx - $::half}] [expr {$gy - $::half}] [expr {$gx + $::half}] [expr {$gy + $::half}]
    set terminals [list [list $drain [expr {$cy - 0.095}] $d] [list $source [expr {$cy - 0.095}] $s] \
        [list $gx [expr {$gy - 0.15}] $gate]]
    return [list $terminals [expr {$gx + 0.25}] [expr {$gy + 0.25}]]
}

# tap stripe under a segment, with the strap of its body net at its left end
proc tap {kind x0 x1 base} {
    set y0 [expr {$base - 0.96}]
    set y1 [expr {$base - 0.6}]
    set ym [expr {($y0 + $y1) / 2.0}]
    if {$kind eq "p"} {
        rect nsd $x0 $y0 $x1 $y1
        rect nsc [expr {$x0 + 0.1}] [expr {$ym - 0.08}] [expr {$x1 - 0.1}] [expr {$ym + 0.08}]
    } else {
        rect psd $x0 $y0 $x1 $y1
        rect psc [expr {$x0 + 0.1}] [expr {$ym - 0.08}] [expr {$x1 - 0.1}] [expr {$ym + 0.08}]
    }
    rect m1 [expr {$x0 + 0.1}] [expr {$ym - 0.13}] [expr {$x1 - 0.1}] [expr {$ym + 0.13}]
    set strap [expr {$x0 + 0.4}]
    rect via1 [expr {$strap - $::half}] [expr {$ym - $::half}] [expr {$strap + $::half}] [expr {$ym + $::half}]
    return [list $strap [expr {$ym - 0.15}]]
}

# one row of segments at base: returns {terminals top right}
proc place_row {row devices base placedVar} {
    upvar $placedVar placed
    set x 0.0
    set top $base
    set terminals {}
    foreach segment $row {
        lassign $segment kind body patterns
        if {$kind eq "macro"} {
            lassign [dict get $::macros $body] width height pins
            box values [g $x]um [g $base]um [g $x]um [g $base]um
            getcell $body
            foreach pin $pins {
                lassign $pin px py net
                lappend terminals [list [expr {$x + $px}] [expr {$base + $py}] $net]
            }
            set x [expr {$x + $width + 2.0}]
            set top [expr {max($top, $base + $height)}]
            continue
        }
        set start $x
        set x [expr {$x + 0.6}]
        set high $base
        foreach item [pick $devices $kind $patterns placed] {
            lassign $item copy name
            lassign [place_mos [dict get $devices $name] $copy $x $base] found x ceiling
            lappend terminals {*}$found
            set high [expr {max($high, $ceiling)}]
        }
        lassign [tap $kind [expr {$start - 0.1}] $x $base] strap sy
        lappend terminals [list $strap $sy $body]
        if {$kind eq "p"} {
            rect nwell [expr {$start - 0.45}] [expr {$base - 1.27}] [expr {$x + 0.35}] [expr {$high + 0.1}]
        }
        set top [expr {max($top, $high)}]
        set x [expr {$x + 3.0}]
    }
    return [list $terminals $top $x]
}

# caps side by side over their band of tracks; each drops both plates to its tracks
proc place_caps {row devices base placedVar} {
    upvar $placedVar placed
    set nets {}
    foreach name $row {
        if {$name eq "D"} {
            lappend nets VSS
        } else {
            lappend nets {*}[dict get $devices $name nodes]
        }
    }
    set nets [arrange [lsort -unique $nets]]
    set track [dict create]
    set k 0
    foreach net $nets {
        if {$net ne ""} { dict set track $net [expr {$base + 0.5 + $k * $::pitch}] }
        incr k
    }
    set via [expr {$base + 0.5 + ($k - 1) * $::pitch + 1.2}]
    set plate [expr {$via + 1.0}]
    set x 0.0
    set top $plate
    set stacks {}
    foreach name $row {
        if {$name eq "D"} {
            set w $::dummy_size
            set l $::dummy_size
            set nodes {VSS VSS}
            set cell dummy_[incr ::dummies]
        } else {
            dict with devices $name {}
            set cell $name
            dict set placed $name 1
        }
        set half_plate [expr {$w / 2.0 + 0.6}]
        set cx [expr {$x + $half_plate}]
        box values [g $x]um [g $plate]um [g $x]um [g $plate]um
        magic::gencell sg13g2::cap_cmim $cell w $w l $l
        lassign $nodes upper lower
        set offset [expr {min($half_plate / 2.0, $w / 2.0 - 1.02)}]
        set xt [expr {$cx + $offset}]
        set xb [expr {$cx - $offset}]

        # top plate: topmetal1 tab, topvia1 onto a metal5 island, down to its track
        rect m6 [expr {$xt - 0.82}] [expr {$via - 0.82}] [expr {$xt + 0.82}] [expr {$plate + 1.8}]
        rect via5 [expr {$xt - 0.31}] [expr {$via - 0.31}] [expr {$xt + 0.31}] [expr {$via + 0.31}]
        set ty [dict get $track $upper]
        rect m5 [expr {$xt - 0.31}] [expr {$ty - 0.4}] [expr {$xt + 0.31}] [expr {$via + 0.31}]
        lappend stacks [list $xt $ty $upper]

        # bottom plate: metal5 tab down to its track
        set by [dict get $track $lower]
        rect m5 [expr {$xb - 0.3}] [expr {$by - 0.4}] [expr {$xb + 0.3}] [expr {$plate + 0.1}]
        lappend stacks [list $xb $by $lower]

        set x [expr {$x + 2 * $half_plate + 2.0}]
        set top [expr {max($top, $plate + $l + 1.2)}]
    }
    foreach stack $stacks {
        lassign $stack sx sy
        rect m4 [expr {$sx - $::half}] [expr {$sy - 0.4}] [expr {$sx + $::half}] [expr {$sy + 0.4}]
        rect via4 [expr {$sx - $::half}] [expr {$sy - $::half}] [expr {$sx + $::half}] [expr {$sy + $::half}]
        rect via3 [expr {$sx - $::half}] [expr {$sy - $::half}] [expr {$sx + $::half}] [expr {$sy + $::half}]
    }
    return [list $track $stacks $top $x]
}

# One cell: every device terminal rises on metal2 to the metal3 track of its net in the
# channel above its row, every cap plate drops to a metal3 track in the band below its row,
# and metal4 trunks left of everything join the tracks of a net. Returns {width height pins}.
proc build {cell rows caps pin_edge} {
    lassign [read_cell $::root/build/netlist/$cell.spice $cell] ports devices
    set ::tops {}
    set ::bottoms {}
    dict for {name device} $devices {
        if {[dict get $device kind] ne "c"} continue
        lassign [dict get $device nodes] upper lower
        lappend ::tops $upper
        lappend ::bottoms $lower
    }
    set ::bottoms [lsearch -all -inline -not -regexp $::bottoms {^(VDD|VSS)$}]
    load $cell -silent
    set placed [dict create]
    set base 1.5
    set channels {}

    foreach row $rows {
        lassign [place_row $row $devices $base placed] terminals top right
        set nets [arrange [lsort -unique [lmap t $terminals {lindex $t 2}]]]
        set track [dict create]
        set y [expr {$top + 0.8}]
        foreach net $nets {
            if {$net ne ""} { dict set track $net $y }
            set y [expr {$y + $::pitch}]
        }
        lappend channels [list $track $terminals strap]
        set base [expr {$y + 2.2}]
    }
    foreach row $caps {
        lassign [place_caps $row $devices $base placed] track stacks top right
        lappend channels [list $track $stacks stack]
        set base [expr {$top + 1.0}]
    }
    set missing {}
    dict for {name device} $devices {
        if {[dict get $device kind] eq "macro"} continue
        foreach copy [copies_of $devices $name] {
            if {![dict exists $placed $copy]} { lappend missing $copy }
        }
    }
    if {[llength $missing]} { error "$cell: not placed: $missing" }

    # a net gets a trunk when it is a port or has tracks in two channels
    set count [dict create]
    foreach channel $channels {
        foreach net [dict keys [lindex $channel 0]] { dict incr count $net }
    }
    set trunks {}
    dict for {net n} $count {
        if {$n > 1 || $net in $ports} { lappend trunks $net }
    }
    set trunk_x [dict create]
    lassign $::apart grounds outputs
    set x 1.0
    foreach members [list {3} [lindex $outputs 0] [lindex $outputs 1] {2} {1} {0} \
            [lindex $grounds 0] [lindex $grounds 1]] {
        set x [expr {$x - 2.0}]
        foreach net [bias_beside_vdd [lsort $trunks]] {
            if {$net in [concat $grounds $outputs]} {
                if {$net ne $members} continue
            } elseif {$members ni {0 1 2 3} || [group $net] != $members} continue
            dict set trunk_x $net $x
            set x [expr {$x - ($members eq "0" ? 2.0 : $::trunk_pitch)}]
        }
        set x [expr {$x + ($members eq "0" ? 2.0 : $::trunk_pitch)}]
    }
    set spans [dict create]

    # tracks and the straps or stacks that land on them
    foreach channel $channels {
        lassign $channel track terminals style
        dict for {net y} $track {
            set xs [lmap t $terminals {expr {[lindex $t 2] eq $net ? [lindex $t 0] : [continue]}}]
            if {[dict exists $trunk_x $net]} {
                lappend xs [dict get $trunk_x $net]
                dict lappend spans $net $y
            }
            rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - $::half}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + $::half}]
        }
        if {$style ne "strap"} continue
        foreach terminal $terminals {
            lassign $terminal tx ty net
            set y [dict get $track $net]
            rect m2 [expr {$tx - $::half}] $ty [expr {$tx + $::half}] [expr {$y + 0.15}]
            rect via2 [expr {$tx - $::half}] [expr {$y - $::half}] [expr {$tx + $::half}] [expr {$y + $::half}]
        }
    }

    # trunks, ports on them, and for a macro its pins above everything
    set pin_y [expr {$base + 1.0}]
    set pins {}
    set index 0
    foreach net $ports { dict set order $net [incr index] }
    dict for {net x} $trunk_x {
        set ys [dict get $spans $net]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {$pin_edge && $net in $ports} { set high $pin_y }
        if {$high - $low < 0.5} {
            set low [expr {$low - 0.25}]
            set high [expr {$high + 0.25}]
        }
        rect m4 [expr {$x - $::half}] [expr {$low - 0.15}] [expr {$x + $::half}] [expr {$high + 0.15}]
        foreach y $ys {
            rect via3 [expr {$x - $::half}] [expr {$y - $::half}] [expr {$x + $::half}] [expr {$y + $::half}]
        }
        if {$net ni $ports} continue
        if {$pin_edge} {
            rect m3 [expr {$x - $::half}] [expr {$pin_y - 0.4}] [expr {$x + $::half}] [expr {$pin_y + 0.4}]
            rect via3 [expr {$x - $::half}] [expr {$pin_y - $::half}] [expr {$x + $::half}] [expr {$pin_y + $::half}]
            rect m2 [expr {$x - $::half}] [expr {$pin_y - 0.4}] [expr {$x + $::half}] [expr {$pin_y + 0.4}]
            rect via2 [expr {$x - $::half}] [expr {$pin_y - $::half}] [expr {$x + $::half}] [expr {$pin_y + $::half}]
            box values [g $x]um [g [expr {$pin_y + 0.3}]]um [g $x]um [g [expr {$pin_y + 0.3}]]um
            label $net c metal2
        } else {
            box values [g $x]um [g $high]um [g $x]um [g $high]um
            label $net c metal4
        }
        port make [dict get $order $net]
    }
    foreach net $ports {
        if {![dict exists $trunk_x $net]} { error "$cell: port $net is not connected" }
    }

    select top cell
    lassign [box values] x0 y0 x1 y1
    if {$pin_edge} {
        foreach net $ports {
            lappend pins [list [expr {[dict get $trunk_x $net] - $x0}] [expr {$pin_y - 0.4 - $y0}] $net]
        }
    }
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}] $pins]
}

set macros [dict create]
set dummies 0
set channel 0
# differential pairs kept apart: the virtual grounds, then the outputs
set apart {{INP INN} {OUTP OUTN}}
# bias lines
set bias {IB}
lassign [build ota $ota_rows $ota_caps 1] width height pins
set ota_ports [lindex [read_cell $root/build/netlist/ota.spice ota] 0]
set nets [dict get [lindex [read_cell $root/build/netlist/integrator_core.spice integrator_core] 1] OTA nodes]
dict set macros ota [list $width $height [lmap pin $pins {
    lassign $pin px py port
    list $px $py [lindex $nets [lsearch -exact $ota_ports $port]]
}]]
gds write $out/ota.gds

set apart {{XP XN} {OUTP OUTN}}
set size [build integrator_core $core_rows $core_caps 0]
puts "integrator_core [format %.1f [lindex $size 0]] um x [format %.1f [lindex $size 1]] um"
gds write $out/integrator_core.gds
quit -noprompt
