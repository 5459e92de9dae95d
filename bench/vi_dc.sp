V-I converter DC transfer
.include ../ip/voltage_to_current.sp

* Supply and bias the converter
vdd avdd 0 {vdd}
vnode_a node_a 0 0.88
ibias avdd ibias_vi 10u

* Feed the held voltage through the sharing switch resistance
vhalf source 0 0.2
rsource source half 1k
xvi half node_a ibias_vi avdd 0 voltage_to_current

.control
* Sweep half over its range
echo "sweeping half from 0.05 V to 0.35 V"
dc vhalf 0.05 0.35 0.025
let drawn = -i(vnode_a)
let last = length(drawn) - 1
let span = v(half)[last] - v(half)[0]
let slope = (drawn[last] - drawn[0]) / span
let line = drawn[0] + slope * (v(half) - v(half)[0])

* Scale to LSB, 0.6 V / 1024 across 5 kohm
let error_lsb = (drawn - line) / 117.2e-9
let vi_inl_lsb = vecmax(abs(error_lsb))
let vi_gain = slope * 1e3
let vi_offset_ua = (drawn[0] - 0.1 / 5e3) * 1e6
print v(half) drawn error_lsb
echo "vi_inl_lsb = $&vi_inl_lsb"
echo "vi_gain = $&vi_gain"
echo "vi_offset_ua = $&vi_offset_ua"

* Take the supply current at mid-range
op
let vi_supply_ua = -i(vdd) * 1e6 - 10
echo "vi_supply_ua = $&vi_supply_ua"
.endc
.end
