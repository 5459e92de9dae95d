* autozero_wide: autozero from a 25 mV start

.include ../ip/ladder.sp
.include ../ip/summing_node.sp

.param start_offset = 25m

* supplies
vavdd avdd 0 {vdd}

* reference stand-in
iref avdd top 120u
rref_shunt top avdd 1meg
vvt vt_src 0 {2*vdd/3}
rvt vt_src vt 67k
cvt vt 0 2p
isum avdd ibias_sum 20u

* comparator stand-in, its 20 uA diode with an upper clamp near 0.55 V
xcmp_diode cmp cmp 0 0 sg13_lv_nmos w=8u l=2u ng=2
vclamp clamp_src 0 {2*vdd/3 - 0.6}
xclamp cmp cmp clamp_src 0 sg13_lv_nmos w=20u l=0.5u ng=4

* V-I stand-in at 0.1 V input
iin node_a 0 20u
cin node_a 0 1p

* codes and auto-zero controls
* Conversions run 12 clock periods from R0 at 100 ns. At R0 + 5 ns the code moves to the
* auto-zero value (0 even, 1023 odd), and OUT (even) or DUMP (odd) is zeroed from F0 to F1.
* From R2 + 5 ns each conversion holds the last trial that the next phase follows: 1023, 1,
* 1023 for OUT and 0, 1022, 0 for DUMP, the extremes of each store. The sixth conversion
* runs the trials of 1000000000 for the strobes.
vcode9 code9_src 0 pwl(0.00n {vdd} 105.00n {vdd} 105.20n 0 2105.00n 0 2105.20n {vdd} 2438.33n {vdd} 2438.53n 0 4438.33n 0 4438.53n {vdd} 8105.00n {vdd} 8105.20n 0 10105.00n 0 10105.20n {vdd})
rcode9 code9_src code9 1k
cwire_code9 code9 0 30f
vcode8 code8_src 0 pwl(0.00n {vdd} 105.00n {vdd} 105.20n 0 2105.00n 0 2105.20n {vdd} 2438.33n {vdd} 2438.53n 0 4438.33n 0 4438.53n {vdd} 8105.00n {vdd} 8105.20n 0 10105.00n 0 10105.20n {vdd} 10438.33n {vdd} 10438.53n 0 10605.00n 0 10605.20n {vdd} 10771.67n {vdd} 10771.87n 0)
rcode8 code8_src code8 1k
cwire_code8 code8 0 30f
vcode7 code7_src 0 pwl(0.00n {vdd} 105.00n {vdd} 105.20n 0 2105.00n 0 2105.20n {vdd} 2438.33n {vdd} 2438.53n 0 4438.33n 0 4438.53n {vdd} 8105.00n {vdd} 8105.20n 0 10105.00n 0 10105.20n {vdd} 10438.33n {vdd} 10438.53n 0 10771.67n 0 10771.87n {vdd} 10938.33n {vdd} 10938.53n 0)
rcode7 code7_src code7 1k
cwire_code7 code7 0 30f
vcode6 code6_src 0 pwl(0.00n {vdd} 105.00n {vdd} 105.20n 0 2105.00n 0 2105.20n {vdd} 2438.33n {vdd} 2438.53n 0 4438.33n 0 4438.53n {vdd} 8105.00n {vdd} 8105.20n 0 10105.00n 0 10105.20n {vdd} 10438.33n {vdd} 10438.53n 0 10938.33n 0 10938.53n {vdd} 11105.00n {vdd} 11105.20n 0)
rcode6 code6_src code6 1k
cwire_code6 code6 0 30f
vcode5 code5_src 0 pwl(0.00n {vdd} 105.00n {vdd} 105.20n 0 2105.00n 0 2105.20n {vdd} 2438.33n {vdd} 2438.53n 0 4438.33n 0 4438.53n {vdd} 8105.00n {vdd} 8105.20n 0 10105.00n 0 10105.20n {vdd} 10438.33n {vdd} 10438.53n 0 11105.00n 0 11105.20n {vdd} 11271.67n {vdd} 11271.87n 0)
rcode5 code5_src code5 1k
cwire_code5 code5 0 30f
vcode4 code4_src 0 pwl(0.00n {vdd} 105.00n {vdd} 105.20n 0 2105.00n 0 2105.20n {vdd} 2438.33n {vdd} 2438.53n 0 4438.33n 0 4438.53n {vdd} 8105.00n {vdd} 8105.20n 0 10105.00n 0 10105.20n {vdd} 10438.33n {vdd} 10438.53n 0 11271.67n 0 11271.87n {vdd} 11438.33n {vdd} 11438.53n 0)
rcode4 code4_src code4 1k
cwire_code4 code4 0 30f
vcode3 code3_src 0 pwl(0.00n {vdd} 105.00n {vdd} 105.20n 0 2105.00n 0 2105.20n {vdd} 2438.33n {vdd} 2438.53n 0 4438.33n 0 4438.53n {vdd} 8105.00n {vdd} 8105.20n 0 10105.00n 0 10105.20n {vdd} 10438.33n {vdd} 10438.53n 0 11438.33n 0 11438.53n {vdd} 11605.00n {vdd} 11605.20n 0)
rcode3 code3_src code3 1k
cwire_code3 code3 0 30f
vcode2 code2_src 0 pwl(0.00n {vdd} 105.00n {vdd} 105.20n 0 2105.00n 0 2105.20n {vdd} 2438.33n {vdd} 2438.53n 0 4438.33n 0 4438.53n {vdd} 8105.00n {vdd} 8105.20n 0 10105.00n 0 10105.20n {vdd} 10438.33n {vdd} 10438.53n 0 11605.00n 0 11605.20n {vdd} 11771.67n {vdd} 11771.87n 0)
rcode2 code2_src code2 1k
cwire_code2 code2 0 30f
vcode1 code1_src 0 pwl(0.00n {vdd} 105.00n {vdd} 105.20n 0 2105.00n 0 2105.20n {vdd} 2438.33n {vdd} 2438.53n 0 4438.33n 0 4438.53n {vdd} 8105.00n {vdd} 8105.20n 0 10105.00n 0 10105.20n {vdd} 10438.33n {vdd} 10438.53n 0 11771.67n 0 11771.87n {vdd} 11938.33n {vdd} 11938.53n 0)
rcode1 code1_src code1 1k
cwire_code1 code1 0 30f
vcode0 code0_src 0 pwl(0.00n {vdd} 105.00n {vdd} 105.20n 0 2105.00n 0 2105.20n {vdd} 4105.00n {vdd} 4105.20n 0 6105.00n 0 6105.20n {vdd} 8105.00n {vdd} 8105.20n 0 10105.00n 0 10105.20n {vdd} 10438.33n {vdd} 10438.53n 0 11938.33n 0 11938.53n {vdd})
rcode0 code0_src code0 1k
cwire_code0 code0 0 30f
vaz_out az_out_src 0 pwl(0.00n 0 183.33n 0 183.53n {vdd} 350.00n {vdd} 350.20n 0 4183.33n 0 4183.53n {vdd} 4350.00n {vdd} 4350.20n 0 8183.33n 0 8183.53n {vdd} 8350.00n {vdd} 8350.20n 0)
raz_out az_out_src az_out 1k
cwire_az_out az_out 0 30f
vaz_dump az_dump_src 0 pwl(0.00n 0 2183.33n 0 2183.53n {vdd} 2350.00n {vdd} 2350.20n 0 6183.33n 0 6183.53n {vdd} 6350.00n {vdd} 6350.20n 0 10183.33n 0 10183.53n {vdd} 10350.00n {vdd} 10350.20n 0)
raz_dump az_dump_src az_dump 1k
cwire_az_dump az_dump 0 30f

