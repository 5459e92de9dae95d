#!/usr/bin/env tclsh
# SNDR, SFDR and THD of a sine record

source [file join [file dirname [info script]] dft.tcl]

set usage "usage: sndr.tcl ?-count N? ?-window rectangular|blackman_harris? ?-bin K? RECORD"

# Read the options
set count 4096
set options {}
set arguments $argv
while {[llength $arguments] > 1} {
    set arguments [lassign $arguments name value]
    switch -- $name {
        -count {set count $value}
        -window - -bin {lappend options $name $value}
        default {
            puts stderr $usage
            exit 2
        }
    }
}
if {[llength $arguments] != 1 || [string index [lindex $arguments 0] 0] eq "-"} {
    puts stderr $usage
    exit 2
}

if {[catch {
    set codes [dft::read_record [lindex $arguments 0] $count]
    set result [dft::measure $codes {*}$options]

    # Refuse a figure that is not a finite number
    foreach name {sndr_db enob_bits sfdr_db thd_db tone_dbfs} {
        set value [dict get $result $name]
        if {![string is double -strict $value] || abs($value) > 1e6} {
            error "$name is not a finite number: $value"
        }
    }
} message]} {
    puts stderr "sndr: $message"
    exit 1
}

puts "sndr_db = [format %.2f [dict get $result sndr_db]]"
puts "enob_bits = [format %.3f [dict get $result enob_bits]]"
puts "sfdr_db = [format %.2f [dict get $result sfdr_db]]"
puts "thd_db = [format %.2f [dict get $result thd_db]]"
puts "tone_bin = [dict get $result tone_bin]"
puts "tone_dbfs = [format %.3f [dict get $result tone_dbfs]]"
puts "spur_bin = [dict get $result spur_bin]"
