katladdersar datasheet
======================

katladdersar is a 10-bit, 500 kS/s successive-approximation ADC for IHP SG13G2 on 1.2 V ``sg13_lv`` devices. It digitises one single-ended input from 0.1 to 0.7 V against an external 0.6 V reference, so one LSB is 0.586 mV. Its DAC is a MOSFET-only R-2R current ladder, and every comparison is made between currents at one summing node, so the converter needs no capacitor array, and its linearity needs no trimming.

The held input is halved by charge sharing and forced across half of an ``rppd`` resistor ``R_in`` by a Miller op-amp, which gives the input current ``I_in``. The ladder's reference current ``I_ref`` is the reference voltage across a second ``rppd`` resistor of the same unit, so the converter's gain follows the ratio of two matched resistors and the reference voltage, not the sheet resistance. Regulated cascodes hold the ladder's two output terminals, OUT and DUMP, at one potential, and they are auto-zeroed in alternate conversions, each against a copy of its reference level sampled in the same phase, so the ladder's linearity rests on the matching of its units (Hammerschmied, CMOS A/D Converters Using MOSFET-Only R-2R Ladders, sections 2.1, 3.3 and 5.2.2).

Ports
-----

=================  =========  ====================================================
Port               Direction  Function
=================  =========  ====================================================
``vin``            in         Analog input, 0.1 to 0.7 V
``vref``           in         Reference voltage, 0.6 V
``clk``            in         Bit clock, 6 MHz, 50 % duty
``rst_n``          in         Reset, active low
``d9`` to ``d0``   out        Result, MSB first
``eoc``            out        High for one clock cycle when ``d`` holds a new result
``avdd``           supply     Analog supply, 1.08 to 1.32 V
``dvdd``           supply     Logic supply, equal to ``avdd``
``vss``            ground
=================  =========  ====================================================

Drive ``vin`` from a source of 1 kohm or less. The track-and-hold samples it on 1 pF during the first clock cycle of each conversion.

Timing
------

A conversion takes 12 cycles of ``clk``, from one rising edge R0 to the next. The input is tracked from the falling edge F0 to F1, and the bits are decided from R3 to R11 and at the next R0. ``d`` changes at F0, and ``eoc`` rises at R1, half a cycle later, so you can latch ``d`` on the rising edge of ``eoc``. After ``rst_n`` is released, the release is synchronised to ``clk`` and four conversions run with ``eoc`` low, so the first ``eoc`` reports the fifth conversion, about 10 us after the release. Those four conversions settle the auto-zero stores well enough for the readout rows at typical, slow_cold, fast_hot and ss, 1.32 V, -20 C (``readout`` and ``readout_quarter`` after a supply ramp); at ss, 1.32 V, 85 C the readout misses 2 LSB, for a cause not yet found.

Results
-------

Every figure comes from the CI run of commit 052b1f2 on a clean clone. The ladder and the summing node are simulated from their extracted layouts (extracted core), the other blocks from their schematics. Corners: typical is tt, 1.2 V, 27 C; slow_cold is ss, 1.08 V, -20 C; fast_hot is ff, 1.32 V, 85 C. ``signoff/pending`` lists every figure that does not yet meet the specification, with its reason.

========================================  ========  ===================================  ====================  ==============
Figure                                    Limit     typical, slow_cold, fast_hot         Bench                 View
========================================  ========  ===================================  ====================  ==============
Level error, eight DC levels              2 LSB     1.056, 0.611, 1.611 LSB              ``convert``           extracted core
Level error, readout after a ramp         2 LSB     1.642, 0.833, 1.453 LSB              ``readout``           extracted core
Level error, 0.13 to 0.7 V after a ramp   2 LSB     1.952 typ, 2.501 fast_hot (miss)     ``readout_span``      extracted core
Level error, 0.1 to 0.67 V after a ramp   2 LSB     1.213 LSB at slow_cold               ``readout_span_low``  extracted core
Level error, ss 1.32 V -20 C, clk at 1/4  2 LSB     1.404 LSB                            ``readout_quarter``   extracted core
Offset (untrimmed, nominal devices)                 -2.83, +10.83, -6.83 LSB             ``convert``           extracted core
Gain error (untrimmed, nominal devices)             -0.72, -0.07, -0.72 %                ``convert``           extracted core
Supply current                            0.85 mA   0.838 mA at typical                  ``convert``           extracted core
DNL, worst of 8 samples                   0.9 LSB   0.54 LSB slow_cold, 2.14 fast_hot    ``linearity``         extracted core
INL, worst of 8 samples                   1.5 LSB   0.35 LSB slow_cold, 1.51 fast_hot    ``linearity``         extracted core
Comparator noise (.noise estimate)        0.25 LSB  1.80, 1.62, 1.92 LSB                 ``comparator_noise``  extracted core
SNDR at -1 dBFS, about 50 kHz             54 dB     46.80, 47.55, 46.36 dB               ``model``             model
ENOB                                                7.48, 7.61, 7.41 bits                ``model``             model
Start-up after a 10 us ramp               5 us      0, 0, 0 us                           ``startup``           schematic
Level error at 1 MS/s (stretch)           2 LSB     8.5 LSB at typical                   ``convert_fast``      extracted core
========================================  ========  ===================================  ====================  ==============

