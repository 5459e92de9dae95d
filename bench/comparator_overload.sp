comparator overload recovery in the conversion timing

.include ../ip/comparator.sp

.param idq=20u
.param lsb={120u/1024}
.param per={1/6meg}
.param frame={12*per}
.param s1=300n
.param s2={s1+frame}
.param s3={s1+2*frame}
.param s4={s1+3*frame}
.param s5={s1+4*frame}

* Supply the comparator apart from the bench sources
vavdd avdd 0 {vdd}
vbench bench_supply 0 {vdd}

* Terminal level of the summing node, two thirds of the supply
vvt vt 0 {2*vdd/3}

* Feed 10 uA of bias over a long wire
ibias bench_supply ibias 10u
cwire_ibias ibias 0 200f

* Gate the strobe as the logic does
* The strobe follows the 6 MHz clock and is held high from R0 to F2 of every
* conversion, so the preamp stays in reset through auto-zero and the MSB trial.
* One bit cycle before frame 1 resets the preamp from its operating point.
vclk clk 0 pulse(0 {vdd} {s1-per-0.1n} 0.2n 0.2n {per/2-0.2n} {per})
vhold hold 0 pulse(0 {vdd} {s1-0.1n} 0.2n 0.2n {2.5*per-0.2n} {frame})
bgate strobe_source 0 v=max(v(clk), v(hold))
rstrobe strobe_source strobe 1k
cwire_strobe strobe 0 30f

