Design notes
============

These notes keep each design failure met while the blocks were sized, with its cause and its fix, and the runs that sized them. Figures name the bench and corner that made them, and the commit where it is not the one named at the head of their section. The first cut was sized between commits 9b137a9 and 29ddc35. The repairs of the second round (timing, auto-zero, clamp, track-and-hold) were made from commit 0a2ab47 on, the block figures on commits 5bc84b5 (summing node), c641d91 (comparator) and 0889c62 (track-and-hold), and the README's table names the commit of each figure that the sign-off rows judge. Runs marked "scratch" were made outside the committed benches and are not repeated in CI.

Conversion timing
-----------------

Auto-zero phase of one period
   One 83 ns phase from R1 to F1 could not settle a store: at typical OUT minus DUMP at the strobes drifted from -700 to +80 uV over twelve conversions, and the level error was 4.5 LSB (``convert``, typical, 29ddc35). The ladder code now moves to its auto-zero value on the bit-0 ``done``, about 5 ns after R0, and the phase runs from F0 to F1 (166.7 ns), after the main loop has had 78 ns to absorb the code step. With the first cut's blocks this alone gave 3.13 LSB and 636 uV between the terminals (``convert``, typical, 9c90dae).

Reset
   Reset held code 512 with both switches closed, so OUT left reset 103 mV from its running level, and a release while ``clk`` was high gave an ``eoc`` with ``d`` = 512. Reset now holds code 0, which is OUT's own auto-zero code, with both switches closed, so DUMP's store stays within its gate's move divided by the auxiliary gain of its running value. The release is synchronised to ``clk`` by two flip-flops and acts as an R0, and the first four conversions (two of each parity) run with ``eoc`` low. ``sar_cosim`` checks the first valid ``eoc`` and every ``done`` edge (typical, 9c90dae).

``d`` against ``eoc``
   ``d`` and ``eoc`` moved on the same edge, so a consumer that latches ``d`` on ``eoc`` raced it. ``eoc`` now rises at R1, half a cycle after ``d``.

Ladder
------

Unit size
   Every unit, switch and termination device is one PMOS, 48 um by 2 um in four fingers. W/L = 24 puts about 0.12 V across the ladder at 120 uA. The kit's mismatch model carries 2.2 mV um of threshold mismatch, 0.33 % um of current-factor mismatch and a fixed 2 nm of length mismatch per device, so the length term is 0.05 % at L = 4 um and 0.1 % at L = 2 um. The first cut used 96 um by 4 um units for matching. They failed the settling of the summing node (see Settling below), so the unit was halved in both dimensions, which cuts its capacitance and switch charge by four.

Ladder-alone Monte Carlo
   ``ladder_mc`` forces ``out`` and ``dump`` to one voltage and prints the worst major-carry DNL. At slow_cold with 8 samples the 4 um unit gave 0.332, 0.267, 0.235, 0.192, 0.335, 0.374, 0.247 and 0.339 LSB (the carry into bit 9 had a sigma of 0.26 LSB). A 3 um unit gave 0.18 to 0.64 LSB, and the 2 um unit that the design now uses gives 0.16 to 1.03 LSB (sigma of the bit-9 carry 0.52 LSB), so one sample in eight misses 0.9 LSB. Settling and matching pull the unit length in opposite directions here (Hammerschmied, CMOS A/D Converters Using MOSFET-Only R-2R Ladders, section 2.4), and 2 um was chosen because the converter must settle first.

Gate leakage bends the transfer
   Thin-oxide gate current into the grounded gates grows with unit area, and the low slices leak as much as the high ones while they carry far less current. With the terminals forced, the nominal major-carry DNL was 0.13 LSB at slow_cold, 0.77 LSB at typical and 3.05 LSB at fast_hot (scratch runs). Shorter units (48 um by 2 um) gave 0.13 LSB at typical but match worse. The 4 um units were first kept for the slow_cold DNL row and then halved for settling (see Unit size). At fast_hot each 48 um by 2 um unit draws 6.9 nA, and the DNL and INL rows, now judged at fast_hot too, are not met there.

Limits of the unit length
   ``ladder_mc`` sweeps all 1024 codes with both terminals at ``vt`` and the units' real gates at ``vss``, and prints the current that the gates draw and the DNL of the major carries into bits 9 to 6. With the 48 um by 2 um unit it gives 0.19 to 0.97 LSB of DNL in eight samples at slow_cold and 1.36 to 1.93 LSB at fast_hot, INL up to 1.35 LSB. Three limits frame the length, each taken from nominal runs of an R-2R ladder of one unit at W/L = 24 (scratch ladders, ``ladder_mc`` without samples and ``summing_settle`` at typical):

   ========  =================  ==============  ==========================  =====================
   L (um)    Bow, slow_cold     DNL, fast_hot   Largest residue, typical    Gate current a unit
   ========  =================  ==============  ==========================  =====================
   0.5       0.36 LSB           0.10 LSB                                    0.48 nA
   1         0.31 LSB           0.37 LSB        1.58 LSB (bit 9)            1.67 nA
   1.5                                          1.42 LSB (bit 9)
   2         0.07 LSB           1.60 LSB        0.76 LSB (bit 8)            6.09 nA
   3.5                          4.91 LSB                                    18.1 nA
   ========  =================  ==============  ==========================  =====================

   Velocity saturation bows the transfer at short length, and gate current bends it at long length, because every unit leaks about the same current while the low slices carry little. The summing node sets the third limit. Its loops were compensated with the capacitance of the 2 um ladder, and a ladder of shorter units leaves a slow tail after each trial (at 1 um, 2.2 LSB 100 ns after the MSB trial against 0.6 LSB). Ideal capacitors at the ends of the 1 um units that put back the gate capacitance they lost brought the largest residue to 0.84 LSB, so the loss is the capacitance and not the unit's current. Gate current wants L below about 1.3 um, mismatch at slow_cold about 2.8 um or more, and settling a ladder capacitance close to that of the 2 um unit. The rows ``dnl`` and ``inl`` stay open.

Series stacks remove the bow
   A unit built from n devices of n times the width in series keeps the conductance of one device, and each device sees 1/n of the voltage. Ladders built this way from 0.5 to 1 um devices bowed by 0.003 to 0.04 LSB at slow_cold (``ladder_mc``, nominal), so the short-length floor holds for single devices only.

Graded ladder, not taken
   Only the current division needs equal units, so the series count can fall toward the LSB end while every unit keeps one conductance. The ladder tried used one 4 um by 0.5 um device, three in parallel for a unit of count 1, with counts 4, 4 and 2 in slices 9, 8 and 7 and count 1 below and in the termination. A unit of count 4 is then 48 devices and 96 um2, the area of the 2 um unit, and a unit of count 1 has a sixteenth of its area and gate current. Because every unit is made of the same device, the ratio holds over the corners and the carries where the count changes show no step: nominal DNL was 0.003 LSB at slow_cold and 0.30 LSB at fast_hot. In eight samples it gave 0.14 to 0.67 LSB of DNL at slow_cold and 0.22 to 0.48 LSB at fast_hot, INL up to 0.52 LSB (``ladder_mc``, scratch). It was not taken because ``summing_settle`` got worse: the largest residue rose to 1.65 LSB at typical and 2.19 LSB at fast_hot, against 0.76 and 0.77 LSB with the present ladder. The graded ladder has under a third of the present capacitance, and at a trial where the count changes, the large switch that opens is not balanced by the smaller one that closes. Ideal capacitors at every unit's ends, about as large as the gate capacitance that the units gave up, gave 0.78 and 0.96 LSB, and with count 4 in slices 9 to 7 as well the worst residue moved to bit 6 (1.26 LSB at fast_hot). Switches of count 4 in every slice, with the graded legs and series units, left 1.0 to 1.4 LSB at every trial at fast_hot. The residues of the low trials, near 1 LSB, point to the gate current of the large switches, which was not checked further. The graded ladder needs a summing node compensated for it.

Other units tried
   Every figure is the range over eight samples in ``ladder_mc`` (scratch ladders):

   ===========================================================  ================  ================
   Unit                                                         DNL, slow_cold    DNL, fast_hot
   ===========================================================  ================  ================
   Two 48 um by 1 um in series in slices 9 to 7, 24 um below    0.33 to 1.02 LSB  0.40 to 1.23 LSB
   The same, each device drawn as four instances                0.18 to 0.60 LSB  0.55 to 1.14 LSB
   Three in series (216 um2) in slices 9 and 8, 1 um devices    0.18 to 0.57 LSB  0.53 to 1.01 LSB
   Present unit drawn as four 12 um by 2 um instances           0.11 to 0.50 LSB  1.54 to 2.24 LSB
   ===========================================================  ================  ================

   The kit draws one length error of 2 nm for each instance, so a unit drawn as more instances matches better, and the layout must then draw exactly those instances. The large units of count 3 draw so much gate current that the MSB carry sat at 0.69 LSB at fast_hot without mismatch. Drawn as four instances, the present unit matched better at slow_cold, but its DNL at fast_hot rose, which was not traced. A ladder whose long units were made of 11.2 um instances and whose short units of 8.4 um instances gave a step of about -0.9 LSB at carry 256 at both corners, so every unit must use one device of one width.

Raised gate bias
   Units with their gates at 0.3 V instead of ``vss`` draw 4.4 times less gate current at fast_hot. The switches' on level must then equal the units' gate within about 0.2 mV (5 mV gave 2.5 to 3 LSB of DNL), and the switch-gate charge of a conversion (8.9 pC, 4.5 uA on average) dumped on that node left 1 to 2 LSB tails in ``summing_settle`` with 1 to 10 kohm of bias impedance. At slow_cold any bias above 0.1 V broke the MSB carry and the budget of ``top``. It was dropped.

Segmented ladder, not taken
   Binary-weighted arms for bits 9 to 5, each hanging from ``top`` so that its gate current scales with its own current and shows up as gain, over an R-2R tail for bits 4 to 0, all built from one 5.25 um by 3.5 um finger, gave 0.11 to 0.45 LSB of DNL at slow_cold and 0.19 to 0.39 LSB at fast_hot in eight samples (``ladder_mc``, scratch branch b2a19a9), and raised the summing loops' margins to 63 degrees or more. Its MSB residue in ``summing_settle`` rose to 1.74 LSB at typical and 2.26 LSB at fast_hot, because the DUMP loop's compensation was placed for the R-2R ladder's pole. It also leaves the R-2R ladder of the specification and the layout plan around the MSB slice, so it needs a design review before it can be taken, and is not in the design.

Ladder layout
-------------

The ladder is drawn by a short KLayout script, ``layout/ladder.py``, from the PDK's parameterised cells. The script reads the type, W, L and finger count of every device from the ladder's schematic, so you redraw a change of size there with ``make``, which writes ``build/gds/ladder.gds``. ``make ladder_image`` renders the picture ``doc/ladder_layout.png`` from that GDS. The signoff configuration of kind analog for the ladder alone runs DRC, LVS and extraction on it and holds the ``ladder_dnl`` row with ``ladder_alone``, and the converter's configuration simulates the extracted ladder in every bench.

Floor plan
   Every unit is split into two halves with half of its fingers each, and the halves are placed mirrored about the centre of one row. The result is two half-width ladders in parallel whose nodes are tied together, so every slice has its centroid at the centre and a gradient along the row cancels in every arm. From the centre outward each half holds, for slices 9 to 0, the series unit, the leg and the two switches, then the two termination units and two dummies. A unit of one finger cannot be split, so such units alternate between the halves. The n-well of the row is tied to ``top`` by a tap strip under the row, the unit gates go to ``vss`` and the dummy gates to ``top``. The switch drivers form a row above the centre, beyond the gate lines of the switches.

