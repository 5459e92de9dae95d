# Model parameter tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model parameters.tcl]

# Build a transfer from a zero current and weights of bits 9 down to 0
proc weighted_transfer {zero weights} {
    set currents {}
    for {set code 0} {$code < 1024} {incr code} {
        set value $zero
        set bit 9
        foreach weight $weights {
            if {($code >> $bit) & 1} {
                set value [expr {$value + $weight}]
            }
            incr bit -1
        }
        lappend currents $value
    }
    return $currents
}

test fit-known-weights {the fit recovers a zero and weights with a bit-7 error} -body {
    set weights {}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend weights [expr {117.1875e-9 * (1 << $bit) * ($bit == 7 ? 1.004 : 1.0)}]
    }
    set fit [parameters::fit_weights [weighted_transfer 3e-9 $weights]]
    set worst 0.0
    foreach expected [concat 3e-9 $weights 0.0] found $fit {
        set worst [expr {max($worst, abs($found - $expected))}]
    }
    list [llength $fit] [expr {$worst < 1e-15}]
} -result {12 1}

test fit-known-terminal {a terminal term is recovered apart from the weights} -body {
    set weights {}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend weights [expr {117.1875e-9 * (1 << $bit)}]
    }
    set shaped {}
    set code 0
    foreach value [weighted_transfer 0 $weights] {
        lappend shaped [expr {$value + 4e-9 * [parameters::ones $code] * $code / 1023.0}]
        incr code
    }
    set fit [parameters::fit_weights $shaped]
    list [format %.3e [lindex $fit end]] [format %.6e [lindex $fit 1]]
} -result {4.000e-09 6.000000e-05}

test fit-finds-superposition-error {an S-shaped error is left in the fit's residue} -body {
    # An S over the range is neither a sum of bit weights nor a terminal
    # term, so the fitted transfer must differ from it.
    set weights {}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend weights [expr {117.1875e-9 * (1 << $bit)}]
    }
    set shaped {}
    set code 0
    foreach value [weighted_transfer 0 $weights] {
        lappend shaped [expr {$value + 117.1875e-9 * sin(2 * 3.14159265 * $code / 1023.0)}]
        incr code
    }
    set fit [parameters::fit_weights $shaped]
    set model {}
    set code 0
    foreach value [weighted_transfer [lindex $fit 0] [lrange $fit 1 10]] {
        lappend model [expr {$value + [lindex $fit 11] * [parameters::ones $code] * $code / 1023.0}]
        incr code
    }
    set result [linearity::profile_difference [linearity::inl_profile $model] [linearity::inl_profile $shaped]]
    expr {[dict get $result error_lsb] > 0.3}
} -result 1

test fit-short-transfer {a transfer of 512 codes is refused} -body {
    parameters::fit_weights [lrange [weighted_transfer 0 {1 1 1 1 1 1 1 1 1 1}] 0 511]
} -returnCodes error -match glob -result {*1024 codes*}

test profile-difference-orders {the larger difference is found in either order} -body {
    set low {0.0 0.1 -0.2 0.0}
    set high {0.0 0.4 0.1 0.0}
    set forward [linearity::profile_difference $high $low]
    set backward [linearity::profile_difference $low $high]
    list [format %.2f [dict get $forward signed_error_lsb]] [dict get $forward code] \
        [format %.2f [dict get $backward signed_error_lsb]] [dict get $backward code]
} -result {0.30 1 -0.30 1}

test profile-difference-later {a larger difference later in the profile wins} -body {
    dict get [linearity::profile_difference {0.0 0.1 0.5 0.0} {0.0 0.0 0.0 0.0}] code
} -result 2

test inl-profile-ends {the end codes lie on the line} -body {
    set profile [linearity::inl_profile {0.0 1.5 2.0 3.0}]
    list [format %.2f [lindex $profile 0]] [format %.2f [lindex $profile 1]] [format %.2f [lindex $profile end]]
} -result {0.00 0.50 0.00}

test figure-missing {a missing figure fails} -setup {
    set path [makeFile "noise_lsb = 1.5\n" figures.log]
} -body {
    parameters::figure $path balance_half_v
} -returnCodes error -match glob -result {*no figure balance_half_v*}

test figure-garbled {a figure without a number fails} -setup {
    set path [makeFile "balance_half_v = 0.1x\n" figures.log]
} -body {
    parameters::figure $path balance_half_v
} -returnCodes error -match glob -result {*no number*}

cleanupTests
