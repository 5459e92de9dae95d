# Spectral measures of a sine record

namespace eval dft {
    namespace export read_record fft window_samples measure
    variable least_count 64

    # Cosine terms and main-lobe half width in bins of each window
    variable windows {
        rectangular {terms {1.0} lobe 0}
        blackman_harris {terms {0.35875 0.48829 0.14128 0.01168} lobe 4}
    }
}

# Read a record: one "index code" line a sample, indexes from 0 in order
# Blank lines and lines starting with # are skipped. The file must end with a
# newline, because a record cut inside its last line can still parse as a
# shorter code.
proc dft::read_record {path wanted {bits 10}} {
    if {![string is integer -strict $wanted] || $wanted < 1} {
        error "the expected count must be a positive integer: $wanted"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "$path: the record is empty"
    }
    if {[string index $text end] ne "\n"} {
        error "$path: the last line has no newline, so the record is cut short"
    }

    set top [expr {(1 << $bits) - 1}]
    set codes {}
    set expected 0
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)$} $line -> index code]} {
            error "$path:$number: unreadable line: $line"
        }
        if {![regexp {^[0-9]{1,9}$} $index]} {
            error "$path:$number: index is not an integer: $index"
        }
        if {![regexp {^-?[0-9]{1,9}$} $code]} {
            error "$path:$number: code is not an integer: $code"
        }

        # Read with scan, so a leading zero is not taken as octal
        scan $index %d index
        scan $code %d code
        if {$index != $expected} {
            error "$path:$number: index $index where $expected was expected"
        }
        if {$code < 0 || $code > $top} {
            error "$path:$number: code $code is outside 0 to $top"
        }
        lappend codes $code
        incr expected
    }

    set count [llength $codes]
    if {$count != $wanted} {
        error "$path: $count codes where $wanted were expected"
    }
    return $codes
}

# Radix-2 FFT, decimation in time, X[k] = sum x[n] exp(-j 2 pi k n / N)
proc dft::fft {real {imaginary {}}} {
    set count [llength $real]
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        error "fft needs a power of two of samples, not $count"
    }
    if {$imaginary eq ""} {
        set imaginary [lrepeat $count 0.0]
    } elseif {[llength $imaginary] != $count} {
        error "fft needs as many imaginary parts as real ones"
    }
    set re {}
    foreach value $real {
        lappend re [expr {double($value)}]
    }
    set im {}
    foreach value $imaginary {
        lappend im [expr {double($value)}]
    }

    # Reorder to bit-reversed indexes
    set j 0
    for {set i 0} {$i < $count} {incr i} {
        if {$i < $j} {
            set swap [lindex $re $i]
            lset re $i [lindex $re $j]
            lset re $j $swap
            set swap [lindex $im $i]
            lset im $i [lindex $im $j]
            lset im $j $swap
        }
        set bit [expr {$count >> 1}]
        while {$bit > 0 && ($j & $bit)} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # Tabulate the twiddle factors
    set cosines {}
    set sines {}
    set step [expr {-2.0 * acos(-1.0) / $count}]
    for {set k 0} {$k < $count / 2} {incr k} {
        lappend cosines [expr {cos($step * $k)}]
        lappend sines [expr {sin($step * $k)}]
    }

    # Combine the stages
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set stride [expr {$count / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [lindex $cosines [expr {$k * $stride}]]
            set wi [lindex $sines [expr {$k * $stride}]]
            for {set a $k} {$a < $count} {incr a $size} {
                set b [expr {$a + $half}]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
            }
        }
    }
    return [list $re $im]
}

# Periodic window of a named kind over count samples
proc dft::window_samples {name count} {
    variable windows
    if {![dict exists $windows $name]} {
        error "unknown window '$name', not one of [join [dict keys $windows] {, }]"
    }
    set terms [dict get $windows $name terms]
    set samples {}
    set step [expr {2.0 * acos(-1.0) / $count}]
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        set sign 1.0
        set order 0
        foreach term $terms {
            set value [expr {$value + $sign * $term * cos($step * $order * $n)}]
            set sign [expr {-$sign}]
            incr order
        }
        lappend samples $value
    }
    return $samples
}

# Fold a frequency in bins into the first Nyquist zone
proc dft::fold {bins count} {
    set bins [expr {fmod($bins, $count)}]
    if {$bins < 0} {
        set bins [expr {$bins + $count}]
    }
    if {$bins > $count / 2.0} {
        set bins [expr {$count - $bins}]
    }
    return $bins
}

