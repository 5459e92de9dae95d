V-I converter loop phase margin
.include ../ip/voltage_to_current.sp

* Supply and bias the converter
* node_a is held by an ideal source here. With the summing node's own A loop at
* node_a, the operating point at slow_cold does not converge (see the design notes).
vdd avdd 0 {vdd}
vnode_a node_a 0 {vdd - 0.2}
ibias avdd ibias_vi 10u

* Drive the held voltage with an AC stimulus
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
