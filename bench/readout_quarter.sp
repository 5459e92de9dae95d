readout_quarter: readout's eight levels with clk first rising a quarter period into the ramp
.include ../ip/katladdersar.sp

* readout's levels and order
.param level1=0.13 level2=0.67 level3=0.2071 level4=0.5929
.param level5=0.2843 level6=0.5157 level7=0.3614 level8=0.4386

* clk first rises a quarter period (41.7 ns) after the supplies start to ramp,
* which leaves the auto-zero stores another start after the ramp and reset
.param clk_phase=0.25

.include readout_levels.inc
.end
