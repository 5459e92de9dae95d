readout: eight levels of a multiplexed readout after a supply ramp
.include ../ip/katladdersar.sp

* Each level follows a distant one.
.param level1=0.13 level2=0.67 level3=0.2071 level4=0.5929
.param level5=0.2843 level6=0.5157 level7=0.3614 level8=0.4386

* clk first rises half a period after the supplies start to ramp
.param clk_phase=0.5

.include readout_levels.inc
.end
