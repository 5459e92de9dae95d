* ladder_mc: ladder alone, major-transition DNL from bit currents

.include ../ip/ladder.sp

* supplies
vavdd avdd 0 {vdd}

* reference stand-in
iref avdd top 120u
rref_shunt top avdd 1meg

* terminals forced to one voltage
vout out 0 0.74
vdump dump 0 0.74

* one bit at a time, bit k at sel = k+1, all off at sel = 0
vsel sel 0 0
bcode9 code9_src 0 v={vdd}*(abs(v(sel)-10) < 0.5)
rcode9 code9_src code9 1k
bcode8 code8_src 0 v={vdd}*(abs(v(sel)-9) < 0.5)
rcode8 code8_src code8 1k
bcode7 code7_src 0 v={vdd}*(abs(v(sel)-8) < 0.5)
rcode7 code7_src code7 1k
bcode6 code6_src 0 v={vdd}*(abs(v(sel)-7) < 0.5)
rcode6 code6_src code6 1k
bcode5 code5_src 0 v={vdd}*(abs(v(sel)-6) < 0.5)
rcode5 code5_src code5 1k
bcode4 code4_src 0 v={vdd}*(abs(v(sel)-5) < 0.5)
rcode4 code4_src code4 1k
bcode3 code3_src 0 v={vdd}*(abs(v(sel)-4) < 0.5)
rcode3 code3_src code3 1k
bcode2 code2_src 0 v={vdd}*(abs(v(sel)-3) < 0.5)
rcode2 code2_src code2 1k
bcode1 code1_src 0 v={vdd}*(abs(v(sel)-2) < 0.5)
rcode1 code1_src code1 1k
bcode0 code0_src 0 v={vdd}*(abs(v(sel)-1) < 0.5)
rcode0 code0_src code0 1k

xladder code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 top out dump avdd 0 ladder

.control
save top vout#branch
dc vsel 0 10 1
let lsb = 120e-6/1024
let iout = i(vout)
meas dc top_v find v(top) at=0
meas dc ibit0 find iout at=1
meas dc ibit1 find iout at=2
meas dc ibit2 find iout at=3
meas dc ibit3 find iout at=4
meas dc ibit4 find iout at=5
meas dc ibit5 find iout at=6
meas dc ibit6 find iout at=7
meas dc ibit7 find iout at=8
meas dc ibit8 find iout at=9
meas dc ibit9 find iout at=10

* carry step into bit k, less one LSB
let lower = ibit0
let dnl = vector(9)
let dnl_carry1_lsb = (ibit1 - lower)/lsb - 1
let dnl[0] = dnl_carry1_lsb
let lower = lower + ibit1
print dnl_carry1_lsb
let dnl_carry2_lsb = (ibit2 - lower)/lsb - 1
let dnl[1] = dnl_carry2_lsb
let lower = lower + ibit2
print dnl_carry2_lsb
let dnl_carry3_lsb = (ibit3 - lower)/lsb - 1
let dnl[2] = dnl_carry3_lsb
let lower = lower + ibit3
print dnl_carry3_lsb
let dnl_carry4_lsb = (ibit4 - lower)/lsb - 1
let dnl[3] = dnl_carry4_lsb
let lower = lower + ibit4
print dnl_carry4_lsb
let dnl_carry5_lsb = (ibit5 - lower)/lsb - 1
let dnl[4] = dnl_carry5_lsb
let lower = lower + ibit5
print dnl_carry5_lsb
let dnl_carry6_lsb = (ibit6 - lower)/lsb - 1
let dnl[5] = dnl_carry6_lsb
let lower = lower + ibit6
print dnl_carry6_lsb
let dnl_carry7_lsb = (ibit7 - lower)/lsb - 1
let dnl[6] = dnl_carry7_lsb
let lower = lower + ibit7
print dnl_carry7_lsb
let dnl_carry8_lsb = (ibit8 - lower)/lsb - 1
let dnl[7] = dnl_carry8_lsb
let lower = lower + ibit8
print dnl_carry8_lsb
let dnl_carry9_lsb = (ibit9 - lower)/lsb - 1
let dnl[8] = dnl_carry9_lsb
let lower = lower + ibit9
print dnl_carry9_lsb
let msb_lsb = ibit9/lsb
print msb_lsb
let dnl_major_lsb = vecmax(abs(dnl))
print dnl_major_lsb
.endc

.end
