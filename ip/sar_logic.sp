* SAR logic in d_cosim

* build/sar_vectors.so is built from rtl/sar.sv by make, through Verilator
* and ngspice's vlnggen. vlnggen reorders a module's ports, so the logic is
* wrapped in one input and one output vector, MSB first.
.subckt sar_logic clk rst_n comp_q comp_done
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ track az_out az_dump strobe
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc dvdd vss

* Sample the inputs at half the logic supply
ain [clk rst_n comp_q comp_done] [clk_d rst_n_d comp_q_d comp_done_d] sar_in
.model sar_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p

* Run the RTL in Verilator
* The logic has no delays, so it is evaluated on each input change and never
* runs ahead of the analog solver. Icarus stepped ahead of a time step that
* the solver then rejected, and ngspice voided the run (time reversal).
alogic [clk_d rst_n_d comp_q_d comp_done_d]
+ [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ track_d az_out_d az_dump_d strobe_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d eoc_d] sar_rtl
.model sar_rtl d_cosim simulation="$ROOT/build/sar_vectors.so" delay=150p

* Drive the outputs at the logic supply
aout [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ track_d az_out_d az_dump_d strobe_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d eoc_d]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ track az_out az_dump strobe
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc] sar_out
.model sar_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1p t_rise=200p t_fall=200p

.ends sar_logic
