* summing_settle: out current settling in a conversion frame

.include ../ip/ladder.sp
.include ../ip/summing_node.sp

* supplies
vavdd avdd 0 {vdd}

* reference stand-in
iref avdd top 120u
rref_shunt top avdd 1meg
vvt vt_src 0 {2*vdd/3}
rvt vt_src vt 67k
cvt vt 0 2p
isum avdd ibias_sum 20u

* comparator stand-in, a diode near 0.45 V at 20 uA with clamps for both signs
xcmp_diode cmp cmp 0 0 sg13_lv_nmos w=0.6u l=1u
vclamp_nsrc clamp_nsrc 0 0.15
xclamp_high cmp cmp clamp_nsrc 0 sg13_lv_nmos w=20u l=0.13u
vclamp_psrc clamp_psrc 0 0.75
xclamp_low cmp cmp clamp_psrc avdd sg13_lv_pmos w=20u l=0.13u

* V-I stand-in at 0.1 V input
iin node_a 0 20u
cin node_a 0 1p

* Each trial bit goes high 5 ns after its rising edge and low one period later, as when
* every decision rejects it.
vcode9 code9_src 0 pwl(0 0 338.33n 0 339.33n {vdd} 505.00n {vdd} 506.00n 0)
rcode9 code9_src code9 1k
vcode8 code8_src 0 pwl(0 0 505.00n 0 506.00n {vdd} 671.67n {vdd} 672.67n 0)
rcode8 code8_src code8 1k
vcode7 code7_src 0 pwl(0 0 671.67n 0 672.67n {vdd} 838.33n {vdd} 839.33n 0)
rcode7 code7_src code7 1k
vcode6 code6_src 0 pwl(0 0 838.33n 0 839.33n {vdd} 1005.00n {vdd} 1006.00n 0)
rcode6 code6_src code6 1k
vcode5 code5_src 0 pwl(0 0 1005.00n 0 1006.00n {vdd} 1171.67n {vdd} 1172.67n 0)
rcode5 code5_src code5 1k
vcode4 code4_src 0 pwl(0 0 1171.67n 0 1172.67n {vdd} 1338.33n {vdd} 1339.33n 0)
rcode4 code4_src code4 1k
vcode3 code3_src 0 0
rcode3 code3_src code3 1k
vcode2 code2_src 0 0
rcode2 code2_src code2 1k
vcode1 code1_src 0 0
rcode1 code1_src code1 1k
vcode0 code0_src 0 0
rcode0 code0_src code0 1k

* The frame starts at R0 with the auto-zero code already on the ladder. OUT is held in
* auto-zero from the start, as after reset, until F1; DUMP keeps the store of an earlier
* frame, made here at code 0. Each trial reaches the ladder 5 ns after its rising edge.
vaz_out az_out_src 0 pwl(0 {vdd} 250.00n {vdd} 251.00n 0)
raz_out az_out_src az_out 1k
vaz_dump az_dump_src 0 pwl(0 {vdd} 40n {vdd} 41n 0)
raz_dump az_dump_src az_dump 1k

* device under test
xladder code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 top out_ladder dump_ladder avdd 0 ladder
vsense_out out_ladder out 0
vsense_dump dump_ladder dump 0
xsum out dump node_a cmp az_out az_dump vt ibias_sum avdd 0 summing_node
* wire loads between the ladder, the summing node and the comparator, estimated
cwire_out out 0 200f
cwire_dump dump 0 200f
cwire_cmp cmp 0 100f
cwire_node_a node_a 0 100f

.control
save out dump vsense_out#branch vsense_dump#branch
tran 0.2n 1334.3n
let lsb = 120e-6/1024
let iout = i(vsense_out)
let itotal = i(vsense_out) + i(vsense_dump)

* settled ladder current at code 0, before the MSB trial, and each trial averaged over
* the preamp's window from the falling edge to the next rising edge
* Each residue is taken against the binary share of this current, so it also carries the
* static ladder error, which is under 1 LSB at typical.
meas tran itotal_settled avg itotal from=293.33n to=333.33n
let vdiff = v(out) - v(dump)
meas tran terminals_settled avg vdiff from=293.33n to=333.33n
let terminals_uv = terminals_settled*1e6
print terminals_uv

let residues = vector(6)
meas tran iout_bit9 avg iout from=416.67n to=500.00n
let residue_bit9_lsb = (iout_bit9 - itotal_settled*512/1024)/lsb
print residue_bit9_lsb
let residues[0] = abs(residue_bit9_lsb)
meas tran iout_bit8 avg iout from=583.33n to=666.67n
let residue_bit8_lsb = (iout_bit8 - itotal_settled*256/1024)/lsb
print residue_bit8_lsb
let residues[1] = abs(residue_bit8_lsb)
meas tran iout_bit7 avg iout from=750.00n to=833.33n
let residue_bit7_lsb = (iout_bit7 - itotal_settled*128/1024)/lsb
print residue_bit7_lsb
let residues[2] = abs(residue_bit7_lsb)
meas tran iout_bit6 avg iout from=916.67n to=1000.00n
let residue_bit6_lsb = (iout_bit6 - itotal_settled*64/1024)/lsb
print residue_bit6_lsb
let residues[3] = abs(residue_bit6_lsb)
meas tran iout_bit5 avg iout from=1083.33n to=1166.67n
let residue_bit5_lsb = (iout_bit5 - itotal_settled*32/1024)/lsb
print residue_bit5_lsb
let residues[4] = abs(residue_bit5_lsb)
meas tran iout_bit4 avg iout from=1250.00n to=1333.33n
let residue_bit4_lsb = (iout_bit4 - itotal_settled*16/1024)/lsb
print residue_bit4_lsb
let residues[5] = abs(residue_bit4_lsb)
let residue_msb_lsb = residue_bit9_lsb
print residue_msb_lsb
let residue_worst_lsb = vecmax(residues)
print residue_worst_lsb
.endc

.end
