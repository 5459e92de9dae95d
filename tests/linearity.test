# Linearity measure tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root meas linearity.tcl]

set lsb_volts [expr {0.6 / 1024}]

# Run a measure script and give back its exit code and output
proc run_script {script argument} {
    global root
    set code [catch {exec tclsh [file join $root meas $script] $argument 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        return [list [expr {$status eq "" ? 1 : $status}] $output]
    }
    return [list 0 $output]
}

# Write an ideal ladder transfer with a step added from one code on
proc write_transfer {path step_code step_lsb {count 1024}} {
    set unit 117.1875e-9
    set handle [open $path w]
    for {set code 0} {$code < $count} {incr code} {
        set current [expr {$code * $unit + ($code >= $step_code ? $step_lsb * $unit : 0.0)}]
        puts $handle "$code $current"
    }
    close $handle
}

test dnl-step-known {a 0.5 LSB step at code 300 gives its DNL and INL there} -setup {
    set path [makeFile {} step.txt]
    write_transfer $path 300 0.5
} -body {
    set result [linearity::dnl_inl [linearity::read_transfer $path]]
    # endpoint step is (1023 + 0.5) / 1023 of the ideal one
    set step [expr {1023.5 / 1023}]
    list [expr {abs([dict get $result signed_dnl_lsb] - (1.5 / $step - 1)) < 1e-6}] \
        [dict get $result dnl_code] \
        [expr {abs([dict get $result signed_inl_lsb] - (300 + 0.5 - 300 * $step) / $step) < 1e-6}] \
        [dict get $result inl_code]
} -result {1 300 1 300}

test dnl-step-negative {a negative step is found with its sign} -setup {
    set path [makeFile {} step.txt]
    write_transfer $path 700 -0.8
} -body {
    set result [linearity::dnl_inl [linearity::read_transfer $path]]
    list [expr {[dict get $result signed_dnl_lsb] < -0.79}] [dict get $result dnl_code]
} -result {1 700}

test dnl-script-prints {the script prints the DNL and INL figures} -setup {
    set path [makeFile {} step.txt]
    write_transfer $path 300 0.5
} -body {
    lassign [run_script dnl_inl.tcl $path] status output
    list $status [regexp {dnl_lsb = 0\.499[0-9]} $output] [regexp {inl_lsb = 0\.353[0-9]} $output]
} -result {0 1 1}

test dnl-worst-either-order {the larger of two unequal steps wins in either order} -body {
    set unit 1.0
    set results {}
    foreach order {{100 0.3 600 -0.6} {100 -0.6 600 0.3}} {
        lassign $order first first_lsb second second_lsb
        set currents {}
        for {set code 0} {$code < 1024} {incr code} {
            set value [expr {double($code)}]
            if {$code >= $first} {set value [expr {$value + $first_lsb}]}
            if {$code >= $second} {set value [expr {$value + $second_lsb}]}
            lappend currents $value
        }
        set result [linearity::dnl_inl $currents]
        lappend results [dict get $result dnl_code] [expr {[dict get $result signed_dnl_lsb] < -0.55}]
    }
    set results
} -result {600 1 100 1}

test transfer-truncated {a transfer cut short fails} -body {
    lassign [run_script dnl_inl.tcl [file join $here cases transfer_truncated.txt]] status output
    list $status [string match {*unreadable line*} $output]
} -result {1 1}

test transfer-half {a transfer that stops at a line boundary after 512 codes fails} -setup {
    set path [makeFile {} half.txt]
    write_transfer $path 300 0.5 512
} -body {
    lassign [run_script dnl_inl.tcl $path] status output
    list $status [string match {*512 codes where 1024 were expected*} $output]
} -result {1 1}

test transfer-garbled {a garbled current fails} -body {
    lassign [run_script dnl_inl.tcl [file join $here cases transfer_garbled.txt]] status output
    list $status [string match {*unreadable line*} $output]
} -result {1 1}

test transfer-missing {a missing file fails} -body {
    lassign [run_script dnl_inl.tcl [file join $here cases no_such_transfer.txt]] status output
    set status
} -result {1}

test level-error-known {eight levels give the distance of the worst level from the end-point line} -body {
    lassign [run_script level_error.tcl [file join $here cases convert_levels.log]] status output
    # level 3: 344 - (17 + 0.19 * 990 / 0.58) = 2.690
    list $status [regexp {level_error_lsb = 2\.690} $output]
} -result {0 1}

test level-error-offset-gain {offset and gain error of a scaled, shifted converter} -body {
    set levels {0.11 0.2 0.3 0.4 0.48 0.56 0.63 0.69}
    set codes {}
    foreach volts $levels {
        lappend codes [expr {5.0 + 1.02 * ($volts - 0.1) / $lsb_volts}]
    }
    set result [linearity::level_error $levels $codes $lsb_volts 0.1]
    list [format %.3f [dict get $result error_lsb]] [format %.3f [dict get $result offset_lsb]] \
        [format %.3f [dict get $result gain_error_pct]] [dict get $result span_ok]
} -result {0.000 5.000 2.000 1}

test level-error-either-order {the larger of two unequal misses wins in either order} -body {
    set levels {0.1 0.2 0.3 0.4 0.5 0.6 0.65 0.7}
    set results {}
    foreach misses {{1.5 -2.5} {-2.5 1.5}} {
        set codes {}
        foreach volts $levels {
            lappend codes [expr {($volts - 0.1) / $lsb_volts}]
        }
        lset codes 2 [expr {[lindex $codes 2] + [lindex $misses 0]}]
        lset codes 5 [expr {[lindex $codes 5] + [lindex $misses 1]}]
        set result [linearity::level_error $levels $codes $lsb_volts 0.1]
        lappend results [format %.2f [dict get $result signed_error_lsb]]
    }
    set results
} -result {-2.50 -2.50}

test level-error-missing-code {a log without one code fails} -body {
    lassign [run_script level_error.tcl [file join $here cases convert_missing_code.log]] status output
    list $status [string match {*no figure code_4*} $output]
} -result {1 1}

test level-error-garbled {a garbled code fails} -body {
    lassign [run_script level_error.tcl [file join $here cases convert_garbled.log]] status output
    list $status [string match {*has no number*} $output]
} -result {1 1}

test level-error-collapsed {end codes less than half the ideal span apart fail} -body {
    lassign [run_script level_error.tcl [file join $here cases convert_collapsed.log]] status output
    list $status [string match {*half the ideal span*} $output]
} -result {1 1}

cleanupTests
