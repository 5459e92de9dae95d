* ladder_mc: ladder alone, DNL and INL over all 1024 codes

.include ../ip/ladder.sp

* supplies
vavdd avdd 0 {vdd}
vvss vss 0 0

* reference stand-in
iref avdd top 120u
rref_shunt top avdd 1meg

* both terminals held at vt
vout out 0 dc {2*vdd/3} ac 1
vdump dump 0 dc {2*vdd/3} ac 0

* every code in turn, bit k taken from the code number
vcode code 0 0
bcode9 code9_src 0 v={vdd}*(floor((v(code)+0.25)/512) - 2*floor((v(code)+0.25)/1024))
rcode9 code9_src code9 1k
bcode8 code8_src 0 v={vdd}*(floor((v(code)+0.25)/256) - 2*floor((v(code)+0.25)/512))
rcode8 code8_src code8 1k
bcode7 code7_src 0 v={vdd}*(floor((v(code)+0.25)/128) - 2*floor((v(code)+0.25)/256))
rcode7 code7_src code7 1k
bcode6 code6_src 0 v={vdd}*(floor((v(code)+0.25)/64) - 2*floor((v(code)+0.25)/128))
rcode6 code6_src code6 1k
bcode5 code5_src 0 v={vdd}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
rcode5 code5_src code5 1k
bcode4 code4_src 0 v={vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
rcode4 code4_src code4 1k
bcode3 code3_src 0 v={vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
rcode3 code3_src code3 1k
bcode2 code2_src 0 v={vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
rcode2 code2_src code2 1k
bcode1 code1_src 0 v={vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
rcode1 code1_src code1 1k
bcode0 code0_src 0 v={vdd}*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))
rcode0 code0_src code0 1k

xladder code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 top out dump avdd vss ladder

.control
save top vout#branch vdump#branch vvss#branch
dc vcode 0 1023 1

* stop on a sweep that ended early
let iout = i(vout)
if length(iout) lt 1024
  echo "ladder_mc: the sweep stopped early"
  quit 1
end

let lsb = 120e-6/1024
let top_v = v(top)[0]
print top_v

* Gate current and the drivers' off-state leakage leave through vss, read at code 0.
let vss_current_na = i(vvss)[0]*1e9
print vss_current_na

* end-point step, gain against the designed 120 uA
let step = (iout[1023] - iout[0])/1023
let gain_error_pct = (step/lsb - 1)*100
print gain_error_pct

* DNL and INL against the end-point line
let width = (iout[1,1023] - iout[0,1022])/step - 1
let dnl_lsb = vecmax(abs(width))
print dnl_lsb
let deviation = (iout - iout[0])/step - vector(1024)
let inl_lsb = vecmax(abs(deviation))
print inl_lsb
let dnl_512_lsb = width[511]
print dnl_512_lsb

* the next major carries, where a change of unit along the ladder would show
let dnl_256_lsb = width[255]
print dnl_256_lsb
let dnl_128_lsb = width[127]
print dnl_128_lsb
let dnl_64_lsb = width[63]
print dnl_64_lsb

* output capacitance at 1 MHz, codes 0, 1111100000 and 1023
* Each ac run opens a new plot, so every figure is printed where it is made.
alter vcode dc = 0
ac lin 1 1e6 1e6
let cout_code0_pf = -imag(i(vout))/(2*pi*1e6)*1e12
print cout_code0_pf
alter vcode dc = 992
ac lin 1 1e6 1e6
let cout_code992_pf = -imag(i(vout))/(2*pi*1e6)*1e12
print cout_code992_pf
alter vcode dc = 1023
ac lin 1 1e6 1e6
let cout_code1023_pf = -imag(i(vout))/(2*pi*1e6)*1e12
print cout_code1023_pf
alter vout acmag = 0
alter vdump acmag = 1
alter vcode dc = 0
ac lin 1 1e6 1e6
let cdump_code0_pf = -imag(i(vdump))/(2*pi*1e6)*1e12
print cdump_code0_pf
alter vcode dc = 992
ac lin 1 1e6 1e6
let cdump_code992_pf = -imag(i(vdump))/(2*pi*1e6)*1e12
print cdump_code992_pf
alter vcode dc = 1023
ac lin 1 1e6 1e6
let cdump_code1023_pf = -imag(i(vdump))/(2*pi*1e6)*1e12
print cdump_code1023_pf
.endc

.end