# SNDR, ENOB, SFDR and THD of a sine record
# Options: -window rectangular|blackman_harris, -bin K (tone bin, else the
# largest), -harmonics H (highest harmonic in the THD), -bits B (full scale).
# Powers are in LSB squared and dB figures against the tone (dBc), except
# tone_dbfs, which is against a sine of 2^B codes peak to peak.
proc dft::measure {samples args} {
    variable windows
    variable least_count
    set options [dict create -window rectangular -bin {} -harmonics 5 -bits 10]
    if {[llength $args] % 2} {
        error "measure options come in pairs: $args"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "unknown option $name, not one of [join [dict keys $options] {, }]"
        }
        dict set options $name $value
    }
    set window [dict get $options -window]
    if {![dict exists $windows $window]} {
        error "unknown window '$window', not one of [join [dict keys $windows] {, }]"
    }
    set lobe [dict get $windows $window lobe]
    set harmonics [dict get $options -harmonics]
    if {![string is integer -strict $harmonics] || $harmonics < 2} {
        error "the highest harmonic must be an integer of 2 or more: $harmonics"
    }
    set bits [dict get $options -bits]
    if {![string is integer -strict $bits] || $bits < 1 || $bits > 24} {
        error "the resolution must be 1 to 24 bits: $bits"
    }

    # Check the record
    set count [llength $samples]
    if {$count < $least_count} {
        error "the record holds $count samples, fewer than $least_count"
    }
    if {($count & ($count - 1)) != 0} {
        error "the record holds $count samples, not a power of two"
    }
    set half [expr {$count / 2}]
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "the record holds a sample that is not a number: $value"
        }
    }

    # Apply the window
    set weights [window_samples $window $count]
    set weighted {}
    set energy 0.0
    foreach value $samples weight $weights {
        lappend weighted [expr {$value * $weight}]
        set energy [expr {$energy + $weight * $weight}]
    }
    lassign [fft $weighted] re im

    # Scale to one-sided power per bin
    # Dividing by the window's energy, not its coherent gain, makes a summed
    # main lobe read the tone's power and the noise bins its true power, so the
    # window's noise bandwidth drops out of the ratios.
    set power {}
    for {set k 0} {$k <= $half} {incr k} {
        set scale [expr {($k == 0 || $k == $half ? 1.0 : 2.0) / ($count * $energy)}]
        lappend power [expr {$scale * ([lindex $re $k] ** 2 + [lindex $im $k] ** 2)}]
    }

    # Find the tone outside the DC lobe
    set tone [dict get $options -bin]
    if {$tone eq ""} {
        set tone [expr {$lobe + 1}]
        for {set k [expr {$lobe + 2}]} {$k <= $half} {incr k} {
            if {[lindex $power $k] > [lindex $power $tone]} {
                set tone $k
            }
        }
    } elseif {![string is integer -strict $tone] || $tone <= $lobe || $tone > $half} {
        error "the tone bin must be an integer from [expr {$lobe + 1}] to $half: $tone"
    }

    # Sum the DC and tone lobes, and place the tone by the lobe's centroid
    set taken [lrepeat [expr {$half + 1}] 0]
    for {set k 0} {$k <= $lobe} {incr k} {
        lset taken $k 1
    }
    set signal 0.0
    set moment 0.0
    for {set k [expr {$tone - $lobe}]} {$k <= $tone + $lobe} {incr k} {
        if {$k > $lobe && $k <= $half} {
            lset taken $k 1
            set signal [expr {$signal + [lindex $power $k]}]
            set moment [expr {$moment + $k * [lindex $power $k]}]
        }
    }
    if {$signal <= 0.0} {
        error "no tone in the record"
    }
    set cycles [expr {$moment / $signal}]

    # Noise and distortion are every other bin
    set rest 0.0
    for {set k 0} {$k <= $half} {incr k} {
        if {![lindex $taken $k]} {
            set rest [expr {$rest + [lindex $power $k]}]
        }
    }
    if {$rest <= 0.0} {
        error "no noise or distortion in the record, so the SNDR has no bound"
    }

    # Sum the folded harmonics, each lobe once
    set claimed $taken
    set distortion 0.0
    for {set order 2} {$order <= $harmonics} {incr order} {
        set centre [expr {int(round([fold [expr {$order * $cycles}] $count]))}]
        for {set k [expr {$centre - $lobe}]} {$k <= $centre + $lobe} {incr k} {
            if {$k >= 0 && $k <= $half && ![lindex $claimed $k]} {
                lset claimed $k 1
                set distortion [expr {$distortion + [lindex $power $k]}]
            }
        }
    }
    if {$distortion <= 0.0} {
        error "every harmonic folds onto the tone or DC, so the THD has no figure"
    }

    # Take the largest free bin as the spur and sum its lobe
    set spur -1
    for {set k 0} {$k <= $half} {incr k} {
        if {![lindex $taken $k] && ($spur < 0 || [lindex $power $k] > [lindex $power $spur])} {
            set spur $k
        }
    }
    set spurious 0.0
    for {set k [expr {$spur - $lobe}]} {$k <= $spur + $lobe} {incr k} {
        if {$k >= 0 && $k <= $half && ![lindex $taken $k]} {
            set spurious [expr {$spurious + [lindex $power $k]}]
        }
    }

    set full_scale [expr {2.0 ** (2 * $bits - 3)}]
    set sndr [expr {10.0 * log10($signal / $rest)}]
    return [dict create \
        sndr_db $sndr \
        enob_bits [expr {($sndr - 1.76) / 6.02}] \
        sfdr_db [expr {10.0 * log10($signal / $spurious)}] \
        spur_bin $spur \
        thd_db [expr {10.0 * log10($distortion / $signal)}] \
        tone_bin $tone \
        tone_cycles $cycles \
        tone_dbfs [expr {10.0 * log10($signal / $full_scale)}] \
        signal_power $signal \
        noise_distortion_power $rest \
        distortion_power $distortion]
}

package provide dft 1.0