Wiring
   Each device has its two diffusion terminals strapped on Metal2 along its lower edge and its gates joined by a poly bar along its upper edge. Below the row, Metal4 tracks link the ladder nodes and tie the two halves together. Each slice has its own path to ``out`` on Metal5 and to ``dump`` on Metal4, stacked in one band for each slice with the MSB's band nearest the row. Every path from a switch to its port is widened to 10 ohm and every link between two ladder nodes to 5 ohm, so every arm grows by the same resistance and every series unit by half of it, and the R-2R ratio holds. An arm of a half ladder is about 4.3 kohm, so 10 ohm is 0.23 % of it. The MSB's paths are too short to reach 10 ohm at the least track width, so their stubs are narrowed instead. The script prints the resistances that it reached from the sheet resistance of Metal2 to Metal5 (0.103 ohm a square), without the vias. The extraction is capacitance only, so no bench checks them.

   ========  =======  ==========================================
   Port      Layer    Place
   ========  =======  ==========================================
   code9-0   Metal2   inputs of the driver row, top edge
   avdd      Metal1   upper rail of the driver row
   vss       Metal1   lower rail of the driver row
   top       Metal3   bottom edge, centre
   out       Metal4   upper of the two bars at the bottom, centre
   dump      Metal4   lower of the two bars at the bottom, centre
   ========  =======  ==========================================

Results
   The figures below are for the 48 um by 2 um unit (commit 209fd1a).

   ===============================  ==============================================
   Item                             Result
   ===============================  ==============================================
   Area                             507.2 um by 85.9 um, 43,563 um2
   DRC, kit's KLayout deck          no violation
   LVS, Magic and netgen            85 devices and 15 ports match
   Wiring capacitance               2.99 pF in all, 0.49 pF on ``out``,
                                    0.57 pF on ``dump``, 0.50 pF on ``top``
   Arm and link wiring              9.92 to 10.00 ohm, 5.00 ohm
   ===============================  ==============================================

   ``ladder_alone`` sweeps all 1024 codes of the extracted ladder with ``out`` and ``dump`` held at two thirds of the supply and ``top`` fed from a 4:1 PMOS mirror, in eight mismatch samples:

   ==========  ==================  ==================  ==========
   Corner      DNL                 INL                 Row
   ==========  ==================  ==================  ==========
   typical     0.25 to 0.71 LSB    0.23 to 0.47 LSB    met
   slow_cold   0.07 to 0.58 LSB    0.10 to 0.40 LSB    met
   fast_hot    1.58 to 1.96 LSB    1.13 to 1.36 LSB    not met
   ==========  ==================  ==================  ==========

   At fast_hot the DNL is the major carry at code 512, bent by the units' gate current as on the schematic (see Gate current against length). ``ladder_mc`` at typical without mismatch gives 0.246 LSB of DNL and 0.197 LSB of INL on the extracted ladder against 0.251 and 0.201 LSB on the schematic. The capacitance on ``out`` rises from 0.31 to 0.74 pF at code 0 and from 33.06 to 33.38 pF at code 1023, and on ``dump`` from 37.28 to 37.62 pF at code 0 and from 1.83 to 2.31 pF at code 1023. ``linearity`` at typical with two samples gives 0.42 to 0.66 LSB of DNL and 0.31 to 0.41 LSB of INL with the extracted ladder, against 0.33 to 0.46 and 0.39 to 0.43 LSB with the schematic. With the extracted ladder ``loop_summing`` at typical gives 57.0 degrees against 57.2 degrees on the schematic, and ``summing_settle`` a worst residue of 0.68 LSB (bit 8) against 0.76 LSB.

   Note that the samples follow the order in which the extraction writes the devices. The driver row of commit 06ec04e differed only in its pitch, and there ``ladder_alone`` gave 0.18 to 0.55, 0.17 to 0.38 and 1.32 to 1.82 LSB of DNL at the three corners. Eight samples therefore fix the row's figure but not its margin. In 32 samples at slow_cold the extracted ladder gave 0.07 to 0.91 LSB, one sample above 0.9 LSB.

Fingers in the extracted netlist
   Magic writes one device for each finger, without ``ng``, so a 48 um by 2 um unit in four fingers becomes four devices of 12 um by 2 um. The PDK draws its length and width mismatch once for each device, so the extracted ladder has four length draws for each unit where the schematic has one. In a scratch bench of 40 units at slow_cold a unit's current spread by 0.11 % as one device and by 0.07 to 0.09 % as four fingers. With eight samples at slow_cold the DNL at code 512 had a sigma of 0.59 LSB on the schematic, 0.34 LSB on the schematic with one device a finger (scratch) and 0.33 LSB on the extracted ladder (0.18 LSB on commit 06ec04e), and the largest DNL was 1.16, 0.85 and 0.58 LSB. The ``ladder_dnl`` row at slow_cold is therefore met on the extracted ladder and missed on the schematic, and the difference comes from how the model draws the fingers, not from the drawing.

First DRC run
   The first layout had 15 kinds of violation. Stub centres at fractions of a unit were off the 5 nm grid, via arrays of more than three by three need 0.29 um between vias (V3.b1, V4.b1), the drivers' own pSD left notches of 0.24 um (pSD.b), and the ends of the tap strip lay outside the n-well (NW.d, NW.e, LU.b). Every coordinate is now snapped, via arrays use 0.29 um, one pSD shape covers the driver row and the tap strip ends inside the well.

Strap runs across the centre
   The two halves of the MSB series unit meet at the centre with ``n8`` on the same strap, so the script joined them and placed the stub of ``n8`` on the middle stub of ``top``. Runs of one net are now broken at the centre, except for ``top``, whose stub is the middle one.

Short MSB paths
   With ``out`` and ``dump`` on one metal and their collectors at the centre, the MSB's path to ``out`` came to 6.65 ohm at the least track width against 10 ohm for the other arms. The ``out`` collector is now the inner one and the MSB's stubs are narrowed, which gives 9.92 to 10.00 ohm.

Area
   With ``out`` and ``dump`` side by side on Metal4 the bands took 45 um and the ladder 56,400 um2. Stacking ``out`` on Metal5 over ``dump`` in one band for each slice brought it to 43,600 um2. A stub then crosses only the bands of inner slices, whose tracks end before it.

Smaller units
   A trial schematic with the low slices at 24 um by 1 um in two fingers (halves of one finger), a leg of two instances and a switch of four single-finger instances passed LVS at once. It failed DRC on Via2 enclosure and Metal3 spacing, because the stubs were sized for a two-finger half, and the wiring reached 15 ohm because the narrow stubs were too resistive. Each stub now takes the free width of its piece beside the A stub, tracks wider than 5 um keep 0.6 um of space (M4.f), and small via pads are grown to the least metal area. That trial now passes DRC and LVS with 10.00 ohm on every arm (37,700 um2). With 12 um by 0.5 um units in slices 0 to 4 the halves are too narrow for their stubs, so the script warns that the wiring is no longer equal, and DRC and LVS still pass.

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
   Disconnecting the compensation during auto-zero, to speed the auxiliary loop, first left a floating node that broke every operating point, and was taken out again. It is now split: about 2 pF of MOS capacitor stays on the compensation node, and a MIM capacitor (5 pF on OUT, 6.2 pF on DUMP) is switched out during auto-zero by an NMOS that reconnects it with the main input. A 0.15 um by 40 um NMOS with its gate at ``avdd`` gives the held part several Mohm to the compensation node, so it is defined at DC and moves well under a millivolt in one phase. The auxiliary loop's crossing rose from about 1.1 MHz to 3.6 to 3.9 MHz on OUT and from 0.8 MHz to 2.2 to 2.7 MHz on DUMP (``loop_summing``, three corners). Note that the first cut's 150 um by 5 um MOS capacitor is about 8 pF, not the 6 pF its comment gave.

Auto-zero loop measured at the wrong place
   The first ``loop_summing`` broke the auto-zero loops at the main input, so its ideal source drove the store and the store never loaded the terminal. Broken at the auxiliary input, the first cut's auxiliary loop crossed at 0.76 to 1.14 MHz (a time constant of 140 to 210 ns, not the 48 ns first estimated).

Auxiliary crossing capped by the full ladder
   With only 0.4 pF left on the gate in auto-zero the margin was 22 degrees, because the OTA's 2 um cascodes lag about 38 degrees at 10 MHz and the terminal carries 130 pF at DUMP code 0 and OUT code 1023. About 2 pF has to stay, so the crossing only roughly triples.

MOS capacitor as the held part
   Its gate current moved the held node 8.8 mV during a long auto-zero, and reconnecting it kicked ``out`` by 4 mV, which gave -2 LSB on the MSB. A MIM capacitor holds. A 4.4 pF MIM capacitor in place of the old 8 pF MOS one lost 8 to 15 degrees.

No capacitor size passes both checks
   5 pF on both terminals settles to 0.33 LSB but leaves DUMP at code 0 near 53 degrees at fast_hot, and a larger zero resistor (2.5 to 3 kohm) made both worse. DUMP takes 6.2 pF, which gives 55.6 degrees and 0.69 LSB (``loop_summing`` and ``summing_settle``).

Lending keep-alive current to the zeroed terminal
   Moving the other terminal's keep-alive current to the terminal in auto-zero added a 20 uA step at F0 on one and at F1 on the other, 83 ns before the MSB trial, and the MSB residue became -7 LSB. It was taken out.

Store and switch
   The store is 3 pF, four times the terminal at its auto-zero code, and its switch 8 um with a 4 um dummy, so the store adds no pole near the auxiliary crossing. The switch-off step on the store is -113 to -173 uV, 14 to 22 uV at each terminal, and OUT and DUMP differ by 12 uV or less there (``autozero``, three corners). kT/C of the store is 5 uV at the terminal at 85 C.

What still limits DUMP
   At code 1023 the termination ties ``dump`` through about 3.5 kohm to the ladder's LSB end, which follows ``out``. While OUT is still settling from its step to code 1023, a current falling from 15 to 0.5 uA flows into ``dump`` during its auto-zero, and the auxiliary loop only partly tracks it. This leaves 0.13 to 0.79 mV of dependence on the previous code at DUMP's store, and about 55 to 69 uV between the terminals at the later strobes. The ``autozero`` residue of DUMP is 156, 108 and 254 uV at typical, slow_cold and fast_hot against 240 uV, and OUT's 39, 1.4 and 7.2 uV.


A loop margin
   ``loop_summing`` never opened the A loop. Broken at its OTA input with the V-I converter driving ``node_a``, it had 54.3 degrees at 0.7 V input, where the A cascode carries least. The gate's MOS capacitor went from about 5 to 7 pF, which gives 57.8 degrees or more at the three corners.

A loop slewing at slow_cold
   With every operating point converging, ``convert`` at slow_cold gave 3.93 LSB, and a scratch run with ``node_a`` saved showed why. During track ``half`` is emptied, ``I_in`` falls to zero and the A cascode must take the whole ``I_f``. Its gate then moved at about 4 mV a period and ``node_a`` was still 40 to 50 mV from ``ref_a`` at the MSB strobe and 7 mV at the bit-6 strobe, so ``I_f`` drifted through its output resistance during the conversion by a few LSB, more at the high levels. A DC run of the A OTA alone gave only 0.5 uA of output current at slow_cold (2.7 uA at typical), because at a fifth of the OUT OTA's density its folding sources carry less than the tail, and a fully steered pair starves its cascode branch. The tail is now 8 uA instead of 12.8 uA, which gives 2.3 uA at slow_cold at the same supply, and the gate's MOS capacitor went from 7 to 4.4 pF with the lower gm, which keeps the A loop at 62 degrees or more (``loop_summing``, three corners). ``node_a`` now settles within 4 mV by the MSB strobe and fully by the bit-8 strobe, and ``convert`` at slow_cold gave 1.70 LSB (scratch, schematic, before the drawn blocks). Doubling the A OTA's density instead would have given 9 uA at 35 uA more supply.

