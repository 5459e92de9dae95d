# SAR logic constraints

current_design sar

set clk_period 166.667

# Bit clock
create_clock -name clk -period $clk_period [get_ports clk]

# Comparator clock
# The comparator raises done about 5 ns after the strobe's rising edge, which
# is the rising edge of clk, and drops it soon after the strobe falls. It is
# timed as a clock of the bit period with that offset, not as an unrelated
# clock, because every crossing between the two is a real path. Its edges
# come in ten of the twelve cycles of a conversion, and every cycle is timed.
set done_delay 5.0
create_clock -name comp_done -period $clk_period \
    -waveform [list $done_delay [expr {$done_delay + $clk_period / 2}]] \
    [get_ports comp_done]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# An output drives about 10 fF, such as the ladder's switch driver of 2 um
# and 4 um gates.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n comp_q comp_done}]
set_load 0.010 [all_outputs]

# Comparator decision
# q leads its own done edge by at least 0.75 ns at every corner, so it is
# given as arriving that much before the next edge. It holds until the
# comparator decides again, which is no earlier than the next strobe edge.
set q_lead 0.75
set_input_delay -clock comp_done -max [expr {$clk_period - $q_lead}] [get_ports comp_q]
set_input_delay -clock comp_done -min [expr {$clk_period - $done_delay}] [get_ports comp_q]

# Asynchronous reset
# rst_n has no relation to clk. It clears the two-flop synchroniser at once,
# and its release reaches the logic only through that synchroniser, so its
# recovery and removal at the synchroniser are not timed.
set_false_path -from [get_ports rst_n]

# Analog controls
# The ladder code and the switch controls must follow the edge that moves
# them within 5 ns. The bound counts from the clock port, so it covers the
# clock tree. These outputs have no output delay, and this is their check.
set_max_delay 5.0 -from [get_clocks {clk comp_done}] \
    -to [get_ports {code[*] track az_out az_dump strobe}]

# Result and end of conversion
# d and eoc are read on a rising edge of clk outside the converter.
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {d[*] eoc}]
set_output_delay -clock clk -min 0.0 [get_ports {d[*] eoc}]
