convert: eight DC levels through 1 kohm at 500 kS/s
.include ../ip/katladdersar.sp

* bit clock at 6 MHz
.param per={1/6meg}

.include convert_levels.inc
.end
