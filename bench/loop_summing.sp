* loop_summing: OUT and DUMP regulated-cascode loop gain

.include ../ip/ladder.sp
.include ../ip/summing_node.sp
.include ../ip/voltage_to_current.sp

* supplies
vavdd avdd 0 {vdd}

* reference stand-in, two thirds of the supply behind the divider's 67 kohm
* Each copy has a vt of its own, as each summing node has in the converter, so no
* copy loads another's vt with its stores.
vvt vt_src 0 {2*vdd/3}

* codes, set per case

vsel9 sel9 0 0
bcode9 code9_src 0 v={vdd}*v(sel9)
rcode9 code9_src code9 1k
vsel8 sel8 0 0
bcode8 code8_src 0 v={vdd}*v(sel8)
rcode8 code8_src code8 1k
vsel7 sel7 0 0
bcode7 code7_src 0 v={vdd}*v(sel7)
rcode7 code7_src code7 1k
vsel6 sel6 0 0
bcode6 code6_src 0 v={vdd}*v(sel6)
rcode6 code6_src code6 1k
vsel5 sel5 0 0
bcode5 code5_src 0 v={vdd}*v(sel5)
rcode5 code5_src code5 1k
vsel4 sel4 0 0
bcode4 code4_src 0 v={vdd}*v(sel4)
rcode4 code4_src code4 1k
vsel3 sel3 0 0
bcode3 code3_src 0 v={vdd}*v(sel3)
rcode3 code3_src code3 1k
vsel2 sel2 0 0
bcode2 code2_src 0 v={vdd}*v(sel2)
rcode2 code2_src code2 1k
vsel1 sel1 0 0
bcode1 code1_src 0 v={vdd}*v(sel1)
rcode1 code1_src code1 1k
vsel0 sel0 0 0
bcode0 code0_src 0 v={vdd}*v(sel0)
rcode0 code0_src code0 1k

* auto-zero controls, high or low for good
* Each DUMP instance takes the larger held capacitor that the summing node gives DUMP.
vaz_on az_on_src 0 {vdd}
raz_on az_on_src az_on 1k
vaz_off az_off_src 0 0
raz_off az_off_src az_off 1k

* copy a, OUT loop in conversion, opened at the main input
* bias stand-in, the summing node's bias master at 20 uA
isum_a avdd nbias_a 20u
xnb_a nbias_a nbias_a 0 0 sg13_lv_nmos w=4u l=1u
xpn_a pbias_a nbias_a 0 0 sg13_lv_nmos w=4u l=1u
xpd_a pbias_a pbias_a avdd avdd sg13_lv_pmos w=16u l=1u
iref_a avdd top_a 120u
rref_a top_a avdd 1meg
xladder_a code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 top_a out_a dump_a avdd 0 ladder
cwire_out_a out_a 0 200f
cwire_dump_a dump_a 0 200f
* comparator and dummy-load stand-ins
xcmp_a cmp_a cmp_a 0 0 sg13_lv_nmos w=28u l=1u ng=4
xdl_a dl_a dl_a 0 0 sg13_lv_nmos w=28u l=1u ng=4
rvt_a vt_src vt_a 67k
cvt_a vt_a 0 2p
xreg_out_a sense_a out_a cmp_a vt_a az_off hold_out_a hold_out_a held_vt_out_a nbias_a pbias_a avdd 0 regulated_cascode
xreg_dump_a dump_a dump_a dl_a vt_a az_off hold_dump_a hold_dump_a held_vt_dump_a nbias_a pbias_a avdd 0 regulated_cascode held_side=64u
rbreak_a out_a sense_a 10meg
cbreak_a sense_a inject_a 1
vinject_a inject_a 0 dc 0 ac 1
rhold_out_a hold_out_a out_a 10meg
rhold_dump_a hold_dump_a dump_a 10meg

