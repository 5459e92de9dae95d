* Eight DC levels through the converter

.param vddd={vdd}

* conversion timing, from the clock period per that the including deck sets
.param conv={12*per}
* Reset is released at 1.2 periods and synchronised at the second rising edge
* (2.5 periods), which stands for R0 of conversion 0. Conversions 0 to 3 settle
* the auto-zero stores with eoc low, and conversions 4 to 11 are measured.
.param release={1.2*per}
.param start={2.5*per}
.param first={start+4*conv}
.csparam per={per}

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}

* clock and reset, through 1 kohm with 1 ns edges
vclk clk_source 0 pulse(0 {vddd} {per/2} 1n 1n {per/2-1n} {per})
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 {release} 0 {release+1n} {vddd})
rrst rst_source rst_n 1k

* reference voltage, from a buffer with 100 ohm output resistance
vvref vref_source 0 0.6
rvref vref_source vref 100

* Alternate low and high levels, so every measured level follows a step of 0.23 V or more.
* Each level is applied half a conversion before its track phase starts at F0.
* 0.4 V sits at the MSB decision, and its ideal code (512) is even.
.param level1=0.13 level2=0.48 level3=0.2 level4=0.56 level5=0.3 level6=0.67 level7=0.4 level8=0.63
vvin vin_source 0 pwl(
+ 0 0.67
+ {first+0.5*per-conv/2} 0.67 {first+0.5*per-conv/2+1n} {level1}
+ {first+0.5*per+conv/2} {level1} {first+0.5*per+conv/2+1n} {level2}
+ {first+0.5*per+3*conv/2} {level2} {first+0.5*per+3*conv/2+1n} {level3}
+ {first+0.5*per+5*conv/2} {level3} {first+0.5*per+5*conv/2+1n} {level4}
+ {first+0.5*per+7*conv/2} {level4} {first+0.5*per+7*conv/2+1n} {level5}
+ {first+0.5*per+9*conv/2} {level5} {first+0.5*per+9*conv/2+1n} {level6}
+ {first+0.5*per+11*conv/2} {level6} {first+0.5*per+11*conv/2+1n} {level7}
+ {first+0.5*per+13*conv/2} {level7} {first+0.5*per+13*conv/2+1n} {level8} )
rvin vin_source vin 1k

* output loads
cd9 d9 0 10f
cd8 d8 0 10f
cd7 d7 0 10f
cd6 d6 0 10f
cd5 d5 0 10f
cd4 d4 0 10f
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f
ceoc eoc 0 10f

xadc vin vref clk rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc avdd dvdd 0 katladdersar

* start state
* The logic drives track and both auto-zero switches low at the operating point,
* so the hold node, half and the two auto-zero stores sit on capacitors with no
* DC path. Start them at their running values, or the operating point has no
* defined solution and fails at slow_cold.
.ic v(xadc.hold)=0.67 v(xadc.half)=0.335
+ v(xadc.xsumming_node.hold_out)={2*vdd/3} v(xadc.xsumming_node.hold_dump)={2*vdd/3}

* KLU factors the extracted core's matrix faster than Sparse
.option klu

.control
* Run the reset, the four warm-up conversions, the eight measured ones and the last eoc
save v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xadc.comp_q) v(xadc.comp_done) v(xadc.strobe) i(vavdd) i(vdvdd)
+ v(xadc.out) v(xadc.dump) v(xadc.cmp) v(xadc.xcomparator.pa) v(xadc.xcomparator.pb)
let stop = 2.5*per + 12*(12*per) + 1.7*per
* Steps up to 10 ns and the KLU solver (.option klu above) gave the same codes as
* steps up to 1 ns with the Sparse solver in readout at typical, in 35 minutes
* instead of 52; the 1 ns step sets only the output grid
tran 1n $&stop 0 10n

let half = 0.5*maximum(v(eoc))
let conv = 12*per
let first = 2.5*per + 4*conv
let last = first + 8*conv
let broken = 0
compose levels values 0.13 0.48 0.2 0.56 0.3 0.67 0.4 0.63

* Add the SAR logic's current, which d_cosim does not draw from dvdd. The flow's
* power report of the routed logic gives 20.45 uA at 6 MHz and 1.2 V on the typical
* library, with activity from a simulation of conversions (flow bench); it is
* scaled with the clock rate.
let logic_current = 20.45e-6*((1/6e6)/per)

