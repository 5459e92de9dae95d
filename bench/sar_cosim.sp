SAR logic in d_cosim with the comparator on transistors

.include ../ip/comparator.sp
.include ../ip/sar_logic.sp

.param idq=20u
.param lsb={120u/1024}
.param per={1/6meg}

* Supply the blocks apart from the bench sources
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vbench bench_supply 0 {vdd}

* Clock at 6 MHz and release reset, through 1 kohm with 1 ns edges
vclk clk_source 0 pulse(0 {vddd} 83.33n 1n 1n {per/2-1n} {per})
rclk clk_source clk 1k
cwire_clk clk 0 20f
vrst rst_source 0 pwl(0 0 200n 0 201n {vddd})
rrst rst_source rst_n 1k
cwire_rst rst_n 0 20f

* Set the input current less the offset current
* Reset is released at 201 ns and synchronised at 417 ns, which stands for R0 of
* conversion 0; conversions 0 to 3 give no result. Each value lies half an LSB
* above the code it should convert to and is set 20 ns after the F0 that starts
* its conversion, from conversion 4 on.
vinput input_level 0 pwl(
+ 0 {(682+0.5)*lsb*1k}
+ 10520n {(682+0.5)*lsb*1k} 10525n {(341+0.5)*lsb*1k}
+ 12520n {(341+0.5)*lsb*1k} 12525n {(512+0.5)*lsb*1k}
+ 14520n {(512+0.5)*lsb*1k} 14525n {(511+0.5)*lsb*1k}
+ 16520n {(511+0.5)*lsb*1k} 16525n {(1020+0.5)*lsb*1k}
+ 18520n {(1020+0.5)*lsb*1k} 18525n {(3+0.5)*lsb*1k} )

* Stand in for the ladder and summing node
* The code's current less the input, 1 V a mA, passes 5 ns of RC into cmp.
bladder ladder_target 0 v = {idq*1k} - v(input_level) + {lsb*1k/vddd}*(
+ 512*v(code9) + 256*v(code8) + 128*v(code7) + 64*v(code6) + 32*v(code5) +
+ 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))
rladder ladder_target ladder_rc 1k
cladder ladder_rc 0 5p
gladder bench_supply cmp ladder_rc 0 1m
ccmp cmp 0 2p

* Feed 10 uA of bias over a long wire
ibias bench_supply ibias 10u
cwire_ibias ibias 0 200f

* Load the wires between the logic and the analog blocks
cwire_q comp_q 0 20f
cwire_done comp_done 0 20f
cwire_strobe strobe 0 20f
cwire_track track 0 20f
cwire_az_out az_out 0 20f
cwire_az_dump az_dump 0 20f

* Connect the comparator and the logic
xcomparator cmp strobe comp_q comp_done ibias avdd 0 comparator
xlogic clk rst_n comp_q comp_done
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ track az_out az_dump strobe
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc dvdd 0 sar_logic

.control
save v(avdd) v(comp_q) v(comp_done) v(eoc) v(strobe) i(vavdd)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.5n 20.7u
let half = 0.5*maximum(v(avdd))
let per = 1/6e6
let conv = 12*per
let first = 2.5*per + 4*conv
let broken = 0
compose ideal values 682 341 512 511 1020 3
meas tran supply_a avg i(vavdd) from=$&first to=20417n

* Check that eoc stays low until the first valid conversion
meas tran eoc_warm max v(eoc) from=0 to=$&first
if eoc_warm gt half
  echo "sar_cosim: eoc rose before the first valid conversion"
  let broken = 1
end

* Read each code at the eoc that ends its conversion
let code_errors = 0
let j = 1
repeat 6
  let expect = first + j*conv + per
  let window_from = expect - 5e-9
  let eoc_up = 0
  meas tran eoc_up when v(eoc)=$&half rise=1 td=$&window_from
  if abs(eoc_up - expect) gt 5e-9
    echo "sar_cosim: eoc of conversion $&j missing at $&expect"
    let broken = 1
  end
  let look = expect - 0.5*per + 20e-9
  let value = 0
  let weight = 512
  foreach bit d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
    meas tran level find v($bit) at=$&look
    if level gt half
      let value = value + weight
    end
    let weight = weight/2
  end
  let expected = ideal[j - 1]
  if abs(value - expected) gt 1
    let code_errors = code_errors + 1
  end
  echo conversion $&j code $&value ideal $&expected
  let code_$&j = value
  let j = j + 1
end

* Check every decision: one done within 20 ns of each strobe, q settled before it
let least_margin = 1
let j = 0
repeat 6
  let k = 3
  repeat 10
    let strobe_at = first + j*conv + k*per
    let window_from = strobe_at - 1e-9
    let done_up = 0
    meas tran done_up when v(comp_done)=$&half rise=1 td=$&window_from
    if (done_up lt strobe_at) or (done_up gt strobe_at + 20e-9)
      echo "sar_cosim: no done within 20 ns of the strobe at $&strobe_at"
      let broken = 1
    end
    let before = strobe_at - 2e-9
    let after = done_up + 2e-9
    meas tran q_before find v(comp_q) at=$&before
    meas tran q_after find v(comp_q) at=$&after
    let q_change = before
    if (q_before gt half) ne (q_after gt half)
      meas tran q_change when v(comp_q)=$&half cross=1 td=$&before
    end
    if done_up - q_change lt least_margin
      let least_margin = done_up - q_change
    end
    let k = k + 1
  end
  let j = j + 1
end

* Report
if broken eq 0
  let q_to_done_ns = least_margin*1e9
  let supply_ua = -supply_a*1e6
  print code_1 code_2 code_3 code_4 code_5 code_6 code_errors q_to_done_ns supply_ua
end
.endc
.end