* device under test
xladder code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 top out_ladder dump_ladder avdd 0 ladder
vsense_out out_ladder out 0
vsense_dump dump_ladder dump 0
xsum out dump node_a cmp az_out az_dump vt ibias_sum avdd 0 summing_node
* wire loads between the ladder, the summing node and the comparator, estimated
cwire_out out 0 200f
cwire_dump dump 0 200f
cwire_cmp cmp 0 100f
cwire_node_a node_a 0 100f

* Start both stores 25 mV above their vt stores, further from their settled values than a
* conversion leaves them. The stores then need no auto-zero in the operating point.
.ic v(xsum.hold_out)={2*vdd/3 + start_offset} v(xsum.hold_dump)={2*vdd/3 + start_offset}
+ v(xsum.vt_out)={2*vdd/3} v(xsum.vt_dump)={2*vdd/3}

.control
save out dump cmp xsum.hold_out xsum.hold_dump xsum.vt_out xsum.vt_dump
tran 0.5n 12110n

* Each store is read against the vt store beside it, which the auxiliary pair compares it with
let store_out = v(xsum.hold_out) - v(xsum.vt_out)
let store_dump = v(xsum.hold_dump) - v(xsum.vt_dump)

* stop if the run ended early
let last = length(time) - 1
if time[last] lt 12109n
  echo "autozero: transient stopped at $&time[last] s"
  quit 1
end

