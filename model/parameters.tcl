#!/usr/bin/env tclsh
# Parameters of the real-number model

source [file join [file dirname [file dirname [file normalize [info script]]]] meas linearity.tcl]

namespace eval parameters {
    variable boltzmann 1.380649e-23
    # The block benches express currents in LSB of the 120 uA ladder
    variable lsb_amps [expr {120e-6 / 1024}]
}

# Fit the code-0 current, ten bit weights and the terminal term by least squares
# OUT moves with the ladder current through the OTA's finite gain, and each arm
# switched to it passes a share of that move, so the term goes with the number
# of ones times code/1023, which no sum of bit weights holds.
# Returns a list: the zero current, the weights of bits 9 down to 0, the term.
proc parameters::fit_weights {currents} {
    set count [llength $currents]
    if {$count != 1024} {
        error "fit_weights needs 1024 codes, not $count"
    }

    # Build the normal equations over the columns 1, bit0 .. bit9, terminal
    # The end codes weigh so much that the fit passes through them, as the
    # end-point line of an INL does.
    set size 12
    set end_weight 1e6
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column <= $size} {incr column} {
            set normal($row,$column) 0.0
        }
    }
    for {set code 0} {$code < $count} {incr code} {
        set basis [list 1.0]
        for {set bit 0} {$bit < 10} {incr bit} {
            lappend basis [expr {($code >> $bit) & 1 ? 1.0 : 0.0}]
        }
        lappend basis [expr {[ones $code] * $code / 1023.0}]
        set value [lindex $currents $code]
        set weight [expr {$code == 0 || $code == $count - 1 ? $end_weight : 1.0}]
        for {set row 0} {$row < $size} {incr row} {
            set left [expr {$weight * [lindex $basis $row]}]
            if {$left == 0.0} continue
            for {set column 0} {$column < $size} {incr column} {
                set normal($row,$column) [expr {$normal($row,$column) + $left * [lindex $basis $column]}]
            }
            set normal($row,$size) [expr {$normal($row,$size) + $left * $value}]
        }
    }

    # Solve by Gaussian elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs($normal($row,$pivot)) > abs($normal($best,$pivot))} {
                set best $row
            }
        }
        if {abs($normal($best,$pivot)) < 1e-12} {
            error "fit_weights: the equations are singular"
        }
        for {set column 0} {$column <= $size} {incr column} {
            set swap $normal($pivot,$column)
            set normal($pivot,$column) $normal($best,$column)
            set normal($best,$column) $swap
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} continue
            set factor [expr {$normal($row,$pivot) / $normal($pivot,$pivot)}]
            for {set column $pivot} {$column <= $size} {incr column} {
                set normal($row,$column) [expr {$normal($row,$column) - $factor * $normal($pivot,$column)}]
            }
        }
    }
    set solution {}
    for {set row 0} {$row < $size} {incr row} {
        lappend solution [expr {$normal($row,$size) / $normal($row,$row)}]
    }

    # Order as zero, bit 9 .. bit 0, terminal
    set result [list [lindex $solution 0]]
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend result [lindex $solution [expr {$bit + 1}]]
    }
    lappend result [lindex $solution 11]
    return $result
}

# Count the ones of a code
proc parameters::ones {code} {
    set count 0
    while {$code > 0} {
        incr count [expr {$code & 1}]
        set code [expr {$code >> 1}]
    }
    return $count
}

# Read one figure from a simulator log, failing when it is missing
proc parameters::figure {path name} {
    set figures [linearity::read_figures $path]
    if {![dict exists $figures $name]} {
        error "$path: no figure $name"
    }
    return [dict get $figures $name]
}

# Write a deck that measures the hold and sharing capacitors of the track-and-hold
proc parameters::capacitor_deck {netlist header} {
    set handle [open $netlist r]
    set text [string map [list "\n+" " "] [read $handle]]
    close $handle

    set inside 0
    set found [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq "track_hold"}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && $first in {xchold xcshare}} {
            set sizes [lrange $words 3 end]
            if {[lindex $sizes 0] ne "cap_cmim"} {
                error "$netlist: $first is not a cap_cmim: $line"
            }
            dict set found $first [lrange $sizes 1 end]
        }
    }
    foreach name {xchold xcshare} {
        if {![dict exists $found $name]} {
            error "$netlist: no $name in track_hold"
        }
    }

    set deck "* capacitors of the track-and-hold (model parameters)\n.include $header\n"
    append deck "vhold_test hold_test 0 dc 0 ac 1\n"
    append deck "xchold hold_test 0 cap_cmim [dict get $found xchold]\n"
    append deck "vshare_test share_test 0 dc 0 ac 1\n"
    append deck "xcshare share_test 0 cap_cmim [dict get $found xcshare]\n"
    append deck ".control\nac lin 1 1meg 1meg\n"
    append deck "let hold_f = abs(imag(i(vhold_test)))/(2*pi*1e6)\n"
    append deck "let share_f = abs(imag(i(vshare_test)))/(2*pi*1e6)\n"
    append deck "echo c_hold_f = \$&hold_f\necho c_share_f = \$&share_f\n.endc\n.end\n"
    return $deck
}

