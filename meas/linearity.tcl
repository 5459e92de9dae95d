# Converter linearity measures

namespace eval linearity {
    namespace export read_figures read_transfer level_error dnl_inl inl_profile
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Read the "name = number" lines of a simulator log
proc linearity::read_figures {path} {
    variable number
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp "^\\s*(\[A-Za-z_\]\\w*)\\s*=\\s*(\\S+)\\s*$" $line -> name value]} {
            if {![regexp "^$number\$" $value]} {
                error "$path: '$name' has no number: $value"
            }
            dict set figures [string tolower $name] $value
        }
    }
    return $figures
}

# Read a transfer file: one line a code, "code current", codes from 0 in order
# The file must hold exactly the wanted number of codes, so a sweep that
# stopped at a line boundary fails.
proc linearity::read_transfer {path {wanted 1024}} {
    variable number
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set currents {}
    set expected 0
    foreach line [split [string trim $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp "^($number)\\s+($number)\$" $line -> code current]} {
            error "$path: unreadable line: $line"
        }
        if {$code != $expected} {
            error "$path: code $code where $expected was expected"
        }
        lappend currents [expr {double($current)}]
        incr expected
    }
    set count [llength $currents]
    if {$count != $wanted} {
        error "$path: $count codes where $wanted were expected"
    }
    return $currents
}

# Largest distance of a level's code from the line through the lowest and highest level
# Returns a dict with error_lsb, offset_lsb, gain_error_pct and the span check.
proc linearity::level_error {levels codes lsb_volts zero_volts} {
    if {[llength $levels] != [llength $codes] || [llength $levels] < 3} {
        error "level_error needs three or more levels, each with its code"
    }

    # Find the end levels
    set low 0
    set high 0
    for {set i 1} {$i < [llength $levels]} {incr i} {
        if {[lindex $levels $i] < [lindex $levels $low]} {set low $i}
        if {[lindex $levels $i] > [lindex $levels $high]} {set high $i}
    }
    set volts_low [lindex $levels $low]
    set volts_high [lindex $levels $high]
    set code_low [lindex $codes $low]
    set code_high [lindex $codes $high]
    if {$volts_high - $volts_low <= 0} {
        error "level_error needs two different levels"
    }

    # Distance of each level from the end-point line
    set slope [expr {double($code_high - $code_low) / ($volts_high - $volts_low)}]
    set worst 0.0
    foreach volts $levels code $codes {
        set distance [expr {$code - ($code_low + $slope * ($volts - $volts_low))}]
        if {abs($distance) > abs($worst)} {
            set worst $distance
        }
    }

    # Offset at the bottom of the range, gain against the ideal slope
    set ideal_slope [expr {1.0 / $lsb_volts}]
    set offset [expr {$code_low + $slope * ($zero_volts - $volts_low)}]
    set gain [expr {100.0 * ($slope / $ideal_slope - 1.0)}]
    set span_ok [expr {($code_high - $code_low) >= 0.5 * ($volts_high - $volts_low) * $ideal_slope}]
    return [dict create error_lsb [expr {abs($worst)}] signed_error_lsb $worst \
        offset_lsb $offset gain_error_pct $gain span_ok $span_ok]
}

# DNL and INL of a transfer against the line through its end points
proc linearity::dnl_inl {currents} {
    set count [llength $currents]
    if {$count < 4} {
        error "dnl_inl needs four or more codes"
    }
    set first [lindex $currents 0]
    set last [lindex $currents end]
    set step [expr {($last - $first) / ($count - 1)}]
    if {$step == 0} {
        error "dnl_inl: the transfer is flat"
    }

    set dnl 0.0
    set dnl_code 0
    set inl 0.0
    set inl_code 0
    for {set code 0} {$code < $count} {incr code} {
        set value [lindex $currents $code]
        set deviation [expr {($value - $first - $code * $step) / $step}]
        if {abs($deviation) > abs($inl)} {
            set inl $deviation
            set inl_code $code
        }
        if {$code > 0} {
            set width [expr {($value - [lindex $currents [expr {$code - 1}]]) / $step - 1.0}]
            if {abs($width) > abs($dnl)} {
                set dnl $width
                set dnl_code $code
            }
        }
    }
    return [dict create dnl_lsb [expr {abs($dnl)}] signed_dnl_lsb $dnl dnl_code $dnl_code \
        inl_lsb [expr {abs($inl)}] signed_inl_lsb $inl inl_code $inl_code lsb $step]
}

# INL of every code against the line through the end points
proc linearity::inl_profile {currents} {
    set count [llength $currents]
    if {$count < 4} {
        error "inl_profile needs four or more codes"
    }
    set first [lindex $currents 0]
    set step [expr {([lindex $currents end] - $first) / ($count - 1)}]
    if {$step == 0} {
        error "inl_profile: the transfer is flat"
    }
    set profile {}
    for {set code 0} {$code < $count} {incr code} {
        lappend profile [expr {([lindex $currents $code] - $first - $code * $step) / $step}]
    }
    return $profile
}

# Largest difference between two INL profiles, with its code and sign
proc linearity::profile_difference {first second} {
    if {[llength $first] != [llength $second]} {
        error "profile_difference: [llength $first] codes against [llength $second]"
    }
    set worst 0.0
    set worst_code 0
    set code 0
    foreach a $first b $second {
        if {abs($a - $b) > abs($worst)} {
            set worst [expr {$a - $b}]
            set worst_code $code
        }
        incr code
    }
    return [dict create error_lsb [expr {abs($worst)}] signed_error_lsb $worst code $worst_code]
}

package provide linearity 1.0