Level error at fast_hot
   ``convert`` at fast_hot gave 44, 636, 160, 769, 332, 959, 500 and 889 on the extracted ladder and summing node and the same eight codes on their schematics (commit a174552), a level error of 3.61 LSB. Against the line through the 0.13 V and 0.67 V codes the levels sat at -2.61 (0.2 V), -0.06, -1.50, -1.06, -3.61 (0.56 V) and -2.22 LSB (0.63 V). The static transfer of ``linearity`` at fast_hot, averaged over its eight samples and taken against the same two codes, accounts for -0.18, -0.15, +0.09, -0.11, -1.01 and 0.00 LSB there, so the conversion itself added 1.6 to 2.6 LSB, not the ladder's gate current. With the converter unchanged and the bit clock halved to 3 MHz, fast_hot gave a level error of 0.78 LSB (scratch, extracted), so what was missing at 6 MHz was settling. With the A OTA's whole tail and about 7 pF on the gate, fast_hot gave 1.94 LSB but slow_cold 3.93 LSB, because the A loop then slews for 1.8 us after each track phase (see A loop slewing at slow_cold).

   The A OTA's tail and its gate capacitor were then scaled together, so the loop's crossing stays where it was and only the current that slews the gate changes. Every run below is ``convert`` on the extracted ladder and summing node, in scratch copies of commit 92364c2 with the change (the last row also on main):

   ==========  ==============  ===========  ===========  ===========
   Tail        Gate MOS cap    typical      slow_cold    fast_hot
   ==========  ==============  ===========  ===========  ===========
   0.625       80 um x 5 um    1.63 LSB     1.70 LSB     3.61 LSB
   0.65        84 um x 5 um    2.06 LSB     not run      not run
   0.7         88 um x 5 um    2.06 LSB     1.70 LSB     2.61 LSB
   0.7         80 um x 5 um    2.06 LSB     not run      not run
   0.75        96 um x 5 um    2.06 LSB     1.70 LSB     1.61 LSB
   0.8         104 um x 5 um   2.06 LSB     1.70 LSB     1.61 LSB
   0.8         128 um x 5 um   2.06 LSB     not run      not run
   0.9         117 um x 5 um   1.06 LSB     1.70 LSB     1.61 LSB
   ==========  ==============  ===========  ===========  ===========

   Doubling the A reference's capacitor to 2 pF with a tail of 0.8 left typical at 2.06 LSB. At typical every miss is the 0.48 V level at 639, where the line through the end codes gives 641.1, so that level sits near a code transition. With a tail of 0.8 and the bit clock halved to 3 MHz, typical gave 47, 640, 166, 776, 335, 963, 505 and 895, a level error of 0.70 LSB (scratch), so the rest of the error at 6 MHz is settling too, and the 1.63 LSB of the first row owed about one code to the A loop's drift. The A OTA now has a tail of 0.9 (11.5 uA) and a 117 um by 5 um gate capacitor (about 6.4 pF). ``convert`` gives 48, 640, 167, 776, 335, 963, 505 and 895 at typical (1.06 LSB, offset -2.83 LSB, gain error -0.72 %, 0.838 mA), 61, 657, 182, 795, 352, 983, 521 and 913 at slow_cold (1.70 LSB, offset +9.78 LSB, gain error +0.04 %) and 44, 638, 161, 771, 332, 959, 502 and 892 at fast_hot (1.61 LSB, offset -6.83 LSB, gain error -0.72 %). The A loop keeps 63.7, 67.5 and 61.3 degrees at 0.7 V input in ``loop_summing`` and 62.7, 68.8 and 59.8 degrees in ``summing_alone`` at typical, slow_cold and fast_hot. The margin at typical is one code at 0.48 V, and it grows only with faster settling of the summing node.

A reference current
   Quartering the A reference's 10 uA, with 80 kohm and 2 pF, saved 7.5 uA but moved the 0.67 V level up by 3 LSB (level error 2.7 LSB, ``convert``, typical), because ``ref_a`` then recovers from the A OTA's kickback in 160 ns. The 10 uA branch was restored.

Settling
   With 4 um units and 12 pF of compensation, ``summing_settle`` at typical left 5.7 LSB after the MSB trial and 9.4, 4.5, 2.5, 1.5 and 0.9 LSB at the lowest-current trial codes of bits 8 to 4, against 0.5 LSB. The whole converter then made wrong decisions of 20 to 40 LSB. The bit-8 trial showed why: ``out`` fell 11 mV below ``vt`` after the switch edge and came back with a time constant of about 65 ns, because the OTA had to move a 12 pF node. Each MSB switch edge also kicked ``out`` by -40 mV and +60 mV with about 0.55 pC of channel charge.

   The sweep below, all at typical in ``summing_settle`` and ``loop_summing``, chose 2 um units and 6 pF:

   ==============  ============  =========================  ====================
   Unit            Compensation  Largest residue, bits 9-4  Least phase margin
   ==============  ============  =========================  ====================
   96 um x 4 um    12 pF         9.4 LSB                    63.6 degrees
   72 um x 3 um    8 pF          1.5 LSB                    61.2 degrees
   72 um x 3 um    6 pF          2.7 LSB                    53.2 degrees
   48 um x 2 um    12 pF         7.7 LSB                    not run
   48 um x 2 um    6 pF          0.22 LSB                   61.2 degrees
   48 um x 2 um    4 pF          0.57 LSB                   45.0 degrees
   ==============  ============  =========================  ====================

   The 2 um, 6 pF case keeps 57.1 degrees at slow_cold and 58.1 degrees at fast_hot. That bench averaged the last 40 ns of each bit. Over the preamp's whole 83 ns window the first cut leaves 0.97 LSB, and the present summing node 0.69, 0.87 and 0.89 LSB (bit 8) at typical, slow_cold and fast_hot, against 0.5 LSB. This is not met. Slower switch drivers (1 um gate length) made the residue worse (16 LSB at bit 8), because the kick then lands later in the bit.

Auto-zero stores after reset
   The stores started at whatever the first operating point left on them, and one 83 ns auto-zero phase moves a store only part of the way, so the first conversions after reset saw 1 to 10 mV between ``out`` and ``dump``. The logic then closed both auto-zero switches and tracked the input throughout reset, at code 512, which left OUT 103 mV off (see Reset under Conversion timing).

Offset current
   The first whole conversion put 0.4 V at code 600 and 0.67 V at the top of the range, an offset of about +110 LSB. I_f runs about 8 % short of its mirror ratio because its drain sits only 0.2 V below ``avdd``, so I_off was near 8 uA instead of 20 uA. I_s at 132.5 uA gave +5.6 LSB at typical (``convert``, 29ddc35).

Offset over the corners
   With I_s at 132.5 uA the codes were 211, 807, 332, 944, 502, 1023, 671 and 1023 at slow_cold (offset +166 LSB, the two top levels clipped, level error 86.4 LSB, 52b56e2) and 0, 511, 44, 655, 215, 839, 383 and 771 at fast_hot (offset -47 LSB with the 0.13 V level clipped, level error 64.8 LSB). The ratio of I_f to its PMOS master held within 1 % over the corners. The master's current did not, because the NMOS that feeds it had its drain at the PMOS diode's gate, 0.67, 0.51 and 0.84 V at typical, slow_cold and fast_hot, while the NMOS diode that it copies sits at 0.41, 0.46 and 0.36 V. At L = 1 um the master then carried 1.09, 1.02 and 1.14 times the diode current, and I_f moved with it by about 8 uA either way. A DC sweep of ``half`` to the comparator's balance at code 0 (scratch) gave offsets of +8, +161 and -105 LSB, close to ``convert``.

   The master's NMOS now has a cascode whose gate sits one diode above the A OTA's bias diode, so its drain stays near the diode's Vgs, and the master carries 0.97 times the diode current at every corner. The cascode's gate is fed from the port current (see Bias master with one operating point). The same sweep first showed I_s moving by 2 % against the diode, because its fingers (6.6 um) were wider than the diode's 4 um. I_s is now seven 4 um fingers, I_f nine fingers of 15.4 um, and the sweep gives +15, -2 and -8 LSB at slow_cold, typical and fast_hot. ``convert`` at fast_hot gives 41, 636, 159, 769, 329, 958, 499 and 888, an offset of -9.9 LSB, a gain error of -0.50 % and a level error of 2.20 LSB (7541e6a). The largest residues are at 0.56 and 0.63 V (-2.2 and -2.1 LSB). At typical the codes are 48, 640, 167, 776, 335, 963, 505 and 895 (offset -2.8 LSB, gain error -0.72 %, level error 1.06 LSB, 0.834 mA). At slow_cold they are 72, 663, 185, 799, 355, 983, 528 and 919 (offset +21.4 LSB, gain error -1.15 %, level error 5.09 LSB). There the residues bow, -5.1 LSB at 0.2 V, -3.8 at 0.3 V and +3.5 at 0.63 V, and OUT and DUMP differ by up to 295 uV at the strobes against 131 uV at typical, so the slow_cold level error now follows the auto-zero residue rather than the offset.

Convergence after reset
   With one conversion between reset and the first level, ``convert`` at typical gave a level error of 11.7 LSB, and with four it gives 4.5 LSB, with the levels that come first after reset furthest off. One 83 ns auto-zero phase leaves the store part of the way to its end value, and the store reached by the operating point in reset differs from the one that the short phases reach by about 100 mV. Making the auxiliary input four times stronger (a gain ratio of 4) did not help with one warm-up conversion (45 LSB). A scratch run of ``convert`` at typical with the levels in reverse order (0.67 V first) gave 977, 912, 793, 656, 519, 348, 176 and 59, a level error of 3 LSB, where the same levels in rising order gave 4.5 LSB. The 0.3 V level came out at 348 late in the run and at 344 early in it, so the error followed the number of conversions since reset, not the level. The longer auto-zero phase, the reset at code 0 and the faster auxiliary loop removed that dependence (see Conversion timing and the entries above).

Operating point at slow_cold
   ``convert`` stopped at slow_cold before its first time step on "Transient op failed, timestep too small", with every node at NaN. At the operating point the logic holds ``track`` and both auto-zero switches low, so ``hold``, ``half`` and the two auto-zero stores sit on capacitors with no DC path. The converter without the logic failed in the same way with ``track`` low and converged with ``track`` high or with ``half`` driven (scratch). Starting ``hold`` and ``half`` alone at 0.67 and 0.335 V still failed, and starting the two stores at ``vt`` (two thirds of ``avdd``) as well converged in 5 s. ``convert`` now starts those four nodes with ``.ic``, and runs at slow_cold.

Held voltage with the bootstrapped switch
   With the bootstrapped input switch and no sharing dummy, and the first bias master, ``convert`` at typical gave 2.07 LSB, the 0.63 V level 2 LSB below the line, where the first track-and-hold gave 1.26 LSB (commit 4d90c86 against the same with the first track-and-hold). Twice the held voltage at F2 was within 0.03 mV of a straight line over the eight levels with the new block (-1.74 mV at 0.13 V to -7.88 mV at 0.67 V, a gain error of -1.1 %) and bowed by 0.44 mV with the first one (scratch ``convert`` with ``half`` saved), so the held voltage was not the cause, and the static ladder transfer was within 0.14 LSB of the line there (``linearity``, typical, no mismatch). Ending the sharing before R2 did not change the codes. With the cascoded bias master the same block gives 1.06 LSB. The dynamic error that made the difference was not traced.

OTA bias current
   The logic's 20 uA put the supply at 0.8502 mA at typical. The OUT and DUMP OTAs' three bias branches carry no signal and were halved at the same current density, which saves 15 uA and moved neither a code nor a phase margin by more than 0.3 degrees (``convert`` and ``loop_summing``). Halving the A OTA's 1 uA branches left no A loop at slow_cold, so that OTA keeps them.

   Halved, the OUT and DUMP branches hang on a 0.5 um wide NMOS, which runs well short of its ratio at slow_cold. In three of eight mismatch samples of ``linearity`` at slow_cold the folding sources of the DUMP OTA then could not feed its pairs in auto-zero at code 1023. The fold nodes fell to 0.39 V, the PMOS cascodes of the fold turned off, and DUMP settled 65 to 72 mV above ``vt``, which gave DNL up to 581 LSB. At three quarters of the bias (0.75 um) the fold nodes sat at 0.85 to 0.88 V in those samples, but ``convert`` at typical gave a level error of 2.056 LSB, as it did with the halved bias and the bias master below. The OUT and DUMP OTAs now keep their whole bias (1 um), which raised the supply current at typical from 0.817 to 0.837 mA (``convert``). ``convert`` at typical then gives 1.611 LSB, and ``loop_summing`` gives 55.7, 57.1 and 55.6 degrees at slow_cold, typical and fast_hot.

