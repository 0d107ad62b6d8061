kagtac datasheet
================

kagtac is a time-to-digital converter hard macro on IHP SG13G2. It measures the read access time of a register file, the interval from a rising clk to the selected Q event, over 0 to 2 ns and returns a 10-bit code with a nominal step of 2.5 ps. It runs from 1.08 to 1.32 V and from -40 to 125 C, at one conversion every microsecond with a 16 MHz conversion clock.

The window between the two edges steers a cascoded 100 uA differential current into two 3.3 pF holding capacitors. The holding capacitors are then discharged into the virtual grounds of a fully differential folded-cascode OTA, so the charge lands on the feedback capacitors whatever the wiring on their top plates carries. A 10-bit SAR ADC with bottom-plate sampling and a StrongARM comparator digitises the OTA output. The raw code carries a pedestal and a slope that move with process, supply and temperature, so every code is corrected with two characterisation frames, which send known delays from the chip's ring through the same edge path (see `Correction`_).

Every figure in this datasheet comes from the run named beside it. Most come from the signoff run of the ``.ci/run`` on a clean clone of 2ad9fdf, and each one says whether it was simulated on the schematic, on the extracted integrator core (tac_core, with the other blocks on their schematics) or on the model.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Function
   * - vdda, vssa
     - supply
     - Analog supply, 1.08 to 1.32 V.
   * - vddd, vssd
     - supply
     - Supply of the edge path and the logic, same range as vdda.
   * - iref
     - input
     - 10 uA reference current into the pin (see `References`_).
   * - vref
     - input
     - 0.40 V ADC reference, decoupled on the macro (see `References`_).
   * - clk
     - input
     - Memory clock. Its first rising edge while arm is high opens the window.
   * - q1, q2
     - input
     - Memory data outputs.
   * - selq
     - input
     - 0 measures q1, 1 measures q2.
   * - qrise
     - input
     - 1 when the Q event is a rising edge, 0 when it is falling.
   * - mode1, mode0
     - input
     - 00 normal, 01 offset characterisation, 10 slope characterisation.
   * - clk_off, clk_offd
     - input
     - Characterisation edges. clk_offd follows clk_off by the delay of the chip's ring (0 or 1.6 ns) and carries the Q event's polarity. clk_off comes with the edge rate of clk and clk_offd with that of the Q event.
   * - cclk
     - input
     - 16 MHz conversion clock.
   * - rst_n
     - input
     - Asynchronous reset, active low. It must be held low for at least 0.7 us after the supplies are up.
   * - arm
     - output
     - High for the one cclk cycle in which clk and the Q event must arrive.
   * - code9 .. code0
     - output
     - Raw code, held for one frame.
   * - valid
     - output
     - High for one cclk cycle when a new code is out.

selq, qrise and the mode pins are static during a frame. They should be changed while arm is low, well before the frame in which they take effect.

Frame timing
------------

A frame is 16 cycles of cclk (1 us at 16 MHz). The logic counts the cycles itself, and the chip only has to keep its edges inside the arm window.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Cycle
     - Integrator
     - ADC and outputs
   * - 0
     - arm is high. The window opens on the first rising clk and closes on the Q event.
     - The code of the previous frame is out.
   * - 1 to 5
     - Transfer. The holding capacitors discharge into the OTA.
     - valid is high in cycle 1 with the code of the previous frame. The DAC tracks the OTA output.
   * - 6 to 15
     - Reset and auto-zero.
     - The DAC samples at the start of cycle 6, then one bit decision a cycle, MSB first, with the last in cycle 0 of the next frame.

clk must rise 5 to 50 ns after arm rises. With a 2 ns access time the Q event then arrives more than 10 ns before arm falls. The window follows edges, not levels, because clk and the Q event are each caught by a set-only flop that is cleared in reset. A short clk high time or further clk edges during arm therefore leave the window as it is.

For example, a read whose clk reaches the pin 20 ns after arm rises, with q1 falling 1.0 ns later, gives a code near 460 at tt. That code comes out with valid in cycle 1 of the next frame and stays on code9 .. code0 for the whole frame.

Correction
----------

