convert_fast: eight DC levels through 1 kohm at 1 MS/s
.include ../ip/katladdersar.sp

* bit clock at 12 MHz
.param per={1/12meg}

.include convert_levels.inc
.end