V-I loop against the real ``node_a``
   ``loop_vi`` with the summing node's own A loop holding ``node_a`` gave 79.6 and 76.2 degrees at typical and fast_hot, but its operating point did not converge at slow_cold with the first cascoded bias master, even with node guesses, and the bench held ``node_a`` with an ideal source for a while. With the bias master below, the A loop holds ``node_a`` again, and the bench gives 81.3, 79.6 and 77.0 degrees at slow_cold, typical and fast_hot.

Bias master with one operating point
   The cascode gate of the bias master (``ncg``) was set by a diode stack fed from a copy of the master that it cascodes, so the two also rested at zero current, and a weak PMOS pull-up held ``ncg`` off zero. On its own that bias had exactly one operating point at every corner (a scratch sweep of ``ncg`` against the current returned to it), but in the whole summing node the Newton iterations did not find it at slow_cold. ``linearity``, ``comparator_noise`` and ``loop_vi`` failed gmin stepping, source stepping and the transient fallback, and ``autozero`` and ``convert`` needed node guesses. The operating point of ``comparator_noise`` at slow_cold converged in 4 s once ``ncg`` was forced to its running level (scratch).

   The stack is now fed from the port current. An NMOS copy of the port diode (1 um by 2.5 um, about 2 uA) feeds its own PMOS diode, and a copy of that diode drives the stack, which also biases the A OTA, so nothing in the bias feeds itself and the pull-up is gone. A 0.4 um wide copy moved its current by a factor of 1.8 over the corners and left the master 1.7 % short at slow_cold, about 20 LSB of offset. With the 1 um copy the master carries 0.970, 0.970 and 0.967 times the diode current at slow_cold, typical and fast_hot, where the pulled-up stack gave 0.969, 0.970 and 0.969, and I_f moves by +0.11, +0.06 and -0.25 uA (scratch operating points of the ``comparator_noise`` circuit), so the offsets of Offset over the corners stay within about 2 LSB. The branch adds about 2 uA and removes the pull-up's 0.4 to 0.7 uA, and the supply current at typical went from 0.814 to 0.817 mA (``convert``). ``autozero`` no longer guesses the bias nodes, and every bench that holds the summing node now finds its operating point by dynamic gmin stepping at slow_cold. ``autozero`` gives OUT residues of 3.0, 46.9 and 15.9 uV and DUMP residues of 164.4, 243.2 and 376.0 uV at slow_cold, typical and fast_hot.

   With the halved OTA bias, ``convert`` at typical gave 48, 639, 167, 775, 335, 963, 504 and 895, an offset of -2.83 LSB and a level error of 2.056 LSB. The codes at 0.48, 0.56 and 0.4 V were one below those of the pulled-up bias (1.056 LSB), and the cause was not traced beyond the 0.06 uA that I_f moved. With the OTAs' whole bias (see OTA bias current), ``convert`` gives 48, 640, 167, 775, 335, 963, 505 and 895 at typical (offset -2.83 LSB, gain error -0.72 %, level error 1.61 LSB, 0.837 mA) and 64, 659, 182, 796, 352, 983, 521 and 911 at slow_cold (offset +12.9 LSB, gain error -0.28 %, level error 3.93 LSB). OUT and DUMP differ by up to 131 and 297 uV at the strobes.

Time reversal at fast_hot
   At fast_hot ``convert`` printed "time reversal in Icarus Shim VPI" six times, which voided the run although every code was read. Each one fell 0.55 to 0.72 ns after R2, where the MSB trial reaches the ladder, in conversions of both parities. The analog solver rejected a time step there after Icarus had advanced by 17 to 25 ps, and Icarus cannot step back. The logic has no delays, so it now runs in ``d_cosim`` as a Verilator model, which is evaluated on each input change and holds no time of its own. ``sar_cosim`` gives the same codes at typical, and ``convert`` at fast_hot runs with no error and gives the codes of the Icarus run (41, 636, 159, 769, 329, 958, 499 and 888, level error 2.20 LSB). Icarus still compiles the logic in ``make``.

Level error in a multiplexed readout
   ``readout`` converts ``convert``'s eight levels as a multiplexed readout feeds them: the supplies ramp from 0 V over 10 us with no initial condition, ``rst_n`` rises 0.5 us later through 1 kohm, ``clk`` and ``vref`` come through 50 ohm, and each level is stepped in 1 ns five periods before the R0 of the conversion that samples it, in the order 0.13, 0.67, 0.2071, 0.5929, 0.2843, 0.5157, 0.3614 and 0.4386 V, so that each level follows a distant one. On the circuit of commit 4b109b9 it gave 61, 983, 192, 849, 324, 719, 455 and 588 at slow_cold, a level error of 2.36 LSB with 0.5929 V furthest below the line, and 48, 967, 179, 833, 312, 704, 441 and 572 at slow_cold_high (ss, 1.32 V, -20 C), 2.79 LSB, where ``convert`` gave 1.70 LSB at slow_cold.

   Scratch copies of ``readout`` at slow_cold, with the schematic summing node and one part made ideal at a time, located the cause. With ``vt`` from an ideal source the level error fell to 1.24 LSB, and with both terminals held ideally to 0.6 LSB, while an ideal A loop left it at 2.36 LSB. ``vt`` comes from the reference through 67 kohm and 2 pF, a time constant of 130 ns. The OUT and DUMP OTAs kick it by about 5 mV at each code step, and at F1 it was still 0.4 mV off. The auxiliary pair compared the store with the ``vt`` of the moment, so each store kept that moment's error of ``vt``, which depends on the previous code. In ``autozero`` at slow_cold OUT's store moved by 761 uV with the code of the conversion before the phase, and by 252 uV with an ideal ``vt``.

   The auxiliary pair's second input is now a store of ``vt`` (``vt_held``), a twin of the hold store sampled through a twin of its switch in the same phase, so the error of ``vt`` at the end of the phase lies on both stores and cancels in their difference, which is what the pair amplifies. A bleed to ``vt`` defines ``vt_held`` at DC (see Bleed on the ``vt`` stores). ``autozero`` now judges the difference of the two stores. At slow_cold that difference moved by 87 uV on OUT and 13.5 uV on DUMP with the previous code (scratch).

   With the ``vt`` store alone (first attempt), ``readout`` gave 0.833 LSB at slow_cold and 1.38 LSB at slow_cold_high, but 1.64 LSB at typical and fast_hot and 2.03 LSB at fast_hot_low (ff, 1.08 V, 85 C), and the longer layout took the drawn block's least loop margin at slow_cold to 53.7 degrees (``summing_alone``). The second attempt added the cascode of Main loops on the drawn ladder, which gave 1.881, 0.833 and 1.453 LSB at typical, slow_cold and fast_hot in the sign-off run of commit d3a640f (48, 961, 177, 831, 308, 702, 440 and 571 at typical, 62, 983, 193, 851, 325, 719, 456 and 588 at slow_cold, 44, 959, 175, 828, 304, 697, 435 and 567 at fast_hot). On the same circuit (``runs/crossings.toml``) the crossings give 1.404 LSB at slow_cold_high, 1.049 at fast_hot_low, 1.547 at typical_wcs, 0.499 at typical_bcs, 0.833 at slow_cold_bcs and 3.881 LSB at fast_hot_wcs (ff, 1.32 V, 85 C, wcs passives). The row holds at the sign-off corners, but typical keeps only 0.12 LSB, and fast_hot_wcs misses with 31, 944, 159, 816, 291, 687, 423 and 556, an offset of -19.7 LSB and the levels from 0.44 to 0.59 V 2.4 to 3.9 LSB above the line. The next paragraph narrows that bow down to the terminals. The circuit before the ``vt`` store was not run at that crossing. Only the one order of levels above has been run. ``convert`` gives 1.056, 0.611 and 1.611 LSB at typical, slow_cold and fast_hot.

   Scratch runs of commit b07e20e show that the bow at fast_hot_wcs and the 1.88 LSB at typical do not come from the level before, and point to OUT minus DUMP at the strobes. A copy of ``readout`` that converts 0.5157 V after 0.13 V, after itself and after 0.67 V, and 0.2071 V after 0.13 V and after 0.67 V, gives 687 and 159 after every one of them at fast_hot_wcs, the codes of ``readout``, and 700 to 702 and 179 at typical. With the cascode of commit 5c6196f it gives the same codes within 1 LSB at fast_hot_wcs and within 2 LSB at typical (702 for 0.5157 V every time). The parts ahead of the summing node are straight at that crossing: ``half`` lies within 13 uV of the line through its ends, and ``vi_dc`` gives an INL of 0.11 LSB. The deck of ``linearity`` at fast_hot (sample 7) puts the ladder with its summing node within 0.55 LSB of the line through codes 31 and 944 at the eight codes. In that deck, though, OUT raised by 300 uV alone moves OUT's current by 0.7 to 3.1 LSB, most where the legs split between the two terminals, so each 100 uV between the terminals is worth up to 1 LSB. In the converter at fast_hot_wcs OUT minus DUMP reaches 397 uV, of either sign, at the strobes of bits 7 to 0 (212 uV RMS), and 1.9 mV at the first strobe after DUMP's auto-zero, against about 90 uV at typical. Within one conversion of 0.5157 V it changed from -195 to +212 uV between two trials eight codes apart. That points both misses to the row ``terminal``; the sensitivity was run at fast_hot only, and no run with ideal terminals was made in the converter. What sets OUT minus DUMP at the late strobes was not found. Two parts were ruled out in the same copy at fast_hot_wcs and at typical: with ``vt`` from an ideal source at two thirds of ``avdd``, and with the OUT cascode's drain held at a fixed voltage and its current copied into ``cmp`` by a controlled source, the codes moved by 2 LSB at most, and OUT minus DUMP at the strobes of bits 7 to 0 kept its size: at fast_hot_wcs a worst of 421 and 441 uV and an RMS of 217 and 215 uV against 397 and 212 uV, and at typical 106 and 73 uV and 56 and 48 uV against 89 and 52 uV. Within one conversion of 0.5157 V at fast_hot_wcs OUT follows the direction of the last trial step more than its size: it sat 44, 107 and 134 uV above ``vt`` after the downward steps of 128, 32 and 8 codes, and 212 to 227 uV after every upward step, from 256 codes down to 1.


