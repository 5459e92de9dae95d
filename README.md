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

Each figure names its bench and corner. Every figure below comes from the CI run of commit 052b1f2 on a clean clone (`.ci/run`), from `signoff/katladdersar.toml`, `signoff/ladder.toml` and `signoff/summing_node.toml`. The ladder and the summing node are simulated from their extracted layouts (view "extracted"), the other blocks from their schematics, and the model from parameters that its bench takes from those netlists. Corners: typical is tt, 1.2 V, 27 C; slow_cold is ss, 1.08 V, -20 C; fast_hot is ff, 1.32 V, 85 C.

| Row | Limit | typical, slow_cold, fast_hot | Bench | View | Status |
|---|---|---|---|---|---|
| Level error of eight DC levels | 2 LSB | 1.056, 0.611, 1.611 LSB | `convert` | extracted core | met |
| Level error of eight levels in a multiplexed readout, after a supply ramp | 2 LSB | 1.642, 0.833, 1.453 LSB | `readout` | extracted core | met |
| Level error of eight levels in equal steps from 0.13 to 0.7 V, after a supply ramp | 2 LSB | 1.952 LSB at typical, 2.501 LSB at fast_hot | `readout_span` | extracted core | not met at fast_hot |
| The same from 0.1 to 0.67 V at slow_cold | 2 LSB | 1.213 LSB | `readout_span_low` | extracted core | met |
| `readout`'s levels with `clk` first rising a quarter period into the ramp, at ss, 1.32 V, -20 C | 2 LSB | 1.404 LSB | `readout_quarter` | extracted core | met |
| Supply current, typical | 0.85 mA | 0.838 mA, with 20.45 uA for the logic from the flow's power report | `convert` | extracted core | met |
| Offset, gain error (untrimmed, nominal devices, not bound) | | -2.83 LSB and -0.72 %, +10.83 LSB and -0.07 %, -6.83 LSB and -0.72 % | `convert` | extracted core | reported |
| DNL, 8 samples | 0.9 LSB | 0.15 to 0.54 LSB at slow_cold, 1.58 to 2.14 LSB at fast_hot | `linearity` | extracted core | not met at fast_hot |
| INL, 8 samples | 1.5 LSB | 0.21 to 0.35 LSB at slow_cold, 1.10 to 1.51 LSB at fast_hot | `linearity` | extracted core | not met at fast_hot (one sample) |
| DNL of the drawn ladder alone, 8 samples | 0.9 LSB | 0.25 to 0.71, 0.07 to 0.58, 1.58 to 1.96 LSB | `ladder_alone` | extracted | not met at fast_hot |
| Summing-node phase margin | 55 deg | 63.3, 59.5, 60.7 deg | `loop_summing` | schematic cascodes | met |
| Summing-node phase margin, drawn block | 55 deg | 62.2, 57.1, 58.6 deg | `summing_alone` | extracted | met |
| Summing-node main loops on the drawn ladder | 55 deg | 61.91, 58.72, 57.18 deg | `loop_drawn` | extracted core | met |
| V-I phase margin | 55 deg | 79.4, 81.5, 76.9 deg | `loop_vi` | schematic | met |
| Reference phase margin | 55 deg | 69.8, 69.1, 70.0 deg | `loop_reference` | schematic | met |
| Start-up after a 10 us ramp | 5 us | 0, 0, 0 us | `startup` | schematic | met |
| Comparator noise, estimate from .noise | 0.25 LSB | 1.80, 1.62, 1.92 LSB | `comparator_noise` | extracted core | not met |
| SNDR at -1 dBFS, 409 cycles in 4096 samples | 54 dB | 46.80, 47.55, 46.36 dB (ENOB 7.48, 7.61, 7.41 bits) | `model` | model | not met |
| Model INL against the transistor sweep | 0.3 LSB | 0.231, 0.075, 0.799 LSB | `agreement` | model and extracted core | not met at fast_hot |
| Logic bench and reset test in Icarus | 0 failures | 0 | `logic` | RTL and model | met |
| Setup and hold slack, slow and fast libraries, 5 % derate | 0 ns | 0.216 and 0.073 ns | `flow` | routed logic | met |
| Routing, antenna and DRC violations of the flow | 0 | 0 | `flow` | routed logic | met |
| 1 MS/s, stretch | 2 LSB | 8.5 LSB at typical | `convert_fast` | extracted core | not met, gates nothing |
| SNDR, stretch | 58 dB | as SNDR | `model` | model | not met, gates nothing |

