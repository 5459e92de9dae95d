* katladdersar top
.include "track_hold.sp"
.include "voltage_to_current.sp"
.include "reference.sp"
.include "ladder.sp"
.include "summing_node.sp"
.include "comparator.sp"
.include "sar_logic.sp"

.subckt katladdersar vin vref clk rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc avdd dvdd vss

* input path
xtrack_hold vin track hold half avdd vss track_hold
xvoltage_to_current half node_a ibias_vi avdd vss voltage_to_current

* reference and biases
xreference vref top vt ibias_vi ibias_sum ibias_cmp avdd vss reference

* ladder and its summing node
xladder code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 top out dump avdd vss ladder
xsumming_node out dump node_a cmp az_out az_dump vt ibias_sum avdd vss summing_node

* comparator
xcomparator cmp strobe comp_q comp_done ibias_cmp avdd vss comparator

* conversion control
xsar_logic clk rst_n comp_q comp_done
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ track az_out az_dump strobe
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc dvdd vss sar_logic

* wire loads between the blocks, estimated until layout
* The code bus and the controls run from the logic across the ladder, about 300 um each.
cwire_code9 code9 vss 30f
cwire_code8 code8 vss 30f
cwire_code7 code7 vss 30f
cwire_code6 code6 vss 30f
cwire_code5 code5 vss 30f
cwire_code4 code4 vss 30f
cwire_code3 code3 vss 30f
cwire_code2 code2 vss 30f
cwire_code1 code1 vss 30f
cwire_code0 code0 vss 30f
cwire_track track vss 30f
cwire_az_out az_out vss 30f
cwire_az_dump az_dump vss 30f
cwire_strobe strobe vss 30f
cwire_comp_q comp_q vss 20f
cwire_comp_done comp_done vss 20f
* half and node_a run from the input side to the summing node, about 200 um.
cwire_half half vss 20f
cwire_node_a_route node_a vss 50f
* out and dump run from the ladder to the summing node and cmp on to the comparator. These
* and node_a keep the loads that the summing node's schematic carried.
cwire_out out vss 200f
cwire_dump dump vss 200f
cwire_cmp cmp vss 100f
cwire_node_a node_a vss 100f

.ends katladdersar
