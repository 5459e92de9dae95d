#!/usr/bin/env tclsh
# DNL and INL of a ladder transfer

source [file join [file dirname [info script]] linearity.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: dnl_inl.tcl TRANSFER"
    exit 2
}

if {[catch {
    set result [linearity::dnl_inl [linearity::read_transfer [lindex $argv 0]]]
} message]} {
    puts stderr "dnl_inl: $message"
    exit 1
}

puts "dnl_lsb = [format %.4f [dict get $result dnl_lsb]]"
puts "dnl_code = [dict get $result dnl_code]"
puts "inl_lsb = [format %.4f [dict get $result inl_lsb]]"
puts "inl_code = [dict get $result inl_code]"