The project's own rows keep the cases of the design review on their block benches:

| Row | Limit | typical, slow_cold, fast_hot | Bench | Status |
|---|---|---|---|---|
| OUT store after one auto-zero phase, against its `vt` store | 240 uV | 33.8, 46.9, 59.6 uV | `autozero` | met |
| DUMP store after one auto-zero phase, against its `vt` store | 240 uV | 113.0, 59.9, 280.7 uV | `autozero` | not met at fast_hot |
| OUT minus DUMP at the strobes | 30 uV | 179, 184, 335 uV | `convert` | not met |
| Least `out` - `cmp` in conversion | | 0.112, 0.070, 0.129 V | `convert` | reported |
| MSB decisions after the forced-code overload | 0 wrong | 0, 0, 0 | `comparator_overload` | met |
| `cmp` below `vt` while clamped | 0.1 V | 0.218, 0.116, 0.318 V | `comparator_overload` | met |
| Decisions at 0.5 LSB and beyond | 0 wrong | 0, 0, 0 | `comparator_decide` | met |
| Worst acquisition, 0.7 V after 0.1 V | 0.25 LSB | 0.004, 0.005, 0.005 LSB | `hold` | met |
| Held error from a line | 0.5 LSB | 0.033, 0.068, 0.070 LSB | `hold` | met |
| Gain of the held and shared input | 1 % | -0.16, -0.13, -0.21 % | `hold` | met |
| Droop at 0.1 V and 0.7 V | 0.25 LSB | 0.006 and 0.002, 0.010 and 0.008, 0.092 and 0.040 LSB | `hold` | met |
| Logic in d_cosim with the comparator, typical | 0 codes off | 0 | `sar_cosim` | met |

A start-up time of 0 us means that every bias and reference current is within 1 % of its final value before the supply ramp ends, and each final value lies within 10 % of its design value scaled by the resistor corner. Offset and gain error are untrimmed and reported, not bound. The supply figure adds the SAR logic's 20.45 uA at 6 MHz, which the `flow` bench takes from the routed logic's power report with activity from a simulation of conversions, because the logic runs in `d_cosim` and draws nothing from `dvdd`. The rows that are not met are listed with their reasons in `signoff/pending`, which CI prints, and the design notes in `doc/design_notes.rst` keep the failures met so far with their causes and fixes. The datasheet is `doc/datasheet.rst`. The CI run of commit 052b1f2 took 141 minutes on 8 cores, with up to three scratch simulations beside it for its first hour; its spec check took 7574 s, because `readout_quarter`, the eleventh converter run, started only 73 minutes in. It ended SIGNOFF OPEN for the converter and the ladder (every failing row listed) and SIGNOFF PASS for the summing node. `.ci/run` now starts half again as many sign-off jobs as there are cores, so the converter runs start sooner; no full run has timed that yet.

The planted faults, each applied to a copy by signoff:

| Fault | Slip | Caught by |
|---|---|---|
| `ladder_gate_via` | a missing Via2 on the ladder units' gates in the layout script | LVS of the ladder |
| `comparator_diode_finger` | the comparator's diode load drawn as one finger | `logic_in_circuit` |
| `hold_cap_half` | the hold capacitor drawn at half its area, which moves the model's hold capacitance and sharing ratio | `hold_gain` |
| `early_result_load` | the output register loaded before bit 0 is decided | `logic_bench` |

## Getting started

