Bias and reference start-up after a supply ramp
.include ../ip/reference.sp

* Ramp the supply over 10 us with vref present throughout
vdd avdd 0 pwl(0 0 10u {vdd})
vref source 0 0.6
rsource source vref 1k
xref vref top vt ibias_vi ibias_sum ibias_cmp avdd 0 reference

* Stand in for the ladder, about 1.1 kohm to 0.74 V with its capacitance
vladder ladder 0 0.74
xpladder ladder 0 top top sg13_lv_pmos w=4u l=0.13u ng=1
cladder top 0 20p

* Measure R_ref's own corner on a copy of its eight units
* Every design current is vref/2 across R_ref, so it moves with the sheet resistance.
vcheck check 0 0.6
xrcheck1 check check1 0 rppd w=2u l=19.1u b=0
xrcheck2 check1 check2 0 rppd w=2u l=19.1u b=0
xrcheck3 check2 check3 0 rppd w=2u l=19.1u b=0
xrcheck4 check3 check4 0 rppd w=2u l=19.1u b=0
xrcheck5 check4 check5 0 rppd w=2u l=19.1u b=0
xrcheck6 check5 check6 0 rppd w=2u l=19.1u b=0
xrcheck7 check6 check7 0 rppd w=2u l=19.1u b=0
xrcheck8 check7 0 0 rppd w=2u l=19.1u b=0

* Load the bias outputs with NMOS diodes through sensing sources
vsensevi ibias_vi loadvi 0
vsensesum ibias_sum loadsum 0
vsensecmp ibias_cmp loadcmp 0
xnvi loadvi loadvi 0 0 sg13_lv_nmos w=4u l=1u ng=1
xnsum loadsum loadsum 0 0 sg13_lv_nmos w=8u l=1u ng=2
xncmp loadcmp loadcmp 0 0 sg13_lv_nmos w=4u l=1u ng=1

.save i(vladder) i(vsensevi) i(vsensesum) i(vsensecmp) i(vcheck) v(xref.start) v(xref.core_n)

.control
echo "ramping the supply over 10 us"
tran 5n 40u 0 20n

* Find the last time each current sits outside 1% of its final value
* Each final value must lie within 10% of its design value (120 uA into the
* ladder, 10, 20 and 10 uA of bias at the typical R_ref of 20 kohm, scaled by the
* measured R_ref), so a dead or wrong core gives no figure.
let current_scale = -i(vcheck)[length(time) - 1] / 30e-6
echo "design currents scaled by $&current_scale"
if current_scale < 0.7 or current_scale > 1.3
  echo "startup: the R_ref copy reads outside 30% of typical"
  let current_scale = 0
end
compose designs values 120e-6 10e-6 20e-6 10e-6
let designs = designs * current_scale
let latest = 0
let wrong = 0
let index = 0
foreach current i(vladder) i(vsensevi) i(vsensesum) i(vsensecmp)
  let wave = abs($current)
  let final = wave[length(wave) - 1]
  let design = designs[index]
  let outside = abs(wave / final - 1) gt 0.01
  let last_out = vecmax(time * outside)
  echo "$current final $&final A against $&design A, last outside 1% at $&last_out s"
  if abs(final / design - 1) gt 0.1
    echo "startup: $current ends more than 10% from its design value"
    let wrong = wrong + 1
  end
  if last_out > latest
    let latest = last_out
  end
  let index = index + 1
end
let settle_from_start_us = latest * 1e6
let settle_us = (latest - 10e-6) * 1e6
echo "settle_from_start_us = $&settle_from_start_us"
if settle_us < 0
  let settle_us = 0
end
if wrong eq 0
  echo "settle_us = $&settle_us"
end

* Check that the start-up device is released at the end
let start_v = v(xref.start)[length(time) - 1]
let core_v = v(xref.core_n)[length(time) - 1]
echo "start_off_v = $&start_v"
echo "core_n_v = $&core_v"
.endc
.end