The raw code is the interval times a slope plus a pedestal, and both move with the corner. A zero interval reads 55 to 98 over the corners (zero bench, extracted core, ``.ci/run`` on a clean clone of 2ad9fdf). We take two characterisation frames through the same edge path as the Q event and correct every later code with them:

1. Set mode to 01 (offset). clk_off drives the clk path and clk_offd the Q path with no delay between them, which gives the offset code of a zero interval.
2. Set mode to 10 (slope). clk_offd now follows clk_off by the ring's 1.6 ns, which gives the slope code.
3. Set mode to 00 and measure. The step is 1600 ps / (slope code - offset code), and each code converts to the time (code - offset code) x step.

The characterisation edges cross the same mux, XOR and capture cells as q1 and q2, with the Q event's polarity. clk_off and clk_offd must reach their pins with the edge rates of clk and of the Q event, because a slower edge is caught later and the correction removes only what the two paths share. One offset and slope pair is therefore needed for each selq and qrise setting, at each supply setting, and again whenever the die temperature has moved since the last pair. ``tcl/correct.tcl`` (package ``kagtac::correct``) does the arithmetic and is covered by ``tests/correct.test``. The correction trusts the ring's delay, so any error in the 1.6 ns scales every result by the same fraction. For example, a ring 16 ps long reads every interval 1 % short.

As a worked example we take the measure bench at tt (extracted core, ``.ci/run`` on a clean clone of 2ad9fdf). The offset frame read 69 and the slope frame 694, so the step is 1600 / (694 - 69) = 2.560 ps. The 1.0 ns frame read 460, which corrects to (460 - 69) x 2.56 = 1000.96 ps, and the 0.5 ns frame read 268, which corrects to 509.44 ps. That 9.44 ps is the largest error at tt over the five judged intervals. In Tcl:

.. code-block:: tcl

   source tcl/correct.tcl
   set step [::kagtac::correct::step_ps 69 694 1600.0]   ;# 2.56
   ::kagtac::correct::time_ps 460 69 $step               ;# 1000.96

The raw codes of every frame at the four corners are below. The interval is the one at the bench's pins (50 ohm sources with 30 ps edges).

.. include:: characteristics.rst
   :start-after: .. begin frames
   :end-before: .. end frames

.. figure:: transfer.png

   Raw code against interval at the four corners, measure bench, extracted core, ``.ci/run`` on a clean clone of 2ad9fdf. Squares are the offset and slope characterisation frames.

.. figure:: error.png

   Error after the two-point correction, same run. The error row judges the five intervals from 0.1 to 1.8 ns, and the 2.0 ns frame is shown beside them. The solid lines are the limit and the dotted lines the stretch goal.

Characteristics
---------------

The corners are these:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.08 V
     - 125 C
     - worst case
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - worst case
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - best case

Min and Max are taken over the corners (or mismatch samples) at which a row is run, and Typ is the tt figure. A row run at one corner shows its figure under Typ, and for the mismatch row Typ is the mean of the samples. "Extracted" means that the bench simulates Magic's extracted netlist of tac_core, with the bias, edge path, DAC, comparator and logic drivers on their schematics. The status is the one that signoff gave in the run, and "pending" rows are listed in ``signoff/pending``. Rows whose bench does not exist yet read "not run".

.. include:: characteristics.rst
   :start-after: .. begin characteristics
   :end-before: .. end characteristics

The benches print a few figures that no row judges. We keep them here because they show how much margin the common-mode loop has in reset and how far mismatch moves the level left on the holding capacitors.

.. include:: characteristics.rst
   :start-after: .. begin side figures
   :end-before: .. end side figures

The error with q2 rising read 8.7 ps at tt (measure_q2 from ``make q2``, schematic). That run was made before the core was drawn and has not been repeated on the extracted core.

Power
-----

The measure bench averages every supply and reference pin over its eight measured frames at 1 MS/s. Only tt is held to the 1 mW limit, and the other corners are given for the chip's power budget. Almost all of it is drawn from vdda.

.. include:: characteristics.rst
   :start-after: .. begin power
   :end-before: .. end power

Timing noise
------------

