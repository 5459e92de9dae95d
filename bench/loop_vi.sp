V-I converter loop phase margin
.include ../ip/voltage_to_current.sp
.include ../ip/ladder.sp
.include ../ip/summing_node.sp
.include ../ip/comparator.sp

* Supply, with the reference's outputs as stand-ins: 120 uA into the ladder top
* through its output resistance, vt at two thirds of the supply, the bias currents
vdd avdd 0 {vdd}
iref avdd top 120u
rref_output avdd top 400k
bvt vt_source 0 v={vdd}*2/3
rvt vt_source vt 100k
cvt vt 0 2p
ibias_vi avdd ibias_vi 10u
ibias_sum avdd ibias_sum 20u
ibias_cmp avdd ibias_cmp 10u

* Hold the code at mid-scale with both terminals auto-zeroed, so every store has a
* DC path, and the preamp in reset
vcode_on code_on 0 {vdd}
vcode_off code_off 0 0
vaz az 0 {vdd}
vstrobe strobe 0 {vdd}
xladder code_on code_off code_off code_off code_off code_off code_off code_off code_off code_off
+ top out dump avdd 0 ladder
xsum out dump node_a cmp az az vt ibias_sum avdd 0 summing_node
* wire loads between the ladder, the summing node and the comparator, estimated
cwire_out out 0 200f
cwire_dump dump 0 200f
cwire_cmp cmp 0 100f
cwire_node_a node_a 0 100f
xcmp cmp strobe q done ibias_cmp avdd 0 comparator
cq q 0 20f
cdone done 0 20f

* Drive the held voltage with an AC stimulus. node_a is the summing node's own,
* held by its A loop.
vhalf source 0 0.05 ac 1
rsource source half 1k
xvi half node_a ibias_vi avdd 0 voltage_to_current

.control
* Derive the loop gain from the closed-loop response
* The midpoint of R_in is fed straight back to the inverting input, so the
* loop gain is H/(1-H) with H = v(mid)/v(half), which holds for a differential
* pair whose common-mode gain is small.
compose levels values 0.05 0.2 0.35
compose margins values 0 0 0
let missing = 0
let index = 0
while index < 3
  let level = levels[index]
  alter vhalf dc = $&level
  echo "ac run at half = $&level V"
  ac dec 40 10k 1g
  let closed = v(xvi.mid) / v(half)
  let loop = closed / (1 - closed)
  let phase = 180 + cph(loop) * 180 / pi
  let crossing = -1
  let margin = -360
  meas ac crossing when vdb(loop)=0 fall=1
  meas ac margin find phase at=crossing
  if crossing le 0
    echo "loop_vi: no crossing at half = $&level V"
    let missing = missing + 1
  end
  let margins[index] = margin
  echo "crossing at $&crossing Hz"
  let index = index + 1
end
let phase_margin_half_50mv = margins[0]
let phase_margin_half_200mv = margins[1]
let phase_margin_half_350mv = margins[2]
echo "phase_margin_half_50mv = $&phase_margin_half_50mv"
echo "phase_margin_half_200mv = $&phase_margin_half_200mv"
echo "phase_margin_half_350mv = $&phase_margin_half_350mv"
if missing eq 0
  let phase_margin_deg = vecmin(margins)
  echo "phase_margin_deg = $&phase_margin_deg"
end
.endc
.end
