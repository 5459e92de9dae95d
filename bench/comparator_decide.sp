comparator decisions around the threshold and after overload

.include ../ip/comparator.sp

.param idq=20u
.param lsb={120u/1024}
.param per={1/6meg}

* Supply the comparator apart from the bench sources
vavdd avdd 0 {vdd}
vbench bench_supply 0 {vdd}

* Feed 10 uA of bias over a long wire
ibias bench_supply ibias 10u
cwire_ibias ibias 0 200f

* Strobe at 6 MHz through 1 kohm, first rising edge at 100 ns
vclk clk_source 0 pulse(0 {vdd} 99.5n 1n 1n {per/2-1n} {per})
rstrobe clk_source strobe 1k

* Step the current into cmp around I_dq
* Each bit's current arrives 5 ns after the strobe that ends the bit before
* it and ramps over 5 ns, as the summing node does. The bit decided at 100 ns
* is a warm-up and is not counted.
iin bench_supply cmp pwl(
+ 0 {idq}
+ 105.00n {idq} 110.00n {idq+0.5*lsb}
+ 271.67n {idq+0.5*lsb} 276.67n {idq-0.5*lsb}
+ 438.33n {idq-0.5*lsb} 443.33n {idq+1*lsb}
+ 605.00n {idq+1*lsb} 610.00n {idq-1*lsb}
+ 771.67n {idq-1*lsb} 776.67n {idq+0.5*lsb}
+ 938.33n {idq+0.5*lsb} 943.33n {idq+64*lsb}
+ 1105.00n {idq+64*lsb} 1110.00n {idq-0.5*lsb}
+ 1271.67n {idq-0.5*lsb} 1276.67n {idq-64*lsb}
+ 1438.33n {idq-64*lsb} 1443.33n {idq+0.5*lsb}
+ 1605.00n {idq+0.5*lsb} 1610.00n {idq-0.5*lsb}
+ 1771.67n {idq-0.5*lsb} 1776.67n {idq+130u}
+ 1938.33n {idq+130u} 1943.33n {idq-0.5*lsb}
+ 2105.00n {idq-0.5*lsb} 2110.00n {idq-130u}
+ 2271.67n {idq-130u} 2276.67n {idq+0.5*lsb}
+ 2438.33n {idq+0.5*lsb} 2443.33n {idq+1*lsb}
+ 2605.00n {idq+1*lsb} 2610.00n {idq-1*lsb}
+ 2771.67n {idq-1*lsb} 2776.67n {idq-0.5*lsb}
+ 2938.33n {idq-0.5*lsb} 2943.33n {idq+0.5*lsb} )

* Load cmp with the cascode drains
ccmp cmp 0 2p

* Load q and done with the wires to the logic
cwire_q q 0 20f
cwire_done done 0 20f

xdut cmp strobe q done ibias avdd 0 comparator

.control
save v(avdd) v(strobe) v(cmp) v(ibias) v(q) v(done) i(vavdd)
save @n.xdut.xclamp_high.nsg13_lv_pmos[ids] @n.xdut.xclamp.nsg13_lv_nmos[ids]
let lsb = 120e-6/1024

* Find the threshold and the standing clamp currents
* At the threshold cmp equals ibias, so xdiode carries twice the current of
* xref. The clamps' own currents there must cancel against their copies.
dc iin 19u 21u 2n
let balance = v(cmp) - v(ibias)
let threshold = -1
let clamp_high_a = -1
let clamp_low_a = -1
meas dc threshold when balance=0
meas dc clamp_high_a find @n.xdut.xclamp_high.nsg13_lv_pmos[ids] when balance=0
meas dc clamp_low_a find @n.xdut.xclamp.nsg13_lv_nmos[ids] when balance=0
set threshold_missing = 0
if threshold lt 0 or clamp_high_a lt 0 or clamp_low_a lt 0
  echo error: no threshold between 19 and 21 uA
  set threshold_missing = 1
end
let value = (threshold - 20e-6)/lsb
set threshold_text = "$&value"
let value = clamp_high_a*1e9
set clamp_high_text = "$&value"
let value = clamp_low_a*1e9
set clamp_low_text = "$&value"

tran 0.5n 3.2u
let missing = $threshold_missing
let last_time = time[length(time) - 1]
if last_time lt 3.19e-6
  echo error: the transient stopped early
  let missing = missing + 1
end

* List each bit's current above the threshold in LSB
compose error_lsb values 0 0.5 (-0.5) 1 (-1) 0.5 64 (-0.5) (-64) 0.5 (-0.5) 1109.3 (-0.5) (-1109.3) 0.5 1 (-1) (-0.5) 0.5
let first_edge = 100e-9
let period = 1/6e6
let half = 0.5*maximum(v(avdd))
meas tran supply_a avg i(vavdd) from=200n to=3.0u

* Check each decision, its delay and the margin of q before done
let wrong = 0
let least_margin = 1
let longest_decide = 0
let previous_q = -1
let k = 1
repeat 18
  let edge = first_edge + k*period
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
    echo error: no q at bit $&k
    let missing = missing + 1
  end
  if strobe_up lt 0 or strobe_up gt search_to
    echo error: no strobe edge at bit $&k
    let missing = missing + 1
  end
  if done_up lt strobe_up or done_up gt search_to
    echo error: no done after the strobe at bit $&k
    let missing = missing + 1
  end
  let error_now = error_lsb[k]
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
        echo error: q did not move at bit $&k
        let missing = missing + 1
      end
      if done_up - q_change lt least_margin
        let least_margin = done_up - q_change
      end
    end
  end
  echo bit $&k error $&error_now LSB q $&got
  let previous_q = got
  let k = k + 1
end

* Report, or fail with no figure
if missing gt 0
  echo error: $&missing measurements missing, no figures
else
  let wrong_decisions = wrong
  let q_to_done_ns = least_margin*1e9
  let decide_ns = longest_decide*1e9
  let supply_ua = -supply_a*1e6
  let threshold_lsb = $threshold_text
  let clamp_high_na = $clamp_high_text
  let clamp_low_na = $clamp_low_text
  print wrong_decisions q_to_done_ns decide_ns supply_ua threshold_lsb clamp_high_na clamp_low_na
end
.endc

.end
