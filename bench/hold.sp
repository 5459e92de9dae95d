Track-and-hold held error, sharing and droop
.include ../ip/track_hold.sp
.include ../ip/voltage_to_current.sp

* Supply the blocks and bias the converter
vdd avdd 0 {vdd}
vnode_a node_a 0 0.88
ibias avdd ibias_vi 10u

* Step the input from the far end of the range through 1 kohm
vin source 0 pulse(0.7 0.1 20n 1n 1n 10u 20u)
rsource source vin 1k

* Drive track from a clean pulse through an inverter
vtrack track_n 0 pulse({vdd} 0 20n 0.2n 0.2n 250n 10u)
xpdrive track track_n avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1
xndrive track track_n 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* Load the block with the V-I converter
xth vin track hold half avdd 0 track_hold
xvi half node_a ibias_vi avdd 0 voltage_to_current

.save v(vin) v(half) v(hold) v(track) v(xth.share) i(vnode_a)

.control
* Hold each level of the input range
compose levels values 0.1 0.2 0.3 0.4 0.5 0.6 0.7
let count = length(levels)
let held = levels * 0
let index = 0
while index < count
  let level = levels[index]
  let start = 0.8 - level
  alter @vin[pulse] = [ $&start $&level 20n 1n 1n 10u 20u ]
  echo "track and hold at vin = $&level V"
  tran 0.1n 530n
  meas tran track_end when v(track)=0.6 fall=1
  meas tran share_end when v(xth.share)=0.6 fall=1 from=track_end
  let sample = track_end + 250e-9
  meas tran doubled find v(half) at=sample
  let held[index] = 2 * doubled
  echo "share pulse ends $&share_end s"
  let index = index + 1
end

* Fit a line to twice half against vin
let mean_in = mean(levels)
let mean_out = mean(held)
let slope = mean((levels - mean_in) * (held - mean_out)) / mean((levels - mean_in) * (levels - mean_in))
let fitted = mean_out + slope * (levels - mean_in)
let held_error_mv = vecmax(abs(held - levels)) * 1e3
let gain_error_pct = (slope - 1) * 100
let hold_inl_lsb = vecmax(abs(held - fitted)) / (0.6 / 1024)
print levels held
echo "held_error_mv = $&held_error_mv"
echo "gain_error_pct = $&gain_error_pct"
echo "hold_inl_lsb = $&hold_inl_lsb"

* Settle half and the drawn current at full scale
alter @vin[pulse] = [ 0.1 0.7 20n 1n 1n 10u 20u ]
echo "settling run at vin = 0.7 V"
tran 0.05n 1300n
meas tran track_end when v(track)=0.6 fall=1
meas tran share_start when v(xth.share)=0.6 rise=1 from=track_end
let late = track_end + 1000e-9
meas tran half_final find v(half) at=late
let band = 0.1 * 0.3e-3
let outside = (abs(v(half) - half_final) gt band) * (time lt late)
let last_out = vecmax(time * outside)
let half_settle_ns = (last_out - share_start) * 1e9
let decision = track_end + 250e-9
meas tran drawn_early find i(vnode_a) at=decision
meas tran drawn_final find i(vnode_a) at=late
let vi_settle_lsb = abs(drawn_early - drawn_final) / 117.2e-9
echo "half_settle_ns = $&half_settle_ns"
echo "vi_settle_lsb = $&vi_settle_lsb"

* Measure the droop over a conversion at the low end
alter @vin[pulse] = [ 0.7 0.1 20n 1n 1n 10u 20u ]
echo "droop run at vin = 0.1 V"
tran 0.1n 2400n
meas tran track_end when v(track)=0.6 fall=1
let early = track_end + 100e-9
let finish = early + 2e-6
meas tran half_early find v(half) at=early
meas tran half_late find v(half) at=finish
let droop_lsb = 2 * abs(half_late - half_early) / (0.6 / 1024)
echo "droop_lsb = $&droop_lsb"
.endc
.end
