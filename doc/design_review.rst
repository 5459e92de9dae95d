Design review
=============

The plan was reviewed before any circuit was designed. Each reviewer worked concrete cases by hand at the worst corner, with real loads, and reported only faults that could be shown. A second pass read the fixed plan for faults that the fixes brought in (rows 13 to 17). The table keeps each finding, the fix that the design carries, and the bench or test that covers it. Where the covering test is not built yet, the column says so and ``signoff/pending`` lists it. Figures in the table come from block benches run while the blocks were sized, between commits 9b137a9 and 29ddc35.

.. list-table::
   :header-rows: 1
   :widths: 4 38 10 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The SAR register clocked by ``done`` stored ``q`` from the same latch transition, so it kept the previous decision and 0.4 V converted to 511 and 768 in turn.
     - serious
     - ``done`` is taken from the SR latch outputs after they separate, through a delay, so ``q`` leads it.
     - ``convert`` prints the least ``q`` to ``done`` margin (``q_to_done_ns``), and converts mid-scale levels, not only the ends.
   * - 2
     - ``d`` loaded at R0 before bit 0 was decided, so every code came out odd.
     - moderate
     - The output register loads at F0, half a cycle after the bit-0 strobe.
     - ``convert`` includes a level whose ideal code is even.
   * - 3
     - A missing or extra ``done`` edge put the SAR register and pointer out of step with the state counter until reset.
     - moderate
     - The state counter presets the register to the MSB trial and the pointer to bit 9 between F0 and F1 of every conversion.
     - Logic bench cases that withhold one ``done`` and add one. Not built yet; they come with the logic bench.
   * - 4
     - With an NMOS ladder the OUT cascode carried too little current near full scale to settle 50 to 120 pF of ladder capacitance with 55 degrees of margin.
     - serious
     - PMOS ladder fed from the top. The OUT cascode carries the ladder current plus a keep-alive current, so its g_m grows with the code as the capacitance does. DUMP is the same cascode into a dummy load.
     - ``loop_summing`` at codes 0, 1111100000 and 1023 for OUT and DUMP at every corner; ``summing_settle`` for the MSB trial after auto-zero, run at typical while the ladder was sized.
   * - 5
     - Auto-zero began on the edge of a 40 mV code step, so the stored error was 1.3 to 3.4 mV and depended on the previous conversion.
     - serious
     - The code changes half a cycle before each auto-zero phase; OUT and DUMP are auto-zeroed in alternate conversions; the hold capacitor is ten times the terminal capacitance or more.
     - A ``linearity`` case comparing frames after code 1023 and code 0 at slow_cold. Not built yet, because the sweep runs in DC (see the design notes); ``convert`` alternates the auto-zeroed terminal in every conversion.
   * - 6
     - Comparator noise of the two folded sources alone reached 0.26 to 0.32 LSB, and the OTA noise at the terminals was left out.
     - serious
     - I_ref is 120 uA, the preamp integrates over the end of the bit, the OUT and DUMP OTAs get about 1 mS, and every source is booked at every corner.
     - ``comparator_noise`` at mid-scale and at 0101010101.
   * - 7
     - NMOS ladder units matched to 0.1 to 0.2 %, so all 8 samples would pass DNL with about 10 % probability.
     - serious
     - PMOS units fed from the top with the n-well tied to the top node, sized from a ladder-alone Monte Carlo at slow_cold.
     - ``ladder_mc`` at slow_cold with 8 samples, recorded in the design notes; ``linearity`` with 8 samples.
   * - 8
     - No input pair covers held voltages from 0.41 to 0.72 V at slow_cold.
     - serious
     - The held voltage is halved by charge sharing and a PMOS-input op-amp forces it at the midpoint of R_in; the reference op-amp forces vref/2 at the midpoint of R_ref.
     - ``vi_dc`` sweep in 25 mV steps, run at typical, slow_cold and fast_hot while the block was sized; ``convert`` levels at 0.48, 0.56 and 0.63 V.
   * - 9
     - At slow_cold the transmission gate conducts weakly from 0.46 to 0.65 V, and a gate sized for it puts a signal-dependent pedestal on the hold capacitor.
     - moderate
     - Bottom-plate sampling with half-size dummies.
     - ``hold`` bench of held error against input, run at typical, slow_cold and fast_hot while the block was sized.
   * - 10
     - One OTA could not sense both the terminals and ``node_a``, and the preamp's input range missed ``cmp`` at slow_cold.
     - moderate
     - With the PMOS ladder every sensed node lies between 0.7 and 0.9 V, so one NMOS-input OTA with an auxiliary input serves all three loops; the preamp has source-grounded NMOS inputs.
     - ``loop_summing`` at every corner.
   * - 11
     - The power table counted the OUT sink on top of the source that carries its current.
     - moderate
     - Only currents drawn from ``avdd`` are counted.
     - ``convert`` prints ``supply_ma``.
   * - 12
     - The CPU time of the 1024-code sweep with 8 samples was not bounded.
     - moderate
     - A 64-code slice is timed first and the cost recorded.
     - The cost estimate in the design notes, taken from the measured simulation rates; no frame slice was run.
   * - 13
     - A single-stage NMOS-input OTA could not pull the cascode gates to 0.15 to 0.2 V with ``out`` at 0.74 V.
     - serious
     - The OUT and DUMP cascodes run in weak inversion so their gates stay at 0.22 V or more; 100 uA is booked per OTA.
     - ``loop_summing`` prints the OTA output and tail voltages at codes 0 and 1023.
   * - 14
     - Auto-zero, the MSB trial and ``track`` all moved on F1 in no defined order; a 1 ns overlap stores about 100 uV.
     - serious
     - Auto-zero ends at F1, ``track`` falls a few ns later, and the MSB trial waits for R2.
     - A ``linearity`` case that skews the auto-zero edge against the code edge. Not built yet, for the same reason as row 5. The track-and-hold delays the hold by two inverters, so the order is set in the circuit.
   * - 15
     - The settling budget took one pole at the strobe, but the loop has two and the preamp integrates over the end of the bit.
     - moderate
     - Settling is budgeted per trial code as the window average of the two-pole response.
     - ``summing_settle`` reports the integrated residue of the MSB trial and the lowest-current trial codes of bits 8 to 4, run at typical while the ladder was sized (0.22 LSB at most).
   * - 16
     - At 0.1 V input a PMOS pair with a mirror load goes into triode and bows the V-I transfer by 1 to 2 LSB.
     - moderate
     - The first stage folds the PMOS pair into NMOS current sources held near 0.15 V.
     - ``vi_dc`` starts at ``half`` = 0.05 V.
   * - 17
     - The open transmission gate faced ``vin`` and ``vin``/2 for the whole conversion and leaked 0.5 to 8 LSB at fast_hot.
     - moderate
     - The sharing capacitor is disconnected after sharing.
     - ``hold`` bench droop at fast_hot with 0.1 V in (0.31 LSB over 2 us).
