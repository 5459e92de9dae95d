Design notes
============

These notes keep each design failure met while the blocks were sized, with its cause and its fix, and the runs that sized the ladder. Figures name the bench and corner that made them. They were made on the schematics between commits 9b137a9 and 29ddc35 while the blocks were sized, and the README's table names the commit of each figure that the sign-off rows judge. Runs marked "scratch" were made outside the committed benches and are not repeated in CI.

Ladder
------

Unit size
   Every unit, switch and termination device is one PMOS, 48 um by 2 um in four fingers. W/L = 24 puts about 0.12 V across the ladder at 120 uA. The kit's mismatch model carries 2.2 mV um of threshold mismatch, 0.33 % um of current-factor mismatch and a fixed 2 nm of length mismatch per device, so the length term is 0.05 % at L = 4 um and 0.1 % at L = 2 um. The first cut used 96 um by 4 um units for matching. They failed the settling of the summing node (see Settling below), so the unit was halved in both dimensions, which cuts its capacitance and switch charge by four.

Ladder-alone Monte Carlo
   ``ladder_mc`` forces ``out`` and ``dump`` to one voltage and prints the worst major-carry DNL. At slow_cold with 8 samples the 4 um unit gave 0.332, 0.267, 0.235, 0.192, 0.335, 0.374, 0.247 and 0.339 LSB (the carry into bit 9 had a sigma of 0.26 LSB). A 3 um unit gave 0.18 to 0.64 LSB, and the 2 um unit that the design now uses gives 0.16 to 1.03 LSB (sigma of the bit-9 carry 0.52 LSB), so one sample in eight misses 0.9 LSB. Settling and matching pull the unit length in opposite directions here (Hammerschmied, CMOS A/D Converters Using MOSFET-Only R-2R Ladders, section 2.4), and 2 um was chosen because the converter must settle first.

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
   With 4 um units and 12 pF of compensation, ``summing_settle`` at typical left 5.7 LSB after the MSB trial and 9.4, 4.5, 2.5, 1.5 and 0.9 LSB at the lowest-current trial codes of bits 8 to 4, against 0.5 LSB. The whole converter then made wrong decisions of 20 to 40 LSB. The bit-8 trial showed why: ``out`` fell 11 mV below ``vt`` after the switch edge and came back with a time constant of about 65 ns, because the OTA had to move a 12 pF node. Each MSB switch edge also kicked ``out`` by -40 mV and +60 mV with about 0.55 pC of channel charge.

   The sweep below, all at typical in ``summing_settle`` and ``loop_summing``, chose 2 um units and 6 pF:

   ==============  ===========  =========================  ====================
   Unit            Compensation Largest residue, bits 9-4  Least phase margin
   ==============  ===========  =========================  ====================
   96 um x 4 um    12 pF        9.4 LSB                    63.6 degrees
   72 um x 3 um    8 pF         1.5 LSB                    61.2 degrees
   72 um x 3 um    6 pF         2.7 LSB                    53.2 degrees
   48 um x 2 um    12 pF        7.7 LSB                    not run
   48 um x 2 um    6 pF         0.22 LSB                   61.2 degrees
   48 um x 2 um    4 pF         0.57 LSB                   45.0 degrees
   ==============  ===========  =========================  ====================

   The 2 um, 6 pF case keeps 57.1 degrees at slow_cold and 58.1 degrees at fast_hot. Slower switch drivers (1 um gate length) made the residue worse (16 LSB at bit 8), because the kick then lands later in the bit.

Auto-zero stores after reset
   The stores started at whatever the first operating point left on them, and one 83 ns auto-zero phase moves a store only part of the way, so the first conversions after reset saw 1 to 10 mV between ``out`` and ``dump``. The logic now closes both auto-zero switches and tracks the input throughout reset, so the stores start at their auto-zeroed voltages and the hold capacitor is defined.

Offset current
   The first whole conversion put 0.4 V at code 600 and 0.67 V at the top of the range, an offset of about +110 LSB. I_f runs about 8 % short of its mirror ratio because its drain sits only 0.2 V below ``avdd``, so I_off was near 8 uA instead of 20 uA. I_s at 127.5 uA gave -44 LSB, and 132.5 uA gives +5.6 LSB (``convert``, typical). The offset over corners follows that 0.2 V of headroom and is not bound: at fast_hot it was -45 LSB with I_s at 127.5 uA.

Convergence after reset
   With one conversion between reset and the first level, ``convert`` at typical gave a level error of 11.7 LSB, and with four it gives 4.5 LSB, with the levels that come first after reset furthest off. One 83 ns auto-zero phase leaves the store part of the way to its end value, and the store reached by the operating point in reset differs from the one that the short phases reach by about 100 mV. Making the auxiliary input four times stronger (a gain ratio of 4) did not help with one warm-up conversion (45 LSB). A scratch run of ``convert`` at typical with the levels in reverse order (0.67 V first) gave 977, 912, 793, 656, 519, 348, 176 and 59, a level error of 3 LSB, where the same levels in rising order gave 4.5 LSB. The 0.3 V level came out at 348 late in the run and at 344 early in it, so the error follows the number of conversions since reset, not the level. This is open: ``convert_typical`` is not met.

Comparator
----------

Repeated gate subcircuits
   The comparator's gates were first written as small subcircuits in the same file. The sign-off netlist takes the listed cell's subcircuit from its own file and the deck's copy of the file as well, so the gate subcircuits were defined twice. The gates are written out as transistors.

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

Hold after auto-zero
   ``track`` and the auto-zero pulse fall on the same clock edge. The first integration delayed ``track`` by 3 ns in the logic's model, which no gate of the logic would do. The delay is now two weak inverters at the input of the track-and-hold, so the hold starts about 3 ns after the auto-zero switch of the summing node has opened.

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

Linearity sweep
---------------

The 1024-code sweep in conversion-like frames costs too much for CI. The whole converter simulates at about 60 time points a second of CPU (a 3 us run took 173 s at typical), and the ladder with its summing node at about 1.3 us of circuit time in 34 s (``summing_settle``). A frame of 12 clock cycles serves about ten codes, so 1024 codes take about 205 us of circuit time, that is about 90 minutes a sample at typical and more at slow_cold, and a 64-code slice about 6 minutes. These are estimates from the measured rates, and no frame slice was run.

``linearity`` therefore sweeps the codes in DC. It auto-zeroes OUT at code 0 and DUMP at code 1023 in two operating points, holds each store at the voltage found, and sweeps the code with the summing node in conversion, reading the current that the ladder delivers into ``out``. Between two codes every code input moves linearly, so each point starts from the last. At typical with 8 samples it takes about 2 minutes; at slow_cold one sample takes about 5 minutes, and in the first slow_cold run with 8 samples one sample stopped on a failed operating point and one had not finished after 20 minutes. The sweep leaves out the dynamic effects that the frames would show (charge injection of the stores, the frames after code 1023 against those after code 0, and a skew of the auto-zero edge against the code edge), and those cases stay open.