On nominal devices the offset keeps the codes of 0.13 and 0.67 V inside the range at every corner. At fast_hot the offset of -6.8 LSB means that inputs below about 0.104 V convert to code 0, and at slow_cold the offset of +10.8 LSB means that inputs above about 0.694 V convert to 1023, so the unclipped input range is 0.104 to 0.7 V at fast_hot and 0.1 to 0.694 V at slow_cold (from the offsets above, not from a run at the range's ends). With mismatch the untrimmed offset is larger and can move the code of an input near either end of the span to 0 or 1023.

The comparator-input noise of the bias lines limits the SNDR today, and the ladder units' gate current at 85 C limits the DNL and INL at fast_hot, where the summing node's finite OTA gain adds 0.17 LSB to the INL of the worst sample (``linearity``'s deck of sample 7 at fast_hot with the terminals held ideally, commit d3a640f). The level error of the readout depends on the difference between the OUT and DUMP terminals at the strobes, worth up to 1 LSB for each 100 uV (the same deck with OUT raised by 300 uV). Eight levels in equal steps from 0.13 to 0.7 V miss the 2 LSB row at fast_hot with 2.501 LSB (``readout_span``, commit 052b1f2), because the auto-zero stores do not settle within their phase, and the conversion holds OUT about 50 to 190 uV further above DUMP than the DC transfer does (commit 5b6bc07). Three attempts at it were not kept. Two crossings of the specified supply and temperature outside the sign-off corners miss it too: ``readout`` gave 3.881 LSB at ff, 1.32 V, 85 C with wcs passives on commit d3a640f, whose summing node this is, and ``readout_quarter`` (``clk`` first rising a quarter period into the supply ramp) gives 3.216 LSB at ss, 1.32 V, 85 C (scratch, ``runs/crossings.toml``). These are open, with their causes and the attempts made so far, in the design notes.

.. image:: corners.png

.. image:: dnl_inl.png

.. image:: model_spectrum.png

.. image:: noise_shares.png

Design choices
--------------

Ladder unit
   The ladder's units are 48 um by 2 um PMOS devices. A shorter channel settles faster but bows the transfer at the MSB end, where the units carry the most current and velocity saturation sets in. A longer or wider unit matches better but loads the summing node with more capacitance, which the 6 MHz bit clock cannot settle, and draws more gate current through its thin oxide, about 6.9 nA a unit at ff and 85 C. That gate current is what limits the ladder's DNL and INL at fast_hot today.

Regulated-cascode headroom
   At 1.08 V and slow_cold the ladder top sits near 0.87 V and the terminals at two thirds of the supply, 0.72 V, which leaves about 0.13 V across the ladder at full current. The OUT and DUMP cascodes are 300 um wide and 0.15 um long, so at 140 uA their gates stay at 0.237 V or more (``ladder_dc`` at slow_cold, commit 0041431), within the output range of the folded-cascode OTAs. ``cmp`` sits one NMOS gate-source voltage above ground, 0.35 to 0.6 V over the corners, and stays at least 0.1 V below ``out`` under a forced code.

Matched reference resistor
   ``R_ref`` is built from the same ``rppd`` halves as ``R_in``, and ``I_ref`` is mirrored into the ladder top in a fixed ratio, so a change of sheet resistance moves ``I_in`` and ``I_ref`` together and leaves the gain alone. On nominal devices the gain error stays within 1 % at every corner. With mismatch it can exceed 1 %.

Layout
------

The ladder (507.2 um by 85.9 um) and the summing node (902.5 um by 117.7 um) are drawn from the kit's parameterised cells, with no DRC violation and an LVS match. The ladder is one-dimensional common-centroid about its MSB slice, with two dummies at each end.

.. image:: ladder_layout.png

.. image:: summing_node_layout.png

