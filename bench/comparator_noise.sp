comparator_noise: comparator input noise with its sources, estimated from .noise
.include ../ip/reference.sp
.include ../ip/ladder.sp
.include ../ip/summing_node.sp
.include ../ip/voltage_to_current.sp
.include ../ip/comparator.sp

* integration window of the preamp, the low half of the clock
.param window={0.5/6meg}
.param lsb={120u/1024}

* supplies and reference voltage
vavdd avdd 0 {vdd}
vvref vref_source 0 0.6
rvref vref_source vref 100

* code under test, set per case
vsel9 sel9 0 1
vsel8 sel8 0 0
vsel7 sel7 0 0
vsel6 sel6 0 0
vsel5 sel5 0 0
vsel4 sel4 0 0
vsel3 sel3 0 0
vsel2 sel2 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
bcode9 code9_source 0 v={vdd}*v(sel9)
bcode8 code8_source 0 v={vdd}*v(sel8)
bcode7 code7_source 0 v={vdd}*v(sel7)
bcode6 code6_source 0 v={vdd}*v(sel6)
bcode5 code5_source 0 v={vdd}*v(sel5)
bcode4 code4_source 0 v={vdd}*v(sel4)
bcode3 code3_source 0 v={vdd}*v(sel3)
bcode2 code2_source 0 v={vdd}*v(sel2)
bcode1 code1_source 0 v={vdd}*v(sel1)
bcode0 code0_source 0 v={vdd}*v(sel0)
rcode9 code9_source code9 1k
rcode8 code8_source code8 1k
rcode7 code7_source code7 1k
rcode6 code6_source code6 1k
rcode5 code5_source code5 1k
rcode4 code4_source code4 1k
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k

* auto-zero controls, high for the first operating point only
vaz_out az_out_source 0 {vdd}
vaz_dump az_dump_source 0 {vdd}
raz_out az_out_source az_out 1k
raz_dump az_dump_source az_dump 1k

* Hold the auto-zero stores at their auto-zeroed voltages in conversion.
* An open store has no DC path, so .noise could not find its operating point.
vstore_out store_out 0 0.3
vstore_dump store_dump 0 0.3
rstore_out store_out xsum.hold_out 1e15
rstore_dump store_dump xsum.hold_dump 1e15

* held input, halved, at the decision level of the code
vhalf half_source 0 0.2
rhalf half_source half 1k
chalf half 0 1p

* strobe low, the preamp integrating
vstrobe strobe 0 0

* Hold the integrator nodes and read the difference of the preamp currents.
* The current-controlled source is noiseless, so it adds nothing to the estimate.
vpa xcmp.pa 0 0.9
vpb xcmp.pb 0 0.9
hdiff preamp_difference 0 poly(2) vpa vpb 0 1k -1k

* current injected at the comparator input
iinject 0 cmp dc 0 ac 1

xref vref top vt ibias_vi ibias_sum ibias_cmp avdd 0 reference
xladder code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 top out dump avdd 0 ladder
xsum out dump node_a cmp az_out az_dump vt ibias_sum avdd 0 summing_node
* wire loads between the ladder, the summing node and the comparator, estimated
cwire_out out 0 200f
cwire_dump dump 0 200f
cwire_cmp cmp 0 100f
cwire_node_a node_a 0 100f
xvi half node_a ibias_vi avdd 0 voltage_to_current
xcmp cmp strobe q done ibias_cmp avdd 0 comparator
cq q 0 20f
cdone done 0 20f