* copy b, DUMP loop in conversion, opened at the main input
* bias stand-in, the summing node's bias master at 20 uA
isum_b avdd nbias_b 20u
xnb_b nbias_b nbias_b 0 0 sg13_lv_nmos w=4u l=1u
xpn_b pbias_b nbias_b 0 0 sg13_lv_nmos w=4u l=1u
xpd_b pbias_b pbias_b avdd avdd sg13_lv_pmos w=16u l=1u
iref_b avdd top_b 120u
rref_b top_b avdd 1meg
xladder_b code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 top_b out_b dump_b avdd 0 ladder
cwire_out_b out_b 0 200f
cwire_dump_b dump_b 0 200f
* comparator and dummy-load stand-ins
xcmp_b cmp_b cmp_b 0 0 sg13_lv_nmos w=28u l=1u ng=4
xdl_b dl_b dl_b 0 0 sg13_lv_nmos w=28u l=1u ng=4
rvt_b vt_src vt_b 67k
cvt_b vt_b 0 2p
xreg_out_b out_b out_b cmp_b vt_b az_off hold_out_b hold_out_b held_vt_out_b nbias_b pbias_b avdd 0 regulated_cascode
xreg_dump_b sense_b dump_b dl_b vt_b az_off hold_dump_b hold_dump_b held_vt_dump_b nbias_b pbias_b avdd 0 regulated_cascode held_side=64u
rbreak_b dump_b sense_b 10meg
cbreak_b sense_b inject_b 1
vinject_b inject_b 0 dc 0 ac 1
rhold_out_b hold_out_b out_b 10meg
rhold_dump_b hold_dump_b dump_b 10meg

* copy c, OUT loop in auto-zero, opened at the auxiliary input
* bias stand-in, the summing node's bias master at 20 uA
isum_c avdd nbias_c 20u
xnb_c nbias_c nbias_c 0 0 sg13_lv_nmos w=4u l=1u
xpn_c pbias_c nbias_c 0 0 sg13_lv_nmos w=4u l=1u
xpd_c pbias_c pbias_c avdd avdd sg13_lv_pmos w=16u l=1u
iref_c avdd top_c 120u
rref_c top_c avdd 1meg
xladder_c code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 top_c out_c dump_c avdd 0 ladder
cwire_out_c out_c 0 200f
cwire_dump_c dump_c 0 200f
* comparator and dummy-load stand-ins
xcmp_c cmp_c cmp_c 0 0 sg13_lv_nmos w=28u l=1u ng=4
xdl_c dl_c dl_c 0 0 sg13_lv_nmos w=28u l=1u ng=4
rvt_c vt_src vt_c 67k
cvt_c vt_c 0 2p
xreg_out_c out_c out_c cmp_c vt_c az_on hold_out_c aux_c held_vt_out_c nbias_c pbias_c avdd 0 regulated_cascode
xreg_dump_c dump_c dump_c dl_c vt_c az_off hold_dump_c hold_dump_c held_vt_dump_c nbias_c pbias_c avdd 0 regulated_cascode held_side=64u
rbreak_c hold_out_c aux_c 10meg
cbreak_c aux_c inject_c 1
vinject_c inject_c 0 dc 0 ac 1
rhold_dump_c hold_dump_c dump_c 10meg

* copy d, DUMP loop in auto-zero, opened at the auxiliary input
* bias stand-in, the summing node's bias master at 20 uA
isum_d avdd nbias_d 20u
xnb_d nbias_d nbias_d 0 0 sg13_lv_nmos w=4u l=1u
xpn_d pbias_d nbias_d 0 0 sg13_lv_nmos w=4u l=1u
xpd_d pbias_d pbias_d avdd avdd sg13_lv_pmos w=16u l=1u
iref_d avdd top_d 120u
rref_d top_d avdd 1meg
xladder_d code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 top_d out_d dump_d avdd 0 ladder
cwire_out_d out_d 0 200f
cwire_dump_d dump_d 0 200f
* comparator and dummy-load stand-ins
xcmp_d cmp_d cmp_d 0 0 sg13_lv_nmos w=28u l=1u ng=4
xdl_d dl_d dl_d 0 0 sg13_lv_nmos w=28u l=1u ng=4
rvt_d vt_src vt_d 67k
cvt_d vt_d 0 2p
xreg_out_d out_d out_d cmp_d vt_d az_off hold_out_d hold_out_d held_vt_out_d nbias_d pbias_d avdd 0 regulated_cascode
xreg_dump_d dump_d dump_d dl_d vt_d az_on hold_dump_d aux_d held_vt_dump_d nbias_d pbias_d avdd 0 regulated_cascode held_side=64u
rbreak_d hold_dump_d aux_d 10meg
cbreak_d aux_d inject_d 1
vinject_d inject_d 0 dc 0 ac 1
rhold_out_d hold_out_d out_d 10meg

