# katladdersar

katladdersar is a 10-bit, 500 kS/s successive-approximation ADC for IHP SG13G2 on 1.2 V `sg13_lv` devices, aimed at untrimmed linearity. Its DAC is a MOSFET-only R-2R current ladder. The held input is turned into a current by an `rppd` resistor, and each bit trial compares that current with the ladder's output at one summing node. The ladder's reference current comes from the reference voltage across a second `rppd` resistor of the same unit, so the gain follows a resistor ratio and a voltage, not the sheet resistance. Linearity rests on the matching of the ladder units and on holding both ladder terminals at one potential, which auto-zeroed regulated cascodes do (Hammerschmied, CMOS A/D Converters Using MOSFET-Only R-2R Ladders, sections 2.1, 3.3 and 5.2.2).

The IP serves the multiplexed readout of a multi-channel sensor chip. The input spans 0.1 to 0.7 V single-ended, so one LSB is 0.59 mV. The clock (6 MHz, 12 cycles a conversion) and the 0.6 V reference come from outside.

```
 vin -> track_hold -> hold/2 -> voltage_to_current --(I_in drawn from node_a)--+
                                                                               v
 vref -> reference -> I_ref -> ladder (PMOS) --out--> summing_node --cmp--> comparator -> q, done
                      biases    ^ code[9:0]  --dump-->     ^ az_out, az_dump             |
 clk, rst_n -> sar (SystemVerilog) -> code, track, az_out, az_dump, strobe <-------------+
                                   -> d[9:0], eoc
```

## Results

RESULTS_TABLE

Offset and gain error are untrimmed and reported, not bound. Every figure is from the schematic with estimated wire loads; no block is drawn yet. Rows that are not met are listed, each with its reason, in `signoff/pending`, which CI prints.

## Getting started

The project needs ngspice 45 with XSPICE and its Icarus bridge (`ivlng`), Icarus Verilog, `tclsh` with `tcltest`, GNU make, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run` ends in one verdict line, and only SIGNOFF PASS is signed off.

Run a conversion of eight DC levels at the typical corner (this also builds the logic):

    make convert

Run the tests of the measurement scripts:

    make test

`make signoff` runs every check of `signoff/katladdersar.toml` at every corner, and `.ci/run` does what CI does: it builds everything, runs the tests and the sign-off, and prints the open rows.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vin` | in | Analog input, 0.1 to 0.7 V |
| `vref` | in | Reference voltage, 0.6 V |
| `clk` | in | Bit clock, 6 MHz, 50 % duty |
| `rst_n` | in | Reset, active low |
| `d9` to `d0` | out | Result, MSB first, updated at the falling clock edge that starts a conversion |
| `eoc` | out | High for one clock cycle when `d` is updated |
| `avdd` | supply | Analog supply, 1.08 to 1.32 V |
| `dvdd` | supply | Logic supply, equal to `avdd` |
| `vss` | ground | |

## Conversion timing

A conversion takes 12 clock cycles, from rising edge R0 to the next R0. F0 is the falling edge after R0.

| Edge | Action |
|---|---|
| R0 | The comparator decides bit 0 of the previous conversion. |
| F0 | `d` and `eoc` are updated and tracking starts. The ladder code goes to all zeros in even conversions and all ones in odd ones, and the SAR register is preset to the MSB trial. |
| R1 | Auto-zero of the OUT terminal (even conversions) or the DUMP terminal (odd). |
| F1 | Auto-zero ends, then the track-and-hold holds and shares the held voltage. |
| R2 | The MSB trial reaches the ladder. |
| R3 to R11 | The comparator decides bits 9 to 1. |

The SAR register is clocked by the comparator's `done`, so each trial reaches the ladder a few ns after its strobe. A decision that never comes leaves its bit at the trial value, and the preset at F0 keeps the next conversion exact.

## Files

| Folder | What it holds |
|---|---|
| `ip/` | One SPICE subcircuit a block, and the top `katladdersar.sp` |
| `rtl/` | The SAR logic in SystemVerilog |
| `bench/` | ngspice testbenches, one for each sign-off row and one or more for each block |
| `meas/` | Level error, DNL and INL measurement in Tcl |
| `tests/` | tcltest cases of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the open rows |
| `doc/` | Design notes and the design review |