.control
let window = 0.5/6e6
let lsb = 120e-6/1024
set bits1 = ( 1 0 0 0 0 0 0 0 0 0 )
set bits2 = ( 0 1 0 1 0 1 0 1 0 1 )
set halves = ( 0.2 0.15 )
set names = ( noise_mid_lsb noise_0101_lsb )
set case = 1
repeat 2

  * Set the code, mid-scale first, then 0101010101
  set bit = 9
  set position = 1
  repeat 10
    if $case eq 1
      alter vsel$bit dc = $bits1[$position]
    else
      alter vsel$bit dc = $bits2[$position]
    end
    let next = $bit - 1
    set bit = "$&next"
    let next = $position + 1
    set position = "$&next"
  end
  alter vhalf dc = $halves[$case]

  * Auto-zero both terminals to find the stored voltages
  alter vaz_out dc = 1.3
  alter vaz_dump dc = 1.3
  alter rstore_out = 1e15
  alter rstore_dump = 1e15
  op
  let held = v(xsum.hold_out)
  set stored_out = "$&held"
  let held = v(xsum.hold_dump)
  set stored_dump = "$&held"
  let held = v(avdd) - 0.25
  set integrator = "$&held"
  echo stored $stored_out $stored_dump cmp $&v(cmp) out $&v(out) dump $&v(dump)

  * Switch to conversion with the stores held
  alter vstore_out dc = $stored_out
  alter vstore_dump dc = $stored_dump
  alter rstore_out = 1
  alter rstore_dump = 1
  alter vaz_out dc = 0
  alter vaz_dump dc = 0
  alter vpa dc = $integrator
  alter vpb dc = $integrator
  noise v(preamp_difference) iinject dec 20 10k 1g 1
  let spectrum = $case*2 - 1
  setplot noise$&spectrum

  * Weight the input-referred density by the integration window and sum it
  let f = frequency
  let x = pi*f*const.window
  let weight = (sin(x)/x)^2
  let density = inoise_spectrum^2*weight
  let total = 0
  let trap = f*0
  let k = 1
  while k lt length(f)
    let total = total + 0.5*(density[k] + density[k - 1])*(f[k] - f[k - 1])
    let trap[k] = trap[k] + 0.5*(f[k] - f[k - 1])
    let trap[k - 1] = trap[k - 1] + 0.5*(f[k] - f[k - 1])
    let k = k + 1
  end
  let noise_case = sqrt(total)/const.lsb
  echo $names[$case] = $&noise_case

  * Rank the devices by their share of the weighted input noise
  * The device vectors are known only by name, from display, so a shell step writes
  * one line for each device total into a script that ngspice then sources. ngspice
  * strips backslashes and closes up the blanks around = in a shell line, so the
  * patterns use neither. A device's separate sources carry a suffix and are left out.
  let noise_scale = weight*trap*length(f)*(inoise_spectrum/onoise_spectrum)^2/const.lsb^2
  let device_sum = 0
  set label = $names[$case]
  display > noise_vectors.txt
  shell sh -c "rm -f device_shares.txt; echo '*ng_script' > device_shares.scr"
  shell sh -c "grep -o -E '^ *onoise_[^: ]*' noise_vectors.txt | tr -d ' ' | grep -v -e _lv_nmos_ -e _lv_pmos_ -e nr1_ -e _1overf -e _thermal -e onoise_spectrum | sed -E 'h; s,.*,print sqrt(mean(&^2*noise_scale)) >> device_shares.txt,; p; g; s,.*,let device_sum = device_sum + mean(&^2*noise_scale),' >> device_shares.scr"
  source device_shares.scr
  let device_total = sqrt(device_sum)
  echo $label from the devices added up: $&device_total
  if abs(device_total/noise_case - 1) gt 0.01
    echo "comparator_noise: the device shares do not add up to $label"
    quit 1
  end

  * Print the five largest shares
  shell sh -c "echo '*ng_script' > largest.scr"
  shell sh -c "sort -g -r -k 3 device_shares.txt | head -n 5 | sed -E 's,^sqrt.mean.onoise_([nr][.])?,,; s,([.](nsg13_lv_nmos|nsg13_lv_pmos|nr1|r1))?[[:punct:]]2[*]noise_scale[)][)] [[:punct:]] , ,; s,^,echo $label share in rms LSB: ,' >> largest.scr"
  source largest.scr
  set result$case = "$&noise_case"
  let next = $case + 1
  set case = "$&next"
end
let noise_lsb = max($result1, $result2)
echo noise_lsb = $&noise_lsb
.endc
.end