Bleed on the ``vt`` stores
   Each ``vt`` store has a 0.15 um by 40 um NMOS to ``vt`` with its gate at ``avdd``, which defines it at DC. Operating points with 1 mV across it gave 5.8, 17 and 9.2 Mohm at typical, slow_cold and fast_hot (scratch), where several hundred Mohm were meant. In conversion ``vt`` sits about 2 mV above its level at the end of the auto-zero phase, and through the bleed each ``vt`` store moves toward it. OUT and DUMP are zeroed in turn, so at every strobe one store is one conversion older than the other. A scratch copy of ``readout_span`` on commit 2cc0a27 with the stores saved showed the difference of each store pair moving by -350 to -540 uV at fast_hot and -160 to -320 uV at typical between the conversion after its phase and the next, and by 8 uV or less without the bleed.

   Commit 5b6bc07 removed the bleed for the miss of ``readout_span`` at fast_hot (Terminal offset in conversion), and the codes there stayed the same (2.501 LSB). Without the bleed the ``vt`` stores had no DC path and started from wherever the supply ramp and reset left them, and the benches needed help for their operating points: ``linearity`` and ``comparator_noise`` held the ``vt`` stores at their auto-zeroed voltages, ``loop_summing`` and ``summing_alone`` tied them to ``vt`` with 10 Mohm, and ``loop_drawn`` needed both the ties and a nodeset at two thirds of ``avdd`` (commit 3e61858). At ss, 1.32 V, -20 C the four conversions after reset then no longer settled the stores: with ``clk`` first rising a quarter period into the ramp, the third and fourth reported conversions read 2 codes away from what the same levels gave later in the same run. ``readout_quarter`` and the row ``readout_slow_cold_high`` keep that case. On the circuit of commit c3001c6, without the bleed, ``readout_quarter`` at ss, 1.32 V, -20 C gives 49, 967, 180, 835, 312, 704, 441 and 572, 1.62 LSB (scratch, ``signoff sim`` with ``--at vdd=1.32 --at vddd=1.32``, steps up to 1 ns), where 2.86 LSB was reported with 833 for 0.5929 V. So the bench does not show the miss on that circuit, and which part of the stimulus differs was not found. The bleed is back, with its layout (902.5 um by 117.7 um), and the five benches are back to their decks of commit 2cc0a27. With it the row gives 48, 967, 179, 835, 312, 704, 441 and 574, 1.404 LSB, in the CI run of commit 052b1f2.

   ``signoff sim`` applies ``--at vdd=1.32`` to ``avdd`` alone: the corner's ``vddd`` comes last in the deck and overrides the deck's own ``vddd = vdd``, so the first runs of ``readout_quarter`` at slow_cold with ``--at vdd=1.32`` ran the logic, ``clk`` and ``rst_n`` at 1.08 V and gave 1.93 LSB without the bleed (49, 967, 182, 835, 312, 704, 441, 574), with steps up to 10 ns and up to 1 ns, with KLU and with Sparse alike. The row therefore sets ``vddd`` too.

Terminal offset in conversion
   The level error of ``readout_span`` at fast_hot comes from a difference between the terminals that the conversion adds to their DC difference. The DC transfer of ``linearity``'s deck on nominal devices at fast_hot (scratch, ``--samples 0``, without the bleed) puts the six inner levels of ``readout_span`` within 0.59 LSB of the line through the end codes, and 0.5371 V at 733.59 where the converter gives 735. In that deck OUT minus DUMP runs from -147 uV at code 0 through 4 uV at 512 to 155 uV at 1023, from the OTAs' finite gain. At the strobes of bits 3 to 0 of the measured conversions, where the trial code lies within 15 codes of the result, the difference lies 53 to 188 uV above its DC value at the result, after either phase: for 0.5371 V it is 194 to 199 uV against 58 uV at code 735. The stores do not end their phases where the DC auto-zero puts them. The DC operating points give -6293 uV for OUT's store pair and -6283 uV for DUMP's, and the conversion leaves -6554 to -6739 uV and -5926 to -6008 uV, which raises OUT by about 45 uV and lowers DUMP by about 40 uV through the ratio of 8. DUMP's store still moves 130 uV in the last 8 ns of its phase, with its gate falling at 14 to 17 mV/us. Both gates end their phases 6.5 to 8.5 mV below their DC auto-zero values, and ``cmp`` sits at 0.41 V in OUT's phase where the DC auto-zero has 0.34 V. Which of these sets the stores' offset was not separated by that analysis.

   Three attempts were made, each judged by ``readout_span`` at fast_hot, where the row binds and misses:

   1. The bleed's removal (commit 5b6bc07): 2.501 LSB, the same codes as with the bleed. Not kept, because without the bleed the first reported conversions at ss, 1.32 V, -20 C are not settled (Bleed on the ``vt`` stores).
   2. Auto-zero from R0 to F1 (250 ns) instead of F0 to F1, with the bleed, so the zeroed terminal's auxiliary loop takes the step to the auto-zero code itself and has half as long again to settle: 44, 1008, 182, 871, 319, 734, 456 and 595, 1.501 LSB (scratch, steps up to 1 ns and up to 10 ns alike). It separates the causes: ``autozero`` (its phases moved to R0) left OUT's and DUMP's stores 0.9 and 7.0 uV from their settled values at typical and 8.6 and 10.8 uV at slow_cold, where the phase from F0 left 34 to 113 uV (sign-off run of commit d3a640f), so the stores' offset came from settling within the phase. It also gave 1.666 LSB at typical and 0.499 LSB for ``readout`` at typical, but ``convert`` at fast_hot gave 44, 636, 160, 771, 332, 959, 500 and 891, 2.611 LSB against 1.611 LSB with the phase from F0, and ``readout_quarter`` at ss, 1.32 V, 85 C 2.547 LSB. ``convert`` is a row that holds, so the change was not kept. Within the phase from R0 ``cmp`` also rose above ``out`` during the step to the auto-zero code (``autozero``, 30 mV at typical), which the phase from F0 does not see.
   3. DUMP's phase alone from R0 to F1, OUT's from F0 to F1 as before, since DUMP's store was the one still moving at the end of its phase: 44, 1008, 179, 871, 319, 732, 455 and 593, 2.666 LSB (scratch, steps up to 1 ns), worse than with both phases from F0, and ``convert`` at fast_hot gave 3.056 LSB, so it was not kept. Against the phases from F0, 0.2114 V fell by 4 codes and 0.5371 V by 3, and the cause was not traced.

   The auxiliary pair at twice its width and tail, for a faster auxiliary loop, took ``loop_summing``'s auto-zero loops to 42.9, 36.6 and 43.1 degrees at typical, slow_cold and fast_hot against 55, so it was not run in the converter. Not fixed: the ``readout_span`` row stays listed with 2.501 LSB at fast_hot.

Sign-off run time
   The sign-off run of commit b080948 did not end within CI's two hours: its spec check alone took 5968 s and its faults 940 s. The ten converter runs (``convert`` at three corners, ``convert_fast``, ``readout`` at three, ``readout_span`` at two and ``readout_span_low``) take 43 to 53 minutes each with every core busy, and on eight cores two of them start only when others end. Their time goes into the events of each conversion, not its length: ``convert_fast`` simulates half of ``convert``'s time in nearly the same minutes. In a scratch copy of ``readout`` at typical on commit 5b6bc07's circuit, steps up to 1 ns gave 98,218 time points in 51.6 minutes, steps up to 10 ns 74,649 in 45.9, the KLU solver with 1 ns steps 39.5, and both 35.2 minutes, with the same eight codes each time. ``convert_levels.inc`` and ``readout_levels.inc`` now use both. In the CI run of commit 2a428c1 the converter runs took 38 to 42 minutes, the spec check 4752 s, the faults 811 s and the whole run 98 minutes, and all ten converter runs gave the level errors of the CI run of commit 5b6bc07; the codes were compared for ``readout`` and ``readout_span`` at typical and are the same. Even so the last two converter runs started only after 39 minutes and ran on two cores for the last 17, so ``.ci/run`` now starts a quarter more jobs than there are cores. The CI run of commit c3001c6 took about 85 minutes, its spec check 4214 s and its faults 495 s. Commit 052b1f2 added ``readout_quarter``, an eleventh converter run. In its CI run, with up to three scratch simulations beside it for the first hour, the spec check took 7574 s, because ``readout_quarter`` started only 73 minutes in, after every job of the rows before it. ``.ci/run`` now starts half again as many jobs as there are cores, so the eleven converter runs start sooner; a full run with that has not been timed. The same trial on ``hold`` changed its held INL from 0.033 LSB to 0.043 and 0.145 LSB at steps up to 1 and 0.4 ns, so ``hold`` keeps its 0.1 ns steps.

Summing node layout
-------------------

The summing node is drawn by ``layout/summing_node.py`` from the PDK's parameterised cells. The script reads the summing node's schematic and the OTA's, flattens the ``regulated_cascode``, ``input_cascode`` and ``ota`` instances and evaluates each size expression with the instance's own parameters (``bias_scale``, ``held_side``), so you redraw a change of size in either netlist with ``make``, which writes ``build/gds/summing_node.gds``. ``make summing_node_image`` renders ``doc/summing_node_layout.png``. The configuration of kind analog for the summing node alone runs DRC, LVS and extraction and holds the ``summing_phase_margin`` row with ``summing_alone``, and the converter's configuration simulates the extracted summing node in every bench that instantiates ``summing_node``.

Floor plan
   All devices stand in one row with their active areas on a common baseline. From left to right the row holds the DUMP regulated cascode with its OTA, the OUT regulated cascode with its OTA, the A loop with its OTA, and the bias master with ``I_f``, ``I_s`` and the A reference. DUMP is the mirror image of OUT about the axis between them, device for device and terminal for terminal. Within each group the devices are sorted into runs that share a well or the substrate: the cascode in its own n-well tied to its source, the PMOS devices in an n-well on ``avdd``, the poly resistor, then the NMOS devices. Every run has a tap strip below it and a tap column at its start, and every device taller than 14 um has a tap column beside it, so no active area is more than 20 um from a tap (LU.a, LU.b). The OTA's cascodes and mirror keep one finger each, as the schematic has them, and every other device is drawn with the fingers that its ``ng`` gives. The MIM stores and the held compensation capacitors lie over the row of the regulated cascode they serve, the smallest nearest the axis, and the A reference capacitor lies over the bias group.

Wiring
   Each MOS device has its sources joined by a Metal1 bar below the active area, its drains by a Metal2 strap across it and its gates by a poly bar above it, and each of the three terminals has its own slot for a vertical Metal3 stub. The stubs run to Metal4 tracks in a channel above the row, which faces the ladder, or below it. Each net takes one track, and nets whose stubs do not overlap share a track. Every DUMP net takes the track of its OUT twin, so both halves see the same neighbours. The capacitors reach the upper channel on Metal5, the top plate through a TopMetal1 lead and a TopVia1 at the inner edge of the MIM. ``avdd`` and ``vss`` have a track in both channels, joined beyond the right end of the row. The auto-zero controls run in the lower channel and the store tracks keep 1.7 um to their neighbours (see Couplings onto the stores).

   ===============  =======  ==============================================
   Port             Layer    Place
   ===============  =======  ==============================================
   out, dump        Metal4   outermost tracks of the upper channel, at the
                             axis between DUMP and OUT
   avdd, vss        Metal4   upper channel, left end
   cmp, node_a      Metal4   outermost tracks of the lower channel
   az_out, az_dump  Metal4   lower channel, left end of their tracks
   vt, ibias_sum    Metal4   lower channel, left end of their tracks
   ===============  =======  ==============================================

Results
   From ``signoff run signoff/summing_node.toml`` on commit d3a640f, whose layout commit 052b1f2 draws again:

   ===============================  ==============================================
   Item                             Result
   ===============================  ==============================================
   Area                             902.5 um by 117.7 um, 106,236 um2
   DRC, kit's KLayout deck          no violation
   LVS, Magic and netgen            match, 135 devices and 68 nets after merging
   Wiring capacitance               4.01 pF in all, 95 fF on ``out``, 100 fF on
                                    ``dump``, 132 fF on ``cmp``, 103 fF on
                                    ``node_a``, 98 and 82 fF on the OUT and
                                    DUMP cascode gates, 57 fF on each hold
                                    store, 73 and 69 fF on the OUT and DUMP
                                    ``vt`` stores
   ===============================  ==============================================

   The area is well above the plan's share of the summing node (0.08 mm2 for the ladder and summing node, of which the ladder takes 43,600 um2). The row is as tall as the 72 um A reference resistor and the 64 um single-finger OTA cascodes, while most devices are 10 to 16 um tall, so much of the row above them holds only stubs and capacitors.