* Average the supply current over the eight measured conversions
meas tran supply_avdd avg i(vavdd) from=$&first to=$&last
meas tran supply_dvdd avg i(vdvdd) from=$&first to=$&last

* Check that eoc stays low through the warm-up conversions
meas tran eoc_warm max v(eoc) from=0 to=$&first
if eoc_warm gt half
  echo "convert: eoc rose before the first valid conversion"
  let broken = 1
end

* Read each code at the eoc that ends its conversion
* eoc must rise at R1 of the next conversion, half a cycle after d moves.
let j = 1
repeat 8
  let expect = first + j*conv + per
  let window_from = expect - 5e-9
  let eoc_up = 0
  meas tran eoc_up when v(eoc)=$&half rise=1 td=$&window_from
  if abs(eoc_up - expect) gt 5e-9
    echo "convert: eoc of conversion $&j missing at $&expect"
    let broken = 1
  end
  let look = expect - 0.5*per + 20e-9
  let value = 0
  let weight = 512
  foreach bit d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
    meas tran bit_level find v($bit) at=$&look
    if bit_level gt half
      let value = value + weight
    end
    let weight = weight/2
  end
  let level_$&j = levels[j - 1]
  let code_$&j = value
  if broken eq 0
    print level_$&j code_$&j
  end
  let j = j + 1
end

* Check every decision of the measured conversions: each strobe from R3 to the next R0
* must give one done within 20 ns, and q must settle before it.
let least_margin = 1
let terminal_worst = 0
let done_count = 0
let j = 0
repeat 8
  let k = 3
  repeat 10
    let strobe_at = first + j*conv + k*per
    let window_from = strobe_at - 1e-9
    let done_up = 0
    meas tran done_up when v(xadc.comp_done)=$&half rise=1 td=$&window_from
    if (done_up lt strobe_at) or (done_up gt strobe_at + 20e-9)
      echo "convert: no done within 20 ns of the strobe at $&strobe_at"
      let broken = 1
    else
      let done_count = done_count + 1
    end
    let before = strobe_at - 2e-9
    let after = done_up + 2e-9
    meas tran q_before find v(xadc.comp_q) at=$&before
    meas tran q_after find v(xadc.comp_q) at=$&after
    let q_change = before
    if (q_before gt half) ne (q_after gt half)
      meas tran q_change when v(xadc.comp_q)=$&half cross=1 td=$&before
    end
    if done_up - q_change lt least_margin
      let least_margin = done_up - q_change
    end
    meas tran out_at find v(xadc.out) at=$&before
    meas tran dump_at find v(xadc.dump) at=$&before
    if abs(out_at - dump_at) gt terminal_worst
      let terminal_worst = abs(out_at - dump_at)
    end
    let k = k + 1
  end
  let j = j + 1
end

* Check the MSB start: the preamp leaves reset at F2 with pa and pb together.
* Only the 0.4 V level (conversion 7) has an MSB error of a few LSB, where a
* difference left from the forced code could flip the decision; the others
* start far from balance and are listed only.
let j = 0
repeat 8
  let f2 = first + j*conv + 2.5*per + 2e-9
  meas tran pa_at find v(xadc.xcomparator.pa) at=$&f2
  meas tran pb_at find v(xadc.xcomparator.pb) at=$&f2
  let preamp_mv = (pa_at - pb_at)*1e3
  echo "measured conversion $&j: pa - pb at F2 is $&preamp_mv mV"
  if j eq 6
    let preamp_worst = abs(pa_at - pb_at)
  end
  let j = j + 1
end

* Find the least headroom of the OUT cascode
let out_cmp = v(xadc.out) - v(xadc.cmp)
meas tran out_minus_cmp_v min out_cmp from=$&first to=$&last

* Report
if broken eq 0
  let q_to_done_ns = least_margin*1e9
  let terminal_uv = terminal_worst*1e6
  let preamp_start_mv = preamp_worst*1e3
  let supply_ma = -(supply_avdd + supply_dvdd)*1e3 + logic_current*1e3
  let logic_ma = logic_current*1e3
  print done_count q_to_done_ns terminal_uv preamp_start_mv out_minus_cmp_v supply_ma logic_ma
end
.endc
