* ladder_alone: drawn ladder by itself, DNL and INL over all 1024 codes

.include ../ip/ladder.sp

* supplies
vavdd avdd 0 {vdd}
vvss vss 0 0

* reference current, a 4:1 PMOS mirror as in the reference block
iref_master master 0 30u
xpdiode1 master master avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xpdiode2 master master avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xpdiode3 master master avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xptop1 top master avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xptop2 top master avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xptop3 top master avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xptop4 top master avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xptop5 top master avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xptop6 top master avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xptop7 top master avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xptop8 top master avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xptop9 top master avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xptop10 top master avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xptop11 top master avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xptop12 top master avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2

* both terminals held at vt
vout out 0 {2*vdd/3}
vdump dump 0 {2*vdd/3}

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
save top vout#branch vdump#branch
dc vcode 0 1023 1

* stop on a sweep that ended early
let iout = i(vout)
let idump = i(vdump)
if length(iout) ne 1024
  echo "ladder_alone: the sweep stopped after $&length(iout) codes"
  quit 1
end

* print the ladder's operating point at code 0
let top_v = v(top)[0]
print top_v
let itop_ua = (iout[0] + idump[0])*1e6
print itop_ua

* check that the full-scale current reaches out
let swing_ua = (iout[1023] - iout[0])*1e6
print swing_ua
if abs(swing_ua) lt 100
  echo "ladder_alone: out moved $&swing_ua uA over the codes, the codes did not reach the switches"
  quit 1
end

* DNL and INL against the end-point line
let step = (iout[1023] - iout[0])/1023
let width = (iout[1,1023] - iout[0,1022])/step - 1
let dnl_lsb = vecmax(abs(width))
print dnl_lsb
let deviation = (iout - iout[0])/step - vector(1024)
let inl_lsb = vecmax(abs(deviation))
print inl_lsb
let dnl_512_lsb = width[511]
print dnl_512_lsb
.endc

.end
