Design review
=============

The plan was reviewed before any circuit was designed. Each reviewer worked concrete cases by hand at the worst corner, with real loads, and reported only faults that could be shown. A second pass read the fixed plan for faults that the fixes brought in (rows 13 to 17). The table keeps each finding, the fix that the design carries, and the bench or test that covers it. Where the covering test is not built yet, the column says so and ``signoff/pending`` lists it. Figures in rows 1 to 17 come from block benches run while the blocks were sized, between commits 9b137a9 and 29ddc35, and those in later rows from the benches named, from commit 0a2ab47 on.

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
     - ``logic`` withholds one ``done`` at bits 9, 5 and 0 and adds one at bits 9, 6 and 0, and requires the next conversion to be exact.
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
   * - 18
     - Each 83 ns auto-zero phase ended with the terminal still moving, 1.7 to 1.9 mV from ``vt``, so OUT minus DUMP at the strobes drifted from -700 to +80 uV over twelve conversions and the level error was 4.5 LSB at typical.
     - serious
     - The phase runs a whole period from F0 to F1, the code moves to its auto-zero value on the bit-0 ``done``, and the held part of the gate compensation is switched out during auto-zero, which triples the auxiliary crossing. The store is 3 pF.
     - ``autozero`` prints each store's residue after one phase from the worst disturbance, at every corner (own rows ``autozero_out`` and ``autozero_dump``); ``convert`` prints ``terminal_uv`` (own row ``terminal``). DUMP's residue at fast_hot and the terminal difference are not met and are listed.
   * - 19
     - Reset auto-zeroed both terminals at code 512, so OUT left reset 103 mV off, and a release while ``clk`` was high gave an ``eoc`` with ``d`` = 512.
     - serious
     - Reset holds code 0 with both switches closed, the release is synchronised to ``clk``, and four conversions run with ``eoc`` low.
     - ``convert`` and ``sar_cosim`` check that ``eoc`` stays low until the first valid conversion and read codes from it on. ``logic`` releases reset at ten phases of the clock and requires no ``eoc`` before a whole conversion and an exact first code.
   * - 20
     - ``cmp`` had no upper clamp and reached 0.9 to 1.03 V at typical while the code was forced, 42 mV below ``out``, and the preamp still carried 6 mV 42 ns after R2.
     - serious
     - An upper clamp biased from the lower clamp's replica of the decision level, about 0.15 V above it, with a half-size copy on the reference branch.
     - ``comparator_overload`` at every corner (own rows ``comparator_overload`` and ``cmp_headroom``, least 0.116 V at slow_cold); ``convert`` prints the least ``out`` - ``cmp`` and ``pa`` - ``pb`` at the 0.4 V level's MSB start.
   * - 21
     - Comparator-input noise of 1.5 to 2.0 LSB, most of it from the reference's bias core and op-amp, the V-I op-amp and the summing node's bias master.
     - serious
     - Not fixed yet. The per-device ranking is in the design notes.
     - ``comparator_noise`` at every corner; the row is listed as not met.
   * - 22
     - At fast_hot the offset was -48 LSB, which clipped the 0.13 V level, and the gain error -5.9 %.
     - serious
     - The NMOS that feeds the summing node's bias master is cascoded, so the master carries 0.97 times the diode current at every corner, and ``I_s`` is built from fingers of the diode. The offset is +9.8, -3.2 and -7.2 LSB and the gain error +0.04, -0.93 and -0.72 % at slow_cold, typical and fast_hot.
     - ``convert`` at every corner, which prints the codes of the 0.13 and 0.67 V levels.
   * - 23
     - At slow_cold ``convert`` stopped on its operating point and two ``linearity`` samples gave no figure.
     - serious
     - The summing node's bias master no longer feeds its own cascode bias, which is taken from the port current, so it has one operating point at every corner. ``linearity`` steps whole codes, because a half-code step let ``floor`` flip on the solver's last bits. The hold node, ``half`` and the two stores still start from ``.ic`` in ``convert``, because the logic leaves them on capacitors with no DC path at the operating point.
     - Every row at every corner in CI gives its figure.
   * - 24
     - ``hold`` tracked 250 ns from 0.8 V minus the level, not as the converter does; at slow_cold the 34 ns time constant left 2 mV of a step, and ``share`` pulsed for 1 ns at track start.
     - moderate
     - A bootstrapped 1 um input switch (1.3 kohm at slow_cold), ``share`` started from the hold delay itself, and the bench tracks for one period from the previous ``half``. ``convert`` alternates low and high levels.
     - ``hold`` at every corner (own rows ``hold_acquire``, ``hold_linearity``, ``hold_droop_low`` and ``hold_droop_high``); it counts ``share`` pulses.
   * - 25
     - ``d_cosim`` draws nothing from ``dvdd``, so the supply figure left the logic out.
     - serious
     - ``convert`` adds the plan's 20 uA for the logic, an estimate until the flow's power report serves.
     - ``convert`` prints ``supply_ma`` with ``logic_ma_estimate``.
   * - 26
     - Benches passed while the circuit was wrong: a dead reference core, a ramp standing in for missing codes, a 40 ns settling window, an A loop never opened, ``node_a`` tied to an ideal source, ``vt`` at a fixed 0.74 V, a failed ``meas`` keeping its value, and 100 of 130 ``done`` edges checked.
     - serious
     - ``startup`` requires each current within 10 % of its design value; ``linearity`` writes no transfer from a short sweep and the reader wants exactly 1024 codes; ``summing_settle`` averages the 83 ns window; ``loop_summing`` opens the A loop at 0.1 and 0.7 V input with the V-I converter; ``loop_vi`` uses the summing node's own ``node_a``; the loop benches take ``vt`` at two thirds of the supply; ``loop_vi`` starts each measure from a value that fails; ``convert`` checks one ``done`` at every strobe of its eight conversions.
     - The tcltest case ``transfer-half``; each bench named.
   * - 27
     - The 2 um ladder unit gave 0.975 LSB of DNL in one of eight samples at slow_cold.
     - serious
     - The unit stays 48 um by 2 um, because every smaller or graded unit left the summing node a slow tail after each trial (design notes, Limits of the unit length and Graded ladder, not taken). The drawn ladder's extracted netlist carries one mismatch draw for each finger, and gives 0.07 to 0.58 LSB at slow_cold, where the schematic's one draw a unit gives up to 1.16 LSB.
     - ``ladder_alone`` with 8 samples at every corner (drawn ladder); ``linearity`` at slow_cold on the extracted core.
   * - 28
     - The emptying switch leaked most with 0.35 V on ``half``, about 0.6 LSB over a conversion at fast_hot.
     - moderate
     - A guard ties the stacked pair's inner node to ``hold``, which sits at ``half`` after sharing.
     - ``hold`` droop at 0.1 and 0.7 V input (0.092 and 0.040 LSB at fast_hot).
   * - 29
     - ``d`` and ``eoc`` changed on the same edge.
     - moderate
     - ``eoc`` rises at R1, half a cycle after ``d`` moves at F0.
     - ``convert`` and ``sar_cosim`` find each ``eoc`` at R1 and read ``d`` at F0 plus 20 ns. ``logic`` latches ``d`` on the rising edge of ``eoc`` and checks that it is stable for half a cycle on each side.
   * - 30
     - An upper clamp at a fixed ``vt`` - 0.15 V would leak about 2 uA (17 LSB) at the decision at slow_cold.
     - serious
     - The clamp takes its level from the replica of the decision level and has a matched copy in the reference branch.
     - ``comparator_decide`` near the threshold at every corner (own row ``comparator_decisions``; the threshold moved by 0.0004 LSB at most).
   * - 31
     - The auxiliary loop could not settle a store in one 83 ns phase as sized.
     - serious
     - The phase is a whole period, and the held compensation is switched out in auto-zero with every node defined.
     - ``autozero`` at every corner; ``loop_summing`` opens the auto-zero loops at the auxiliary input.
   * - 32
     - The noise budget added to more than 0.25 LSB.
     - serious
     - Budget rebooked at fast_hot to 0.244 LSB. The comparator alone gives 0.128 to 0.138 LSB against its 0.12 LSB share.
     - ``comparator_noise``; listed as not met.
   * - 33
     - Filters on the bias lines would leave the currents 20 to 53 % short 5 us after the supply ramp.
     - serious
     - The filters are not built yet. ``startup`` now requires every current within 10 % of its design value.
     - ``startup`` at every corner.
   * - 34
     - Alternating the auto-zero codes in reset needed a flip-flop that starts unknown.
     - serious
     - Reset holds code 0 with both switches closed and every register reset, and the release is synchronised.
     - ``logic`` runs the reset test in Icarus, which counts every unknown output bit from the first clock edge on; ``sar_cosim`` converts from the first valid conversion.
   * - 35
     - The track-and-hold's 23 ns time constant left 0.64 LSB of the worst acquisition, from 0.05 V on ``half`` to a 0.7 V input.
     - moderate
     - The bootstrapped switch gives 1.3 kohm at slow_cold, and the worst acquisition settles to 0.005 LSB.
     - ``hold`` (own row ``hold_acquire``).
   * - 36
     - At fast_hot the ladder's gate current (6.9 nA a unit) gave 1.42 to 2.12 LSB of DNL in all eight samples.
     - serious
     - Not fixed. A graded ladder built from one 4 um by 0.5 um device, with long series stacks in the high slices and single units below, gives 0.14 to 0.67 LSB at slow_cold and 0.22 to 0.48 LSB at fast_hot in ``ladder_mc``, but 1.65 and 2.19 LSB of settling residue at typical and fast_hot, because the summing node was compensated for the present ladder's capacitance. It waits for a summing node compensated for the smaller ladder. Shorter units, a raised gate bias and a segmented ladder were tried before (design notes, Ladder).
     - ``linearity``, ``ladder_mc`` and ``ladder_alone`` at slow_cold and fast_hot; listed.
   * - 37
     - After a supply ramp, with levels stepped in during the previous conversion, slow_cold gave 2.36 LSB: each store kept vt's code-dependent error.
     - serious
     - Each store is zeroed against a twin store of ``vt``.
     - ``readout`` (own row); crossings by hand.
   * - 38
     - With the drawn ladder as load, the OUT main loop had 52.6 degrees at fast_hot, code 1023.
     - moderate
     - OUT and DUMP cascodes 300 um by 0.15 um; OUT's held capacitor 5.2 pF.
     - ``loop_drawn`` (own row ``summing_margin_drawn``).
   * - 39
     - The datasheet and README gave offset, range and gain as if they held with mismatch.
     - moderate
     - Those statements now say nominal devices, and mismatch can clip either end.
     - Not simulated; ``signoff/pending`` row ``offset_gain_mismatch``.
   * - 40
     - Levels from 0.13 to 0.7 V gave 2.50 LSB at fast_hot; the stores do not settle within their auto-zero phase.
     - serious
     - Not fixed; three attempts were not kept.
     - ``readout_span`` (own row); listed.
   * - 41
     - Without the ``vt`` stores' bleed, the first reported conversions at ss, 1.32 V, -20 C were not settled.
     - serious
     - The bleed is kept.
     - ``readout_quarter`` (own row ``readout_slow_cold_high``).

