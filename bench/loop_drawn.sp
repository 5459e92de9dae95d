loop_drawn: main loops of the drawn summing node on the drawn ladder
.include ../ip/katladdersar.sp

* Give every node a 1 Tohm path to ground so the auto-zero operating points converge.
.option rshunt=1e12

* supplies and controls
vavdd avdd 0 {vdd}
vvref vref_source 0 0.6
rvref vref_source vref 100
vstrobe strobe_source 0 {vdd}
rstrobe strobe_source strobe 1k
vaz_out az_out_source 0 0
raz_out az_out_source az_out 1k
vaz_dump az_dump_source 0 0
raz_dump az_dump_source az_dump 1k
.csparam vdd_level={vdd}

* OUT main loop at code 0, held input at 0.1 V
vcode_oc0 code_source_oc0 0 0
rcode_oc0 code_source_oc0 code_oc0 1k
xreference_oc0 vref top_oc0 vt_oc0 ibias_vi_oc0 ibias_sum_oc0 ibias_cmp_oc0 avdd 0 reference
vtop_oc0 top_oc0 top_ladder_oc0 0
xladder_oc0 code_oc0 code_oc0 code_oc0 code_oc0 code_oc0 code_oc0 code_oc0 code_oc0 code_oc0 code_oc0 top_ladder_oc0 out_oc0 dump_oc0 avdd 0 ladder
xsum_oc0 out_oc0 dump_oc0 node_a_oc0 cmp_oc0 az_out az_dump vt_oc0 ibias_sum_oc0 avdd 0
+ gate_side_oc0 sense_side_oc0 summing_open_out
vinject_oc0 gate_side_oc0 sense_side_oc0 dc 0 ac 1
iinject_oc0 0 gate_side_oc0 dc 0 ac 0
vhalf_oc0 half_source_oc0 0 0.05
rhalf_oc0 half_source_oc0 half_oc0 1k
chalf_oc0 half_oc0 0 1p
xvoltage_to_current_oc0 half_oc0 node_a_oc0 ibias_vi_oc0 avdd 0 voltage_to_current
xcomparator_oc0 cmp_oc0 strobe q_oc0 done_oc0 ibias_cmp_oc0 avdd 0 comparator
cq_oc0 q_oc0 0 20f
cdone_oc0 done_oc0 0 20f
ebalance_oc0 balance_oc0 0 ibias_cmp_oc0 0 1
lbalance_oc0 balance_oc0 cmp_oc0 1meg
cwire_out_oc0 out_oc0 0 200f
cwire_dump_oc0 dump_oc0 0 200f
cwire_cmp_oc0 cmp_oc0 0 100f
cwire_node_a_oc0 node_a_oc0 0 150f
cwire_half_oc0 half_oc0 0 20f
vstore_out_oc0 store_out_oc0 0 0.3
rstore_out_oc0 store_out_oc0 xsum_oc0.hold_out 1e15
vstore_dump_oc0 store_dump_oc0 0 0.3
rstore_dump_oc0 store_dump_oc0 xsum_oc0.hold_dump 1e15

