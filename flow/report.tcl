# Routed SAR logic figures

# Load the routed design at one corner
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
set corner $::env(FLOW_CORNER)

# Report the supply power from the recorded conversions
if {$::env(FLOW_REPORT) eq "power"} {
    read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
    report_activity_annotation
    report_power
    set total [lindex [sta::design_power [sta::cmd_scene]] 3]
    puts [format "power_%s_w = %.6e" $corner $total]
    exit
}

# Give a latch check its margin to the closing edge. OpenSTA reports a
# borrowing latch with zero slack, which would hide the other paths.
proc latch_margin {pin} {
    sta::redirect_string_begin
    report_checks -to $pin -path_delay max -digits 4
    set text [sta::redirect_string_end]
    if {![regexp {max time borrow\s+(-?[0-9.]+)} $text -> allowed]
            || ![regexp {actual time borrow\s+(-?[0-9.]+)} $text -> borrowed]} {
        error "no borrowing figures for latch check at [get_full_name $pin]"
    }
    return [expr {($allowed - $borrowed) * 1e-9}]
}

# Find the least slack of every check of one kind. The path ends are read
# before any report, which frees them.
proc least_slack {min_max} {
    set ends [find_timing_paths -path_delay $min_max -group_path_count 100000 \
        -endpoint_path_count 1]
    if {[llength $ends] == 0} {
        error "no $min_max paths"
    }
    set least 1.0
    set borrowing {}
    foreach path_end $ends {
        set slack [$path_end slack]
        if {[$path_end is_latch_check] && $slack < 1e-12} {
            lappend borrowing [$path_end pin]
        } else {
            set least [expr {min($least, $slack)}]
        }
    }
    foreach pin $borrowing {
        set least [expr {min($least, [latch_margin $pin])}]
    }
    return $least
}

# Find the earliest and latest arrival at a pin, folded into one period
proc arrival_window {pin period} {
    set window {}
    foreach vertex [$pin vertices] {
        foreach transition {rise fall} {
            foreach min_max {min max} {
                set path [sta::vertex_worst_arrival_path_rf $vertex $transition $min_max]
                if {$path ne "NULL" && $path ne ""} {
                    set time [expr {fmod([$path arrival] * 1e9, $period)}]
                    lappend window [list $transition $min_max $time]
                }
            }
        }
    }
    return $window
}

# Time the strobe gate by hand. OpenSTA infers a clock gating check only
# where the gated clock reaches a register, and the strobe leaves through a
# port, so the enable is checked here against both edges of clk at the gate.
proc strobe_gate_margins {} {
    set period [get_property [get_clocks clk] period]
    set enable [get_pins -quiet -of_objects [get_nets -quiet strobe_enable_latched] \
        -filter "direction == input"]
    if {[llength $enable] != 1} {
        error "strobe gate behind the enable latch not found"
    }
    set gate [get_cells -of_objects $enable]
    set clock [get_pins -of_objects $gate \
        -filter "direction == input && name != [get_name $enable]"]
    if {[llength $clock] != 1} {
        error "strobe gate [get_full_name $gate] has no single clock input"
    }

    # Enable moves after the rising edge, clock edges fold to either half
    set enable_early 1e30
    set enable_late -1e30
    foreach arrival [arrival_window $enable $period] {
        lassign $arrival transition min_max time
        if {$min_max eq "min"} {
            set enable_early [expr {min($enable_early, $time)}]
        } else {
            set enable_late [expr {max($enable_late, $time)}]
        }
    }
    set rise_late -1e30
    set fall_early 1e30
    foreach arrival [arrival_window $clock $period] {
        lassign $arrival transition min_max time
        if {$time < $period / 2 && $min_max eq "max"} {
            set rise_late [expr {max($rise_late, $time)}]
        } elseif {$time >= $period / 2 && $min_max eq "min"} {
            set fall_early [expr {min($fall_early, $time)}]
        }
    }
    foreach value [list $enable_early $enable_late $rise_late $fall_early] {
        if {abs($value) > 1e29} {
            error "strobe gate arrivals incomplete"
        }
    }
    return [list [expr {($fall_early - $enable_late) * 1e-9}] \
        [expr {($enable_early - $rise_late) * 1e-9}]]
}

# Report the constraints and the worst paths
check_setup -verbose
report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3

# Report the least setup and hold slack
lassign [strobe_gate_margins] gate_setup gate_hold
puts [format "strobe_gate_setup_%s_ns = %.4f" $corner [expr {$gate_setup * 1e9}]]
puts [format "strobe_gate_hold_%s_ns = %.4f" $corner [expr {$gate_hold * 1e9}]]
set setup [expr {min([least_slack max], $gate_setup)}]
set hold [expr {min([least_slack min], $gate_hold)}]
puts [format "setup_slack_%s_ns = %.4f" $corner [expr {$setup * 1e9}]]
puts [format "hold_slack_%s_ns = %.4f" $corner [expr {$hold * 1e9}]]