* Drive cmp as the summing node does
* About 5 ns after R0 the code moves to its auto-zero value and the current
* rises 140 uA above the decision level (positive frames) or falls 140 uA below
* it (negative frames). At F1 the share leaves 60 uA, and from R2 on each bit
* trial is 0.5 LSB from the decision, ramping over 5 ns, 5 ns after its strobe.
* Frames 1 and 2 are positive, frames 3 and 4 negative, with MSB errors of
* +0.5, -0.5, +0.5 and -0.5 LSB.
iin bench_supply cmp pwl(
+ 0 {idq-0.5*lsb}
+ {s1+5n} {idq-0.5*lsb} {s1+10n} {idq+140u}
+ {s1+1.5*per} {idq+140u} {s1+1.5*per+5n} {idq+60u}
+ {s1+2*per} {idq+60u} {s1+2*per+5n} {idq+0.5*lsb}
+ {s1+3*per+5n} {idq+0.5*lsb} {s1+3*per+10n} {idq-0.5*lsb}
+ {s1+4*per+5n} {idq-0.5*lsb} {s1+4*per+10n} {idq+0.5*lsb}
+ {s1+5*per+5n} {idq+0.5*lsb} {s1+5*per+10n} {idq-0.5*lsb}
+ {s1+6*per+5n} {idq-0.5*lsb} {s1+6*per+10n} {idq+0.5*lsb}
+ {s1+7*per+5n} {idq+0.5*lsb} {s1+7*per+10n} {idq-0.5*lsb}
+ {s1+8*per+5n} {idq-0.5*lsb} {s1+8*per+10n} {idq+0.5*lsb}
+ {s1+9*per+5n} {idq+0.5*lsb} {s1+9*per+10n} {idq-0.5*lsb}
+ {s1+10*per+5n} {idq-0.5*lsb} {s1+10*per+10n} {idq+0.5*lsb}
+ {s1+11*per+5n} {idq+0.5*lsb} {s1+11*per+10n} {idq-0.5*lsb}
+ {s2+5n} {idq-0.5*lsb} {s2+10n} {idq+140u}
+ {s2+1.5*per} {idq+140u} {s2+1.5*per+5n} {idq+60u}
+ {s2+2*per} {idq+60u} {s2+2*per+5n} {idq-0.5*lsb}
+ {s2+3*per+5n} {idq-0.5*lsb} {s2+3*per+10n} {idq+0.5*lsb}
+ {s2+4*per+5n} {idq+0.5*lsb} {s2+4*per+10n} {idq-0.5*lsb}
+ {s2+5*per+5n} {idq-0.5*lsb} {s2+5*per+10n} {idq+0.5*lsb}
+ {s2+6*per+5n} {idq+0.5*lsb} {s2+6*per+10n} {idq-0.5*lsb}
+ {s2+7*per+5n} {idq-0.5*lsb} {s2+7*per+10n} {idq+0.5*lsb}
+ {s2+8*per+5n} {idq+0.5*lsb} {s2+8*per+10n} {idq-0.5*lsb}
+ {s2+9*per+5n} {idq-0.5*lsb} {s2+9*per+10n} {idq+0.5*lsb}
+ {s2+10*per+5n} {idq+0.5*lsb} {s2+10*per+10n} {idq-0.5*lsb}
+ {s2+11*per+5n} {idq-0.5*lsb} {s2+11*per+10n} {idq+0.5*lsb}
+ {s3+5n} {idq+0.5*lsb} {s3+10n} {idq-140u}
+ {s3+1.5*per} {idq-140u} {s3+1.5*per+5n} {idq-60u}
+ {s3+2*per} {idq-60u} {s3+2*per+5n} {idq+0.5*lsb}
+ {s3+3*per+5n} {idq+0.5*lsb} {s3+3*per+10n} {idq-0.5*lsb}
+ {s3+4*per+5n} {idq-0.5*lsb} {s3+4*per+10n} {idq+0.5*lsb}
+ {s3+5*per+5n} {idq+0.5*lsb} {s3+5*per+10n} {idq-0.5*lsb}
+ {s3+6*per+5n} {idq-0.5*lsb} {s3+6*per+10n} {idq+0.5*lsb}
+ {s3+7*per+5n} {idq+0.5*lsb} {s3+7*per+10n} {idq-0.5*lsb}
+ {s3+8*per+5n} {idq-0.5*lsb} {s3+8*per+10n} {idq+0.5*lsb}
+ {s3+9*per+5n} {idq+0.5*lsb} {s3+9*per+10n} {idq-0.5*lsb}
+ {s3+10*per+5n} {idq-0.5*lsb} {s3+10*per+10n} {idq+0.5*lsb}
+ {s3+11*per+5n} {idq+0.5*lsb} {s3+11*per+10n} {idq-0.5*lsb}
+ {s4+5n} {idq-0.5*lsb} {s4+10n} {idq-140u}
+ {s4+1.5*per} {idq-140u} {s4+1.5*per+5n} {idq-60u}
+ {s4+2*per} {idq-60u} {s4+2*per+5n} {idq-0.5*lsb}
+ {s4+3*per+5n} {idq-0.5*lsb} {s4+3*per+10n} {idq+0.5*lsb}
+ {s4+4*per+5n} {idq+0.5*lsb} {s4+4*per+10n} {idq-0.5*lsb}
+ {s4+5*per+5n} {idq-0.5*lsb} {s4+5*per+10n} {idq+0.5*lsb}
+ {s4+6*per+5n} {idq+0.5*lsb} {s4+6*per+10n} {idq-0.5*lsb}
+ {s4+7*per+5n} {idq-0.5*lsb} {s4+7*per+10n} {idq+0.5*lsb}
+ {s4+8*per+5n} {idq+0.5*lsb} {s4+8*per+10n} {idq-0.5*lsb}
+ {s4+9*per+5n} {idq-0.5*lsb} {s4+9*per+10n} {idq+0.5*lsb}
+ {s4+10*per+5n} {idq+0.5*lsb} {s4+10*per+10n} {idq-0.5*lsb}
+ {s4+11*per+5n} {idq-0.5*lsb} {s4+11*per+10n} {idq+0.5*lsb} )

* Load cmp with the cascode drains and the wire
ccmp cmp 0 2p

* Load q and done with the wires to the logic
cwire_q q 0 30f
cwire_done done 0 30f

xdut cmp strobe q done ibias avdd 0 comparator

.control
save v(avdd) v(vt) v(strobe) v(cmp) v(q) v(done) v(xdut.pa) v(xdut.pb) i(vavdd)
tran 0.2n 8.4u

* List the decisions in order with their errors in LSB
* Each frame decides bit 0 of the frame before at R0, then bits 9 to 1 at R3
* to R11. Decision 1 is R0 of frame 1, and the MSB decisions are 2, 12, 22
* and 32.
compose error_lsb values (-0.5) 0.5 (-0.5) 0.5 (-0.5) 0.5 (-0.5) 0.5 (-0.5) 0.5 (-0.5) (-0.5) 0.5 (-0.5) 0.5 (-0.5) 0.5 (-0.5) 0.5 (-0.5) 0.5 0.5 (-0.5) 0.5 (-0.5) 0.5 (-0.5) 0.5 (-0.5) 0.5 (-0.5) (-0.5) 0.5 (-0.5) 0.5 (-0.5) 0.5 (-0.5) 0.5 (-0.5) 0.5
compose decide_cycle values 0 3 4 5 6 7 8 9 10 11
let first_edge = 300e-9
let period = 1/6e6
let frame = 12*period
let half = 0.5*maximum(v(avdd))
let missing = 0
let last_time = time[length(time) - 1]
if last_time lt 8.39e-6
  echo error: the transient stopped early
  let missing = missing + 1
