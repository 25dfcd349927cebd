# Known answers for the spectrum measurement
source [file join [file dirname [file normalize [info script]]] .. lib spectrum.tcl]

# Sum of tones {amplitude bin ?phase?} over count samples, plus an offset
proc tones {count parts {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        set value $offset
        foreach part $parts {
            lassign $part amplitude bin phase
            if {$phase eq ""} { set phase 0.0 }
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $n / $count + $phase)}]
        }
        lappend codes $value
    }
    return $codes
}

test spectrum_fft_matches_dft {
    set values {0.3 -1.2 2.5 0.7 -0.4 1.9 -2.2 0.1}
    lassign [spectrum::fft $values] real imag
    set pi [expr {acos(-1.0)}]
    set worst 0.0
    for {set k 0} {$k < 8} {incr k} {
        set sum_real 0.0
        set sum_imag 0.0
        for {set n 0} {$n < 8} {incr n} {
            set sum_real [expr {$sum_real + [lindex $values $n] * cos(2.0 * $pi * $k * $n / 8)}]
            set sum_imag [expr {$sum_imag - [lindex $values $n] * sin(2.0 * $pi * $k * $n / 8)}]
        }
        set worst [expr {max($worst, abs($sum_real - [lindex $real $k]), abs($sum_imag - [lindex $imag $k]))}]
    }
    expr {$worst < 1e-12}
} 1

test spectrum_power_of_sine_dc_and_nyquist {
    set codes [tones 64 {{4.0 5}}]
    set index 0
    foreach code $codes {
        lset codes $index [expr {$code + 1.0 + ($index % 2 ? -0.5 : 0.5)}]
        incr index
    }
    set powers [spectrum::power $codes]
    list [llength $powers] [format %.4f [lindex $powers 0]] [format %.4f [lindex $powers 5]] [format %.4f [lindex $powers 32]]
} {33 1.0000 8.0000 0.2500}

test sndr_third_harmonic {
    format %.2f [spectrum::sndr [tones 4096 {{1000 93} {10 279}}] 93]
} 40.00

test sndr_second_tone {
    format %.2f [spectrum::sndr [tones 4096 {{1000 93} {250 1000 0.7}}] 93]
} 12.04

test sndr_halved_distortion_adds_6_02 {
    set full [spectrum::sndr [tones 4096 {{1000 93} {20 279}}] 93]
    set half [spectrum::sndr [tones 4096 {{1000 93} {10 279}}] 93]
    format %.2f [expr {$half - $full}]
} 6.02

test sndr_tone_amplitudes_both_orders {
    set low_large [tones 4096 {{1000 93} {250 1000}}]
    set high_large [tones 4096 {{250 93} {1000 1000}}]
    list [format %.2f [spectrum::sndr $low_large 93]] [format %.2f [spectrum::sndr $low_large 1000]] \
        [format %.2f [spectrum::sndr $high_large 93]] [format %.2f [spectrum::sndr $high_large 1000]]
} {12.04 -12.04 -12.04 12.04}

test sndr_nyquist_bin_counted_once {
    set codes [tones 4096 {{1000 93}}]
    set index 0
    foreach code $codes {
        lset codes $index [expr {$code + ($index % 2 ? -100.0 : 100.0)}]
        incr index
    }
    format %.2f [spectrum::sndr $codes 93]
} 16.99

test sndr_ignores_dc {
    format %.2f [spectrum::sndr [tones 4096 {{1000 93} {10 279}} 500.0] 93]
} 40.00

test sndr_tone_sign_ignored {
    list [format %.2f [spectrum::sndr [tones 4096 {{-1000 93} {10 279}}] 93]] \
        [format %.2f [spectrum::sndr [tones 4096 {{1000 93} {-10 279}}] 93]]
} {40.00 40.00}

# The quantisation error of a coherent record is deterministic, so its power departs
# from q^2/12 by a few percent (72.96 to 73.14 dB over phases 0 to 2 rad). We allow
# 0.25 dB, well short of the 3 dB that a factor of 2 in noise power would give.
test sndr_quantised_12_bit_sine {
    set codes {}
    foreach value [tones 4096 [list [list [expr {2048 * pow(10, -1 / 20.0)}] 93 0.3]]] {
        lappend codes [expr {max(-2048, min(2047, round($value)))}]
    }
    set ideal [expr {6.02 * 12 + 1.76 - 1.0}]
    expr {abs([spectrum::sndr $codes 93] - $ideal) < 0.25}
} 1

test signal_dbfs_minus_one {
    format %.2f [spectrum::signal_dbfs [tones 4096 [list [list [expr {2048 * pow(10, -1 / 20.0)}] 93]]] 93 2048]
} -1.00

test signal_dbfs_needs_full_scale {
    spectrum::signal_dbfs [tones 64 {{10 3}}] 3 0
} {error: full scale must be a positive number: 0}

test write_db_lines {
    set path [file join $::scratch spectrum.db]
    spectrum::write_db $path [tones 64 [list [list [expr {2048 * pow(10, -1 / 20.0)}] 5]]]
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list [llength $lines] [lindex $lines 6] [lrange [lindex $lines 33] 0 1]
} {34 {5 0.07812500 -1.000} {32 0.50000000}}

test sndr_missing_argument {
    catch {spectrum::sndr {}}
} 1

test sndr_empty_record {
    spectrum::sndr {} 1
} {error: the record is empty}

test sndr_garbled_record {
    list [catch {spectrum::sndr {1 2 x 4} 1}] [catch {spectrum::sndr {1 2 nan 4} 1}] \
        [catch {spectrum::sndr {1 2 inf 4} 1}] [catch {spectrum::sndr {1 2 {} 4} 1}]
} {1 1 1 1}

test sndr_wrong_length {
    list [catch {spectrum::sndr [lrange [tones 4096 {{1000 93}}] 1 end] 93} message] $message \
        [catch {spectrum::sndr {5} 1}] [catch {spectrum::sndr {1 2 3 4 5 6} 1}]
} {1 {the record has 4095 samples, not a power of two} 1 1}

test sndr_bin_outside_range {
    set codes [tones 64 {{10 3} {1 31} {2 32 1.5707963267948966}}]
    list [catch {spectrum::sndr $codes 0}] [catch {spectrum::sndr $codes 32} message] $message \
        [catch {spectrum::sndr $codes -3}] [catch {spectrum::sndr $codes 2.5}] \
        [format %.2f [spectrum::sndr [tones 64 {{10 3} {1 31}}] 31]]
} {1 1 {signal bin 32 is outside 1..31} 1 1 -20.00}

test sndr_signal_bin_empty {
    list [catch {spectrum::sndr [tones 64 {{10 3}}] 5} message] $message [catch {spectrum::sndr [lrepeat 64 0] 3}]
} {1 {signal bin 5 holds no power} 1}