Loop margins of the drawn block
   ``summing_alone`` measures every loop of the summing node on its own, each as ``loop_summing`` does and each the only open loop of its copy: OUT and DUMP in conversion, opened at the main input, and in auto-zero, opened at the auxiliary input, at codes 0 and 1023, and the A loop at 0.1 V and 0.7 V input with the V-I converter driving ``node_a``. The extracted netlist is flat, so the bench is a command that cuts the netlist under test at the OTA inputs (the switch from the terminal to ``in_sense``, the auxiliary pair's gate on the store, the A pair's gate on ``node_a``), brings the stores out as ports and runs the deck on that copy. Each terminal is loaded with the R and C of the extracted ladder's admittance at the loop's crossing, taken once at typical, a current source for the ladder's DC current, the wire loads that the converter's top level carries and the real comparator on ``cmp``. The table below is the run of commit 4b109b9, before the cascode of Main loops on the drawn ladder.

   ==========  ==========================  ==========================  ========
   Corner      Extracted                   Schematic                   Row
   ==========  ==========================  ==========================  ========
   typical     56.61 degrees (DUMP in      55.61 degrees               met
               auto-zero, code 0)
   slow_cold   55.27 degrees (the same)    54.06 degrees (missed)      met
   fast_hot    56.62 degrees (the same)    55.76 degrees               met
   ==========  ==========================  ==========================  ========

   The extracted block reads 0.9 to 1.2 degrees above the schematic at every corner. The next least loops on the extracted block are the A loop at 0.7 V input (59.6, 61.8 and 58.7 degrees) and OUT in conversion at code 1023 (61.5, 58.0 and 58.9 degrees).