end

* Check the clamps over the frames
let cmp_high = -10
let cmp_low = -10
let headroom_least = -10
meas tran cmp_high max v(cmp) from=200n to=8.3u
meas tran cmp_low min v(cmp) from=200n to=8.3u
let headroom = v(vt) - v(cmp)
meas tran headroom_least min headroom from=200n to=8.3u
if cmp_high lt -5 or cmp_low lt -5 or headroom_least lt -5
  echo error: cmp not measured over the frames
  let missing = missing + 1
end

* Read the preamp difference when each MSB integration starts at F2
let preamp_worst = 0
let f = 0
repeat 4
  let f2 = first_edge + f*frame + 2.5*period
  let pa_f2 = -10
  let pb_f2 = -10
  meas tran pa_f2 find v(xdut.pa) at=$&f2
  meas tran pb_f2 find v(xdut.pb) at=$&f2
  if pa_f2 lt -1
    let missing = missing + 1
  end
  if pb_f2 lt -1
    let missing = missing + 1
  end
  let start_mv = abs(pa_f2 - pb_f2)*1e3
  echo frame $&f preamp at F2 $&start_mv mV
  if start_mv gt preamp_worst
    let preamp_worst = start_mv
  end
  let f = f + 1
end

* Check each decision, its delay and the margin of q before done
let wrong = 0
let least_margin = 1
let longest_decide = 0
let previous_q = -1
let k = 1
repeat 41
  let f = floor((k - 1)/10)
  let j = k - 1 - 10*f
  let edge = first_edge + f*frame + decide_cycle[j]*period
  let look = edge + 60e-9
  let search_from = edge - 5e-9
  let search_to = edge + 30e-9
  let q_now = -1
  let strobe_up = -1
  let done_up = -1
  meas tran q_now find v(q) at=$&look
  meas tran strobe_up when v(strobe)=$&half rise=1 td=$&search_from
  meas tran done_up when v(done)=$&half rise=1 td=$&search_from
  if q_now lt 0
    echo error: no q at decision $&k
    let missing = missing + 1
  end
  if strobe_up lt 0 or strobe_up gt search_to
    echo error: no strobe edge at decision $&k
    let missing = missing + 1
  end
  if done_up lt strobe_up or done_up gt search_to
    echo error: no done after strobe at decision $&k
    let missing = missing + 1
  end
  let error_now = error_lsb[k - 1]
  let expected = error_now lt 0
  let got = q_now gt half
  if got ne expected
    let wrong = wrong + 1
  end
  if done_up - strobe_up gt longest_decide
    let longest_decide = done_up - strobe_up
  end
  if previous_q ge 0
    if got ne previous_q
      let q_change = -1
      meas tran q_change when v(q)=$&half cross=1 td=$&search_from
      if q_change lt 0 or q_change gt search_to
        echo error: q did not move at decision $&k
        let missing = missing + 1
      end
      if done_up - q_change lt least_margin
        let least_margin = done_up - q_change
      end
    end
  end
  echo decision $&k error $&error_now LSB q $&got
  let previous_q = got
  let k = k + 1
end
let supply_a = 1
meas tran supply_a avg i(vavdd) from=300n to=8.3u
if supply_a gt 0
  echo error: no supply current
  let missing = missing + 1
end

* Report, or fail with no figure
if missing gt 0
  echo error: $&missing measurements missing, no figures
else
  let cmp_max_v = cmp_high
  let cmp_min_v = cmp_low
  let out_minus_cmp_v = headroom_least
  let preamp_start_mv = preamp_worst
  let wrong_decisions = wrong
  let q_to_done_ns = least_margin*1e9
  let decide_ns = longest_decide*1e9
  let supply_ua = -supply_a*1e6
  print cmp_max_v cmp_min_v out_minus_cmp_v preamp_start_mv wrong_decisions q_to_done_ns decide_ns supply_ua
end
.endc

.end
