Design review
=============

The plan was read by reviewers who had only the specification and the plan, and who worked concrete cases through it. Each finding below keeps its failing case, how bad it is, what the design does about it, and the bench or run that shows it. A second reading of the plan added the findings R2-1 to R2-3, and a reading of the first cut's netlists, benches and CI figures added R3-1 to R3-8. A reading of the drawn core and of the changes after the review, by one reviewer who had no part in them, and the single-frame runs that the reading led to added R4-1 to R4-3. Findings whose cover is not built yet are also on the pending list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 7 8 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - Characterisation edges took other arcs than the measured Q. With q1 falling, slope mode forced a rising edge through the rise arc of the mux and the inverting arc of the XOR, and the arcs differ by 24 to 81 ps between corners, which two points cannot remove.
     - The qrise XOR sits on every Q-path source, clk_offd carries the Q event's polarity, and both characterisation modes route clk_off to the CLK path and clk_offd to the Q path. One correction pair is kept per selq and qrise setting.
     - ``measure`` (q1 falling), ``measure_q2`` from ``make q2`` (q2 rising, tt)
   * - DR-2
     - high
     - Top-plate sampling shrinks the DAC span by the top-plate parasitic, so the preset lands below code 0 and the tt step leaves 2.375 to 2.625 ps.
     - Bottom-plate sampling with the top plates at vcm, so the parasitic scales signal and reference alike. C_F is sized so the tt step is 2.5 ps with every gain term.
     - ``zero``, and the ``step`` and ``range`` rows of ``measure``
   * - DR-3
     - high
     - A window gated by the CLK level is cut short by a short CLK high time and reopens on later CLK pulses.
     - CLK and the Q event are captured by identical set-only flops that are held clear while arm is low. The window is clk_seen and not q_seen and arm.
     - ``edges`` (short CLK high time, a second CLK edge)
   * - DR-4
     - high
     - The noise budget left out the 10 to 100 uA mirror, whose reference noise reaches source and sink together, and the auto-zero kT/C.
     - rppd and cap_cmim low-pass filters (100 kohm, 4 pF, near 400 kHz) on the source and sink gate lines. The noise bench takes the whole bias chain with flicker and counts auto-zero as 2kT C_H.
     - ``noise``
   * - DR-5
     - high
     - The first frame after power-up was the offset point with uncharged C_H and CMFB capacitors.
     - The logic holds the integrator in reset and auto-zero while rst_n is low and through the whole first frame, with arm and valid low.
     - ``measure`` and ``zero`` start from a supply ramp with every node at zero
   * - DR-6
     - medium
     - A clk 61 ns into arm with a 1.5 ns access time was cut by arm and read about 1.1 ns with no flag.
     - clk must rise 5 to 50 ns after arm rises. A window still open when arm falls reads 1023, and no window reads 0.
     - ``edges`` (late clk, missing Q)
   * - DR-7
     - medium
     - At ss with best-case MIM, a long window moved the C_H top plates to the stack limit.
     - C_H is 3.3 pF per side, so the swing stays under 77 mV for 2.3 ns at -10 % MIM.
     - ``range`` row at ff_cold
   * - DR-8
     - medium
     - Long-channel OTA inputs lower beta, and settling at ss_hot took longer than the transfer phase.
     - Beta counts the input capacitance, and transfer runs from 1.0 to 6.0 of the frame (312 ns) with up to 0.45 mW in the OTA.
     - ``settled`` row of ``measure``, ``loop``
   * - DR-9
     - medium
     - Mid-rail switches made of minimum-length devices are subthreshold at -40 C and 1.08 V.
     - Every mid-rail switch is a long-channel transmission gate. At ss, -40 C, 1.08 V a gate of n 4 um and p 8 um gives 24 kohm at L = 0.13 um and 3.7 kohm at L = 1 um, so the integrator switches use L = 1 um at twice that width.
     - ``settled`` and ``measure`` rows at ss_cold
   * - DR-10
     - medium
     - A 1 Mohm iref source moved the current by 5 to 9 %.
     - Every bench feeds iref from a current source with 100 Mohm in parallel.
     - ``step`` row
   * - R2-1
     - high
     - The range budget treats iref and vref as exact. With iref 1 % high and vref 1 % low, 2.0 ns reads about 1028 and clips.
     - The margin holds without a trim. With iref 1 % high and vref 1 % low at ff_cold, the corner of the highest slope, a 2.0 ns interval reads 960 (schematic), against 940 with both references exact.
     - ``range`` (``range_references`` row at ff_cold)
   * - R2-2
     - high
     - The first valid code after reset was frame 1's conversion of an auto-zeroed OTA, a believable false reading near 512.
     - Fixed in the logic. Frame 1 is a hold frame with arm low, frame 2 is the first measurement, and the first valid pulse (1.0 of frame 3) carries frame 2's code.
     - ``sequence`` (first valid time), ``measure`` (frames read)
   * - R2-3
     - medium
     - The vref droop budget holds only with the bench's 10 ohm source. A practical on-macro decoupling and a slow chip reference move the second decision by about 5 LSB.
     - The Ports table allows a vref source of up to 300 ohm. The ``adc`` bench feeds vref through it and shows at most 0.018 mV of droop at the comparisons over the four corners (0.19 mV at 500 ohm and 2.2 mV at 1 kohm at ss_cold). Every frame bench uses the same 300 ohm.
     - ``adc`` (``vref_droop`` row), frame benches
   * - R3-1
     - high
     - The source-pair drivers were NOR2 cells with VSS on vswp and the sink-pair drivers NAND2 cells with VDD on vswn. Placed, their substrate and well taps short vswp to the substrate and vswn to the neighbours' wells, a shift of the switch gates by 0.14 to 0.47 V.
     - Fixed. The custom cell ``pair_drivers`` in the integrator core has every NMOS body on vssa and the sink drivers' PMOS in an n-well of their own on vswn. The edge path reaches it through sg13g2 inverters.
     - ``edges`` (drives the cell on bias-fed rails), every frame bench
   * - R3-2
     - medium
     - In both characterisation frames clk_offd reached two mux inputs at once, so the characterisation edges took another mux arc than a measured Q (0.4 to 1.9 ps by corner).
     - Fixed. Each source has its own XNOR and an AND2 with a static enable, so every mux on the active path sees exactly one switching input and the others are held low. The CLK path is a full copy of the Q path.
     - ``edges``, ``measure``
   * - R3-3
     - high
     - At ss, 1.08 V and 125 C with best-case MIM and worst-case rppd, a zero interval read 119, and 16 mismatch samples read 105 to 128.
     - Partly fixed. The CLK path carries a copy of the skew's inverters, so only the rppd and cap_cmim delay is left to spread, and C_pre is 0.539 C_F. The crossing now reads 63, but its 16 mismatch samples spread from 18 to 95, and at the crossing with best-case MIM and rppd a zero interval opens no window. Still open and listed.
     - ``make crossings`` (``zero_code`` and ``zero_code_mismatch`` at the crossing)
   * - R3-4
     - high
     - The PMOS bypass of the vbp filter barely conducted at ss_cold, so vbp was still 7 mV above its diode in the offset frame, and the offset frame read low.
     - Fixed. Each bypass is an NMOS on the reset level with a small PMOS and a dummy, the vbp diode runs at 30 uA, and the switch-rail capacitors are split between the supplies. vbp and vbn stay within 0.025 mV of their diodes from the offset frame on at every corner (bias block alone, scratch transient with the frame rig's power-up).
     - ``measure`` (error row at the slow corners)
   * - R3-5
     - medium
     - The edges bench held vswp and vswn at fixed levels, so its figures at ss_cold were taken on the wrong rails.
     - Fixed. The rails come from the bias block, and the bench drives the real steering pairs.
     - ``edges``
   * - R3-6
     - medium
     - The loop bench judged a discrete copy of the integrator whose sizes had drifted, with the DAC as one capacitor behind a resistor.
     - Fixed. The bench instantiates integ, ota, bias and both DAC arrays as built and breaks the loop at vgp and vgn. It showed the tracking switches' channel charge loading the OTA (5.1 MHz unity gain at tt against 9.0 MHz), so those switches now scale with the bit.
     - ``loop``
   * - R3-7
     - medium
     - Each DAC capacitor was a unit cap_cmim with m = 2^k, so each bit took one unit's mismatch draw.
     - Fixed. Each bit is one instance with the area and perimeter of its units, so it keeps its nominal weight and draws mismatch for its whole area.
     - ``zero`` (``zero_code_mismatch``)
   * - R3-8
     - low
     - The measure and zero decks reused the bit measure names in every frame, so a failed measure could return the bits of the frame before.
     - Fixed. Each frame's measures carry the frame in their names.
     - ``measure``, ``zero``, ``parasitic``
   * - R4-1
     - high
     - A zero interval's window (240 to 300 ps at the switches) put 11 codes (tt) and 26 codes (ss_hot) too little charge on C_H against the line through the 0.5 and 1.0 ns frames, and the correction carried that into every interval (19.4 and 52.2 ps). The switch gates carried 56 to 58 fF of wiring each, and in the zero frame at ss_hot the off-going gates stopped short (spd 0.993 V, snd 0.137 V).
     - Fixed in part. The drivers are drawn at the pairs (``drivers_p``, ``drivers_n``), so the gate nets stay out of the channel, and the window chain in the edge path drives every pair gate two light stages after its window gate, which removes 11 to 28 ps of window loss at ss_hot. The error row now holds at every corner on the extracted core. The offset frame still reads below the line (``offset_line`` row, listed), because the switch pair's own transient at opening has not settled when a zero-interval window closes. The design notes give every run ("Short windows on the drawn core").
     - ``measure`` (``error``, ``offset_line``), single-frame runs in the design notes
   * - R4-2
     - low
     - The sink gates were two inversions from the window and the source gates three, so the source switched 6 to 15 ps after the sink (34 ps at closing in the zero frame at ss_hot), and the dump carried the difference.
     - Fixed. Both pairs now switch two stages after their window gate, and the driver sizes balance the rest. The largest time between the source and sink H gates is 2.7, 7.8, 8.5 and 4.9 ps at tt, ss_hot, ss_cold and ff_cold.
     - ``edges`` (``pair_skew`` row)
   * - R4-3
     - medium
     - In reset the CMFB held the output common mode only through a 25 kohm tie of its control node, so mismatch set the level that sh froze on C_H while the dump sat near vcm. Over 16 mismatch samples at tt it spread from -132 to +121 mV, and at 132 mV the switch-node steps read 4 to 26 mV.
     - Fixed in part. The refresh capacitors now toggle in every cclk cycle of reset, which gives the common mode a DC loop with 115 to 131 degrees of margin. The spread is now -15.7 to +17.6 mV (``.ci/run`` on 6a4b84c), and already at +9.8 mV the sink step reads 1.62 mV, over 1 mV (listed as cm_reset_spread). The design notes give the runs ("Common mode in reset").
     - ``zero`` (``cm_offset_mv`` beside ``sample_lsb`` in the mismatch samples), ``source`` (``ch_offset``), ``loop`` (``pm_cm_reset_deg``)

Changes after the review
------------------------

The first cut changed the plan in the places below, each driven by a simulated failure that the design notes record. The changes down to the unit capacitors were read by one reviewer who had no part in them, and R4-1 to R4-3 came out of that reading and the runs it led to. The changes after that have not been read by an independent reviewer.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Change
     - Reason
     - Covered by
   * - Window skew from an rppd and cap_cmim delay, about 265 ps at tt with a copy of the skew's inverters in the CLK path, and C_pre at 0.539 C_F so that the charge part of the pedestal is -40 LSB
     - A window of three gate delays (about 90 ps) did not pass the window gate and pair drivers, so a zero interval gave no window. Passives also spread less over corners than gate delays, and with the inverters copied only the rppd and its ramp are left to spread.
     - ``edges`` (``zero_window`` row), ``zero``
   * - Window flags ``wopen`` and ``wlive`` from the edge path to the logic
     - A frame with no window would otherwise read the pedestal, and the plan asks for code 0. ``wlive`` is read by the cclk edge that ends arm, so an open window reads 1023.
     - ``sequence``; a whole-converter frame with no window is not simulated yet
   * - Steering pair saturated under one cascode, with the switch levels vswp and vswn from the bias string
     - A rail-to-rail pair with a cascode in each branch let the idle cascode's source drift, which gave a charge surge at the start of every window.
     - ``source`` (switch-node rows), ``parasitic``, ``measure``
   * - Bypass of the gate-line filter resistors while rst_n is low
     - With a 1 us filter time constant the bias current was still settling in the measured frames after power-up.
     - ``measure`` from a supply ramp
   * - Pair drivers in the integrator core as the custom cell ``pair_drivers``, and static gating of every source ahead of the muxes
     - R3-1 and R3-2
     - ``edges``, frame benches
   * - CMFB control tied to the replica level through 25 kohm in every reset phase, in place of the leak device
     - The CMFB kept its power-up state through reset and the hold frame, so the first frame after reset read low
     - ``measure`` (offset frame), ``loop``
   * - vref from a source of at most 300 ohm
     - R2-3
     - ``adc`` (``vref_droop`` row)
   * - Both dumps on one node held at vcm by the shunt regulator ``dump_reg``, in place of the two dump diodes
     - The diodes did not follow the C_H level over supply and temperature, so at ss_hot the dump switch left saturation and the switch node stepped by 24 mV at each switch-over, and the error after correction stayed over 20 ps
     - ``source`` (``dump_phase_margin`` and the switch-node rows), ``measure``
   * - C_H, C_F and C_pre as separate unit capacitors (4, 13 and 7 per side), drawn in common-centroid arrays with dummies
     - The layout draws units, and each unit carries its own mismatch draw
     - ``zero`` (mismatch run), ``tac_core`` LVS
   * - Pair drivers as two cells drawn at their pairs, and a window chain in which every pair gate is two stages after its window gate
     - R4-1 and R4-2
     - ``measure``, ``edges`` (``pair_skew``), ``tac_core`` DRC and LVS
   * - CMFB refresh in every cclk cycle of reset (``cmr`` from the logic), in place of the 25 kohm tie of the control node
     - R4-3
     - ``loop`` (``pm_cm_reset_deg``), ``sequence``, ``zero`` (``cm_offset_mv``)
   * - C_F and C_pre units of 5.6 um in place of 5.69 um
     - With the offset frame nearer its line the step at tt read 2.636 ps, over the 2.625 ps of its row
     - ``measure`` (``step``)
   * - ``rail_comp``: inverters on each pair's D input drive a cap_cmim on vswp or vswn
     - Each H gate's charge stepped its switch level through the window; 100 fF on the switch nodes moved the 1 ns code 6.0 ps
     - ``parasitic``, ``edges``, ``measure``
