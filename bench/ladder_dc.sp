* ladder_dc: ladder with its summing node, terminals in closed loop

.include ../ip/ladder.sp
.include ../ip/summing_node.sp

* supplies
vavdd avdd 0 {vdd}

* reference stand-in
iref avdd top 120u
rref_shunt top avdd 1meg
vvt vt_src 0 0.74
rvt vt_src vt 10k
cvt vt 0 10p
isum avdd ibias_sum 20u

* comparator stand-in, a diode near 0.45 V at 20 uA
xcmp_diode cmp cmp 0 0 sg13_lv_nmos w=0.6u l=1u

* V-I stand-in, ideal code current plus I_off drawn from node_a
iin node_a 0 pwl(0 20.0000u 1.5u 20.0000u 1.501u 139.8828u 4.0u 139.8828u 4.001u 20.0000u 5.5u 20.0000u 5.501u 80.0000u 7.0u 80.0000u 7.001u 79.8828u 8.5u 79.8828u 8.501u 139.8828u 10.0u 139.8828u 10.001u 59.9609u)
cin node_a 0 1p

* codes 0 and 1023 for the two auto-zero phases, then 0 512 511 1023 0101010101
* Both stores start in auto-zero so the operating point is defined. OUT is then zeroed at
* code 0 and DUMP at code 1023, each starting 0.5 us after its code so the main loop
* takes the step, and ending 0.5 us before the code moves on.
vcode9 code9_src 0 pwl(0 0 1.5u 0 1.501u {vdd} 4.0u {vdd} 4.001u 0 5.5u 0 5.501u {vdd} 7.0u {vdd} 7.001u 0 8.5u 0 8.501u {vdd} 10.0u {vdd} 10.001u 0)
rcode9 code9_src code9 1k
vcode8 code8_src 0 pwl(0 0 1.5u 0 1.501u {vdd} 4.0u {vdd} 4.001u 0 7.0u 0 7.001u {vdd})
rcode8 code8_src code8 1k
vcode7 code7_src 0 pwl(0 0 1.5u 0 1.501u {vdd} 4.0u {vdd} 4.001u 0 7.0u 0 7.001u {vdd} 10.0u {vdd} 10.001u 0)
rcode7 code7_src code7 1k
vcode6 code6_src 0 pwl(0 0 1.5u 0 1.501u {vdd} 4.0u {vdd} 4.001u 0 7.0u 0 7.001u {vdd})
rcode6 code6_src code6 1k
vcode5 code5_src 0 pwl(0 0 1.5u 0 1.501u {vdd} 4.0u {vdd} 4.001u 0 7.0u 0 7.001u {vdd} 10.0u {vdd} 10.001u 0)
rcode5 code5_src code5 1k
vcode4 code4_src 0 pwl(0 0 1.5u 0 1.501u {vdd} 4.0u {vdd} 4.001u 0 7.0u 0 7.001u {vdd})
rcode4 code4_src code4 1k
vcode3 code3_src 0 pwl(0 0 1.5u 0 1.501u {vdd} 4.0u {vdd} 4.001u 0 7.0u 0 7.001u {vdd} 10.0u {vdd} 10.001u 0)
rcode3 code3_src code3 1k
vcode2 code2_src 0 pwl(0 0 1.5u 0 1.501u {vdd} 4.0u {vdd} 4.001u 0 7.0u 0 7.001u {vdd})
rcode2 code2_src code2 1k
vcode1 code1_src 0 pwl(0 0 1.5u 0 1.501u {vdd} 4.0u {vdd} 4.001u 0 7.0u 0 7.001u {vdd} 10.0u {vdd} 10.001u 0)
rcode1 code1_src code1 1k
vcode0 code0_src 0 pwl(0 0 1.5u 0 1.501u {vdd} 4.0u {vdd} 4.001u 0 7.0u 0 7.001u {vdd})
rcode0 code0_src code0 1k
vaz_out az_out_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
raz_out az_out_src az_out 1k
vaz_dump az_dump_src 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 2u 0 2.001u {vdd} 3.5u {vdd} 3.501u 0)
raz_dump az_dump_src az_dump 1k