ngspice has no periodic noise analysis, so the timing noise is an estimate. The noise bench integrates the .noise spectrum of the bias chain and both current sources over a 2 ns window, takes the OTA and switch noise in transfer as the DAC samples it, adds kT/C of auto-zero on C_H and of reset on C_F, and adds the comparator from its own .noise run. It runs on the cell schematics at tt.

.. include:: characteristics.rst
   :start-after: .. begin noise
   :end-before: .. end noise

.. figure:: noise.png

   Timing noise budget at 2 ns and tt, noise bench, schematic, ``.ci/run`` on a clean clone of 2ad9fdf. The dashed line is the 2 ps rms limit.

References
----------

The code slope is I / (C_F vref), with I set by iref, so both references scale the step directly. A 1 % change in either one moves a 1 ns reading by about 10 ps, and the correction removes it only if the references hold still between the characterisation frames and the measurement.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Pin
     - Value
     - Source
   * - iref
     - 10 uA into the pin
     - From the chip's bias generator, with an output resistance of 100 Mohm or more. The macro draws its 100 uA source and sink currents from it through mirrors with a low-pass filter near 400 kHz on the gate lines.
   * - vref
     - 0.40 V
     - From the chip's reference with a source resistance of 300 ohm or less. The macro carries 9.6 pF of decoupling on the pin. At tt the pin draws 1.51 uA on average (measure bench, extracted core).

With a 300 ohm source, vref sags by at most 0.0184 mV at the comparisons (adc bench, schematic, ``vref_droop`` row), against a quarter LSB of 0.2 mV. With iref 1 % high and vref 1 % low at ff_cold, the highest slope, a 2.0 ns interval reads 964 (range bench, extracted core, ``range_references`` row), below full scale. Both figures come from the ``.ci/run`` on a clean clone of 2ad9fdf.

Special cases
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Case
     - Code
     - Shown by
   * - No clk while arm is high
     - 0, no window opens
     - parasitic bench at tt, extracted core (``no_clk_code``)
   * - clk with no Q event
     - 1023, the window is still open when arm falls
     - parasitic bench at tt, extracted core (``no_q_code``), and the edges bench at every corner (``missing_q_open``)
   * - Q event before clk
     - 0, no window opens
     - logic bench on the model; not simulated on transistors
   * - Late clk, Q event after arm falls
     - 1023, the window is still open when arm falls
     - edges bench at every corner, schematic (``late_clk_open``)
   * - clk high for only 0.4 ns
     - normal code, within 5 ps
     - edges bench at every corner, schematic (``short_clk_high``)
   * - clk running at 400 MHz through arm
     - normal code, within 5 ps, later edges do not reopen the window
     - edges bench at every corner, schematic (``second_clk_edge``)

A window still open when arm falls is flagged as overrange whatever the access time was, so a code of 1023 is never a time. The logic takes that flag on the edge that ends arm, and the edges bench shows the window still open at least 354.9 ps after arm falls at every corner (schematic). A whole-converter frame with a late clk has not been simulated yet.

While rst_n is low the integrator stays in reset and auto-zero, arm and valid stay low and code reads 0. rst_n is synchronised to cclk, and the first frame after it rises is a hold frame that arms nothing, so the first valid code belongs to the second frame. The bias filters need about 0.6 us in reset to settle after the supplies come up, which sets the 0.7 us minimum in the pin table. The measure and zero benches start from a supply ramp with every capacitor uncharged and release rst_n 0.7 us after the supplies are up.

Layout
------

The integrator core (tac_core) is drawn in Magic from the kit's device generators and measures about 543 by 245 um. In the ``.ci/run`` on a clean clone of 2ad9fdf it passed the kit's KLayout DRC (antenna rules are not run) and LVS with 162 devices and 25 ports, and its extracted wiring carries 2888 fF. The rest of the macro (bias, edge path, DAC, comparator and logic) is not drawn yet, and the macro has no LEF or Liberty view for the chip's flow.

.. figure:: tac_core_layout.png

   tac_core, rendered by ``scripts/layout_png.py`` from the drawn GDS.

Model and logic views
---------------------

