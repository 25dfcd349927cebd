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

# The channel and its fixture in a run folder, with the project's path filled in, and the
# channel_dc stimulus after its title line, for command benches that run the channel themselves
proc sim::channel_files {root dir} {
    set fill [list {$ROOT/spice/channel.spice} channel.spice \
        {$ROOT/benches/channel_fixture.spice} channel_fixture.spice {$ROOT} $root]
    foreach path {spice/channel.spice benches/channel_fixture.spice} {
        sim::write [file join $dir [file tail $path]] [string map $fill [sim::read [file join $root $path]]]
    }
    set stimulus [string map $fill [sim::read [file join $root benches channel_dc.sp]]]
    return [join [lrange [split $stimulus \n] 1 end] \n]
}