Fingers in the extracted netlist
   Magic writes one device for each finger, with its own drain and source areas, so the 117 devices of the schematic become 305 in the extracted netlist, and netgen merges them again for LVS. The fingers that the layout keeps single (the OTA's cascodes and mirror) stay single, and every multi-finger device becomes ``ng`` devices of ``w/ng``. As in the ladder, each finger then takes its own length and width draw in a mismatch run, which no row of this configuration simulates.

Converter benches on the extracted block
   With the drawn summing node, ``summing_settle`` at typical gives a worst residue of 0.68 LSB (bit 8) and 5.2 uV between the terminals, against 0.76 LSB and -28.3 uV on the schematic (both with the extracted ladder). ``loop_summing`` instantiates ``regulated_cascode`` and ``input_cascode`` directly and never ``summing_node``, so it still simulates those schematics with the extracted ladder and gives 57.04 degrees at typical, as before. Its margins reach the drawn block only through ``summing_alone``.

Couplings onto the stores
   The first routing packed all tracks left edge first across the whole row, so OUT and DUMP had different neighbours. ``summing_settle`` at typical then gave -232 uV between the terminals and 6.3 LSB at bit 9, because the residue is taken against the ladder's total current before the MSB trial, which was still 1.3 uA high while the terminals moved. OUT's store had 8.7 fF to the gate line of its dummy switch (``az_l``) and DUMP's store none. Giving each DUMP net its OUT twin's track made the two halves equal, and gave 479 uV, now from the switch edge of each half. The gate stubs of the store switches rose beside the store's own stubs to the upper channel. With the auto-zero controls in the lower channel and 1.7 um around the store tracks, each store has under 0.7 fF to its controls, and ``summing_settle`` gives 5.2 uV and 0.68 LSB. The store-to-gate coupling fell from 29 fF to 4.7 fF.

First DRC run
   The tap columns' contacts overlapped those of the tap strip, which formed contact bars (CntB.a, CntB.a1, CntB.b2). Via origins that were snapped one by one left 0.175 um between contacts in long columns (Cnt.b). The drain pads of single-finger devices and the short drain straps were under the least Metal1 and Metal2 areas. The columns' contacts now start above the strip, every array is snapped once at its origin, and pads and straps have their least size.

Loop margins measured without opening the loop
   The bench first measured each loop without cutting the netlist, as the product of the gate-to-terminal transfer with the gate side driven (``vt`` or the supply) and the terminal-to-gate transfer with a current into the terminal. On the schematic this read 1.4 to 15.6 degrees below the loop opened at the OTA input under the same loads, so it was replaced by the cut netlist. The first cut netlist had both terminals in auto-zero at once and OUT and DUMP opened together, with the auxiliary input tied to the terminal rather than the store, and gave 54.85 degrees at slow_cold on the extracted block (DUMP in auto-zero, code 0). In the converter only one terminal is in auto-zero at a time, as in ``loop_summing``, and the bench now opens one loop a copy and holds each auxiliary input on its store.

Main loops on the drawn ladder
   ``loop_drawn`` opens the OUT and DUMP main loops of the extracted summing node in conversion, at the gates of each OTA's input pair, with the extracted ladder at codes 0 and 1023 as their load. In each of its four copies the reference block feeds ``top``, ``vt`` and the biases, the V-I converter drives ``node_a`` from a held ``half`` (0.05 V at code 0, 0.35 V at code 1023), the comparator loads ``cmp``, which is held at its balance level (``ibias_cmp``) through 1 MH, and the top level's wire loads sit on ``out``, ``dump``, ``cmp``, ``node_a`` and ``half``. The stores are auto-zeroed at their own codes by operating points (OUT at 0, DUMP at 1023) and then held. The loop gain comes from a series voltage and a shunt current injected at the cut (Middlebrook's double injection), which reproduced an RC loop of known gain in a scratch run.

   On commit ce9bee9 the bench gave 57.67, 55.82 and 52.64 degrees at typical, slow_cold and fast_hot, OUT at code 1023 least, and DUMP at code 0 had 54.55 degrees at fast_hot. The terminal that carries the whole ladder (about 130 pF) has its pole at the cascode's g_m, and at fast_hot the reference feeds the ladder 130.7 uA. ``summing_alone`` loads each terminal with an R and C fitted to the ladder at typical and ``loop_summing`` opens the schematics with stand-ins, so neither saw that load. With the ``vt`` store of Level error in a multiplexed readout the row of the summing node grew and the margins fell to 56.7, 53.8 and 52.0 degrees (``loop_drawn``), 56.0, 54.8 and 54.4 degrees (``loop_summing``) and 56.2, 53.7 and 56.2 degrees (``summing_alone``).

   Scratch sweeps on the extracted blocks, each case run through ``loop_drawn``, ``loop_summing``, ``summing_alone`` and ``summing_settle`` at the three corners, chose the fix. More held or fixed compensation, or a larger zero resistor, lowered the margin at slow_cold or raised the settling residue; a smaller zero resistor lowered every margin; a wider cascode at 0.5 um added gate capacitance that cost settling. A shorter channel raises the cascode's g_m at 150 uA with no cost in settling. The OUT and DUMP cascodes are now 300 um by 0.15 um in 30 fingers (200 um by 0.5 um in 20 before), and OUT's held compensation is a 59 um square MIM, 5.2 pF (57.5 um, 4.96 pF before). The A cascode keeps 0.5 um, since ``node_a`` carries no ladder. In ``ladder_dc`` at slow_cold (schematic summing node, 120 uA into the ladder, commit 0041431 with this circuit) the OUT cascode gate sits at 0.237 V at code 1023 and DUMP's at 0.246 V at code 0.

   On commit d3a640f ``loop_drawn`` gives 61.91, 58.72 and 57.18 degrees at typical, slow_cold and fast_hot, OUT at code 1023 least, and DUMP at code 0 has 65.53, 63.65 and 60.10 degrees. In the sign-off run of that commit ``loop_summing`` gives 63.3, 59.5 and 60.7 degrees, and ``summing_alone`` gives 62.18, 57.05 and 58.58 degrees in ``signoff/summing_node.toml``. ``summing_settle`` gave worst window residues of 0.73, 0.65 and 0.46 LSB (scratch runs of the same circuit) against 0.69, 0.87 and 0.89 LSB before. Two figures moved the other way. OUT minus DUMP at the strobes of ``convert`` is 208, 191 and 333 uV where commit 32db8a8 gave 137, 325 and 380 uV, so it rose at typical, and ``linearity`` at fast_hot gives INL of 1.10 to 1.51 LSB, with one sample above 1.5 LSB, where commit 32db8a8 gave 1.12 to 1.48 LSB. Runs of commit 5c6196f, the ``vt`` store with the old cascode, separate the two. There ``convert`` gives 194.5, 233 and 387.1 uV at typical, slow_cold and fast_hot, so the ``vt`` store raised the figure at typical and the cascode added 7 % there and took 18 and 14 % off at slow_cold and fast_hot. The cascode also took ``convert``'s level error from 1.611 to 0.611 LSB at slow_cold and from 1.944 to 1.611 LSB at fast_hot (1.056 LSB at typical either way). The cascode moved the worst strobe: with it the first strobe of every second measured conversion gives -170 to -208 uV at typical, and without it -6 to -19 uV. ``linearity`` at fast_hot gives 1.11 to 1.51 LSB on commit 5c6196f, with sample 7 at 1.515 LSB, so sample 7 crossed 1.5 LSB with the ``vt`` store and not with the cascode. The ``vt`` store adds devices to the extracted summing node and so changes the order of its mismatch draws; whether that or the circuit moved sample 7 was not separated.

   In the deck of sample 7 of commit d3a640f, with both terminals held at ``vt`` by ideal sources, the INL is 1.338 LSB against 1.507 LSB, so the terminals add 0.17 LSB there. Over the codes OUT sits 52 to 219 uV above ``vt`` and DUMP 202 to 43 uV, since each OTA moves its cascode gate by about 95 mV over the codes at an effective gain of 562 (OUT) and 613 (DUMP). Three scratch attempts at that share failed. DUMP's cascode drain on ``vss`` in place of its diode load gave 1.4987 LSB, too small a gain to keep. The OTA's PMOS cascodes at 4 um took ``loop_drawn`` at fast_hot to 39.7 degrees, and its NMOS cascodes at 4 um with the mirror at 8 um took it to 47.5 degrees.

   ``loop_summing`` first fed its four copies from one ``vt`` through 67 kohm, so with a ``vt`` store on each side the stores of the copies in auto-zero loaded the ``vt`` of the copies in conversion. Each copy now has its own ``vt`` through 67 kohm and 2 pF, as each summing node has in the converter.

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

No upper clamp
   With the code forced and the sharing capacitor empty, the current into ``cmp`` is up to 140 uA above the decision level. The diode alone then held ``cmp`` at 0.715 V at slow_cold, 5 mV below ``vt``, so the OUT cascode lost its headroom, and in the whole converter at typical ``cmp`` reached 1.08 V. The upper clamp is a 200 um by 0.5 um PMOS from ``cmp`` to ``vss`` in its own n-well, with its gate one weak-inversion source-gate voltage below the lower clamp's replica of the decision level and a half-size copy on the reference branch, so its standing current (0.60 to 0.84 uA) leaves the threshold at twice ``ibias``. ``cmp`` now stays at 0.56 to 0.60 V and at least 0.116 V below ``vt`` (``comparator_overload``, three corners), and the threshold moved by 0.0004 LSB at most (``comparator_decide``).

Wide single PMOS finger
   In the kit's model a single 20 um lv PMOS finger gives less current than a 10 um finger at the same bias (0.100 against 0.125 uA), so the clamp's standing current first came out at twice its design. Every clamp finger is 10 um or less.

Clamp gate kick
   With 1.35 pF on the upper clamp's gate, the channel charge of the 200 um clamp lifted the gate and ``cmp`` peaked 28 mV above its DC level at typical, and one slow_cold run stopped on "timestep too small" at ``ibias``. With 2.4 pF every corner runs. The cause of that timestep stop was not found.

Lower clamp at fast_hot
   The 20 um lower clamp let ``cmp`` fall to 0.075 V with 120 uA drawn. Four times the width at the same standing current holds 0.156 V.

Switch-edge charge
   The clamps hold the steady overload but not the ladder's switch edges: about 2 ns after R2 and after F0, ``cmp`` spikes to 0.7 to 0.8 V for 0.4 to 1.3 ns, while ``out`` jumps with the same kick (scratch ``convert`` at typical with ``cmp`` and ``out`` saved). The least ``out`` - ``cmp`` that ``convert`` prints comes from those spikes. This charge has to be cut at the ladder switches.

Comparator's own noise
   The comparator alone gives 0.128 and 0.138 LSB at typical and fast_hot against its 0.12 LSB share (scratch ``.noise`` of the comparator, output spectrum over the low-frequency gain). The preamp inputs give 69 % of it. Wider inputs at the same current do not help (0.140 LSB with 6 um by 4 um), and 12 um by 6 um inputs at 17 to 20 uA each give 0.121 LSB at fast_hot at 9 to 16 uA more supply, which could be paid for by switching the preamp current off outside its integration windows. This share is not met.

Track-and-hold, V-I converter and reference
-------------------------------------------

Hold after auto-zero
   ``track`` and the auto-zero pulse fall on the same clock edge. The first integration delayed ``track`` by 3 ns in the logic's model, which no gate of the logic would do. The delay is now two weak inverters at the input of the track-and-hold, and the bottom plate opens 6.0, 6.9 and 5.8 ns after ``track`` falls at typical, slow_cold and fast_hot (``hold``).

Input-pair kickback
   ``half`` moved by 2 mV while the V-I converter started from zero, because its input pair pushed charge onto the floating sharing capacitor. The pair is 2 um by 1 um with its wells tied to the tail, and sharing stays on until the converter has settled. With 57 ns of sharing at fast_hot the pair's tail was still settling at 0.05 V, lifted ``half`` by 40 uV and gave 0.26 LSB of droop at 0.1 V, so sharing now lasts 82 to 107 ns.

Sharing nonlinearity and the input switch
   The junction capacitance of the hold node made the sharing nonlinear: 1.4 LSB of INL with a 4 um and 8 um transmission gate, 0.44 to 0.50 LSB with 2 um and 4 um, which reached 32 kohm at slow_cold mid-range against the plan's 8.5 kohm. The gate is now one bootstrapped 1 um NMOS with a 120 fF MIM boost capacitor, so its overdrive is about ``avdd`` at any input and its resistance 0.87 to 1.30 kohm over 0.1 to 0.7 V, with little junction on ``hold``. No gate oxide sees more than ``avdd``. The worst acquisition (0.7 V after 0.1 V) settles to 0.005 LSB and the held error is within 0.07 LSB of a line at every corner (``hold``, three corners, 0889c62).

Sharing dummy
   The half-size dummy of the sharing switch stays on with ``avdd`` on its gate for the whole conversion, and at fast_hot its gate current (about 90 pA at 0.05 V) lifted ``half`` by 0.72 LSB over a conversion at 0.1 V. The dummy was removed. The switch's own charge now gives a pedestal nearly linear in the held voltage, about 1.6 mV on the input scale at 0.4 V, which is offset and gain, not INL (scratch ``convert`` at typical). A 0.3 um sharing switch, tried to cut that charge, left 0.4 mV of sharing undone at 0.35 V and slow_cold (INL 0.75 LSB), so it stays at 1 um.

Dummy timing
   The gate and sharing dummies of the first cut switched before the main devices, so their errors added. They were moved one inverter delay after the main devices, before the gate was bootstrapped and the sharing dummy removed.

Emptying-switch leakage
   The switch that empties the sharing capacitor leaked 2 nA at fast_hot (14.5 LSB of droop). Longer devices leak more in this process, so two minimum-length devices are stacked, and still leaked about 100 pA at 0.35 V (0.48 LSB of droop at 0.7 V). A guard device now ties the pair's inner node to ``hold``, which sits at ``half`` after sharing, so the device next to ``half`` has almost no voltage across it. Droop over a conversion is 0.092 LSB at 0.1 V and 0.040 LSB at 0.7 V at fast_hot (``hold``). What is left at 0.1 V is the V-I converter's own input gate current (15 to 25 pA).

``share`` at track start
   ``share`` was the AND of ``hold_5`` and ``track_long``, and at track start ``track_long`` rose before ``hold_5`` fell, so ``share`` pulsed for about 1 ns while the emptying switch was on. The long sharing delay now starts from ``hold_5`` itself, and ``hold`` counts no pulse at any corner.

Static current
   Most of the block's 142 nA at fast_hot was gate current of a 16 um2 NMOS load capacitor of the sharing delay, whose gate sits at ``avdd`` through the hold. It is a PMOS to ``avdd`` now, and the block draws 83 nA.

Acquisition measure
   Measuring the tracking error at the instant the bottom plate opens caught that switch's own kick of several mV. ``hold`` measures 1 ns before it.

Bias-line filters, taken out again
   Every mirrored current reaches ``cmp``, so noise on the reference's ``gate`` line is a common fluctuation of ``I_ref``, ``I_f``, ``I_s``, ``I_k`` and the comparator's bias, and the core's noise reached the comparator input through the op-amp's bias currents: ``xpcore1``, ``xpcore2`` and ``xncore1`` gave 41 % of the noise power at typical (scratch ``.noise`` with per-device output). Filters were tried on the output mirrors (``gate`` through 1 Mohm of rppd and 20 pF of MIM to ``avdd``, a corner near 8 kHz, and a filtered copy of ``pcas`` for the output cascodes), each bypassed by a transmission gate that a slow timer keeps closed until about 15 us after the core has started, with the reference op-amp's first stage halved. A PMOS capacitor would leak 10.6 nA per 1000 um2 at fast_hot, so the filters were MIM. ``comparator_noise`` fell from 1.60, 1.47 and 1.79 LSB to 0.945, 0.907 and 1.073 LSB at typical, slow_cold and fast_hot (commit 18892a4). In ``convert``, though, the operating point then failed and fell back to a transient one, which left the filtered lines far from their values, and 0.13 V converted to 512 (``convert``, typical, 4d90c86). The filters and the V-I op-amp changes below were taken out until the converter's start state holds them.

PMOS-only bypass
   ``gate`` starts near ``vss`` during the supply ramp, so a PMOS bypass could not pull the filtered node down, which lagged by 0.4 V, and ``startup`` gave 27.6 us. A transmission gate serves. With 2 um and 1 um devices it was nearly off at slow_cold, where ``gate`` sits at mid-supply, and gave about 10 us; 8 um PMOS and 4 um NMOS give 0.37 us.

Cascode bias noise
   Once ``gate`` was filtered, noise on ``pcas`` no longer cancelled between the reference branch and the outputs, so the output cascodes got their own filtered copy.

V-I op-amp noise
   The V-I op-amp's input noise goes straight into ``I_in``. With the filters its sinks were made 4 um by 4 um on their own 5 uA bias diode, and the pair 4 um by 0.5 um, twice the W/L at the same 2 um2 of gate, and were taken out with them. Lifting the fold nodes for longer sinks put them at 0.41 V at fast_hot and took the pair out of saturation (``vi_dc`` INL 0.51 LSB). A wider pair spoiled the held voltage at fast_hot through its kickback onto ``half`` (held INL 0.61 LSB at 16 um by 1 um, 0.25 at 8 um by 1 um, 0.048 at 4 um by 0.5 um). A doubled tail bowed the V-I transfer by 0.17 to 0.20 LSB at typical, which was not traced. The V-I op-amp still gives 0.52 LSB against its 0.07 LSB share, which would take several times its current.

What the noise is now
   With the filters in, the largest sources left were the summing node's bias master (``xbias_pd`` 0.43 LSB and ``xbias_pn`` 0.39 LSB at typical, mid-scale), which feeds ``I_f`` and ``I_k`` unfiltered, the V-I op-amp's pair and loads (0.18 to 0.21 LSB each), and at 0101010101 the OUT and DUMP auto-zero input switches (0.24 LSB each).

   Without the filters, ``comparator_noise`` gives 1.57, 1.82 and 1.94 LSB at slow_cold, typical and fast_hot and prints the five largest device shares of each case. It refers each device's output density to the input, weights it with the preamp window as the total is weighted, and checks that the shares add up to the total within 1 %. At mid-scale they are, in rms LSB:

   =================  =========  =======  ========
   Device             slow_cold  typical  fast_hot
   =================  =========  =======  ========
   ``xref.xpcore1``   0.63       0.69     0.68
   ``xref.xpcore2``   0.61       0.67     0.66
   ``xref.xncore1``   0.53       0.57     0.55
   ``xsum.xbias_pd``  0.42       0.46     0.49
   ``xsum.xbias_pn``  0.39       0.40     0.41
   =================  =========  =======  ========

   At 0101010101 the same five lead, 0.4 to 0.65 LSB each.

Start-up design values
   ``startup`` judged ``I_ref`` against a fixed 120 uA, which is 10.7 % off at slow_cold because the resistor corner moves it (``R_in`` tracks it). The design values are now scaled by a copy of the eight ``R_ref`` units in the bench.

Reference loop margin
   The op-amp that forces vref/2 had 34 degrees with 0.5 pF, because the mirror gates load its output. A 2 pF Miller capacitor gives 70 degrees (``loop_reference``). Halving the second stage to save current also gave 34 degrees.

Bias core current
   A 7.7 kohm core resistor gave 15 uA a branch; 23 kohm gives about 4 uA.

Cascode headroom
   The mirror had 0.055 V across it at slow_cold. The cascode bias diode was resized and the cascode width doubled.

Supply current
--------------

``d_cosim`` draws nothing from ``dvdd``, so ``convert`` adds 20 uA for the SAR logic to the measured supply current. That is the plan's budget for the logic and stays an estimate until the flow's power report at 6 MHz replaces it. A hand estimate from the kit's typical library gives about 10 uA (45 flip-flops from a Yosys synthesis of the logic at about 26 fJ of clock-pin energy a cycle each, with the clock tree and outputs). The analog blocks draw, in an operating point in reset at typical (scratch): reference 247 uA (120 uA of it into the ladder and 40 uA of bias to the other blocks), summing node 491 uA, V-I converter 53 uA, comparator 35 uA, and the track-and-hold nearly nothing. With the OTA bias branches halved (see OTA bias current) ``convert`` gave 0.814 mA at typical, the logic estimate included (commit a1e2077). With their whole bias back it gives 0.835 mA (commit 03d6362, drawn ladder and summing node). A 900 kohm ``vt`` divider (1.3 uA instead of 4 uA) was tried and dropped, because ``vt`` is kicked by the OTA inputs at each full-scale code step and must recover before the auto-zero phase ends.

Linearity sweep
---------------

The 1024-code sweep in conversion-like frames costs too much for CI. The whole converter simulates at about 60 time points a second of CPU (a 3 us run took 173 s at typical), and the ladder with its summing node at about 1.3 us of circuit time in 34 s (``summing_settle``). A frame of 12 clock cycles serves about ten codes, so 1024 codes take about 205 us of circuit time, that is about 90 minutes a sample at typical and more at slow_cold, and a 64-code slice about 6 minutes. These are estimates from the measured rates, and no frame slice was run.

``linearity`` therefore sweeps the codes in DC. It auto-zeroes OUT at code 0 and DUMP at code 1023 in two operating points, holds each store at the voltage found, and sweeps the code with the summing node in conversion, reading the current that the ladder delivers into ``out``. Each point starts from the last.

The sweep first moved every code input linearly between codes in half-code steps. At slow_cold it took about 5 minutes a sample and needed gmin stepping at up to 700 of its 2047 points, and sample 3 lost its operating point at code 896. Whole codes alone then failed at 128, 256 and 512, because the solver's last bits on the swept value moved ``floor()`` between two codes during the iterations. The bench now steps whole codes and rounds the swept value before it decodes the bits, and the 8 samples take about 3 minutes at slow_cold with two runs at a time. DNL is 0.23 to 0.98 LSB at slow_cold (0.91 and 0.98 LSB in samples 3 and 6), 0.41 to 0.69 LSB at typical and 1.44 to 2.04 LSB at fast_hot, and INL 0.19 to 0.72, 0.34 to 0.72 and 1.19 to 1.45 LSB. The sweep leaves out the dynamic effects that the frames would show (charge injection of the stores, the frames after code 1023 against those after code 0, and a skew of the auto-zero edge against the code edge), and those cases stay open.

Corner crossings
----------------

The sign-off corners pair slow transistors with cold and low supply, fast ones with hot and high supply, and each with its own passive corner. The specified range (1.08 to 1.32 V, -20 to 85 C) also allows the crossings below, and each block's shortest bench was run once at each of them. The configuration ``runs/crossings.toml`` holds these corners and the benches, and CI does not read it, so you repeat a run with ``signoff sim runs/crossings.toml BENCH --corner CROSSING``. All runs were made on the blocks and benches of commit 8b7ffe3, with the drawn ladder and summing node extracted as in sign-off.

==============  =========  ==========  ======  =====================
Crossing        MOS        Supply      Temp    Resistors, capacitors
==============  =========  ==========  ======  =====================
slow_cold_high  ss         1.32 V      -20 C   wcs
fast_hot_low    ff         1.08 V      85 C    bcs
typical_wcs     tt         1.2 V       27 C    wcs
typical_bcs     tt         1.2 V       27 C    bcs
slow_cold_bcs   ss         1.08 V      -20 C   bcs
fast_hot_wcs    ff         1.32 V      85 C    wcs
==============  =========  ==========  ======  =====================

Each figure is judged against its sign-off row. A figure without a row is compared with the same bench at typical, slow_cold and fast_hot on the same commit, given in parentheses in that order.

=======================================  =====================  ==============  ============  ===========  ===========  =============  ============
Figure                                   Against                slow_cold_high  fast_hot_low  typical_wcs  typical_bcs  slow_cold_bcs  fast_hot_wcs
=======================================  =====================  ==============  ============  ===========  ===========  =============  ============
``hold`` acquire_lsb                     0.25 max               0.001           0.006         0.004        0.004        0.005          0.005
``hold`` held_inl_lsb                    0.5 max                0.066           0.045         0.033        0.039        0.066          0.072
``hold`` droop_low_lsb                   0.25 max               0.000           0.065         0.015        0.002        0.018          0.116
``hold`` droop_high_lsb                  0.25 max               0.014           0.041         0.000        0.005        0.014          0.039
``vi_dc`` vi_inl_lsb                     (0.031, 0.155, 0.132)  0.021           0.070         0.028        0.034        0.196          0.109
``comparator_decide`` wrong_decisions    0 max                  0               0             0            0            0              0
``comparator_overload`` wrong_decisions  0 max                  0               0             0            0            0              0
``comparator_overload`` out_minus_cmp_v  0.1 min                0.251           0.183         0.220        0.217        0.113          0.321
``comparator_overload`` cmp_min_v        (0.221, 0.276, 0.156)  0.342           0.091         0.222        0.220        0.274          0.158
``loop_reference`` phase_margin_deg      55 min                 72.8            68.9          72.3         67.2         66.5           75.5
``loop_reference`` top_rout_kohm         (391, 38.8, 1189)      573             23.5          489          283          11.2           1702
``startup`` settle_us                    5 max                  0               0             0            0            0              0
``ladder_dc`` vout_vdump_uv              (84.3, 45.8, 318)      48.1            272           81.9         87.3         50.3           315
``ladder_dc`` step_512_lsb               (1.145, 0.964, 1.760)  0.963           1.705         1.144        1.145        0.965          1.764
``autozero`` residue_out_uv              240 max                none            80.3          67.0         81.9         none           38.9
``autozero`` residue_dump_uv             240 max                none            344           276          264          none           425
``autozero_wide`` residue_out_uv         240 max                60.2                                                    108
``autozero_wide`` residue_dump_uv        240 max                432                                                     345
``sar_cosim`` code_errors                0 max                  0               0             0            0            0              0
``sar_cosim`` q_to_done_ns               reported               0.80            0.85          0.85         0.76         1.04           0.75
``loop_vi`` phase_margin_deg             55 min                 81.2            77.2          80.1         78.1         79.2           79.1
=======================================  =====================  ==============  ============  ===========  ===========  =============  ============

The row ``logic_in_circuit`` (``sar_cosim``) binds at typical alone, and the crossings are run for it only to show that the sequencing holds. ``autozero_wide`` is the ``autozero`` deck started 25 mV from the stores' settled values instead of 15 mV, kept in ``runs/`` beside the configuration. Every row that the blocks meet at the sign-off corners on this commit is also met at every crossing. The two cases below are in ``autozero``, and both are open at the sign-off corners as well.

DUMP's store after one phase
   DUMP's residue misses 240 uV at every crossing that gives a figure, with 264 to 432 uV. On the same commit ``autozero`` gives 269 uV at typical and 416 uV at fast_hot. The cause is the one described under What still limits DUMP, and no crossing adds another.

No figure at ss
   At slow_cold_high and slow_cold_bcs, ``autozero`` stops without a figure, because the phase that follows a conversion ending on code 1023 pushes OUT's store 18.0 and 19.1 mV from its settled value, further than the bench's 15 mV start. The bench stops in the same way at slow_cold on this commit (16.8 mV against a 15.3 mV start), although the README's table gives 12.2 uV there for commit a1e2077. From the 25 mV start OUT meets the row with 60.2 and 108 uV. At 1.08 V, though, both stores still move by 0.60 and 0.49 mV in the last 10 ns of a phase at slow_cold_bcs, and by 0.76 and 0.25 mV at slow_cold, against the plan's 10 uV, so the residue there is read from a store that has not settled. At 1.32 V (slow_cold_high) they move by 17 and 101 uV. A scratch run of ``autozero_wide`` at slow_cold_bcs with the cascode gates saved shows the cause. The step from code 1023 to 0 at R0 pulls ``out`` 97 mV below ``vt`` and pushes ``dump`` 58 mV above it, and at F0, 78 ns later, ``out`` is still 13 mV low and ``dump`` 30 mV high. OUT's store is then switched onto a terminal that is still recovering, follows it to 18 mV above its settled value 70 ns into the phase, and is still falling at F1. The main loops at ss and 1.08 V are too slow to absorb a full-scale code step before F0, which the timing assumes. A cure needs a faster main loop or a later phase, which is not a small change of one block, so the case stays open.

Level error at the crossings
   ``readout_quarter`` is ``readout`` with ``clk`` first rising a quarter period after the supplies start to ramp. On the summing node with the ``vt`` stores' bleed (the circuit of commit d3a640f, scratch runs of ``signoff sim runs/crossings.toml readout_quarter``, steps up to 10 ns) it gives 1.665 LSB at slow_hot_low (ss, 1.08 V, 85 C, wcs), 3.216 LSB at slow_hot_high (ss, 1.32 V, 85 C, wcs: 51, 967, 183, 833, 312, 704, 444 and 575), 1.167 LSB at fast_cold_high (ff, 1.32 V, -20 C, bcs), 0.951 LSB at fast_cold_low (ff, 1.08 V, -20 C, bcs) and 1.049 LSB at fast_hot_low. The row ``readout_slow_cold_high`` runs it at ss, 1.32 V, -20 C in sign-off (1.404 LSB in the CI run of commit 052b1f2), and ``readout`` covers slow_cold and fast_hot. slow_hot_high misses 2 LSB and is listed; its cause was not analysed.

Figures without a row
   At fast_hot_low ``cmp`` falls to 0.091 V under the overload, the lowest of all runs (0.156 V at fast_hot), with no wrong decision. The reference's output source for ``I_ref`` has 11.2 kohm of output resistance at slow_cold_bcs, where it carries 128.6 uA with 0.176 V across it, below the 0.2 V of the budget, and 23.5 kohm at fast_hot_low, against 38.8 kohm at slow_cold. The V-I converter's INL is highest at slow_cold_bcs (0.196 LSB). The figures of ``ladder_dc`` lie within those of the three sign-off corners.

Real-number model
-----------------

The model (``model/analog_model.sv``) stands for the track-and-hold, the V-I converter, the ladder with its summing node and the comparator, and the SAR logic of ``rtl/sar.sv`` runs around it in Icarus. The benches ``model`` and ``agreement`` (``bench/model/run.sh``) first run the block decks of ``linearity``, ``comparator_noise``, ``summing_settle`` and ``vi_dc`` on the netlists of their corner (the extracted ladder and summing node), a comparator deck for the threshold with and without a mismatch draw (seed 1), and an AC deck on the hold and sharing capacitors taken from the track-and-hold's netlist. ``model/parameters.tcl`` turns these runs into the parameter file, and the model then converts a coherent sine of 409 cycles in 4096 samples at -1 dBFS of its own range. ``meas/sndr.tcl`` takes SNDR, ENOB, SFDR and THD from the record.

=====================  ==========================================================
Parameter              Taken from
=====================  ==========================================================
ladder weights         least-squares fit of bits 9 to 0 to the ``linearity``
                       transfer, through its end codes
terminal term          the same fit, a current in the number of ones times
                       code/1023
r_half                 the slope of ``vi_dc``
i_off                  the held voltage that balances the comparator at code 0
                       in the ``comparator_noise`` circuit
comparator noise       ``comparator_noise``, the larger of its two codes, an
                       estimate from .noise
comparator offset      the threshold of one mismatch draw against the nominal
residues, bits 9 to 4  each ``summing_settle`` window against the settled
                       transfer at that code; bits 3 to 0 are not run and
                       carry none
c_hold, c_share        AC on the track-and-hold's two cap_cmim
=====================  ==========================================================

The sign-off run of commit 32db8a8 gives an SNDR of 46.72, 47.42 and 46.17 dB at typical, slow_cold and fast_hot (ENOB 7.47, 7.59 and 7.38 bits, SFDR 70.8, 71.1 and 70.0 dB), set by the comparator-input noise of 1.83, 1.66 and 1.95 LSB. With the designed parameters and no comparator noise the same bench gives 59.49 dB, which is the quantisation and the kT/C noise of the hold and sharing capacitors (0.19 LSB at the input).

Ladder weights against the transistor sweep
   The model's INL, taken from its own ladder over the 1024 codes, must agree with that of the ``linearity`` sweep within 0.3 LSB at the worst code. Bit weights alone, fitted by least squares, left 0.39 LSB at typical (code 43), because the sweep's code 0 lies 0.34 LSB below what the weights give, which tilts the model's end-point line. A term in (code/1023)^2 for the terminal's move with the ladder current, with the fit forced through the end codes, left 0.33 LSB (code 896). OUT moves with its current through the OTA's finite gain, and each arm switched to OUT passes a share of that move, so the third fit carries a term in the number of ones times code/1023. It leaves 0.296, 0.103 and 0.988 LSB at typical, slow_cold and fast_hot, all at code 768 (sign-off run of commit 32db8a8). At fast_hot the sweep's INL is 1.26 LSB, which the ladder's gate current causes, and the fitted model reaches only 0.31 LSB, so most of that error is not carried by bit weights and a terminal term. The row stays open at fast_hot after these three attempts, and typical passes by 4 mLSB.

Conversion at 1 MS/s
--------------------

``convert_fast`` runs ``convert``'s levels and checks with a 12 MHz bit clock, so each auto-zero phase (F0 to F1, now 83 ns), track phase and bit lasts half as long, and the loops have about 37 ns instead of 78 ns to absorb the step to the auto-zero code before the phase starts. In the sign-off run of commit 32db8a8 it gives 47, 632, 160, 771, 332, 960, 512 and 888 at typical, a level error of 8.5 LSB, an offset of -3.7 LSB and a gain error of -0.93 %, with all 80 ``done`` edges present and 0.872 mA of supply current. The stretch row gates nothing.

   The 8.5 LSB is one wrong MSB decision at 0.4 V, which gives 512 where the conversion's own later trials see about 498. In the MSB window OUT and DUMP are still 6.4 mV apart from the code step at R2 (0.4 mV at 6 MHz) and ``node_a`` is 7.9 mV low from the end of track. Reruns of the deck at 12 MHz with one loop replaced by an ideal one (scratch, outside sign-off) still gave 8.5 LSB with an ideal A loop alone and with OUT and DUMP held at ``vt`` alone, and 0.70 LSB with both, so the summing node's settling after each trial and the A loop's settling after track set the MSB error together. The auto-zero stores end their phase 1.5 to 6.9 mV from their 6 MHz values and still move up to 1.4 mV in the last 5 ns, which shifts the later trials by -3.4 to -7.9 LSB in seven of the eight levels and +2.1 LSB at 0.13 V, and this alone would leave 6.8 LSB. The 12.3 mV of ``terminal_uv`` is the MSB strobe of the conversions auto-zeroed at code 1023. The track-and-hold is not a limit (its held error differs from 6 MHz by 0.07 LSB or less). 1 MS/s therefore needs both faster main and A loops and a faster auxiliary loop.

