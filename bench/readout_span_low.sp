readout_span_low: eight levels from the bottom of the input span after a supply ramp
.include ../ip/katladdersar.sp

* Equal steps from 0.1 to 0.67 V, for the corner whose offset puts 0.7 V on the top code
.param level1=0.1 level2=0.67 level3=0.1814 level4=0.5886
.param level5=0.2629 level6=0.5071 level7=0.3443 level8=0.4257

* clk first rises half a period after the supplies start to ramp
.param clk_phase=0.5

.include readout_levels.inc
.end
