readout_span: eight levels up to the top of the input span after a supply ramp
.include ../ip/katladdersar.sp

* Equal steps from 0.13 to 0.7 V, in an order that puts the two ends and the
* middle levels in conversions of both parities.
.param level1=0.13 level2=0.7 level3=0.2114 level4=0.6186
.param level5=0.2929 level6=0.5371 level7=0.3743 level8=0.4557

* clk first rises half a period after the supplies start to ramp
.param clk_phase=0.5

.include readout_levels.inc
.end
