Track-and-hold in conversion timing
.include ../ip/track_hold.sp
.include ../ip/voltage_to_current.sp

.param per={1/6meg}
.param conv={12*per}
.param r0=100n
.param edge=0.2n

* Supply the block apart from the bench
vhold_supply avdd_hold 0 {vdd}
vdd avdd 0 {vdd}

* Bias the V-I converter as the reference does
vnode_a node_a 0 0.88
ibias avdd ibias_vi 10u

* Step the input at each R0 through 1 kohm with 1 ns edges
* Conversion 0 ends reset at 0.4 V. Conversion 2 is the worst acquisition
* (0.7 V from a half of 0.05 V), and conversion 8 the small step after 0.40 V.
.param level0=0.4 level1=0.1 level2=0.7 level3=0.3 level4=0.5
.param level5=0.2 level6=0.6 level7=0.4 level8=0.48
vin source 0 pwl(
+ 0 {level0}
+ {r0+1*conv} {level0} {r0+1*conv+1n} {level1}
+ {r0+2*conv} {level1} {r0+2*conv+1n} {level2}
+ {r0+3*conv} {level2} {r0+3*conv+1n} {level3}
+ {r0+4*conv} {level3} {r0+4*conv+1n} {level4}
+ {r0+5*conv} {level4} {r0+5*conv+1n} {level5}
+ {r0+6*conv} {level5} {r0+6*conv+1n} {level6}
+ {r0+7*conv} {level6} {r0+7*conv+1n} {level7}
+ {r0+8*conv} {level7} {r0+8*conv+1n} {level8} )
rsource source vin 1k

* Drive track as the logic's bridge does, high from each F0 to its F1
* Reset holds track high until F1 of conversion 0. Times are the 50 % points.
.param f0={r0+per/2}
vtrack track_bridge 0 pwl(
+ 0 {vdd}
+ {f0+per-edge/2} {vdd} {f0+per+edge/2} 0
+ {f0+1*conv-edge/2} 0 {f0+1*conv+edge/2} {vdd} {f0+1*conv+per-edge/2} {vdd} {f0+1*conv+per+edge/2} 0
+ {f0+2*conv-edge/2} 0 {f0+2*conv+edge/2} {vdd} {f0+2*conv+per-edge/2} {vdd} {f0+2*conv+per+edge/2} 0
+ {f0+3*conv-edge/2} 0 {f0+3*conv+edge/2} {vdd} {f0+3*conv+per-edge/2} {vdd} {f0+3*conv+per+edge/2} 0
+ {f0+4*conv-edge/2} 0 {f0+4*conv+edge/2} {vdd} {f0+4*conv+per-edge/2} {vdd} {f0+4*conv+per+edge/2} 0
+ {f0+5*conv-edge/2} 0 {f0+5*conv+edge/2} {vdd} {f0+5*conv+per-edge/2} {vdd} {f0+5*conv+per+edge/2} 0
+ {f0+6*conv-edge/2} 0 {f0+6*conv+edge/2} {vdd} {f0+6*conv+per-edge/2} {vdd} {f0+6*conv+per+edge/2} 0
+ {f0+7*conv-edge/2} 0 {f0+7*conv+edge/2} {vdd} {f0+7*conv+per-edge/2} {vdd} {f0+7*conv+per+edge/2} 0
+ {f0+8*conv-edge/2} 0 {f0+8*conv+edge/2} {vdd} {f0+8*conv+per-edge/2} {vdd} {f0+8*conv+per+edge/2} 0 )
rtrack track_bridge track 100
cwire_track track 0 30f

* Load the block with the V-I converter
xth vin track hold half avdd_hold 0 track_hold
xvi half node_a ibias_vi avdd 0 voltage_to_current

* Measure the input switch on a second block that drives 100 kohm
* Conversions 1 to 7 track 0.1 to 0.7 V in 0.1 V steps.
vgate_level gate_source 0 pwl(
+ 0 0.4
+ {r0+1*conv} 0.4 {r0+1*conv+1n} 0.1
+ {r0+2*conv} 0.1 {r0+2*conv+1n} 0.2
+ {r0+3*conv} 0.2 {r0+3*conv+1n} 0.3
+ {r0+4*conv} 0.3 {r0+4*conv+1n} 0.4
+ {r0+5*conv} 0.4 {r0+5*conv+1n} 0.5
+ {r0+6*conv} 0.5 {r0+6*conv+1n} 0.6
+ {r0+7*conv} 0.6 {r0+7*conv+1n} 0.7 )
rgate_source gate_source gate_in 1k
xgate gate_in track gate_hold gate_half avdd 0 track_hold
rgate_load gate_hold 0 100k

.control
save v(source) v(vin) v(hold) v(half) v(track) v(xth.share) v(xth.bottom_on) i(vhold_supply)
+ v(gate_in) v(gate_hold)
tran 0.1n 17.95u

let per = 1/6e6
let conv = 12 * per
let r0 = 100e-9
let lsb = 0.6 / 1024
let mid = 0.5 * maximum(v(track))
let ok = 1