* DUMP main loop at code 0, held input at 0.1 V
vcode_dc0 code_source_dc0 0 0
rcode_dc0 code_source_dc0 code_dc0 1k
xreference_dc0 vref top_dc0 vt_dc0 ibias_vi_dc0 ibias_sum_dc0 ibias_cmp_dc0 avdd 0 reference
vtop_dc0 top_dc0 top_ladder_dc0 0
xladder_dc0 code_dc0 code_dc0 code_dc0 code_dc0 code_dc0 code_dc0 code_dc0 code_dc0 code_dc0 code_dc0 top_ladder_dc0 out_dc0 dump_dc0 avdd 0 ladder
xsum_dc0 out_dc0 dump_dc0 node_a_dc0 cmp_dc0 az_out az_dump vt_dc0 ibias_sum_dc0 avdd 0
+ gate_side_dc0 sense_side_dc0 summing_open_dump
vinject_dc0 gate_side_dc0 sense_side_dc0 dc 0 ac 1
iinject_dc0 0 gate_side_dc0 dc 0 ac 0
vhalf_dc0 half_source_dc0 0 0.05
rhalf_dc0 half_source_dc0 half_dc0 1k
chalf_dc0 half_dc0 0 1p
xvoltage_to_current_dc0 half_dc0 node_a_dc0 ibias_vi_dc0 avdd 0 voltage_to_current
xcomparator_dc0 cmp_dc0 strobe q_dc0 done_dc0 ibias_cmp_dc0 avdd 0 comparator
cq_dc0 q_dc0 0 20f
cdone_dc0 done_dc0 0 20f
ebalance_dc0 balance_dc0 0 ibias_cmp_dc0 0 1
lbalance_dc0 balance_dc0 cmp_dc0 1meg
cwire_out_dc0 out_dc0 0 200f
cwire_dump_dc0 dump_dc0 0 200f
cwire_cmp_dc0 cmp_dc0 0 100f
cwire_node_a_dc0 node_a_dc0 0 150f
cwire_half_dc0 half_dc0 0 20f
vstore_out_dc0 store_out_dc0 0 0.3
rstore_out_dc0 store_out_dc0 xsum_dc0.hold_out 1e15
vstore_dump_dc0 store_dump_dc0 0 0.3
rstore_dump_dc0 store_dump_dc0 xsum_dc0.hold_dump 1e15

* OUT main loop at code 1023, held input at 0.7 V
vcode_oc1 code_source_oc1 0 0
rcode_oc1 code_source_oc1 code_oc1 1k
xreference_oc1 vref top_oc1 vt_oc1 ibias_vi_oc1 ibias_sum_oc1 ibias_cmp_oc1 avdd 0 reference
vtop_oc1 top_oc1 top_ladder_oc1 0
xladder_oc1 code_oc1 code_oc1 code_oc1 code_oc1 code_oc1 code_oc1 code_oc1 code_oc1 code_oc1 code_oc1 top_ladder_oc1 out_oc1 dump_oc1 avdd 0 ladder
xsum_oc1 out_oc1 dump_oc1 node_a_oc1 cmp_oc1 az_out az_dump vt_oc1 ibias_sum_oc1 avdd 0
+ gate_side_oc1 sense_side_oc1 summing_open_out
vinject_oc1 gate_side_oc1 sense_side_oc1 dc 0 ac 1
iinject_oc1 0 gate_side_oc1 dc 0 ac 0
vhalf_oc1 half_source_oc1 0 0.35
rhalf_oc1 half_source_oc1 half_oc1 1k
chalf_oc1 half_oc1 0 1p
xvoltage_to_current_oc1 half_oc1 node_a_oc1 ibias_vi_oc1 avdd 0 voltage_to_current
xcomparator_oc1 cmp_oc1 strobe q_oc1 done_oc1 ibias_cmp_oc1 avdd 0 comparator
cq_oc1 q_oc1 0 20f
cdone_oc1 done_oc1 0 20f
ebalance_oc1 balance_oc1 0 ibias_cmp_oc1 0 1
lbalance_oc1 balance_oc1 cmp_oc1 1meg
cwire_out_oc1 out_oc1 0 200f
cwire_dump_oc1 dump_oc1 0 200f
cwire_cmp_oc1 cmp_oc1 0 100f
cwire_node_a_oc1 node_a_oc1 0 150f
cwire_half_oc1 half_oc1 0 20f
vstore_out_oc1 store_out_oc1 0 0.3
rstore_out_oc1 store_out_oc1 xsum_oc1.hold_out 1e15
vstore_dump_oc1 store_dump_oc1 0 0.3
rstore_dump_oc1 store_dump_oc1 xsum_oc1.hold_dump 1e15

