# Logic for d_cosim

all: build/sar.vvp

build/sar.vvp: rtl/sar.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ rtl/sar.sv

.PHONY: all