* copies e and f, A loop with the V-I converter at 0.1 V and 0.7 V input, opened at the
* OTA input; the summing node's bias, A reference and I_f around it
vhalf_e half_e_src 0 0.05
vhalf_f half_f_src 0 0.35
isum_e avdd nbias_e 20u
xnb_e nbias_e nbias_e 0 0 sg13_lv_nmos w=4u l=1u
xpn_e pbias_e nbias_e 0 0 sg13_lv_nmos w=4u l=1u
xpd_e pbias_e pbias_e avdd avdd sg13_lv_pmos w=16u l=1u
xba_e nba_e pbias_e avdd avdd sg13_lv_pmos w=1.6u l=1u
xbad_e nba_e nba_e 0 0 sg13_lv_nmos w=2u l=1u
xrs_e ref_e nbias_e 0 0 sg13_lv_nmos w=2u l=1u
xrr_e avdd ref_e 0 rppd w=1u l=72u
xrc_e ref_e avdd cap_cmim w=26u l=26u
xfeed_e node_e pbias_e avdd avdd sg13_lv_pmos w=138.2u l=1u ng=9
cwire_node_e node_e 0 150f
rhalf_e half_e_src half_e 1k
ivi_e avdd ibias_e 10u
xvi_e half_e node_e ibias_e avdd 0 voltage_to_current
xcmp_e cmp_e cmp_e 0 0 sg13_lv_nmos w=28u l=1u ng=4
xreg_a_e sense_e node_e cmp_e ref_e nba_e avdd 0 input_cascode
rbreak_e node_e sense_e 10meg
cbreak_e sense_e inject_e 1
vinject_e inject_e 0 dc 0 ac 1
isum_f avdd nbias_f 20u
xnb_f nbias_f nbias_f 0 0 sg13_lv_nmos w=4u l=1u
xpn_f pbias_f nbias_f 0 0 sg13_lv_nmos w=4u l=1u
xpd_f pbias_f pbias_f avdd avdd sg13_lv_pmos w=16u l=1u
xba_f nba_f pbias_f avdd avdd sg13_lv_pmos w=1.6u l=1u
xbad_f nba_f nba_f 0 0 sg13_lv_nmos w=2u l=1u
xrs_f ref_f nbias_f 0 0 sg13_lv_nmos w=2u l=1u
xrr_f avdd ref_f 0 rppd w=1u l=72u
xrc_f ref_f avdd cap_cmim w=26u l=26u
xfeed_f node_f pbias_f avdd avdd sg13_lv_pmos w=138.2u l=1u ng=9
cwire_node_f node_f 0 150f
rhalf_f half_f_src half_f 1k
ivi_f avdd ibias_f 10u
xvi_f half_f node_f ibias_f avdd 0 voltage_to_current
xcmp_f cmp_f cmp_f 0 0 sg13_lv_nmos w=28u l=1u ng=4
xreg_a_f sense_f node_f cmp_f ref_f nba_f avdd 0 input_cascode
rbreak_f node_f sense_f 10meg
cbreak_f sense_f inject_f 1
vinject_f inject_f 0 dc 0 ac 1

* In conversion the stores hold the terminal level, as after a clean auto-zero. 10 Mohm on
* the store acts only well below the sweep and lets the operating point converge.

* Start every operating point near the working levels, so the loops never settle on a rail.
.nodeset v(top_a)=0.86 v(out_a)=0.74 v(dump_a)=0.74 v(cmp_a)=0.4 v(dl_a)=0.4 v(xreg_out_a.gate)=0.3 v(xreg_dump_a.gate)=0.3
+ v(top_b)=0.86 v(out_b)=0.74 v(dump_b)=0.74 v(cmp_b)=0.4 v(dl_b)=0.4 v(xreg_out_b.gate)=0.3 v(xreg_dump_b.gate)=0.3
+ v(top_c)=0.86 v(out_c)=0.74 v(dump_c)=0.74 v(cmp_c)=0.4 v(dl_c)=0.4 v(xreg_out_c.gate)=0.3 v(xreg_dump_c.gate)=0.3
+ v(top_d)=0.86 v(out_d)=0.74 v(dump_d)=0.74 v(cmp_d)=0.4 v(dl_d)=0.4 v(xreg_out_d.gate)=0.3 v(xreg_dump_d.gate)=0.3
+ v(node_e)=1.0 v(sense_e)=1.0 v(cmp_e)=0.4 v(node_f)=1.0 v(sense_f)=1.0 v(cmp_f)=0.4