* DUMP main loop at code 1023, held input at 0.7 V
vcode_dc1 code_source_dc1 0 0
rcode_dc1 code_source_dc1 code_dc1 1k
xreference_dc1 vref top_dc1 vt_dc1 ibias_vi_dc1 ibias_sum_dc1 ibias_cmp_dc1 avdd 0 reference
vtop_dc1 top_dc1 top_ladder_dc1 0
xladder_dc1 code_dc1 code_dc1 code_dc1 code_dc1 code_dc1 code_dc1 code_dc1 code_dc1 code_dc1 code_dc1 top_ladder_dc1 out_dc1 dump_dc1 avdd 0 ladder
xsum_dc1 out_dc1 dump_dc1 node_a_dc1 cmp_dc1 az_out az_dump vt_dc1 ibias_sum_dc1 avdd 0
+ gate_side_dc1 sense_side_dc1 summing_open_dump
vinject_dc1 gate_side_dc1 sense_side_dc1 dc 0 ac 1
iinject_dc1 0 gate_side_dc1 dc 0 ac 0
vhalf_dc1 half_source_dc1 0 0.35
rhalf_dc1 half_source_dc1 half_dc1 1k
chalf_dc1 half_dc1 0 1p
xvoltage_to_current_dc1 half_dc1 node_a_dc1 ibias_vi_dc1 avdd 0 voltage_to_current
xcomparator_dc1 cmp_dc1 strobe q_dc1 done_dc1 ibias_cmp_dc1 avdd 0 comparator
cq_dc1 q_dc1 0 20f
cdone_dc1 done_dc1 0 20f
ebalance_dc1 balance_dc1 0 ibias_cmp_dc1 0 1
lbalance_dc1 balance_dc1 cmp_dc1 1meg
cwire_out_dc1 out_dc1 0 200f
cwire_dump_dc1 dump_dc1 0 200f
cwire_cmp_dc1 cmp_dc1 0 100f
cwire_node_a_dc1 node_a_dc1 0 150f
cwire_half_dc1 half_dc1 0 20f
vstore_out_dc1 store_out_dc1 0 0.3
rstore_out_dc1 store_out_dc1 xsum_dc1.hold_out 1e15
vstore_dump_dc1 store_dump_dc1 0 0.3
rstore_dump_dc1 store_dump_dc1 xsum_dc1.hold_dump 1e15

.control
* Auto-zero OUT at code 0 and DUMP at code 1023 by operating points, and hold each store
alter vaz_out dc = $&vdd_level
op
let held = v(xsum_oc0.hold_out)
set stored_out_oc0 = "$&held"
let held = v(xsum_dc0.hold_out)
set stored_out_dc0 = "$&held"
let held = v(xsum_oc1.hold_out)
set stored_out_oc1 = "$&held"
let held = v(xsum_dc1.hold_out)
set stored_out_dc1 = "$&held"
alter vaz_out dc = 0
alter vaz_dump dc = $&vdd_level
alter vcode_oc0 dc = $&vdd_level
alter vcode_dc0 dc = $&vdd_level
alter vcode_oc1 dc = $&vdd_level
alter vcode_dc1 dc = $&vdd_level
op
let held = v(xsum_oc0.hold_dump)
set stored_dump_oc0 = "$&held"
let held = v(xsum_dc0.hold_dump)
set stored_dump_dc0 = "$&held"
let held = v(xsum_oc1.hold_dump)
set stored_dump_oc1 = "$&held"
let held = v(xsum_dc1.hold_dump)
set stored_dump_dc1 = "$&held"
alter vaz_dump dc = 0
alter vcode_oc0 dc = 0
alter vstore_out_oc0 dc = $stored_out_oc0
alter vstore_dump_oc0 dc = $stored_dump_oc0
alter rstore_out_oc0 = 1
alter rstore_dump_oc0 = 1
alter vcode_dc0 dc = 0
alter vstore_out_dc0 dc = $stored_out_dc0
alter vstore_dump_dc0 dc = $stored_dump_dc0
alter rstore_out_dc0 = 1
alter rstore_dump_dc0 = 1
alter vcode_oc1 dc = $&vdd_level
alter vstore_out_oc1 dc = $stored_out_oc1
alter vstore_dump_oc1 dc = $stored_dump_oc1
alter rstore_out_oc1 = 1
alter rstore_dump_oc1 = 1
alter vcode_dc1 dc = $&vdd_level
alter vstore_out_dc1 dc = $stored_out_dc1
alter vstore_dump_dc1 dc = $stored_dump_dc1
alter rstore_out_dc1 = 1
alter rstore_dump_dc1 = 1
op
let ladder_current_ua = i(vtop_oc0)*1e6
print ladder_current_ua