* Read each conversion from its own edges
compose levels values 0.1 0.7 0.3 0.5 0.2 0.6 0.4 0.48
let held = levels * 0
let droop = levels * 0
let tracking = levels * 0
let glitch = levels * 0
let gate = levels * 0
let k = 1
while k le 8
  let j = k - 1
  let r0_now = r0 + k * conv
  let f0_now = r0_now + per / 2
  let f1_now = f0_now + per

  * find the track edges and the sharing pulse
  let track_up = -1
  let track_down = -1
  let share_up = -1
  let share_down = -1
  let sampled = -1
  meas tran track_up when v(track)=$&mid rise=1 from=$&r0_now
  meas tran track_down when v(track)=$&mid fall=1 from=$&f0_now
  meas tran sampled when v(xth.bottom_on)=$&mid fall=1 from=$&f0_now
  meas tran share_up when v(xth.share)=$&mid rise=1 from=$&track_down
  meas tran share_down when v(xth.share)=$&mid fall=1 from=$&track_down
  if (track_up lt 0) | (track_down lt 0) | (sampled lt 0) | (share_up lt 0) | (share_down lt 0)
    echo "conversion $&k: an edge is missing"
    let ok = 0
  end
  if abs(track_down - track_up - per) gt 0.1e-9
    echo "conversion $&k: track is not high for one period"
    let ok = 0
  end
  if (share_up lt track_down) | (share_down gt f1_now + 2 * per)
    echo "conversion $&k: sharing is outside the hold"
    let ok = 0
  end

  * error against the source 1 ns before the bottom plate opens
  let before = sampled - 1e-9
  let source_now = -1
  let hold_now = -1
  meas tran source_now find v(source) at=$&before
  meas tran hold_now find v(hold) at=$&before
  let tracking[j] = (source_now - hold_now) / lsb

  * input switch resistance at the end of track
  let gate_in_now = -1
  let gate_hold_now = -1
  meas tran gate_in_now find v(gate_in) at=$&before
  meas tran gate_hold_now find v(gate_hold) at=$&before
  if gate_hold_now le 0
    echo "conversion $&k: the switch bench holds nothing"
    let ok = 0
  else
    let gate[j] = (gate_in_now - gate_hold_now) / (gate_hold_now / 100e3)
  end

  * held value at the MSB strobe and droop from the end of sharing to the last strobe
  let settled = share_down + 2e-9
  let first_strobe = r0_now + 3 * per
  let last_strobe = r0_now + 11 * per
  let half_shared = -1
  let half_first = -1
  let half_last = -1
  meas tran half_shared find v(half) at=$&settled
  meas tran half_first find v(half) at=$&first_strobe
  meas tran half_last find v(half) at=$&last_strobe
  if (half_shared lt 0) | (half_first lt 0) | (half_last lt 0)
    echo "conversion $&k: half is missing"
    let ok = 0
  end
  let held[j] = 2 * half_first
  let droop[j] = 2 * (half_last - half_shared) / lsb

  * look for share at the start of track
  let window = track_up + 30e-9
  let share_peak = -1
  meas tran share_peak max v(xth.share) from=$&track_up to=$&window
  let glitch[j] = share_peak

  let level = levels[j]
  let tracking_now = tracking[j]
  let droop_now = droop[j]
  let sharing_ns = (share_down - share_up) * 1e9
  let hold_delay_ns = (sampled - track_down) * 1e9
  echo "conversion $&k at $&level V: tracking error $&tracking_now LSB, droop $&droop_now LSB"
  let gate_now = gate[j] / 1e3
  echo "  switch $&gate_now kohm at $&gate_in_now V"
  echo "  bottom plate opens $&hold_delay_ns ns after track falls, sharing lasts $&sharing_ns ns, share at track start $&share_peak V"
  let k = k + 1
end

* Fit a line to the held values
let mean_in = mean(levels)
let mean_out = mean(held)
let slope = mean((levels - mean_in) * (held - mean_out)) / mean((levels - mean_in) * (levels - mean_in))
let fitted = mean_out + slope * (levels - mean_in)
let held_error = (held - fitted) / lsb
let j = 0
while j lt 8
  let level = levels[j]
  let held_now = held[j]
  let error_now = held_error[j]
  echo "held $&held_now V at $&level V, $&error_now LSB from the line"
  let j = j + 1
end

* Measure the block's own current in the hold between strobes
let quiet_from = r0 + 4 * conv + 4 * per
let quiet_to = r0 + 4 * conv + 11 * per
let supply_now = 0
meas tran supply_now avg i(vhold_supply) from=$&quiet_from to=$&quiet_to

if ok eq 0
  echo "error: the run is incomplete, no figures"
  quit 1
end
let acquire_lsb = abs(tracking[1])
let acquire_small_lsb = abs(tracking[7])
let held_inl_lsb = vecmax(abs(held_error))
let held_gain_error_pct = (slope - 1) * 100
let gate_kohm = vecmax(gate) / 1e3
let droop_low_lsb = abs(droop[0])
let droop_high_lsb = abs(droop[1])
let share_glitch_mv = vecmax(glitch) * 1e3
let share_pulses = 0
let j = 0
while j lt 8
  if glitch[j] gt 0.1
    let share_pulses = share_pulses + 1
  end
  let j = j + 1
end
let static_ua = -supply_now * 1e6
echo "acquire_lsb = $&acquire_lsb"
echo "acquire_small_lsb = $&acquire_small_lsb"
echo "held_inl_lsb = $&held_inl_lsb"
echo "held_gain_error_pct = $&held_gain_error_pct"
echo "gate_kohm = $&gate_kohm"
echo "droop_low_lsb = $&droop_low_lsb"
echo "droop_high_lsb = $&droop_high_lsb"
echo "share_glitch_mv = $&share_glitch_mv"
echo "share_pulses = $&share_pulses"
echo "static_ua = $&static_ua"
.endc
.end
