#!/usr/bin/env tclsh
# Agreement of the model's ladder INL with a transistor sweep

source [file join [file dirname [file dirname [file normalize [info script]]]] meas linearity.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: agreement.tcl TRANSISTOR_TRANSFER MODEL_TRANSFER"
    exit 2
}

if {[catch {
    set transistor [linearity::inl_profile [linearity::read_transfer [lindex $argv 0]]]
    set model [linearity::inl_profile [linearity::read_transfer [lindex $argv 1]]]
    set result [linearity::profile_difference $model $transistor]
    set transistor_worst [dict get [linearity::dnl_inl [linearity::read_transfer [lindex $argv 0]]] inl_lsb]
    set model_worst [dict get [linearity::dnl_inl [linearity::read_transfer [lindex $argv 1]]] inl_lsb]
} message]} {
    puts stderr "agreement: $message"
    exit 1
}

puts "transistor_inl_lsb = [format %.4f $transistor_worst]"
puts "model_inl_lsb = [format %.4f $model_worst]"
puts "inl_error_code = [dict get $result code]"
puts "inl_error_lsb = [format %.4f [dict get $result error_lsb]]"
