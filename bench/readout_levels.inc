* Eight levels of a multiplexed readout after a supply ramp
.param vddd={vdd}

* conversion timing at 6 MHz
* The supplies ramp over 10 us and reset is released 0.5 us later. clk first
* rises clk_phase periods after the ramp starts, a share that the including
* deck sets. The release is synchronised at the second rising clock edge after
* it, which is R0 of conversion 0. Conversions 0 to 3 settle the auto-zero
* stores with eoc low, and conversions 4 to 11 are measured.
.param per={1/6meg}
.param conv={12*per}
.param ramp=10u
.param release={ramp+0.5u}
.param first_edge={clk_phase*per}
.param start={(floor((release-first_edge)/per)+2)*per+first_edge}
.csparam per={per}
.csparam start={start}
.csparam vddd={vddd}

* supplies, ramped with no initial condition
vavdd avdd 0 pwl(0 0 {ramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {ramp} {vddd})

* clock through 50 ohm and reset through 1 kohm, with 1 ns edges
vclk clk_source 0 pulse(0 {vddd} {first_edge} 1n 1n {per/2-1n} {per})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {release} 0 {release+1n} {vddd})
rrst rst_source rst_n 1k

* reference voltage through 50 ohm
vvref vref_source 0 0.6
rvref vref_source vref 50

* Step the input to each level five periods before the R0 of the conversion that
* samples it, while the previous conversion is still trying bits. The warm-up
* conversions sample the first level. The including deck sets level1 to level8.
.csparam level1={level1} level2={level2} level3={level3} level4={level4}
.csparam level5={level5} level6={level6} level7={level7} level8={level8}
.param step2={start+5*conv-5*per} step3={start+6*conv-5*per} step4={start+7*conv-5*per}
.param step5={start+8*conv-5*per} step6={start+9*conv-5*per} step7={start+10*conv-5*per}
.param step8={start+11*conv-5*per}
vvin vin_source 0 pwl(
+ 0 {level1}
+ {step2} {level1} {step2+1n} {level2}
+ {step3} {level2} {step3+1n} {level3}
+ {step4} {level3} {step4+1n} {level4}
+ {step5} {level4} {step5+1n} {level5}
+ {step6} {level5} {step6+1n} {level6}
+ {step7} {level6} {step7+1n} {level7}
+ {step8} {level7} {step8+1n} {level8} )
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

* KLU factors the extracted core's matrix faster than Sparse
.option klu

.control
set num_threads=1
save v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xadc.comp_done)

* Run the ramp, the reset, twelve conversions and the last eoc
let stop = start + 12*(12*per) + 1.7*per
echo "readout: supply ramp, release, four warm-up conversions and eight levels"
* Steps up to 10 ns and the KLU solver (.option klu above) gave the same codes as
* steps up to 1 ns with the Sparse solver in readout at typical, in 35 minutes
* instead of 52; the 1 ns step sets only the output grid
tran 1n $&stop 0 10n

let half = vddd/2
let conv = 12*per
let first = start + 4*conv
let broken = 0
let levels = vector(8)
let levels[0] = level1
let levels[1] = level2
let levels[2] = level3
let levels[3] = level4
let levels[4] = level5
let levels[5] = level6
let levels[6] = level7
let levels[7] = level8

* Check that no eoc comes before the first result
let quiet_to = first + conv + per - 20e-9
meas tran eoc_early max v(eoc) from=0 to=$&quiet_to
if eoc_early gt half
  echo "readout: eoc rose before the first valid result"
  let broken = 1
end

* Read each code at the rising eoc that reports it
let j = 1
repeat 8
  let expect = first + j*conv + per
  let window_from = expect - 5e-9
  let eoc_up = 0
  meas tran eoc_up when v(eoc)=$&half rise=1 td=$&window_from
  if abs(eoc_up - expect) gt 5e-9
    echo "readout: no eoc for level $&j at $&expect"
    let broken = 1
  end
  let value = 0
  let weight = 512
  foreach bit d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
    meas tran bit_level find v($bit) at=$&eoc_up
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

* Check every decision of the measured conversions: each strobe from R3 to the
* next R0 must give one done within 20 ns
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
      echo "readout: no done within 20 ns of the strobe at $&strobe_at"
      let broken = 1
    else
      let done_count = done_count + 1
    end
    let k = k + 1
  end
  let j = j + 1
end

if broken eq 0
  print done_count
end
.endc
