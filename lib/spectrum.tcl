# Spectrum, SNDR and signal level of a coherently sampled code record
namespace eval spectrum {}

# Every element as a finite double, with an error for anything that is not
proc spectrum::samples {codes} {
    set count [llength $codes]
    if {$count == 0} { error "the record is empty" }
    if {$count < 2 || ($count & ($count - 1)) != 0} { error "the record has $count samples, not a power of two" }
    set values {}
    foreach code $codes {
        if {![string is double -strict $code] || [catch {expr {double($code)}} value] || !(abs($value) <= 1.7976931348623157e308)} {
            error "not a finite number: $code"
        }
        lappend values $value
    }
    return $values
}

# Radix-2 FFT of a power-of-two sequence, as a list of real parts and a list of imaginary parts
proc spectrum::fft {real {imag {}}} {
    set count [llength $real]
    if {$count == 0 || ($count & ($count - 1)) != 0} { error "the FFT needs a power of two, not $count points" }
    if {$imag eq ""} { set imag [lrepeat $count 0.0] }

    # bit-reversed order
    set bits 0
    while {(1 << $bits) < $count} { incr bits }
    set reordered_real [lrepeat $count 0.0]
    set reordered_imag [lrepeat $count 0.0]
    for {set i 0} {$i < $count} {incr i} {
        set reversed 0
        set value $i
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | ($value & 1)}]
            set value [expr {$value >> 1}]
        }
        lset reordered_real $reversed [lindex $real $i]
        lset reordered_imag $reversed [lindex $imag $i]
    }
    set real $reordered_real
    set imag $reordered_imag

    # twiddle factors
    set cosines {}
    set sines {}
    set step [expr {-2.0 * acos(-1.0) / $count}]
    for {set k 0} {$k < $count / 2} {incr k} {
        lappend cosines [expr {cos($step * $k)}]
        lappend sines [expr {sin($step * $k)}]
    }

    # butterflies
    for {set half 1} {$half < $count} {set half [expr {2 * $half}]} {
        set size [expr {2 * $half}]
        set stride [expr {$count / $size}]
        for {set j 0} {$j < $half} {incr j} {
            set wr [lindex $cosines [expr {$j * $stride}]]
            set wi [lindex $sines [expr {$j * $stride}]]
            for {set top $j} {$top < $count} {incr top $size} {
                set bottom [expr {$top + $half}]
                set br [lindex $real $bottom]
                set bi [lindex $imag $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $real $top]
                set ai [lindex $imag $top]
                lset real $top [expr {$ar + $tr}]
                lset imag $top [expr {$ai + $ti}]
                lset real $bottom [expr {$ar - $tr}]
                lset imag $bottom [expr {$ai - $ti}]
            }
        }
    }
    return [list $real $imag]
}

# One-sided power of bins 0 .. N/2 in code^2, so that a sine of amplitude A
# reads A^2/2 in its bin. Bins 0 and N/2 have no mirror image and are not doubled.
proc spectrum::power {codes} {
    set values [spectrum::samples $codes]
    set count [llength $values]
    lassign [spectrum::fft $values] real imag
    set scale [expr {1.0 / (double($count) * $count)}]
    set powers {}
    for {set k 0} {$k <= $count / 2} {incr k} {
        set magnitude [expr {[lindex $real $k] ** 2 + [lindex $imag $k] ** 2}]
        if {$k == 0 || $k == $count / 2} {
            lappend powers [expr {$scale * $magnitude}]
        } else {
            lappend powers [expr {2.0 * $scale * $magnitude}]
        }
    }
    return $powers
}

# Power of the signal bin, after checking that the bin lies inside the spectrum
# and holds more than rounding noise (-200 dB of the record's power)
proc spectrum::signal_power {powers bin} {
    set last [expr {[llength $powers] - 2}]
    if {![string is integer -strict $bin] || $bin < 1 || $bin > $last} {
        error "signal bin $bin is outside 1..$last"
    }
    set total 0.0
    foreach value $powers { set total [expr {$total + $value}] }
    set signal [lindex $powers $bin]
    if {$total <= 0.0 || $signal <= 1e-20 * $total} { error "signal bin $bin holds no power" }
    return $signal
}

# SNDR in dB against every bin from 1 to N/2 other than the signal bin
proc spectrum::sndr {codes bin} {
    set powers [spectrum::power $codes]
    set signal [spectrum::signal_power $powers $bin]
    set noise 0.0
    for {set k 1} {$k < [llength $powers]} {incr k} {
        if {$k != $bin} { set noise [expr {$noise + [lindex $powers $k]}] }
    }
    if {$noise <= 0.0} { error "the record holds no noise or distortion" }
    return [expr {10.0 * log10($signal / $noise)}]
}

# Signal amplitude in dB against a full-scale amplitude (2048 for 12-bit codes)
proc spectrum::signal_dbfs {codes bin full_scale} {
    if {![string is double -strict $full_scale] || !($full_scale > 0)} { error "full scale must be a positive number: $full_scale" }
    set signal [spectrum::signal_power [spectrum::power $codes] $bin]
    return [expr {20.0 * log10(sqrt(2.0 * $signal) / $full_scale)}]
}

# Bin, frequency as a fraction of the sample rate, and power in dBFS, one bin a line.
# A full-scale sine reads 0 dBFS. Empty bins are written at -300 dBFS so that every line plots.
proc spectrum::write_db {path codes {full_scale 2048}} {
    if {![string is double -strict $full_scale] || !($full_scale > 0)} { error "full scale must be a positive number: $full_scale" }
    set powers [spectrum::power $codes]
    set count [llength $codes]
    set reference [expr {$full_scale ** 2 / 2.0}]
    set lines [list "# bin frequency/fs power_dbfs"]
    for {set k 0} {$k < [llength $powers]} {incr k} {
        set level [expr {max(-300.0, 10.0 * log10(max([lindex $powers $k] / $reference, 1e-300)))}]
        lappend lines [format "%d %.8f %.3f" $k [expr {double($k) / $count}] $level]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}