For the chip's simulations we give a real-number SystemVerilog model, ``rtl/kagtac_model.sv``, with the macro's pins. Supplies, iref and vref are real inputs, and iref and vref must be driven because the current follows iref and the DAC levels and the pedestal follow vref. The model catches clk and the Q event as the edge path does, adds the skew to the Q event, and takes the integrator output as the current times the window over C_F, less the C_pre pedestal, with a settling and a leakage term. The ADC decides against the DAC's own weights with the comparator's offset, and the frame sequencer inside is the macro's own ``rtl/sar_logic.sv``, so frame timing, valid, overrange and the hold frame after reset are exactly those of the transistors.

The parameters are read at time zero from the file named by ``+model_params=FILE``, one ``name value`` pair a line in SI units (``current``, ``c_f``, ``c_pre``, ``skew``, ``tau_settle``, ``leak``, ``w0`` to ``w9`` and ``cmp_offset``). A missing, unknown or repeated name stops the simulation. The model bench writes a set for each corner from its own block runs on the extracted core, and ``tests/cases/model_nominal.params`` holds the tt set. With the tt set a zero interval reads 69 and 1 ns reads 460, and the model's function ``code_for_interval`` gives the same code for any interval. Against one whole-converter frame on transistors at 1 ns the model reads within 3 LSB at every corner, and its INL over a ramp from 0 to 2 ns after the two-point correction is below 1 LSB (see the model rows above). Before quantisation the model reads 0.4 to 2.2 LSB below the transistors, most at the slow corners, so at ss_cold the two codes lie exactly 3 LSB apart. The skew of the edge path grows by about 10 ps over the range at the slow corners, which the model's constant skew does not follow.

The SAR logic passes its self-checking bench around the model (300 frames with random intervals and every edge case of the frame) and its reset test in Icarus, and closes timing in the kit's stock OpenROAD flow at the slow and fast Liberty corners with a 5 % derate (see the logic and flow rows above).

Not yet met
-----------

These items stand in ``signoff/pending``. Their figures come from the ``.ci/run`` on a clean clone of 2ad9fdf unless another run is named.

- The integrator does not settle to 0.5 LSB at ss_hot. It moves 3.014 LSB over the last cycle before the sample in the measure bench and 3.47 LSB in the core bench (both extracted core). The error row is measured on the same frames and still reads 13.04 ps at ss_hot.
- The timing noise estimate reads 2.049 ps rms at tt against 2 ps (noise bench, schematic).
- The offset frame reads -6.565, -5.124, -2.266 and -3.557 LSB at tt, ss_hot, ss_cold and ff_cold against the line through the 0.5 and 1.0 ns frames, where 2 LSB is allowed (measure bench, extracted core). The steering pair's own transient at opening has not settled when a zero-interval window closes. The error row includes this offset. At ss_cold the figure moves by about 0.6 LSB either way with the pattern of time steps in the simulation (-1.27 to -2.56 LSB over four settings, ``signoff sim`` runs of the measure bench, extracted core, in the design notes).
- The corrected error misses the 10 ps stretch goal at ss_hot (13.04 ps). The stretch goal gates nothing.
- The loop, noise, source and edges benches build their circuits from the core's cells and run on the cell schematics, because the extracted core has no port at the nodes that they probe.
- Over the 16 mismatch samples at tt the output common mode at the end of reset spreads from -18.84 to 3.364 mV around vcm (zero bench, extracted core). At +9.8 mV the sink's switch-node step reads 1.62 mV against 1 mV (source bench, schematic).
- Outside the locked corners, at ss, 1.08 V and 125 C with best-case MIM and rppd, a zero interval opens no full window and reads code 0 (``make crossings``, schematic). The switch-node steps have not been run again at the crossings since the dump regulator went in.
- The frame benches had stopped with ngspice's "timestep too small" when a long time step fell into the comparator's regeneration. The frame rig holds the step near 0.2 ns while the comparator decides, and carries 0.5 fF and 1 Tohm from every node to ground. The 0.5 fF moves the sampled outputs at tt by 3 to 6 LSB, mostly alike in every frame, so the correction removes most of it. How much margin the step guard leaves is known only from the runs made with it.
- ``make check`` took 252 CPU minutes and 46 minutes of wall time on 8 cores against a budget of 150 CPU minutes, and each measure corner took 16 to 18 minutes of wall time against a plan of 15 CPU minutes. On 2 cores it would take about 126 minutes.
