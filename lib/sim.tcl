# ngspice runs for command benches and make targets
namespace eval sim {}

# Lines of an ngspice log that void its results
proc sim::errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|failed!|no such command|undefined parameter|unable to open|too (few|many) parameters for subcircuit} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Run one deck in batch mode, write its log beside it, and return the log's text.
# Any error in the log, or a non-zero exit, fails the run.
proc sim::ngspice {deck} {
    set log [file rootname $deck].log
    set status [catch {exec stdbuf -oL ngspice -b $deck >& $log} message]
    set text [sim::read $log]
    set problems [sim::errors $text]
    if {$status || [llength $problems]} {
        error "ngspice failed on [file tail $deck]: [join [lrange [concat $problems [list $message]] 0 4] {; }]"
    }
    return $text
}

# (::read, because read inside this namespace is this proc)
proc sim::read {path} {
    set handle [open $path]
    set text [::read $handle]
    close $handle
    return $text
}

proc sim::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The cells that signoff gives a command bench, as one netlist text
proc sim::signoff_netlist {} {
    return [sim::read $::env(SIGNOFF_NETLIST)]
}

# The channel and its fixture in a run folder, and the channel_dc stimulus after its title line,
# for command benches that run the channel themselves from that folder. The sequencer's compiled
# file is copied beside them and named relatively, because ngspice lowercases the path in the
# netlist, which fails under a folder with capitals in its name.
proc sim::channel_files {root dir} {
    set vvp [file join $root build rtl sequencer.vvp]
    if {![file exists $vvp]} { error "no compiled sequencer at $vvp (make rtl)" }
    file copy -force $vvp [file join $dir sequencer.vvp]
    set fill [list {$ROOT/build/rtl/sequencer.vvp} sequencer.vvp \
        {$ROOT/spice/channel.spice} channel.spice \
        {$ROOT/benches/channel_fixture.spice} channel_fixture.spice]
    set texts [dict create]
    foreach path {spice/channel.spice benches/channel_fixture.spice benches/channel_dc.sp} {
        set text [string map $fill [sim::read [file join $root $path]]]
        if {[string first {$ROOT} $text] >= 0} { error "a project path is left in $path" }
        dict set texts [file tail $path] $text
    }
    foreach name {channel.spice channel_fixture.spice} {
        sim::write [file join $dir $name] [dict get $texts $name]
    }
    return [join [lrange [split [dict get $texts channel_dc.sp] \n] 1 end] \n]
}
