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
    set handle [open $log]
    set text [read $handle]
    close $handle
    set problems [sim::errors $text]
    if {$status || [llength $problems]} {
        error "ngspice failed on [file tail $deck]: [join [lrange [concat $problems [list $message]] 0 4] {; }]"
    }
    return $text
}

proc sim::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The cells that signoff gives a command bench, as one netlist text
proc sim::signoff_netlist {} {
    set handle [open $::env(SIGNOFF_NETLIST)]
    set text [read $handle]
    close $handle
    return $text
}

# The channel and its fixture in a run folder, with the project's path filled in, and the
# channel_dc stimulus after its title line, for command benches that run the channel themselves
proc sim::channel_files {root dir} {
    set text {}
    foreach path {spice/channel.spice benches/channel_fixture.spice benches/channel_dc.sp} {
        set handle [open [file join $root $path]]
        set text [read $handle]
        close $handle
        set text [string map [list {$ROOT/spice/channel.spice} channel.spice {$ROOT/benches/channel_fixture.spice} channel_fixture.spice {$ROOT} $root] $text]
        if {[file extension $path] eq ".spice"} { sim::write [file join $dir [file tail $path]] $text }
    }
    return [join [lrange [split $text \n] 1 end] \n]
}
