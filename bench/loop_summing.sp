* loop_summing: OUT and DUMP regulated-cascode loop gain

.include ../ip/ladder.sp
.include ../ip/summing_node.sp

* supplies
vavdd avdd 0 {vdd}

* reference stand-in
vvt vt_src 0 0.74
rvt vt_src vt 10k
cvt vt 0 10p

* codes and auto-zero, set per case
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
vsel_az sel_az 0 0
baz az_src 0 v={vdd}*v(sel_az)
raz az_src az 1k

* copy a, OUT loop opened at the amplifier input by 10 Mohm and 1 F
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
xreg_out_a sense_a out_a cmp_a vt az hold_reg_out_a nbias_a pbias_a avdd 0 regulated_cascode
xreg_dump_a dump_a dump_a dl_a vt az hold_reg_dump_a nbias_a pbias_a avdd 0 regulated_cascode
rbreak_a out_a sense_a 10meg
cbreak_a sense_a inject_a 1
vinject_a inject_a 0 dc 0 ac 1

* copy b, DUMP loop opened at the amplifier input by 10 Mohm and 1 F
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
xreg_out_b out_b out_b cmp_b vt az hold_reg_out_b nbias_b pbias_b avdd 0 regulated_cascode
xreg_dump_b sense_b dump_b dl_b vt az hold_reg_dump_b nbias_b pbias_b avdd 0 regulated_cascode
rbreak_b dump_b sense_b 10meg
cbreak_b sense_b inject_b 1
vinject_b inject_b 0 dc 0 ac 1

* The stores hold the terminal level, as after a clean auto-zero. 10 Mohm on 6 pF acts
* only well below the sweep and lets the operating point converge in conversion.
rhold_out_a hold_reg_out_a out_a 10meg
rhold_dump_a hold_reg_dump_a dump_a 10meg
rhold_out_b hold_reg_out_b out_b 10meg
rhold_dump_b hold_reg_dump_b dump_b 10meg

* Start every operating point near the working levels, so the loops never settle on a rail.
.nodeset v(top_a)=0.86 v(out_a)=0.74 v(dump_a)=0.74 v(sense_a)=0.74 v(cmp_a)=0.4 v(dl_a)=0.4 v(xreg_out_a.gate)=0.3 v(xreg_dump_a.gate)=0.3
+ v(top_b)=0.86 v(out_b)=0.74 v(dump_b)=0.74 v(sense_b)=0.74 v(cmp_b)=0.4 v(dl_b)=0.4 v(xreg_out_b.gate)=0.3 v(xreg_dump_b.gate)=0.3

.control

* code0, conversion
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
alter vsel_az = 0
ac dec 20 10k 1g
let loop_out = -v(out_a)/v(sense_a)
let phase_out = cph(loop_out)*180/pi
meas ac ugf_out_conv_code0 when vdb(loop_out)=0 fall=1
meas ac ph_out_conv_code0 find phase_out when vdb(loop_out)=0 fall=1
let pm_out_conv_code0_deg = 180 + ph_out_conv_code0
print pm_out_conv_code0_deg
set pm_out_conv_code0_deg = $&pm_out_conv_code0_deg
let loop_dump = -v(dump_b)/v(sense_b)
let phase_dump = cph(loop_dump)*180/pi
meas ac ugf_dump_conv_code0 when vdb(loop_dump)=0 fall=1
meas ac ph_dump_conv_code0 find phase_dump when vdb(loop_dump)=0 fall=1
let pm_dump_conv_code0_deg = 180 + ph_dump_conv_code0
print pm_dump_conv_code0_deg
set pm_dump_conv_code0_deg = $&pm_dump_conv_code0_deg
op
let ota_out_code0_v = v(xreg_out_a.gate)
let ota_tail_code0_v = v(xreg_out_a.xota.tail)
let ota_dump_code0_v = v(xreg_dump_b.gate)
print ota_out_code0_v ota_tail_code0_v ota_dump_code0_v

* code992, conversion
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
alter vsel_az = 0
ac dec 20 10k 1g
let loop_out = -v(out_a)/v(sense_a)
let phase_out = cph(loop_out)*180/pi
meas ac ugf_out_conv_code992 when vdb(loop_out)=0 fall=1
meas ac ph_out_conv_code992 find phase_out when vdb(loop_out)=0 fall=1
let pm_out_conv_code992_deg = 180 + ph_out_conv_code992
print pm_out_conv_code992_deg
set pm_out_conv_code992_deg = $&pm_out_conv_code992_deg
let loop_dump = -v(dump_b)/v(sense_b)
let phase_dump = cph(loop_dump)*180/pi
meas ac ugf_dump_conv_code992 when vdb(loop_dump)=0 fall=1
meas ac ph_dump_conv_code992 find phase_dump when vdb(loop_dump)=0 fall=1
let pm_dump_conv_code992_deg = 180 + ph_dump_conv_code992
print pm_dump_conv_code992_deg
set pm_dump_conv_code992_deg = $&pm_dump_conv_code992_deg

