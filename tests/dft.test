# DFT measure tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root meas dft.tcl]

# Report each passed test, and restore the setting at the end for the other test files
set saved_verbose [configure -verbose]
configure -verbose {body pass error}

set pi [expr {acos(-1.0)}]
set count 4096
set full_power [expr {512.0 ** 2 / 2}]
set amplitude [expr {512.0 * 10.0 ** (-1.0 / 20.0)}]

# Sum sines of {cycles amplitude phase} over count samples about an offset
proc tones {count tones {offset 512.0}} {
    global pi
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value $offset
        foreach tone $tones {
            lassign $tone cycles size phase
            set value [expr {$value + $size * sin(2.0 * $pi * $cycles * $n / $count + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

# Round to 10-bit codes, refusing a sample that would clip
proc quantise {samples} {
    set codes {}
    foreach value $samples {
        set code [expr {int(round($value))}]
        if {$code < 0 || $code > 1023} {
            error "sample $value clips"
        }
        lappend codes $code
    }
    return $codes
}

# Gaussian noise from a fixed-seed linear congruential generator
proc gaussian {count sigma seed} {
    global pi
    set state $seed
    set noise {}
    for {set n 0} {$n < $count} {incr n} {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        set first [expr {($state + 0.5) / 2147483648.0}]
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        set second [expr {($state + 0.5) / 2147483648.0}]
        lappend noise [expr {$sigma * sqrt(-2.0 * log($first)) * cos(2.0 * $pi * $second)}]
    }
    return $noise
}

# Add two sample lists
proc add {first second} {
    set sum {}
    foreach a $first b $second {
        lappend sum [expr {$a + $b}]
    }
    return $sum
}

# SNDR that a record's own quantisation error gives against the ideal tone
proc record_sndr {ideal codes size} {
    set total 0.0
    set squares 0.0
    foreach value $ideal code $codes {
        set error [expr {$code - $value}]
        set total [expr {$total + $error}]
        set squares [expr {$squares + $error * $error}]
    }
    set count [llength $codes]
    set noise [expr {$squares / $count - ($total / $count) ** 2}]
    return [expr {10.0 * log10($size ** 2 / 2.0 / $noise)}]
}

# Write a record, one "index code" line a sample, after comment lines
proc write_record {path codes {comments {}}} {
    set handle [open $path w]
    foreach comment $comments {
        puts $handle "# $comment"
    }
    set index 0
    foreach code $codes {
        puts $handle "$index $code"
        incr index
    }
    close $handle
}

# Codes of the committed case records: 5 cycles over 64 samples at 400 codes
proc case_codes {} {
    return [quantise [tones 64 {{5 400.0 0.0}}]]
}

# Run the measure script and give back its exit code and output
proc run_sndr {args} {
    global root
    set code [catch {exec tclsh [file join $root meas sndr.tcl] {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        return [list [expr {$status eq "" ? 1 : $status}] $output]
    }
    return [list 0 $output]
}

# Read one "name = number" figure from script output
proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return none
}

# Test a value against an expected one with a tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test fft-direct {the FFT matches a direct DFT of 64 samples} -body {
    set samples {}
    for {set n 0} {$n < 64} {incr n} {
        lappend samples [expr {cos(0.3 * $n * $n) + 0.01 * $n}]
    }
    lassign [dft::fft $samples] re im
    set worst 0.0
    for {set k 0} {$k < 64} {incr k} {
        set real 0.0
        set imaginary 0.0
        for {set n 0} {$n < 64} {incr n} {
            set angle [expr {-2.0 * $pi * $k * $n / 64}]
            set real [expr {$real + [lindex $samples $n] * cos($angle)}]
            set imaginary [expr {$imaginary + [lindex $samples $n] * sin($angle)}]
        }
        set worst [expr {max($worst, abs($real - [lindex $re $k]), abs($imaginary - [lindex $im $k]))}]
    }
    expr {$worst < 1e-9}
} -result 1

test fft-sign {a sine in bin 3 of 64 gives -j 32 in bin 3 and +j 32 in bin 61} -body {
    lassign [dft::fft [tones 64 {{3 1.0 0.0}} 0.0]] re im
    list [format %.6f [lindex $im 3]] [format %.6f [lindex $im 61]] [expr {abs([lindex $re 3]) < 1e-9}]
} -result {-32.000000 32.000000 1}

test sndr-ideal {an ideal 10-bit coherent sine at -1 dBFS gives the SNDR of its own quantisation noise} -body {
    set ideal [tones $count [list [list 409 $amplitude 0.0]]]
    set codes [quantise $ideal]
    set expected [record_sndr $ideal $codes $amplitude]
    set result [dft::measure $codes]
    set sndr [dict get $result sndr_db]
    puts "    sndr_db [format %.3f $sndr], from the record's quantisation noise [format %.3f $expected]"
    list [near $sndr $expected 0.1] [near $sndr [expr {6.02 * 10 + 1.76 - 1.0}] 0.3] \
        [near [dict get $result enob_bits] [expr {($sndr - 1.76) / 6.02}] 1e-9] \
        [dict get $result tone_bin] [near [dict get $result tone_dbfs] -1.0 0.01]
} -result {1 1 1 409 1}

test sndr-noise {a sine with Gaussian noise of 3 LSB rms gives the SNDR of that noise} -setup {
    set path [makeFile {} noisy.txt]
    set samples [add [tones $count [list [list 409 $amplitude 0.0]]] [gaussian $count 3.0 20231]]
    write_record $path [quantise $samples]
} -body {
    lassign [run_sndr $path] status output
    # noise is 3 LSB squared plus the quantisation's 1/12
    set expected [expr {10.0 * log10($amplitude ** 2 / 2.0 / (9.0 + 1.0 / 12))}]
    set sndr [figure $output sndr_db]
    puts "    sndr_db $sndr, from the stated noise [format %.3f $expected]"
    list $status [near $sndr $expected 0.5] [figure $output tone_bin] \
        [string is double -strict [figure $output enob_bits]] \
        [string is double -strict [figure $output sfdr_db]] \
        [string is double -strict [figure $output thd_db]] \
        [near [figure $output tone_dbfs] -1.0 0.02]
} -result {0 1 409 1 1 1 1}

test thd-third {a third harmonic at -60 dBc gives its THD and SFDR} -body {
    set samples [tones $count [list [list 409 $amplitude 0.0] [list 1227 [expr {$amplitude * 1e-3}] 0.3]]]
    set result [dft::measure $samples]
    list [format %.3f [dict get $result thd_db]] [format %.3f [dict get $result sfdr_db]] \
        [dict get $result spur_bin]
} -result {-60.000 60.000 1227}

test thd-folded {harmonics beyond fs/2 fold back into the THD} -body {
    # 2 x 1499 folds to 1098 and 3 x 1499 to 401
    set samples [tones $count [list [list 1499 $amplitude 0.0] \
        [list 2998 [expr {$amplitude * 10 ** (-66 / 20.0)}] 1.0] \
        [list 4497 [expr {$amplitude * 1e-3}] 2.0]]]
    set result [dft::measure $samples]
    list [format %.3f [dict get $result thd_db]] [format %.3f [dict get $result sfdr_db]] \
        [dict get $result spur_bin]
} -result {-59.027 60.000 401}

test thd-fifth-not-sixth {the fifth harmonic counts in the THD and the sixth only in the SFDR} -body {
    # 5 x 409 = 2045 sits just below fs/2, 6 x 409 folds to 1642
    set samples [tones $count [list [list 409 $amplitude 0.0] \
        [list 2045 [expr {$amplitude * 1e-3}] 0.5] \
        [list 2454 [expr {$amplitude * 10 ** (-50 / 20.0)}] 0.7]]]
    set result [dft::measure $samples]
    list [format %.3f [dict get $result thd_db]] [format %.3f [dict get $result sfdr_db]] \
        [dict get $result spur_bin] [format %.3f [dict get [dft::measure $samples -harmonics 6] thd_db]]
} -result {-60.000 50.000 1642 -49.586}

test spur-either-order {the larger of two unequal harmonics sets the SFDR in either order} -body {
    set results {}
    foreach levels {{-60 -66} {-66 -60}} {
        lassign $levels second third
        set samples [tones $count [list [list 409 $amplitude 0.0] \
            [list 818 [expr {$amplitude * 10 ** ($second / 20.0)}] 0.2] \
            [list 1227 [expr {$amplitude * 10 ** ($third / 20.0)}] 0.4]]]
        set result [dft::measure $samples]
        lappend results [format %.3f [dict get $result sfdr_db]] [dict get $result spur_bin] \
            [format %.3f [dict get $result thd_db]]
    }
    set results
} -result {60.000 818 -59.027 60.000 1227 -59.027}

test tone-either-order {the larger of two unequal tones is taken as the signal in either order} -body {
    set results {}
    foreach sizes [list [list $amplitude [expr {$amplitude / 2}]] [list [expr {$amplitude / 2}] $amplitude]] {
        lassign $sizes low high
        set samples [tones $count [list [list 409 $low 0.0] [list 1201 $high 0.0]]]
        set result [dft::measure $samples]
        lappend results [dict get $result tone_bin] [format %.2f [dict get $result tone_dbfs]] \
            [format %.2f [dict get $result sfdr_db]]
    }
    set results
} -result {409 -1.00 6.02 1201 -1.00 6.02}

test tone-given {a given bin is measured as the tone even where a larger one stands} -body {
    set samples [tones $count [list [list 409 $amplitude 0.0] [list 1201 [expr {$amplitude / 2}] 0.0]]]
    set result [dft::measure $samples -bin 1201]
    list [dict get $result tone_bin] [format %.2f [dict get $result tone_dbfs]] \
        [format %.2f [dict get $result sndr_db]] [dict get $result spur_bin]
} -result {1201 -7.02 -6.02 409}

test window-noncoherent {a non-coherent tone reads near its ideal SNDR with the window and far below without} -body {
    set ideal [tones $count [list [list 409.37 $amplitude 0.0]]]
    set codes [quantise $ideal]
    set expected [record_sndr $ideal $codes $amplitude]
    set windowed [dft::measure $codes -window blackman_harris]
    set bare [dft::measure $codes]
    puts "    sndr_db [format %.3f [dict get $windowed sndr_db]] with the window,\
        [format %.3f [dict get $bare sndr_db]] without, [format %.3f $expected] from the record"
    list [near [dict get $windowed sndr_db] $expected 0.5] \
        [expr {[dict get $bare sndr_db] < $expected - 20.0}] \
        [near [dict get $windowed tone_dbfs] -1.0 0.02] \
        [format %.2f [dict get $windowed tone_cycles]]
} -result {1 1 1 409.37}

test window-coherent {the window reads a coherent record as the rectangular window does} -body {
    set codes [quantise [tones $count [list [list 409 $amplitude 0.0]]]]
    set windowed [dict get [dft::measure $codes -window blackman_harris] sndr_db]
    set bare [dict get [dft::measure $codes] sndr_db]
    near $windowed $bare 0.3
} -result 1

test window-harmonic {a third harmonic of a non-coherent tone is found through the window} -body {
    set samples [tones $count [list [list 409.37 $amplitude 0.0] [list 1228.11 [expr {$amplitude * 1e-3}] 0.3]]]
    set result [dft::measure $samples -window blackman_harris]
    list [near [dict get $result thd_db] -60.0 0.1] [near [dict get $result sfdr_db] 60.0 0.1] \
        [dict get $result spur_bin]
} -result {1 1 1228}

test window-script {the script applies the window it is given} -setup {
    set path [makeFile {} windowed.txt]
    write_record $path [quantise [tones $count [list [list 409.37 $amplitude 0.0]]]]
} -body {
    lassign [run_sndr -window blackman_harris $path] status output
    lassign [run_sndr $path] bare_status bare_output
    list $status [expr {[figure $output sndr_db] > 60.0}] $bare_status [expr {[figure $bare_output sndr_db] < 40.0}]
} -result {0 1 0 1}

test window-unknown {an unknown window fails} -body {
    dft::measure [tones 64 {{5 400.0 0.0}}] -window hann
} -returnCodes error -match glob -result {unknown window 'hann'*}

test record-cases {each case record is the generated record with one fault} -body {
    set lines {}
    set index 0
    foreach code [case_codes] {
        lappend lines "$index $code"
        incr index
    }
    set results {}
    foreach name {record_truncated.txt record_garbled.txt} {
        set handle [open [file join $here cases $name] r]
        set text [read $handle]
        close $handle
        set kept {}
        foreach line [split [string trimright $text \n] \n] {
            if {[string index $line 0] ne "#"} {
                lappend kept $line
            }
        }
        set differ {}
        foreach line $kept wanted $lines {
            if {$line ne $wanted} {
                lappend differ "$line"
            }
        }
        lappend results $differ
    }
    set results
} -result {{{63 32}} {{17 8G5}}}

test record-truncated {a record cut inside its last line fails} -body {
    lassign [run_sndr -count 64 [file join $here cases record_truncated.txt]] status output
    list $status [string match {*cut short*} $output] [figure $output sndr_db]
} -result {1 1 none}

test record-garbled {a garbled code fails} -body {
    lassign [run_sndr -count 64 [file join $here cases record_garbled.txt]] status output
    list $status [string match {*:20: code is not an integer: 8G5*} $output] [figure $output sndr_db]
} -result {1 1 none}

test record-boundary {a record that stops at a line boundary fails on its count} -setup {
    set path [makeFile {} short.txt]
    write_record $path [lrange [quantise [tones $count [list [list 409 $amplitude 0.0]]]] 0 end-1]
} -body {
    lassign [run_sndr $path] status output
    list $status [string match {*4095 codes where 4096 were expected*} $output] [figure $output sndr_db]
} -result {1 1 none}

test record-long {a record with a code too many fails} -setup {
    set path [makeFile {} long.txt]
    write_record $path [lrepeat 65 512]
} -body {
    lassign [run_sndr -count 64 $path] status output
    list $status [string match {*65 codes where 64 were expected*} $output]
} -result {1 1}

test record-empty {an empty record fails} -setup {
    set path [makeFile {} empty.txt]
} -body {
    lassign [run_sndr $path] status output
    list $status [string match {*record is empty*} $output] [figure $output sndr_db]
} -result {1 1 none}

test record-codes {a code that is not an integer or lies outside 0 to 1023 fails} -body {
    set results {}
    foreach bad {511.5 1024 -1 0x200 {}} {
        set path [makeFile {} bad.txt]
        set codes [case_codes]
        lset codes 10 $bad
        write_record $path $codes
        lassign [run_sndr -count 64 $path] status output
        lappend results $status [regexp {not an integer|outside 0 to 1023|unreadable line} $output]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1}

test record-index {a missing index fails} -setup {
    set path [makeFile "0 512\n1 700\n3 845\n" gap.txt]
} -body {
    lassign [run_sndr -count 3 $path] status output
    list $status [string match {*index 3 where 2 was expected*} $output]
} -result {1 1}

test record-too-short {a record of fewer than 64 samples fails} -setup {
    set path [makeFile {} tiny.txt]
    write_record $path [quantise [tones 32 {{3 400.0 0.0}}]]
} -body {
    lassign [run_sndr -count 32 $path] status output
    list $status [string match {*fewer than 64*} $output] [figure $output sndr_db]
} -result {1 1 none}

test record-power-of-two {a record that is not a power of two long fails} -setup {
    set path [makeFile {} odd.txt]
    write_record $path [quantise [tones 100 {{7 400.0 0.0}}]]
} -body {
    lassign [run_sndr -count 100 $path] status output
    list $status [string match {*not a power of two*} $output]
} -result {1 1}

test record-flat {a record without a tone fails} -setup {
    set path [makeFile {} flat.txt]
    write_record $path [lrepeat 64 512]
} -body {
    lassign [run_sndr -count 64 $path] status output
    list $status [string match {*no tone*} $output] [figure $output sndr_db]
} -result {1 1 none}

test record-missing {a missing record fails} -body {
    lassign [run_sndr [file join $here cases no_such_record.txt]] status output
    list $status [figure $output sndr_db]
} -result {1 none}

test record-usage {a bad count or a stray option fails} -body {
    set path [file join $here cases record_garbled.txt]
    lassign [run_sndr -count many $path] count_status count_output
    lassign [run_sndr -level 3 $path] option_status
    list $count_status [string match {*positive integer*} $count_output] $option_status
} -result {1 1 2}

configure -verbose $saved_verbose
cleanupTests