* device under test
xladder code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 top out_ladder dump avdd 0 ladder
vsense out_ladder out 0
xsum out dump node_a cmp az_out az_dump vt ibias_sum avdd 0 summing_node
* wire loads between the ladder, the summing node and the comparator, estimated
cwire_out out 0 200f
cwire_dump dump 0 200f
cwire_cmp cmp 0 100f
cwire_node_a node_a 0 100f

.control
save top out dump node_a cmp xsum.xreg_out.gate xsum.xreg_dump.gate xsum.xreg_a.gate xsum.ref_a vsense#branch vavdd#branch
tran 1n 11.5u
let lsb = 120e-6/1024
let iout = i(vsense)/lsb
meas tran iout_code0_lsb avg iout from=5.4u to=5.5u
meas tran vout_code0 avg v(out) from=5.4u to=5.5u
meas tran vdump_code0 avg v(dump) from=5.4u to=5.5u
meas tran iout_code512_lsb avg iout from=6.9u to=7.0u
meas tran vout_code512 avg v(out) from=6.9u to=7.0u
meas tran vdump_code512 avg v(dump) from=6.9u to=7.0u
meas tran iout_code511_lsb avg iout from=8.4u to=8.5u
meas tran vout_code511 avg v(out) from=8.4u to=8.5u
meas tran vdump_code511 avg v(dump) from=8.4u to=8.5u
meas tran iout_code1023_lsb avg iout from=9.9u to=10.0u
meas tran vout_code1023 avg v(out) from=9.9u to=10.0u
meas tran vdump_code1023 avg v(dump) from=9.9u to=10.0u
meas tran iout_code341_lsb avg iout from=11.4u to=11.5u
meas tran vout_code341 avg v(out) from=11.4u to=11.5u
meas tran vdump_code341 avg v(dump) from=11.4u to=11.5u
let dv = abs(vector(5))
let dv[0] = abs(vout_code0 - vdump_code0)*1e6
let dv[1] = abs(vout_code512 - vdump_code512)*1e6
let dv[2] = abs(vout_code511 - vdump_code511)*1e6
let dv[3] = abs(vout_code1023 - vdump_code1023)*1e6
let dv[4] = abs(vout_code341 - vdump_code341)*1e6
let vout_vdump_uv = vecmax(dv)
print vout_vdump_uv
meas tran top_code0_v avg v(top) from=5.4u to=5.5u
meas tran top_code1023_v avg v(top) from=9.9u to=10.0u
meas tran node_a_v avg v(node_a) from=5.4u to=5.5u
meas tran cmp_code0_v avg v(cmp) from=5.4u to=5.5u
meas tran cmp_code1023_v avg v(cmp) from=9.9u to=10.0u
meas tran gate_out_code0_v avg v(xsum.xreg_out.gate) from=5.4u to=5.5u
meas tran gate_out_code1023_v avg v(xsum.xreg_out.gate) from=9.9u to=10.0u
meas tran gate_dump_code0_v avg v(xsum.xreg_dump.gate) from=5.4u to=5.5u
meas tran gate_dump_code1023_v avg v(xsum.xreg_dump.gate) from=9.9u to=10.0u
meas tran gate_a_v avg v(xsum.xreg_a.gate) from=5.4u to=5.5u
meas tran ref_a_v avg v(xsum.ref_a) from=5.4u to=5.5u
meas tran vavdd_branch_a avg i(vavdd) from=5.4u to=5.5u
let avdd_code0_ua = -vavdd_branch_a*1e6
print avdd_code0_ua
let step_512_lsb = iout_code512_lsb - iout_code511_lsb
print step_512_lsb
.endc

.end