* code1023, conversion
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
alter vsel_az = 0
ac dec 20 10k 1g
let loop_out = -v(out_a)/v(sense_a)
let phase_out = cph(loop_out)*180/pi
meas ac ugf_out_conv_code1023 when vdb(loop_out)=0 fall=1
meas ac ph_out_conv_code1023 find phase_out when vdb(loop_out)=0 fall=1
let pm_out_conv_code1023_deg = 180 + ph_out_conv_code1023
print pm_out_conv_code1023_deg
set pm_out_conv_code1023_deg = $&pm_out_conv_code1023_deg
let loop_dump = -v(dump_b)/v(sense_b)
let phase_dump = cph(loop_dump)*180/pi
meas ac ugf_dump_conv_code1023 when vdb(loop_dump)=0 fall=1
meas ac ph_dump_conv_code1023 find phase_dump when vdb(loop_dump)=0 fall=1
let pm_dump_conv_code1023_deg = 180 + ph_dump_conv_code1023
print pm_dump_conv_code1023_deg
set pm_dump_conv_code1023_deg = $&pm_dump_conv_code1023_deg
op
let ota_out_code1023_v = v(xreg_out_a.gate)
let ota_tail_code1023_v = v(xreg_out_a.xota.tail)
let ota_dump_code1023_v = v(xreg_dump_b.gate)
print ota_out_code1023_v ota_tail_code1023_v ota_dump_code1023_v

* code0, auto-zero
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
alter vsel_az = 1
ac dec 20 10k 1g
let loop_out = -v(out_a)/v(sense_a)
let phase_out = cph(loop_out)*180/pi
meas ac ugf_out_az_code0 when vdb(loop_out)=0 fall=1
meas ac ph_out_az_code0 find phase_out when vdb(loop_out)=0 fall=1
let pm_out_az_code0_deg = 180 + ph_out_az_code0
print pm_out_az_code0_deg
set pm_out_az_code0_deg = $&pm_out_az_code0_deg
let loop_dump = -v(dump_b)/v(sense_b)
let phase_dump = cph(loop_dump)*180/pi
meas ac ugf_dump_az_code0 when vdb(loop_dump)=0 fall=1
meas ac ph_dump_az_code0 find phase_dump when vdb(loop_dump)=0 fall=1
let pm_dump_az_code0_deg = 180 + ph_dump_az_code0
print pm_dump_az_code0_deg
set pm_dump_az_code0_deg = $&pm_dump_az_code0_deg

* code992, auto-zero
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
alter vsel_az = 1
ac dec 20 10k 1g
let loop_out = -v(out_a)/v(sense_a)
let phase_out = cph(loop_out)*180/pi
meas ac ugf_out_az_code992 when vdb(loop_out)=0 fall=1
meas ac ph_out_az_code992 find phase_out when vdb(loop_out)=0 fall=1
let pm_out_az_code992_deg = 180 + ph_out_az_code992
print pm_out_az_code992_deg
set pm_out_az_code992_deg = $&pm_out_az_code992_deg
let loop_dump = -v(dump_b)/v(sense_b)
let phase_dump = cph(loop_dump)*180/pi
meas ac ugf_dump_az_code992 when vdb(loop_dump)=0 fall=1
meas ac ph_dump_az_code992 find phase_dump when vdb(loop_dump)=0 fall=1
let pm_dump_az_code992_deg = 180 + ph_dump_az_code992
print pm_dump_az_code992_deg
set pm_dump_az_code992_deg = $&pm_dump_az_code992_deg

* code1023, auto-zero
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
alter vsel_az = 1
ac dec 20 10k 1g
let loop_out = -v(out_a)/v(sense_a)
let phase_out = cph(loop_out)*180/pi
meas ac ugf_out_az_code1023 when vdb(loop_out)=0 fall=1
meas ac ph_out_az_code1023 find phase_out when vdb(loop_out)=0 fall=1
let pm_out_az_code1023_deg = 180 + ph_out_az_code1023
print pm_out_az_code1023_deg
set pm_out_az_code1023_deg = $&pm_out_az_code1023_deg
let loop_dump = -v(dump_b)/v(sense_b)
let phase_dump = cph(loop_dump)*180/pi
meas ac ugf_dump_az_code1023 when vdb(loop_dump)=0 fall=1
meas ac ph_dump_az_code1023 find phase_dump when vdb(loop_dump)=0 fall=1
let pm_dump_az_code1023_deg = 180 + ph_dump_az_code1023
print pm_dump_az_code1023_deg
set pm_dump_az_code1023_deg = $&pm_dump_az_code1023_deg

* least margin over every case
let margins = vector(12)
let margins[0] = $pm_out_conv_code0_deg
let margins[1] = $pm_dump_conv_code0_deg
let margins[2] = $pm_out_conv_code992_deg
let margins[3] = $pm_dump_conv_code992_deg
let margins[4] = $pm_out_conv_code1023_deg
let margins[5] = $pm_dump_conv_code1023_deg
let margins[6] = $pm_out_az_code0_deg
let margins[7] = $pm_dump_az_code0_deg
let margins[8] = $pm_out_az_code992_deg
let margins[9] = $pm_dump_az_code992_deg
let margins[10] = $pm_out_az_code1023_deg
let margins[11] = $pm_dump_az_code1023_deg
let phase_margin_deg = vecmin(margins)
print phase_margin_deg
.endc

.end