The project needs ngspice 45 with XSPICE and its `vlnggen` script, Verilator and a C++ compiler (the converter's benches run the SAR logic in `d_cosim` as a Verilator model), Icarus Verilog (the real-number model and the logic bench), KLayout with its Python (the layout scripts), Yosys, OpenROAD and OpenROAD-flow-scripts under `FLOW_HOME` (the logic's flow), Python 3, `tclsh` with `tcltest`, GNU make, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run` ends in one verdict line, and only SIGNOFF PASS is signed off.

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
| `eoc` | out | High for one clock cycle from the rising edge half a cycle after `d` is updated |
| `avdd` | supply | Analog supply, 1.08 to 1.32 V |
| `dvdd` | supply | Logic supply, equal to `avdd` |
| `vss` | ground | |

## Conversion timing

A conversion takes 12 clock cycles, from rising edge R0 to the next R0. F0 is the falling edge after R0.

| Edge | Action |
|---|---|
| R0 | The comparator decides bit 0 of the previous conversion. On that decision's `done` the ladder code goes to all zeros in even conversions and all ones in odd ones. |
| F0 | `d` is updated and tracking starts. Auto-zero of the OUT terminal (even conversions) or the DUMP terminal (odd) starts, and the SAR register is preset to the MSB trial. |
| R1 | `eoc` rises, half a cycle after `d` moved. |
| F1 | Auto-zero ends, then the track-and-hold holds and shares the held voltage. |
| R2 | The MSB trial reaches the ladder. |
| R3 to R11 | The comparator decides bits 9 to 1. |

The comparator's strobe stays high from R0 to F2, which holds its preamp in reset, so the MSB is integrated from F2 to R3 like every other bit. The SAR register is clocked by the comparator's `done`, so each trial reaches the ladder a few ns after its strobe. A decision that never comes leaves its bit at the trial value, and the preset at F0 keeps the next conversion exact.

Reset holds code 0 with both auto-zero switches closed, so OUT sits at its own auto-zero code and DUMP's store stays near its running value. The release of `rst_n` is synchronised to `clk` and acts as an R0. The first four conversions after it, two of each parity, run with `eoc` low, so the first `eoc` reports the fifth conversion. They settle the auto-zero stores well enough for the readout rows at typical, slow_cold, fast_hot and ss, 1.32 V, -20 C (`readout` and `readout_quarter` after a supply ramp); at ss, 1.32 V, 85 C the readout misses 2 LSB (`readout_slow_hot_high` in `signoff/pending`).

## Layout

The ladder and its summing node are drawn by two short KLayout scripts from the kit's parameterised cells. Each script reads the device sizes from the block's schematic, and `make` writes the GDS into `build/gds/`. Only the images below are committed.

| Block | Script | Size | DRC | LVS |
|---|---|---|---|---|
| Ladder | `layout/ladder.py` | 507.2 um by 85.9 um, 43,563 um2 | no violation | match |
| Summing node | `layout/summing_node.py` | 902.5 um by 117.7 um, 106,236 um2 | no violation | match |

The ladder is one-dimensional common-centroid: every unit is split into two halves mirrored about the MSB slice at the centre, with the lower slices outwards, the termination and two dummies at each end. Each path from a switch to `out` or `dump` is widened to 10 ohm and each link between ladder nodes to 5 ohm. The summing node stands in one row, with DUMP drawn as the mirror image of OUT, `out` and `dump` facing the ladder and `cmp` and `node_a` on the far side.

![Ladder layout](doc/ladder_layout.png)

![Summing node layout](doc/summing_node_layout.png)

The drawn blocks are signed off on their own by `signoff/ladder.toml` and `signoff/summing_node.toml`, and the converter's benches simulate their extracted netlists. Magic extracts one device for each finger, so the extracted ladder carries one mismatch draw a finger where the schematic carries one a unit.

## Files

| Folder | What it holds |
|---|---|
| `ip/` | One SPICE subcircuit a block, and the top `katladdersar.sp` |
| `rtl/` | The SAR logic in SystemVerilog, and its wrapper for Verilator |
| `model/` | The real-number model of the analog part in SystemVerilog, and the Tcl that takes its parameters from the block runs |
| `flow/` | The SAR logic through the kit's stock OpenROAD flow (`make flow`) |
| `layout/` | The layout scripts of the ladder and the summing node |
| `bench/` | ngspice testbenches, one for each sign-off row and one or more for each block, the model's benches in `bench/model/` and the logic bench in `bench/logic/` |
| `meas/` | Level error, DNL, INL and DFT (SNDR, ENOB, SFDR, THD) measurement in Tcl |
| `tests/` | tcltest cases of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations, the locked limits and the open rows |
| `runs/` | A configuration of the corner crossings, run by hand and not in CI |
| `doc/` | The datasheet, design notes, the design review and the layout images |