# Turn the block runs into the model's parameter file
proc parameters::model_file {transfer noise settle vi nominal mismatch capacitors temp_c} {
    variable lsb_amps

    set currents [linearity::read_transfer $transfer]
    set fit [fit_weights $currents]
    set ladder_zero [lindex $fit 0]

    # V-I converter: the whole held voltage across R_in, half of it across r_half
    set slope [expr {[figure $vi vi_gain] * 1e-3}]
    if {$slope <= 0} {
        error "$vi: the V-I gain is not positive"
    }
    set r_half [expr {1.0 / $slope}]

    # Threshold current from the balance of the whole input side at code 0
    set balance [figure $noise balance_half_v]
    set i_off [expr {$balance / $r_half - $ladder_zero}]

    # Comparator noise, a .noise estimate, and its offset from one mismatch draw
    set noise_amps [expr {[figure $noise noise_lsb] * $lsb_amps}]
    set offset_amps [expr {([figure $mismatch balance_ua] - [figure $nominal balance_ua]) * 1e-6}]

    # Settling residue of each trial against the settled transfer
    set total [figure $settle settled_total_a]
    for {set bit 9} {$bit >= 4} {incr bit -1} {
        set trial [figure $settle trial_bit${bit}_a]
        set residue($bit) [expr {$trial - [lindex $currents [expr {1 << $bit}]]}]
    }

    set c_hold [figure $capacitors c_hold_f]
    set c_share [figure $capacitors c_share_f]

    set lines {}
    lappend lines "# Real-number model parameters from the block runs of one corner"
    lappend lines "# Written by model/parameters.tcl, not by hand."
    lappend lines "r_half $r_half"
    lappend lines "i_off $i_off"
    lappend lines "c_hold $c_hold"
    lappend lines "c_share $c_share"
    lappend lines "temp_c $temp_c"
    lappend lines "# comparator_noise is an estimate from .noise, which leaves out the clocked latch"
    lappend lines "comparator_noise $noise_amps"
    lappend lines "comparator_offset $offset_amps"
    lappend lines "ladder_zero $ladder_zero"
    set bit 9
    foreach weight [lrange $fit 1 10] {
        lappend lines "weight_bit$bit $weight"
        incr bit -1
    }
    lappend lines "ladder_terminal [lindex $fit 11]"
    lappend lines "# bits 3 to 0 are not run in summing_settle and carry no residue"
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend lines "residue_bit$bit [expr {$bit >= 4 ? $residue($bit) : 0.0}]"
    }
    return [join $lines \n]
}

# Weights alone, with every other parameter at its designed value
proc parameters::weights_file {transfer} {
    set fit [fit_weights [linearity::read_transfer $transfer]]
    set lines [list "# Ladder weights fitted to a transistor sweep, written by model/parameters.tcl" \
        "r_half 2.5e3" "i_off 20e-6" "c_hold 1e-12" "c_share 1e-12" "temp_c 27" \
        "comparator_noise 0" "comparator_offset 0" "ladder_zero [lindex $fit 0]"]
    set bit 9
    foreach weight [lrange $fit 1 10] {
        lappend lines "weight_bit$bit $weight"
        incr bit -1
    }
    lappend lines "ladder_terminal [lindex $fit 11]"
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend lines "residue_bit$bit 0"
    }
    return [join $lines \n]
}

if {[info script] eq $::argv0} {
    if {[catch {
        set mode [lindex $argv 0]
        switch -- $mode {
            weights {
                puts [parameters::weights_file {*}[lrange $argv 1 end]]
            }
            capacitors {
                puts -nonewline [parameters::capacitor_deck {*}[lrange $argv 1 end]]
            }
            model {
                if {[llength $argv] != 9} {
                    error "usage: parameters.tcl model TRANSFER NOISE SETTLE VI NOMINAL MISMATCH CAPACITORS TEMP"
                }
                puts [parameters::model_file {*}[lrange $argv 1 end]]
            }
            default {
                error "usage: parameters.tcl weights|capacitors|model ..."
            }
        }
    } message]} {
        puts stderr "parameters: $message"
        exit 1
    }
}
