linearity: ladder transfer over all 1024 codes with its summing node and comparator load
.include ../ip/ladder.sp
.include ../ip/summing_node.sp
.include ../ip/comparator.sp

* Give every node a 1 Tohm path to ground so the auto-zero operating points converge.
.option rshunt=1e12

* supplies
vavdd avdd 0 {vdd}

* Feed the ladder and the biases as the reference block does, with its output
* resistance at the ladder top, vt at two thirds of the supply and its bias currents.
iref avdd top 120u
rref_output avdd top 400k
bvt vt_source 0 v={vdd}*2/3
rvt vt_source vt 100k
cvt vt 0 2p
ibias_sum avdd ibias_sum 20u
ibias_cmp avdd ibias_cmp 10u

* Decode the swept code into the ten code inputs, each through 1 kohm
* Round the swept value first. At a whole code the last bits of code_value moved
* floor() between two codes during the iterations, and the operating points at
* 128, 256 and 512 failed.
.func bit_of(n, weight) {floor(n/weight) - 2*floor(n/(2*weight))}
vcode code_value 0 0
bcode9 code9_source 0 v={vdd}*bit_of(floor(v(code_value) + 0.5), 512)
bcode8 code8_source 0 v={vdd}*bit_of(floor(v(code_value) + 0.5), 256)
bcode7 code7_source 0 v={vdd}*bit_of(floor(v(code_value) + 0.5), 128)
bcode6 code6_source 0 v={vdd}*bit_of(floor(v(code_value) + 0.5), 64)
bcode5 code5_source 0 v={vdd}*bit_of(floor(v(code_value) + 0.5), 32)
bcode4 code4_source 0 v={vdd}*bit_of(floor(v(code_value) + 0.5), 16)
bcode3 code3_source 0 v={vdd}*bit_of(floor(v(code_value) + 0.5), 8)
bcode2 code2_source 0 v={vdd}*bit_of(floor(v(code_value) + 0.5), 4)
bcode1 code1_source 0 v={vdd}*bit_of(floor(v(code_value) + 0.5), 2)
bcode0 code0_source 0 v={vdd}*bit_of(floor(v(code_value) + 0.5), 1)
rcode9 code9_source code9 1k
rcode8 code8_source code8 1k
rcode7 code7_source code7 1k
rcode6 code6_source code6 1k
rcode5 code5_source code5 1k
rcode4 code4_source code4 1k
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k

* Keep the comparator near its decision level: the input current drawn from
* node_a follows the code, as the V-I converter does at the decision.
bin node_a 0 i=20u + (v(code_value) + 0.5)*120u/1024
cin node_a 0 1p

* auto-zero controls
vaz_out az_out_source 0 0
vaz_dump az_dump_source 0 0
raz_out az_out_source az_out 1k
raz_dump az_dump_source az_dump 1k

* Hold the auto-zero stores at the voltages that auto-zero leaves on them.
* An open store has no DC path, so the sweep could not find its operating points.
vstore_out store_out 0 0.3
vstore_dump store_dump 0 0.3
rstore_out store_out xsum.hold_out 1e15
rstore_dump store_dump xsum.hold_dump 1e15

* strobe high, the preamp in reset
vstrobe strobe_source 0 {vdd}
rstrobe strobe_source strobe 1k

* ammeter between the ladder and the summing node
vsense_out out_ladder out 0

xladder code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 top out_ladder dump avdd 0 ladder
xsum out dump node_a cmp az_out az_dump vt ibias_sum avdd 0 summing_node
* wire loads between the ladder, the summing node and the comparator, estimated
cwire_out out 0 200f
cwire_dump dump 0 200f
cwire_cmp cmp 0 100f
cwire_node_a node_a 0 100f
xcmp cmp strobe q done ibias_cmp avdd 0 comparator
cq q 0 20f
cdone done 0 20f

.control
* Auto-zero OUT at code 0 and DUMP at code 1023, as in even and odd conversions

alter vaz_out dc = 1.3
alter vcode dc = 0
op
let held = v(xsum.hold_out)
set stored_out = "$&held"
alter vaz_out dc = 0
alter vaz_dump dc = 1.3
alter vcode dc = 1023
op
let held = v(xsum.hold_dump)
set stored_dump = "$&held"
echo stored_out = $stored_out
echo stored_dump = $stored_dump

* Sweep every code in conversion with the stores held
alter vaz_dump dc = 0
alter vstore_out dc = $stored_out
alter vstore_dump dc = $stored_dump
alter rstore_out = 1
alter rstore_dump = 1
* Step whole codes. A sweep in half codes, with the inputs moving linearly between
* codes, lost its operating point at code 896 in sample 3 at slow_cold, after a
* point where every input that moved sat near mid-supply.
dc vcode 0 1023 1
let ladder_out = i(vsense_out)

* Write the transfer
* A sweep that stopped early writes no transfer, so the measure fails. Codes
* start flat at -1 A, which no ladder transfer can pass for.
let points = length(ladder_out)
if points eq 1024
  let picked = vector(1024)*0 - 1
  let k = 0
  while k lt 1024
    let picked[k] = ladder_out[k]
    let k = k + 1
  end
  let code = vector(1024)
  let ladder_current = picked
  setscale code
  wrdata transfer.txt ladder_current
  let full_scale_ua = (ladder_current[1023] - ladder_current[0])*1e6
  print full_scale_ua
else
  echo "linearity: the sweep stopped after $&points of 1024 points"
end
.endc
.end
