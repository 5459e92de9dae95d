#!/usr/bin/env tclsh
# Level error of a DC conversion run

source [file join [file dirname [info script]] linearity.tcl]

# Full scale 0.6 V over 1024 codes, from 0.1 V
set lsb_volts [expr {0.6 / 1024}]
set zero_volts 0.1
set wanted 8

if {[llength $argv] != 1} {
    puts stderr "usage: level_error.tcl LOG"
    exit 2
}

if {[catch {
    set figures [linearity::read_figures [lindex $argv 0]]

    # Collect the levels and their codes
    set levels {}
    set codes {}
    for {set index 1} {$index <= $wanted} {incr index} {
        foreach key [list level_$index code_$index] {
            if {![dict exists $figures $key]} {
                error "no figure $key in [lindex $argv 0]"
            }
        }
        set code [dict get $figures code_$index]
        if {$code != round($code) || $code < 0 || $code > 1023} {
            error "code_$index is not a 10-bit code: $code"
        }
        lappend levels [dict get $figures level_$index]
        lappend codes [expr {int(round($code))}]
    }
    if {[dict exists $figures level_[expr {$wanted + 1}]]} {
        error "more than $wanted levels in [lindex $argv 0]"
    }

    set result [linearity::level_error $levels $codes $lsb_volts $zero_volts]
} message]} {
    puts stderr "level_error: $message"
    exit 1
}

puts "level_error_lsb = [format %.3f [dict get $result error_lsb]]"
puts "offset_lsb = [format %.2f [dict get $result offset_lsb]]"
puts "gain_error_pct = [format %.3f [dict get $result gain_error_pct]]"

# Refuse a run whose end codes are not half the ideal span apart
if {![dict get $result span_ok]} {
    puts stderr "level_error: the end codes are less than half the ideal span apart"
    exit 1
}