* OUT store, settled value at the end of its third phase
meas tran out_settled find store_out at=8349.9n
meas tran out_start find store_out at=183.2n
meas tran out_end1 find store_out at=349.9n
meas tran out_end1_early find store_out at=339.9n
meas tran out_end2 find store_out at=4349.9n
meas tran out_end2_early find store_out at=4339.9n
meas tran out_end3_early find store_out at=8339.9n
meas tran out_max2 max store_out from=4183.4n to=4349.9n
meas tran out_min2 min store_out from=4183.4n to=4349.9n
meas tran out_max3 max store_out from=8183.4n to=8349.9n
meas tran out_min3 min store_out from=8183.4n to=8349.9n

* DUMP store, the same one conversion later
meas tran dump_settled find store_dump at=10349.9n
meas tran dump_start find store_dump at=2183.2n
meas tran dump_end1 find store_dump at=2349.9n
meas tran dump_end1_early find store_dump at=2339.9n
meas tran dump_end2 find store_dump at=6349.9n
meas tran dump_end2_early find store_dump at=6339.9n
meas tran dump_end3_early find store_dump at=10339.9n
meas tran dump_max2 max store_dump from=6183.4n to=6349.9n
meas tran dump_min2 min store_dump from=6183.4n to=6349.9n
meas tran dump_max3 max store_dump from=10183.4n to=10349.9n
meas tran dump_min3 min store_dump from=10183.4n to=10349.9n

* terminals at the strobes that follow both phases
let diff = v(out) - v(dump)
let strobes = vector(10)*0
let k = 0
while k lt 10
  let tto = 10600n + k*166.6667n
  let tfrom = tto - 5n
  let diff_at = 1e3
  meas tran diff_at avg diff from=$&tfrom to=$&tto
  if diff_at gt 1
    echo "autozero: no terminal difference at strobe $&k"
    quit 1
  end
  let strobes[k] = abs(diff_at)*1e6
  let k = k + 1
end
let terminal_uv = vecmax(strobes)

* comparator stand-in kept below the terminal in every phase and before every strobe
let margin = v(out) - v(cmp)
let margins = vector(16)*0
let k = 0
while k lt 6
  let tfrom = 183.33n + k*2000n
  let tto = tfrom + 166.67n
  let margin_at = -1
  meas tran margin_at min margin from=$&tfrom to=$&tto
  let margins[k] = margin_at
  let k = k + 1
end
while k lt 16
  let tto = 10600n + (k - 6)*166.6667n
  let tfrom = tto - 20n
  let margin_at = -1
  meas tran margin_at min margin from=$&tfrom to=$&tto
  let margins[k] = margin_at
  let k = k + 1
end
let out_cmp_min_v = vecmin(margins)

* residue of one phase and the movement in its last 10 ns
let residue_out_uv = abs(out_end1 - out_settled)*1e6
let residue_dump_uv = abs(dump_end1 - dump_settled)*1e6
let moves = vector(3)
let moves[0] = abs(out_end1 - out_end1_early)
let moves[1] = abs(out_end2 - out_end2_early)
let moves[2] = abs(out_settled - out_end3_early)
let last_10ns_out_uv = vecmax(moves)*1e6
let moves[0] = abs(dump_end1 - dump_end1_early)
let moves[1] = abs(dump_end2 - dump_end2_early)
let moves[2] = abs(dump_settled - dump_end3_early)
let last_10ns_dump_uv = vecmax(moves)*1e6

* start against the natural disturbance of the later phases
let start_out_mv = abs(out_start - out_settled)*1e3
let start_dump_mv = abs(dump_start - dump_settled)*1e3
let peaks = vector(4)
let peaks[0] = abs(out_max2 - out_settled)
let peaks[1] = abs(out_min2 - out_settled)
let peaks[2] = abs(out_max3 - out_settled)
let peaks[3] = abs(out_min3 - out_settled)
let disturbance_out_mv = vecmax(peaks)*1e3
let peaks[0] = abs(dump_max2 - dump_settled)
let peaks[1] = abs(dump_min2 - dump_settled)
let peaks[2] = abs(dump_max3 - dump_settled)
let peaks[3] = abs(dump_min3 - dump_settled)
let disturbance_dump_mv = vecmax(peaks)*1e3
let history_out_uv = abs(out_end2 - out_settled)*1e6
let history_dump_uv = abs(dump_end2 - dump_settled)*1e6
print start_out_mv disturbance_out_mv start_dump_mv disturbance_dump_mv
print history_out_uv history_dump_uv out_cmp_min_v
if start_out_mv lt disturbance_out_mv
  echo "autozero: OUT started nearer its settled value than a conversion leaves it"
  quit 1
end
if start_dump_mv lt disturbance_dump_mv
  echo "autozero: DUMP started nearer its settled value than a conversion leaves it"
  quit 1
end
if out_cmp_min_v lt 0.1
  echo "autozero: cmp came within 0.1 V of out"
  quit 1
end
print residue_out_uv residue_dump_uv last_10ns_out_uv last_10ns_dump_uv terminal_uv
.endc

.end
