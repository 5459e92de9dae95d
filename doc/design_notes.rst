Design notes
============

These notes keep each design failure met while the blocks were sized, with its cause and its fix, and the runs that sized the ladder. Figures name the bench and corner that made them. Runs marked "scratch" were made outside the committed benches while a block was sized and are not repeated in CI.

Ladder
------

Unit size
   Every unit, switch and termination device is one PMOS, 96 um by 4 um in eight fingers. W/L = 24 puts about 0.12 V across the ladder at 120 uA. The kit's mismatch model carries 2.2 mV um of threshold mismatch, 0.33 % um of current-factor mismatch and a fixed 2 nm of length mismatch per device, so the length term alone is 0.05 % at L = 4 um and sets the length.

Ladder-alone Monte Carlo
   ``ladder_mc`` forces ``out`` and ``dump`` to one voltage and prints the worst major-carry DNL. At slow_cold with 8 samples it gave 0.332, 0.267, 0.235, 0.192, 0.335, 0.374, 0.247 and 0.339 LSB, and the carry into bit 9 had a sigma of 0.26 LSB. These runs sized the unit.

Gate leakage bends the transfer
   Thin-oxide gate current into the grounded gates grows with unit area, and the low slices leak as much as the high ones while they carry far less current. With the terminals forced, the nominal major-carry DNL was 0.13 LSB at slow_cold, 0.77 LSB at typical and 3.05 LSB at fast_hot (scratch runs). Shorter units (48 um by 2 um) gave 0.13 LSB at typical but match worse. The 4 um units were kept for the slow_cold DNL row. This is not fixed, and the fast_hot linearity will show it.

Summing node
------------

OTA gain
   The first folded cascode gave 49 dB, because its folding sources and mirror sat near triode with short channels. Longer devices and a new bias gave 61.5, 67.8 and 52.3 dB at typical, slow_cold and fast_hot (scratch, with the cascode load). Fast_hot is still below the 60 dB that the terminal budget needs.

Fingers change the operating point
   Giving the OTA cascodes and mirror ``ng`` moved the mirror drain by 35 mV and cost 9 dB of gain, so those devices have no fingers. The layout must keep that.

Slew in the DC bench
   ``ladder_dc`` first showed ``out`` up to 17 mV off. The code slots were too short for an OTA that had 8 uA to slew 28 pF. The cascode branch went to 16 uA and the slots to 1.5 us.

Auto-zero on a code step
   The DUMP store was 1 mV off while auto-zero ended on the edge of a code change. The bench now follows the conversion timing: the code moves before auto-zero starts and stays until after it ends.

Floating stores and the operating point
   An open auto-zero store has no DC path, so an operating point in conversion fell back to a transient one and a 1 H and 1 F loop break printed 2 and 6 degrees. DC and transient benches start in auto-zero; the loop bench ties the stores and the break with 10 Mohm; ``linearity`` and ``comparator_noise`` find the auto-zeroed store voltages first and then hold the stores at them.

Phase margin
   The DUMP loop carries the whole ladder capacitance at code 0 (about 130 pF) and had 49 degrees with 25 pF of compensation. A 2 kohm zero resistor with 12 pF gives 60 to 65 degrees. A 2.8 kohm resistor dropped OUT at code 0 to 52 degrees at slow_cold.

Compensation switched in auto-zero
   Disconnecting the compensation during auto-zero, to speed the auxiliary loop, left a floating node that broke every operating point, and was taken out again.

Settling
   ``summing_settle`` at typical leaves 5.7 LSB after the MSB trial and 9.4, 4.5, 2.5, 1.5 and 0.9 LSB at the lowest-current trial codes of bits 8 to 4, against 0.5 LSB. Each MSB switch edge kicks ``out`` by -40 mV and then +60 mV with about 0.55 pC of channel charge. With 6 pF of compensation the residues fall to 4.1, 2.9, 1.3, 0.7, 0.5 and 0.4 LSB, but the margin falls to 45 to 48 degrees. This is open.

Comparator
----------

Repeated helper subcircuits
   The comparator's gates were first written as small subcircuits in the same file. The sign-off netlist takes the listed cell's subcircuit from its own file and the deck's copy of the file as well, so the helpers were defined twice. The gates are written out as transistors.

Input level
   A 10 um by 1 um diode unit put ``cmp`` at 0.275 V at typical, and 3 um by 1 um still gave 0.315 V at fast_hot. The unit is 4 um by 2 um.

Clamp at fast_hot
   The clamp replica at 0.3 um by 1 um sat below ``cmp`` at fast_hot and let ``cmp`` fall to 0.094 V. The replica now runs at the diode's current density (L = 2 um) and the clamp bias device equals the clamp.

Strobe gate
   With an AND-type gate the strobe stays low until R3, the integrator discharges both sides to zero and the latch never decides, so ``done`` never comes. The gate is an OR type, which holds the strobe and the integrator reset through the disabled cycles, and the reset is taken from the delayed strobe.

Integrator capacitors
   One integrating capacitor once stayed at 1 pF against 2 pF on the other side, which gave 8 wrong decisions and 6.5 ns decisions in ``comparator_decide``.

Preamp current
   Each preamp input runs at 10 uA, not 5 uA, for its own noise (hand estimate 0.14 LSB against 0.18 LSB), at 14 uA more supply. It moved the fixed threshold offset from about -0.05 to -0.12 LSB.

Track-and-hold, V-I converter and reference
-------------------------------------------

Input-pair kickback
   ``half`` moved by 2 mV while the V-I converter started from zero, because its input pair pushed charge onto the floating sharing capacitor. The pair is 2 um by 1 um with its wells tied to the tail, and sharing stays on for about 55 ns so the converter settles before ``half`` is cut off.

Dummy timing
   The gate and sharing dummies switched before the main devices, so their errors added. They now switch one inverter delay after the main devices.

Sharing nonlinearity
   The junction capacitance of the hold node made the sharing nonlinear: 1.4 LSB of INL with a 4 um and 8 um gate. A 2 um and 4 um gate gives 0.44 to 0.50 LSB (``hold``), at the cost of 32 kohm on-resistance at slow_cold mid-range against the 10 kohm target.

Emptying-switch leakage
   The switch that empties the sharing capacitor leaked 2 nA at fast_hot (14.5 LSB of droop). Longer devices leak more in this process, so two minimum-length devices are stacked. Stacking the sharing switch too made typical worse, because charge injected into the inner node bleeds back through ``half``.

Reference loop margin
   The op-amp that forces vref/2 had 34 degrees with 0.5 pF, because the mirror gates load its output. A 2 pF Miller capacitor gives 70 degrees (``loop_reference``). Halving the second stage to save current also gave 34 degrees.

Bias core current
   A 7.7 kohm core resistor gave 15 uA a branch; 23 kohm gives about 4 uA.

Cascode headroom
   The mirror had 0.055 V across it at slow_cold. The cascode bias diode was resized and the cascode width doubled.