.control

* code0
alter vsel0 = 0
alter vsel1 = 0
alter vsel2 = 0
alter vsel3 = 0
alter vsel4 = 0
alter vsel5 = 0
alter vsel6 = 0
alter vsel7 = 0
alter vsel8 = 0
alter vsel9 = 0
ac dec 20 10k 1g
let loop = -v(out_a)/v(sense_a)
let phase = cph(loop)*180/pi
meas ac ugf_out_conv_code0 when vdb(loop)=0 fall=1
meas ac ph_out_conv_code0 find phase when vdb(loop)=0 fall=1
let pm_out_conv_code0_deg = 180 + ph_out_conv_code0
print pm_out_conv_code0_deg
set pm_out_conv_code0_deg = $&pm_out_conv_code0_deg
let loop = -v(node_e)/v(sense_e)
let phase = cph(loop)*180/pi
meas ac ugf_a_low when vdb(loop)=0 fall=1
meas ac ph_a_low find phase when vdb(loop)=0 fall=1
let pm_a_input_low_deg = 180 + ph_a_low
print pm_a_input_low_deg
set pm_a_input_low_deg = $&pm_a_input_low_deg
let loop = -v(node_f)/v(sense_f)
let phase = cph(loop)*180/pi
meas ac ugf_a_high when vdb(loop)=0 fall=1
meas ac ph_a_high find phase when vdb(loop)=0 fall=1
let pm_a_input_high_deg = 180 + ph_a_high
print pm_a_input_high_deg
set pm_a_input_high_deg = $&pm_a_input_high_deg
let loop = -v(dump_b)/v(sense_b)
let phase = cph(loop)*180/pi
meas ac ugf_dump_conv_code0 when vdb(loop)=0 fall=1
meas ac ph_dump_conv_code0 find phase when vdb(loop)=0 fall=1
let pm_dump_conv_code0_deg = 180 + ph_dump_conv_code0
print pm_dump_conv_code0_deg
set pm_dump_conv_code0_deg = $&pm_dump_conv_code0_deg
let loop = -v(hold_out_c)/v(aux_c)
let phase = cph(loop)*180/pi
meas ac ugf_out_az_code0 when vdb(loop)=0 fall=1
meas ac ph_out_az_code0 find phase when vdb(loop)=0 fall=1
let pm_out_az_code0_deg = 180 + ph_out_az_code0
print pm_out_az_code0_deg
set pm_out_az_code0_deg = $&pm_out_az_code0_deg
let loop = -v(hold_dump_d)/v(aux_d)
let phase = cph(loop)*180/pi
meas ac ugf_dump_az_code0 when vdb(loop)=0 fall=1
meas ac ph_dump_az_code0 find phase when vdb(loop)=0 fall=1
let pm_dump_az_code0_deg = 180 + ph_dump_az_code0
print pm_dump_az_code0_deg
set pm_dump_az_code0_deg = $&pm_dump_az_code0_deg
op
let ota_out_code0_v = v(xreg_out_a.gate)
let ota_tail_code0_v = v(xreg_out_a.xota.tail)
let ota_dump_code0_v = v(xreg_dump_b.gate)
print ota_out_code0_v ota_tail_code0_v ota_dump_code0_v

* code992
alter vsel0 = 0
alter vsel1 = 0
alter vsel2 = 0
alter vsel3 = 0
alter vsel4 = 0
alter vsel5 = 1
alter vsel6 = 1
alter vsel7 = 1
alter vsel8 = 1
alter vsel9 = 1
ac dec 20 10k 1g
let loop = -v(out_a)/v(sense_a)
let phase = cph(loop)*180/pi
meas ac ugf_out_conv_code992 when vdb(loop)=0 fall=1
meas ac ph_out_conv_code992 find phase when vdb(loop)=0 fall=1
let pm_out_conv_code992_deg = 180 + ph_out_conv_code992
print pm_out_conv_code992_deg
set pm_out_conv_code992_deg = $&pm_out_conv_code992_deg
let loop = -v(dump_b)/v(sense_b)
let phase = cph(loop)*180/pi
meas ac ugf_dump_conv_code992 when vdb(loop)=0 fall=1
meas ac ph_dump_conv_code992 find phase when vdb(loop)=0 fall=1
let pm_dump_conv_code992_deg = 180 + ph_dump_conv_code992
print pm_dump_conv_code992_deg
set pm_dump_conv_code992_deg = $&pm_dump_conv_code992_deg
let loop = -v(hold_out_c)/v(aux_c)
let phase = cph(loop)*180/pi
meas ac ugf_out_az_code992 when vdb(loop)=0 fall=1
meas ac ph_out_az_code992 find phase when vdb(loop)=0 fall=1
let pm_out_az_code992_deg = 180 + ph_out_az_code992
print pm_out_az_code992_deg
set pm_out_az_code992_deg = $&pm_out_az_code992_deg
let loop = -v(hold_dump_d)/v(aux_d)
let phase = cph(loop)*180/pi
meas ac ugf_dump_az_code992 when vdb(loop)=0 fall=1
meas ac ph_dump_az_code992 find phase when vdb(loop)=0 fall=1
let pm_dump_az_code992_deg = 180 + ph_dump_az_code992
print pm_dump_az_code992_deg
set pm_dump_az_code992_deg = $&pm_dump_az_code992_deg

