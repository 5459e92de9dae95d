comparator_offset: input current at which the preamp balances
.include ../../ip/comparator.sp

* supply and bias
vavdd avdd 0 {vdd}
ibias avdd ibias_cmp 10u

* strobe low, the preamp integrating
vstrobe strobe 0 0

* Hold the integrator nodes and read the difference of the preamp currents
vpa xcmp.pa 0 {vdd-0.25}
vpb xcmp.pb 0 {vdd-0.25}
hdiff preamp_difference 0 poly(2) vpa vpb 0 1k -1k

* input current, the ladder and input side together
iinject 0 cmp dc 20u

xcmp cmp strobe q done ibias_cmp avdd 0 comparator
cq q 0 20f
cdone done 0 20f

.control
set num_threads=1
dc iinject 10u 30u 0.01u
meas dc balance_current when v(preamp_difference)=0
if balance_current eq 0
  echo "comparator_offset: no balance between 10 and 30 uA"
  quit 1
end
let balance_ua = balance_current*1e6
echo balance_ua = $&balance_ua
.endc
.end
