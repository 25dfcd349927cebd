# The channel files that command benches write into their run folders
source [file join [file dirname [file normalize [info script]]] .. lib sim.tcl]

# a copy of the project's channel files under a root with capitals, and a stand-in compiled file
proc caps_root {name} {
    set root [file join $::scratch $name CapsRoot]
    file mkdir [file join $root spice] [file join $root benches] [file join $root build rtl] \
        [file join $root Run]
    foreach path {spice/channel.spice benches/channel_fixture.spice benches/channel_dc.sp} {
        file copy [file join $::here .. $path] [file join $root $path]
    }
    sim::write [file join $root build rtl sequencer.vvp] "stand-in for the compiled sequencer\n"
    return $root
}

test channel_files_name_the_sequencer_relatively {
    set root [caps_root relative]
    set dir [file join $root Run]
    set stimulus [sim::channel_files $root $dir]
    set channel [sim::read [file join $dir channel.spice]]
    list [regexp {sim_args=\["sequencer.vvp"\]} $channel] \
        [sim::read [file join $dir sequencer.vvp]] \
        [regexp -line {^\.include channel_fixture\.spice$} $stimulus] \
        [regexp -line {^\.include channel\.spice$} [sim::read [file join $dir channel_fixture.spice]]] \
        [string match *CapsRoot* "$stimulus$channel"]
} [list 1 "stand-in for the compiled sequencer\n" 1 1 0]

test channel_files_need_the_compiled_sequencer {
    set root [caps_root missing]
    file delete [file join $root build rtl sequencer.vvp]
    catch {sim::channel_files $root [file join $root Run]}
} 1

test channel_files_leave_no_project_path {
    set root [caps_root leftover]
    set path [file join $root benches channel_fixture.spice]
    sim::write $path "[sim::read $path].include \$ROOT/spice/other.spice\n"
    catch {sim::channel_files $root [file join $root Run]}
} 1