The first whole converter was then reviewed from its netlists, benches and logic and from runs of ``convert`` and ``comparator_noise`` at the landed commit (rows 18 to 29). A review of the fixes added rows 30 to 35, and row 36 was found while the figures were checked at fast_hot. Rows marked "not fixed yet" stand in ``signoff/pending``.

A second reading of the plan, with no simulation, gave the two cases below. Both held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 4 38 10 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The preamp's only timing input is ``strobe``; with an AND-type strobe gate it integrates the forced-code and empty-``half`` currents from F0 to R3, so the MSB near mid-scale is decided on 2.5 cycles of history.
     - serious
     - The strobe gate is OR-type, so the strobe stays high and holds the preamp in reset from R0 to F2, and the MSB is integrated from F2 to R3 like every bit; the upper clamp keeps ``cmp`` and the preamp in range while the code is forced.
     - ``convert`` converts 0.4 V, whose code lies a few LSB from the MSB decision, and prints ``pa`` - ``pb`` at its F2; ``comparator_overload`` decides 0.5 LSB after the overload of both signs.
   * - P2
     - With ``R_ref`` = ``R_in`` the reference branch carries 120 uA, and the logic's current is not in the supply figure, so the converter would draw 860 uA while the bench reads 840 uA.
     - serious
     - ``R_ref`` is four units of ``R_in`` a half with a 4:1 mirror to ``I_ref`` (30 uA in the branch), and ``convert`` adds the logic's current.
     - ``convert`` prints ``supply_ma`` with ``logic_ma_estimate``.
