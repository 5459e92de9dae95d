convert: eight DC levels through 1 kohm at 500 kS/s
.include ../ip/katladdersar.sp

.param vddd={vdd}
.param per={1/6meg}
* F0 of the first whole conversion after reset, and the conversion period
.param first_f0={13*per}
.param conv={12*per}

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}

* clock at 6 MHz and reset, through 1 kohm with 1 ns edges
vclk clk_source 0 pulse(0 {vddd} {per/2} 1n 1n {per/2-1n} {per})
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 200n 0 201n {vddd})
rrst rst_source rst_n 1k

* reference voltage, from a buffer with 100 ohm output resistance
vvref vref_source 0 0.6
rvref vref_source vref 100

* Step the input half a conversion before each level is tracked.
* Conversions 1 to 4 let the auto-zero stores converge at mid-scale; 5 to 12 convert the levels.
.param level1=0.13 level2=0.2 level3=0.3 level4=0.4 level5=0.48 level6=0.56 level7=0.63 level8=0.67
vvin vin_source 0 pwl(
+ 0 0.4
+ {first_f0+4*conv-conv/2} 0.4 {first_f0+4*conv-conv/2+1n} {level1}
+ {first_f0+5*conv-conv/2} {level1} {first_f0+5*conv-conv/2+1n} {level2}
+ {first_f0+6*conv-conv/2} {level2} {first_f0+6*conv-conv/2+1n} {level3}
+ {first_f0+7*conv-conv/2} {level3} {first_f0+7*conv-conv/2+1n} {level4}
+ {first_f0+8*conv-conv/2} {level4} {first_f0+8*conv-conv/2+1n} {level5}
+ {first_f0+9*conv-conv/2} {level5} {first_f0+9*conv-conv/2+1n} {level6}
+ {first_f0+10*conv-conv/2} {level6} {first_f0+10*conv-conv/2+1n} {level7}
+ {first_f0+11*conv-conv/2} {level7} {first_f0+11*conv-conv/2+1n} {level8} )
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

.control
save v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xadc.comp_q) v(xadc.comp_done) i(vavdd) i(vdvdd) v(vin)
tran 1n 26.27u

let half = 0.5*maximum(v(eoc))
let per = 1/6e6
let first_f0 = 13*per
let conv = 12*per
compose levels values 0.13 0.2 0.3 0.4 0.48 0.56 0.63 0.67

* Average the supply current over the eight measured conversions
let from = first_f0 + 4*conv
let to = first_f0 + 12*conv
meas tran supply_avdd avg i(vavdd) from=$&from to=$&to
meas tran supply_dvdd avg i(vdvdd) from=$&from to=$&to

* Read each code at the eoc that ends its conversion
let j = 1
repeat 8
  let count = j + 5
  meas tran eoc_up when v(eoc)=$&half rise=$&count
  let look = eoc_up + 20e-9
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
  print level_$&j code_$&j
  let j = j + 1
end

* Find the least margin of a change of q before done
let least_margin = 1
let k = 1
repeat 100
  meas tran done_up when v(xadc.comp_done)=$&half rise=$&k td=300n
  let before = done_up - 15e-9
  let after = done_up + 2e-9
  meas tran q_before find v(xadc.comp_q) at=$&before
  meas tran q_after find v(xadc.comp_q) at=$&after
  if (q_before gt half) ne (q_after gt half)
    meas tran q_change when v(xadc.comp_q)=$&half cross=1 td=$&before
    if done_up - q_change lt least_margin
      let least_margin = done_up - q_change
    end
  end
  let k = k + 1
end

* Report
let q_to_done_ns = least_margin*1e9
let supply_ma = -(supply_avdd + supply_dvdd)*1e3
print q_to_done_ns supply_ma
.endc
.end
