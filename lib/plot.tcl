# PNG plots of data files through gnuplot
namespace eval plot {
    variable program gnuplot
}

# A string as a gnuplot single-quoted literal
proc plot::quote {text} {
    return "'[string map {' ''} $text]'"
}

# Write path (a PNG of about 640 x 400) and its gnuplot script beside it.
# Each series is {label data_file columns style}, with columns such as 2:3 and style
# lines, points or linespoints. The x axis is linear or log; yrange, where given, is {low high}.
proc plot::png {path title xlabel ylabel series {xaxis linear} {yrange {}}} {
    variable program
    file delete -force $path
    if {$xaxis ni {linear log}} { error "x axis must be linear or log, not $xaxis" }
    if {[llength $series] == 0} { error "no series to plot" }

    # plot clauses
    set clauses {}
    foreach entry $series {
        if {[llength $entry] != 4} { error "a series needs label, data file, columns and style: $entry" }
        lassign $entry label data columns style
        if {![file isfile $data] || ![file readable $data]} { error "data file $data is missing" }
        if {![regexp {^\d+:\d+$} $columns]} { error "columns must read like 1:2, not $columns" }
        if {$style ni {lines points linespoints}} { error "style must be lines, points or linespoints, not $style" }
        lappend clauses "[plot::quote [file normalize $data]] using $columns with $style title [plot::quote $label]"
    }

    # script
    set lines [list \
        "set terminal pngcairo size 640,400 noenhanced font 'sans,9'" \
        "set output [plot::quote [file normalize $path]]" \
        "set title [plot::quote $title]" \
        "set xlabel [plot::quote $xlabel]" \
        "set ylabel [plot::quote $ylabel]" \
        "set grid" \
        "set key top right"]
    if {$xaxis eq "log"} { lappend lines "set logscale x" }
    if {[llength $yrange]} {
        if {[llength $yrange] != 2 || ![string is double -strict [lindex $yrange 0]] || ![string is double -strict [lindex $yrange 1]]} {
            error "y range must be two numbers, not $yrange"
        }
        lappend lines "set yrange \[[lindex $yrange 0]:[lindex $yrange 1]\]"
    }
    lappend lines "plot [join $clauses ", \\\n     "]" "unset output"
    set script [file rootname $path].gp
    set handle [open $script w]
    puts $handle [join $lines \n]
    close $handle

    # run, keeping no partial PNG from a failed run
    set executable [auto_execok $program]
    if {$executable eq ""} { error "$program is not installed" }
    if {[catch {exec {*}$executable $script 2>@1} message]} {
        file delete -force $path
        error "$program failed on [file tail $script]: [string trim $message]"
    }
    if {![file isfile $path] || [file size $path] == 0} {
        file delete -force $path
        error "$program wrote no PNG for [file tail $script]"
    }
    set handle [open $path rb]
    set signature [read $handle 8]
    close $handle
    if {$signature ne "\x89PNG\r\n\x1a\n"} {
        file delete -force $path
        error "$program wrote [file tail $path] but it is not a PNG"
    }
    return $path
}
