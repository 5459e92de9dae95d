# katladdersar build and runs

SIGNOFF ?= signoff
CONFIG := signoff/katladdersar.toml

all: build/sar.vvp build/sar_vectors.so

# Compile the SAR logic for d_cosim
build/sar.vvp: rtl/sar.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ rtl/sar.sv

# Build the SAR logic for d_cosim in Verilator
build/sar_vectors.so: rtl/sar_vectors.v rtl/sar.sv
	mkdir -p build/verilator
	rm -rf build/verilator/*
	cd build/verilator && ngspice vlnggen ../../rtl/sar_vectors.v ../../rtl/sar.sv
	test -f build/verilator/sar_vectors.so
	cp build/verilator/sar_vectors.so $@

# Run the measure tests
test:
	tclsh tests/all.tcl

# Convert eight DC levels at the typical corner
convert: all
	$(SIGNOFF) sim $(CONFIG) convert --corner typical

# Run every check of the sign-off configuration
signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

.PHONY: all test convert signoff clean
