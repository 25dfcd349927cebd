# PNG plots through gnuplot
source [file join [file dirname [file normalize [info script]]] .. lib plot.tcl]

set plot_dir [file join $::scratch plot]
file mkdir $plot_dir
set plot_data [file join $plot_dir two_lines.dat]
set handle [open $plot_data w]
puts $handle "0 1.0 2.0\n1 3.0 1.5"
close $handle

proc png_signature {path} {
    set handle [open $path rb]
    set signature [read $handle 8]
    close $handle
    expr {$signature eq "\x89PNG\r\n\x1a\n"}
}

test plot_writes_png {
    set path [file join $plot_dir two_lines.png]
    plot::png $path "Two lines" "time (us)" "code (LSB)" \
        [list [list first $plot_data 1:2 lines] [list second $plot_data 1:3 points]]
    list [expr {[file size $path] > 0}] [png_signature $path] [file isfile [file join $plot_dir two_lines.gp]]
} {1 1 1}

test plot_log_axis {
    set path [file join $plot_dir log_axis.png]
    set data [file join $plot_dir log_axis.dat]
    set handle [open $data w]
    puts $handle "1 -10\n10 -20\n100 -30"
    close $handle
    plot::png $path "Log axis" "frequency (Hz)" "level (dB)" [list [list level $data 1:2 linespoints]] log
    png_signature $path
} 1

test plot_missing_data_fails {
    set path [file join $plot_dir missing.png]
    set handle [open $path w]
    puts $handle stale
    close $handle
    list [catch {plot::png $path "Missing" x y [list [list none [file join $plot_dir none.dat] 1:2 lines]]}] [file exists $path]
} {1 0}

test plot_empty_data_fails {
    set path [file join $plot_dir empty.png]
    set data [file join $plot_dir empty.dat]
    close [open $data w]
    list [catch {plot::png $path "Empty" x y [list [list none $data 1:2 lines]]}] [file exists $path]
} {1 0}

test plot_missing_program_fails {
    set path [file join $plot_dir no_program.png]
    set plot::program nokit
    set status [catch {plot::png $path "No program" x y [list [list first $plot_data 1:2 lines]]} message]
    set plot::program gnuplot
    list $status $message [file exists $path]
} {1 {nokit is not installed} 0}

test plot_garbled_yrange {
    catch {plot::png [file join $plot_dir yrange.png] t x y [list [list a $plot_data 1:2 lines]] linear {low 1}}
} 1

test plot_yrange_written {
    set path [file join $plot_dir yrange.png]
    plot::png $path t x y [list [list a $plot_data 1:2 lines]] linear {-5 5}
    set handle [open [file rootname $path].gp]
    set script [read $handle]
    close $handle
    list [png_signature $path] [string match {*set yrange \[-5:5\]*} $script]
} {1 1}
