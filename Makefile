# katladdersar build and runs

SIGNOFF ?= signoff
CONFIG := signoff/katladdersar.toml
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

all: build/sar.vvp build/sar_vectors.so build/gds/ladder.gds build/gds/summing_node.gds

# Compile the SAR logic for d_cosim
build/sar.vvp: rtl/sar.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ rtl/sar.sv

# Draw the ladder from its schematic
build/gds/ladder.gds: layout/ladder.py ip/ladder.sp
	mkdir -p build/gds
	$(KLAYOUT) -r layout/ladder.py -rd schematic=ip/ladder.sp -rd output=$@

# Rewrite the committed doc/ladder_layout.png from the GDS (make ladder_image)
ladder_image: build/gds/ladder.gds
	$(KLAYOUT) -r layout/ladder.py -rd output=build/gds/ladder.gds -rd image=doc/ladder_layout.png

# Draw the summing node from its schematic and the OTA's
build/gds/summing_node.gds: layout/summing_node.py ip/summing_node.sp ip/ota.sp
	mkdir -p build/gds
	$(KLAYOUT) -r layout/summing_node.py -rd schematic=ip/summing_node.sp -rd ota=ip/ota.sp -rd output=$@

# Rewrite the committed doc/summing_node_layout.png from the GDS (make summing_node_image)
summing_node_image: build/gds/summing_node.gds
	$(KLAYOUT) -r layout/summing_node.py -rd output=build/gds/summing_node.gds -rd image=doc/summing_node_layout.png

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

.PHONY: all ladder_image summing_node_image test convert signoff clean

# Run the SAR logic through the stock flow into build/flow
flow:
	python3 flow/run_flow.py

.PHONY: flow

# Draw the datasheet plots into doc/ from a sign-off run folder
# Several folders of single-bench runs can be given together in RUN.
RUN ?= build/signoff/katladdersar
COMMIT ?= $(shell git rev-parse --short HEAD)
PLOTS_VENV := build/plots/venv

plots:
	test -x $(PLOTS_VENV)/bin/python || python3 -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/python -c "import matplotlib" 2>/dev/null || $(PLOTS_VENV)/bin/pip install matplotlib
	$(PLOTS_VENV)/bin/python doc/plots.py --commit $(COMMIT) $(RUN)

.PHONY: plots