* code1023
alter vsel0 = 1
alter vsel1 = 1
alter vsel2 = 1
alter vsel3 = 1
alter vsel4 = 1
alter vsel5 = 1
alter vsel6 = 1
alter vsel7 = 1
alter vsel8 = 1
alter vsel9 = 1
ac dec 20 10k 1g
let loop = -v(out_a)/v(sense_a)
let phase = cph(loop)*180/pi
meas ac ugf_out_conv_code1023 when vdb(loop)=0 fall=1
meas ac ph_out_conv_code1023 find phase when vdb(loop)=0 fall=1
let pm_out_conv_code1023_deg = 180 + ph_out_conv_code1023
print pm_out_conv_code1023_deg
set pm_out_conv_code1023_deg = $&pm_out_conv_code1023_deg
let loop = -v(dump_b)/v(sense_b)
let phase = cph(loop)*180/pi
meas ac ugf_dump_conv_code1023 when vdb(loop)=0 fall=1
meas ac ph_dump_conv_code1023 find phase when vdb(loop)=0 fall=1
let pm_dump_conv_code1023_deg = 180 + ph_dump_conv_code1023
print pm_dump_conv_code1023_deg
set pm_dump_conv_code1023_deg = $&pm_dump_conv_code1023_deg
let loop = -v(hold_out_c)/v(aux_c)
let phase = cph(loop)*180/pi
meas ac ugf_out_az_code1023 when vdb(loop)=0 fall=1
meas ac ph_out_az_code1023 find phase when vdb(loop)=0 fall=1
let pm_out_az_code1023_deg = 180 + ph_out_az_code1023
print pm_out_az_code1023_deg
set pm_out_az_code1023_deg = $&pm_out_az_code1023_deg
let loop = -v(hold_dump_d)/v(aux_d)
let phase = cph(loop)*180/pi
meas ac ugf_dump_az_code1023 when vdb(loop)=0 fall=1
meas ac ph_dump_az_code1023 find phase when vdb(loop)=0 fall=1
let pm_dump_az_code1023_deg = 180 + ph_dump_az_code1023
print pm_dump_az_code1023_deg
set pm_dump_az_code1023_deg = $&pm_dump_az_code1023_deg
op
let ota_out_code1023_v = v(xreg_out_a.gate)
let ota_tail_code1023_v = v(xreg_out_a.xota.tail)
let ota_dump_code1023_v = v(xreg_dump_b.gate)
print ota_out_code1023_v ota_tail_code1023_v ota_dump_code1023_v

* least margin over every case
let margins = vector(14)
let margins[0] = $pm_out_conv_code0_deg
let margins[1] = $pm_dump_conv_code0_deg
let margins[2] = $pm_out_az_code0_deg
let margins[3] = $pm_dump_az_code0_deg
let margins[4] = $pm_out_conv_code992_deg
let margins[5] = $pm_dump_conv_code992_deg
let margins[6] = $pm_out_az_code992_deg
let margins[7] = $pm_dump_az_code992_deg
let margins[8] = $pm_out_conv_code1023_deg
let margins[9] = $pm_dump_conv_code1023_deg
let margins[10] = $pm_out_az_code1023_deg
let margins[11] = $pm_dump_az_code1023_deg
let margins[12] = $pm_a_input_low_deg
let margins[13] = $pm_a_input_high_deg
let phase_margin_deg = vecmin(margins)
print phase_margin_deg
.endc

.end