* Inject a series voltage, then a shunt current, at each cut (Middlebrook)
ac dec 20 10k 1g
let voltage_ratio_oc0 = -v(sense_side_oc0)/v(gate_side_oc0)
let voltage_ratio_dc0 = -v(sense_side_dc0)/v(gate_side_dc0)
let voltage_ratio_oc1 = -v(sense_side_oc1)/v(gate_side_oc1)
let voltage_ratio_dc1 = -v(sense_side_dc1)/v(gate_side_dc1)
set voltage_plot = $curplot
alter @vinject_oc0[acmag] = 0
alter @iinject_oc0[acmag] = 1
alter @vinject_dc0[acmag] = 0
alter @iinject_dc0[acmag] = 1
alter @vinject_oc1[acmag] = 0
alter @iinject_oc1[acmag] = 1
alter @vinject_dc1[acmag] = 0
alter @iinject_dc1[acmag] = 1
ac dec 20 10k 1g

* Combine the two: T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -v(sense)/v(gate) from the
* voltage and Ti = i(sense)/i(gate) from the current, which splits at the gate side
let margins = vector(4)
let current_ratio = i(vinject_oc0)/(1 - i(vinject_oc0))
let loop = ({$voltage_plot}.voltage_ratio_oc0*current_ratio - 1)/({$voltage_plot}.voltage_ratio_oc0 + current_ratio + 2)
let phase = cph(loop)*180/pi
let crossing = 0
meas ac crossing when vdb(loop)=0 fall=1
meas ac phase_at find phase at=$&crossing
let pm_out_code0_deg = 180 + phase_at
let ugf_out_code0_mhz = crossing/1e6
print pm_out_code0_deg ugf_out_code0_mhz
let margins[0] = pm_out_code0_deg
let current_ratio = i(vinject_dc0)/(1 - i(vinject_dc0))
let loop = ({$voltage_plot}.voltage_ratio_dc0*current_ratio - 1)/({$voltage_plot}.voltage_ratio_dc0 + current_ratio + 2)
let phase = cph(loop)*180/pi
let crossing = 0
meas ac crossing when vdb(loop)=0 fall=1
meas ac phase_at find phase at=$&crossing
let pm_dump_code0_deg = 180 + phase_at
let ugf_dump_code0_mhz = crossing/1e6
print pm_dump_code0_deg ugf_dump_code0_mhz
let margins[1] = pm_dump_code0_deg
let current_ratio = i(vinject_oc1)/(1 - i(vinject_oc1))
let loop = ({$voltage_plot}.voltage_ratio_oc1*current_ratio - 1)/({$voltage_plot}.voltage_ratio_oc1 + current_ratio + 2)
let phase = cph(loop)*180/pi
let crossing = 0
meas ac crossing when vdb(loop)=0 fall=1
meas ac phase_at find phase at=$&crossing
let pm_out_code1023_deg = 180 + phase_at
let ugf_out_code1023_mhz = crossing/1e6
print pm_out_code1023_deg ugf_out_code1023_mhz
let margins[2] = pm_out_code1023_deg
let current_ratio = i(vinject_dc1)/(1 - i(vinject_dc1))
let loop = ({$voltage_plot}.voltage_ratio_dc1*current_ratio - 1)/({$voltage_plot}.voltage_ratio_dc1 + current_ratio + 2)
let phase = cph(loop)*180/pi
let crossing = 0
meas ac crossing when vdb(loop)=0 fall=1
meas ac phase_at find phase at=$&crossing
let pm_dump_code1023_deg = 180 + phase_at
let ugf_dump_code1023_mhz = crossing/1e6
print pm_dump_code1023_deg ugf_dump_code1023_mhz
let margins[3] = pm_dump_code1023_deg
let phase_margin_deg = vecmin(margins)
print phase_margin_deg
.endc
.end
