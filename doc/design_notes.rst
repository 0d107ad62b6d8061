Design notes
============

Failures met while designing kagtac, each with its cause and the fix that went in.

Steering switch node stepped between the two branches
------------------------------------------------------

In the first current source each branch had its own cascode under a rail-to-rail switch, and the dump cascode drained straight into the opposite rail. The dump cascode then sat at a very different drain voltage from the C_H cascode, and a DC run of the ``source`` bench showed the switch node stepping by 7 mV (source) and 24 mV (sink) at tt when the current moved from C_H to the dump. With 100 fF on that node the step is a charge of 0.7 to 2.4 fC, or 7 to 24 ps, against the 5 ps of the parasitic row. Each dump now drains into a diode that sits near vcm, so both drains are close. This diode stayed in the final design.

Charge surge at the start of every window
-----------------------------------------

With a cascode in each branch under a rail-to-rail switch, the source of the idle branch's cascode drifted down until that cascode cut off. Each window first refilled that node, so the current into C_H surged in the first 100 ps and then fell short for about half a nanosecond. The integrator bring-up with ideal 30 ps drives read 0.42 V/ns over the first 0.1 ns, 0.21 V/ns up to 0.5 ns and 0.30 V/ns beyond, which the two-point correction cannot remove. The source now follows the plan: one cascode under the source device, then a pair of saturated switches whose low gate level (vswp, and vswn for the sink) comes from the bias string 0.12 V beyond the cascode gate. No node floats while its branch is idle, and the same bring-up reads 0.307, 0.300 and 0.300 V/ns over 0.1 to 0.5, 0.5 to 1 and 1 to 2 ns. At tt the switch node steps by 0.5 mV (source) and 0.8 mV (sink) between the two branches.

Bias current still settling in the measured frames
--------------------------------------------------

The gate-line low-pass filters (100 kohm, 4 pF, 0.4 us) start from the supply ramp, and one hold frame was not enough for them to settle. The first full measure run at tt showed the slope growing from frame to frame. A bypass switch across each filter resistor is now closed while rst_n is low, so the gate lines follow their diodes within nanoseconds during reset, and the filter only acts once the macro runs.

Cascode bias too low at ss_hot
------------------------------

With the cascode-bias diodes at L = 1.5 um (PMOS) and 2 um (NMOS) the cascodes fell into triode at ss_hot, where the ``source`` bench showed the switch node stepping by 39 mV. The diodes ran at a much lower current density than the cascodes, so their gate drive grew faster as mobility fell with temperature. Shortening the PMOS diode to L = 0.5 um brought the step at ss_hot down to 3 mV and 4.8 mV. The bias now takes each cascode gate from a replica of the cascode at the cascode's own current density, plus a resistor drop that sets the headroom of the source device. With the saturated pair that came later, the ``source`` bench still shows a 24 mV step at ss_hot; no row holds that corner yet.

Short windows lost in the window gate
-------------------------------------

The first edge path gated the two capture flops with an AND3, a buffer and NOR pair drivers. For a zero interval the flop outputs overlap for only about 108 ps at tt, and that chain did not pass a pulse so short (the gate reached about 0.5 V). In the whole converter the offset frame then read 26 codes while the normal frames extrapolated to about 75 codes at zero interval, an error of 126 ps after correction.

Measure bench too slow for the CPU budget
-----------------------------------------

The first measure deck ran ``tran 0.1n``, and ngspice takes the print step as its largest time step, so quiet stretches ran at 0.1 ns and a 10 us run did not finish in 30 minutes. With a 1 ns print step and ``reltol=5e-4`` the run takes 21 to 24 CPU minutes per corner in the CI run, still over the 15 minutes of the plan.

Timing noise over the 2 ps limit
--------------------------------

The noise bench adds the windowed noise of the bias chain and both sources (from .noise, flicker included, 100 Hz up), the OTA and switch noise in transfer as the DAC samples it, 2kT C_H of auto-zero on each side, kT C_F of reset and the comparator at its 0.15 mV budget. These attempts were made at tt, each run with ``signoff sim signoff/kagtac.toml noise --corner tt``:

1. OTA noise taken at the OTA outputs, integrated to 100 GHz with no DAC in the way: 2.69 ps. That band is wider than what the DAC samples.
2. OTA noise taken across the DAC arrays behind their 1.5 kohm tracking switches, as the sample sees it: 2.085 ps.
3. Gate-line filter capacitors raised from 4 pF to 10 pF: 2.053 ps, and 2.038 ps once the switch-level strings ran at 50 uA. The source term fell only from 1.14 to 1.10 ps, because its largest part is the white noise of the source and sink devices between 10 MHz and 1 GHz, which the window passes and no gate filter reaches. The 10 pF capacitors were then taken back to 4 pF, because they did not settle in time after power-up (see below).

The row stays open at 2.04 ps (best, with 10 pF) and 2.06 ps as built (the CI run of ``make check``). The remaining terms are 1.21 ps of auto-zero kT/C on C_H, 1.10 ps from the sources, 1.08 ps from the OTA in transfer, 0.50 ps for the comparator budget and 0.38 ps from C_F. Halving the source devices' gm/I (a larger overdrive) does not fit the stack at 1.08 V, so the next step is more current with C_H and C_F scaled with it, which the power budget has room for (the measure bench takes 0.86 mW of 1 mW at tt).

Switch rails too slow after power-up
------------------------------------

The switch levels vswp and vswn hold 20 pF each against the pair drivers' kicks. Fed first from 10 uA bias strings, vswn needed about 1.7 us to charge from zero, so the first measured frames after a supply ramp had no window at all (the ``zero`` bench read code 0 with the integrator output at the C_pre level alone). The strings now run at 50 uA with resistors scaled down by five, and both rails settle during reset and the hold frame.

Bias still moving in the first frames
-------------------------------------

Even with the filter bypass, the first frames after power-up read windows up to 40 % short, and the shortfall shrank frame by frame. A run of the ``parasitic`` bench with the bias nodes saved showed vbp at 1.06 V at the start of the hold frame and still falling 80 mV per frame in frames 2 to 4. The 10 pF capacitor on vbp goes to vdda, so it starts at the full supply, and through the bypass it can only discharge into the 10 uA of the diode's mirror, which takes about 0.6 us. The benches released rst_n only 0.3 us after the supply ramp. The filter capacitors went back from 10 pF to 4 pF, and the benches hold rst_n low until 1.02 us, 0.7 us after the supplies are up. The Ports table in the README states that minimum. The ``parasitic`` bench then read its three 1 ns frames within 2 mV of each other.

OTA gain short of 70 dB without boosting
----------------------------------------

The first folded cascode reached only 52 to 57 dB, because its devices sit close to the edge of saturation at the output extremes and lose output resistance there. Both cascodes now have gain-boosting amplifiers, which bring A0 to 78.8 dB at tt at the swing ends (``ota`` bench). At ss_hot it is still 68.3 dB at the swing ends (72.0 dB at mid-swing), because at 125 C each device needs about 0.19 V and only 0.34 V is left for two stacked devices.

Rising Q events lost window skew
--------------------------------

With the qrise XOR after the source muxes, a rising Q took other arcs through the muxes than a falling one, and the ``edges`` bench read about 80 ps less skew for q2 rising (at ss_cold the skew went negative, so short intervals opened no window). Each source now has its own XNOR ahead of every mux, so only rising edges reach the muxes, the skew and the flops. The difference left is 4 to 22 ps, from the XNOR's own two arcs, and the per-setting correction pair takes it out.

Comparator stalled the simulator on ideal supplies
--------------------------------------------------

With ideal supply sources, ngspice stopped with "timestep too small" at the first StrongARM evaluation. The benches that clock the comparator (the frame benches and ``adc``) feed every supply through 0.1 ohm, which is also closer to a real supply grid.

Co-simulated logic cannot run a second transient
------------------------------------------------

The first parasitic bench ran the 1 ns frame twice, with ``alterparam`` and ``reset`` between the runs. The second run stopped with "mismatched XSPICE/co-simulator input counts", because the Icarus instance under d_cosim does not restart. The bench now runs one transient with three 1 ns frames and switches the 100 fF in for the middle one, so the two outer frames bracket it.

Tracking switches loaded the OTA
--------------------------------

Every DAC bit had the same tracking transmission gate (n 5 um, p 10 um, both 1 um long), sized for the MSB. With the integrator, bias and both DAC arrays as built in the ``loop`` bench, the differential unity-gain frequency was 5.1 MHz at tt and 3.7 MHz at ss_hot, against 9.0 MHz in the earlier bench, which rebuilt the DAC as one capacitor behind a resistor. The channel charge of eleven large gates on each output added about 1.3 pF to the OTA load. The gates now halve with the bit weight down to n 0.5 um and p 1 um, so each bit still tracks within 4 ns, and the same bench gives 7.2 MHz at tt and 5.0 MHz at ss_hot (schematic, ``signoff sim signoff/kagtac.toml loop`` at each corner). The measure bench at ss_hot then read 2.58 LSB of settling and 19 ps of error, down from 4.2 LSB and 21.8 ps (schematic, ``signoff sim signoff/kagtac.toml measure --corner ss_hot``, before the bias and edge-path changes of the same round).

DAC capacitors drawn with m
---------------------------

Each binary DAC capacitor was one unit cap_cmim with m = 2^k. Copies made with m share one mismatch draw, so the MSB carried the 0.85 % of a single 1.39 um² unit instead of the 0.04 % of 512 units. Each bit is now one instance with the area and the perimeter of its units (a strip, for bits 1 to 9), which keeps its nominal weight at every corner and draws mismatch for its whole area. The layout still draws unit squares. With this in, 16 mismatch samples of the ``zero`` bench at ss, 1.08 V, 125 C with best-case MIM and worst-case rppd still read 105 to 128 (sigma 7.2 codes), so the DAC was not the main source of the zero-code spread (schematic, ``signoff sim crossings/kagtac.toml zero``).

Filter bypass weak at the slow corners
--------------------------------------

The PMOS bypass of the vbp filter resistor had its gate at 0 V and its source at vbp, 0.48 V at ss_cold, so it barely conducted, and vbp was still 7 mV above its diode in the offset frame (bias block alone, with the frame rig's supply ramp and reset, scratch transient). Two more causes showed once the bypass conducted. The 4 pF filter capacitor discharged from vdda through the 1/gm of a 10 uA diode, and the 20 pF switch rails charged late and coupled into vbn and vbpr as they rose. Each bypass is now a wide NMOS on the reset level with a small PMOS and a dummy on the filtered side, the vbp diode runs at 30 uA, the vswn string has its own diode, and each rail capacitor is split between vdda and vssa, so the rails start near their levels. In the same transient vbp and vbn stay within 0.025 mV of their diodes from the offset frame on at every corner. The change costs about 36 uW at tt.

First frame after reset read low
--------------------------------

With rst_n released 2 us late, the first frame after the hold frame sampled 104.0 LSB at ss_cold against 109.2 to 109.8 LSB in every later frame. The SC-CMFB sense capacitors kept their power-up charge through reset and the hold frame, because the refresh capacitors move charge only when rs falls, once a frame. The first auto-zero then left the C_H top plates 90 mV high, and the PMOS steering pair left saturation in the first window. The CMFB leak device was replaced by a 25 kohm rppd and an NMOS switch on rs from the control node to the replica level, so every reset phase ended in the same CMFB state. That tie left the common mode without a DC loop in reset, and it has since given way to a refresh in every reset cycle (see "Common mode in reset"). In a whole-converter scratch run (zero, zero, zero, 2 ns, zero frames, schematic) the first frame now reads 60.41 LSB against 60.84 to 60.91 at tt, and 106.26 against 109.52 to 109.93 at ss_cold. The C_H common mode is the same in every frame. The 3.3 LSB left at ss_cold comes with the edge path's first switching after reset, whose switch-gate edges arrive 1 to 8 ps later than in later frames, and is not traced further.

Standard cells on the switch rails
----------------------------------

The source-pair drivers were sg13g2 NOR2 cells with VSS on vswp, and the sink-pair drivers NAND2 cells with VDD on vswn. Placed, every standard cell taps the substrate under VSS and its n-well under VDD, so vswp would be shorted to the substrate and vswn to the neighbours' wells. The schematic could not show it, because the cell model ties the bodies to the supply pins. The drivers are now the custom cell ``pair_drivers`` inside the integrator core, with every NMOS body on vssa and the sink drivers' PMOS in an n-well of their own on vswn. The edge path reaches them through sg13g2 inverters on vddd.

Zero-interval window too wide on the real rails
-----------------------------------------------

With vswp and vswn fed from the bias block in the ``edges`` bench instead of fixed 0.35 V and 0.85 V sources, the zero-interval window read about 550 ps at ss_cold, over the 450 ps of its row. The fixed rail had hidden about 150 ps of slow NOR2 pull-down. The gate-delay part of the skew also spread about 2.5 times over the corners and did not track C_F. The CLK path now carries a copy of the four skew inverters, so only the rppd and cap_cmim delay and the slow ramp it gives the second inverter are left, and the skew rppd grew from 16.7 to 21.7 um. The window now reads 265, 361, 414 and 185 ps at tt, ss_hot, ss_cold and ff_cold (schematic, ``edges`` bench). A first static gating of the sources with an XOR and a NAND2 made the Q path 52 ps slower than the CLK path at ss_cold; an XNOR and an AND2 leave 11 ps.

Pedestal fell with the shorter skew
-----------------------------------

The shorter skew took the zero code at ff_cold to 15, under the 16 of its row (schematic, ``zero`` bench). C_pre went from 0.567 C_F to 0.539 C_F (15.05 um square per side).

No-window flag lost at a passives crossing
------------------------------------------

At ss, 1.08 V and 125 C with worst-case rppd and best-case MIM, the shorter skew left wlive at only 0.87 V, the wopen flop never set, and the logic returned code 0 for a zero interval. The ``edges`` bench does not check wopen, so it did not show this. The wopen flop now samples the Q flop when the CLK flop sets, so it records that a window opened whatever its width.

What sets the cost of a frame bench
-----------------------------------

A profiled zero run at tt took 9,550 accepted and 2,199 rejected timepoints for 3.2 us, with 88 % of the time in device evaluation. An idle cclk cycle costs about 128 points and a conversion cycle about 300, most of them in the first 0.5 ns after each cclk edge, where the logic's outputs leave through 20 ps bridge ramps into the drivers, the DAC switches and the comparator. The step is set by the gate and junction charges of the small switching devices. The result therefore needs charge accuracy near the truncation error's charge floor (reltol times chgtol times trtol): chgtol raised tenfold moved the zero code by 10, and the trtol of 7 that XSPICE devices would otherwise allow moved the sample by 1.8 LSB. The frame benches now set ``xtrtol=4`` with chgtol cut to 2.5e-15, which keeps the charge floor, and a 10 ns print step, since the print step only caps the time step. Every sampled output of the measure bench at tt stayed within 0.47 LSB. Trapezoidal integration was 20 % cheaper but stopped the measure bench at ss_cold with "timestep too small", so the benches stay on gear.

Settling over the last cycle at ss_hot
--------------------------------------

The settled row reads the change of the integrator output over the cycle before the DAC samples. At ss_hot it stays over 0.5 LSB. The output settles in transfer with one slow exponential, 34 ns at tt, 36 ns at ss_cold and 48 ns at ss_hot (core scratch bench), about twice what the loop's unity-gain frequency would give with a single pole. Both gain-boost outputs move with the same slow constant, so a doublet of the boost loops is the likely cause; this is not confirmed yet. The change also follows the frame before, because the DAC bottom plates keep the previous code's levels until tracking starts at cycle 1.5 and then dump that charge onto the OTA outputs. These attempts were made, each judged by the measure bench at ss_hot on the schematic:

1. Tracking switches scaled with the bit (see above): 4.2 LSB to 2.58 LSB.
2. CMFB brought to the same state in every reset phase (see "First frame after reset read low"): 4.20 LSB with the old tracking switches, so no change. With both in, and the edge path of the same round, the ``make check`` run reads 2.54 LSB.

3. OTA bias current raised by 1.3 and 1.5 times (the iota mirror in the bias block, which scales every OTA branch): the core bench at ss_hot read 1.75 and 1.38 LSB against 2.97 LSB (schematic, ``signoff sim signoff/tac_core.toml core --corner ss_hot``). The settling error falls only as the square root of the current, so 0.5 LSB would need about 2.2 times the current, which the 1 mW power row cannot carry. The change was not kept.

With the dump regulator below in, the measure bench reads 2.44 LSB at ss_hot (schematic). Further runs of the core bench at ss_hot (schematic, the drawn netlist without estimated wire loads, 2.59 LSB as built) narrowed the cause:

.. list-table::
   :header-rows: 1

   * - Change
     - core settle_lsb at ss_hot
   * - none
     - 2.59
   * - gain-boost amplifier tails at 2 and 3 times their current
     - 2.58, 2.61
   * - CMFB sense capacitors 12 um and 16 um instead of 8.15 um
     - 2.74, 2.95
   * - DAC tracking and top-plate switches from cycle 1.0 instead of 1.5
     - 1.67
   * - no DAC arrays on the outputs
     - 0.56

So the boost loops and the CMFB are not the slow part. The slow part comes with the DAC arrays, which add their capacitance to the OTA's load and dump their bottom-plate charge onto the outputs when tracking starts. Tracking from cycle 1.0 is the earliest start, because the last comparison of the frame before ends there, and it still leaves 1.67 LSB. The row stays open. The next step is a bottom-plate precharge to the output common mode before tracking, together with more OTA current, for which the power saved by the dump regulator leaves about 190 uW at tt.

Dumps held at vcm
-----------------

At ss_hot the corrected error stayed over 20 ps because the zero interval read about 7 codes below the line through the measured frames. The dump diodes set the level of each dump switch's drain, and they did not follow the C_H top plates, which sit at vcm. At ss_hot the source's dump diode sat at 0.67 V against 0.54 V on C_H, so its switch left saturation and the switch node stepped by 24 mV at every switch-over. These attempts were made, each judged at ss_hot on the schematic:

1. Tracking switches scaled with the bit (see above): 21.8 ps to 19.0 ps (``measure``). The edge-path and bias changes of the same round then took it to 24.8 ps (``make check``).
2. Wider dump diodes, 16 um by 2 um and 80 um by 1 um: the steps at ss_hot fell to 1.1 and 1.8 mV but rose to 4.3 and 5.8 mV at tt, over the tt row (``source``). Not kept.
3. Both dumps tied straight to vcm (``source``): the source and sink differ by 1.3 to 11 uA over the corners (101 against 95 uA at tt), and that difference pulled the 25 kohm vcm divider, so the steps read 3 to 15 mV. Not kept.
4. As a diagnosis, both dumps held at vcm by ideal controlled sources: 17.8 ps (``measure``), so the dump level was the main cause.

The two dump diodes are now replaced by the cell ``dump_reg``. Both dumps share one node, so the source's current flows straight into the sink and only their difference is left over. A shunt regulator holds that node at vcm: a five-transistor amplifier on a 5 uA tail drives an NMOS sink, a 20 uA PMOS from the OTA bias line keeps the sink conducting at every corner and for either sign of the difference, and a 14 um MIM capacitor splits the poles. Its loop reads 66 to 73 degrees of phase margin at 15 to 31 MHz over the corners, and the switch-node steps read 0.23 to 0.69 mV (source) and 0.29 to 1.04 mV (sink) at every corner (schematic, ``source`` bench, rows ``dump_phase_margin`` and the two tt step rows). The measure bench then reads 17.8 ps at ss_hot and an unchanged 7.57 ps at tt, and the power at tt falls from 893 to 811 uW, because the dump current no longer flows through two diodes to the rails (schematic, ``signoff sim signoff/kagtac.toml measure`` at each corner).

Noise with the comparator from its own run
------------------------------------------

The noise bench took the comparator at its 0.15 mV budget. It now runs .noise on the comparator in its integration phase, driven through one DAC array with its own attenuation, with the pair's drain nodes held through current sensors. The differential current noise is integrated over the integration window, 2.43 ns at tt from a transient of a free copy, and referred to the input through gm and the window. That gives 119 uV rms at the DAC input and 0.39 ps, against 0.50 ps from the budget, and a timing noise of 2.04 ps at tt (schematic, ``signoff sim signoff/kagtac.toml noise --corner tt``). With the bias change of the same round the ``make check`` run reads 2.06 ps, so the row stays open.

Crossings
---------

``make crossings`` runs the zero, loop, adc, edges and source benches at four crossings that the locked corners leave out, with the zero code's 16 mismatch samples at the passives crossing of the highest code. It was run once on this design (schematic). Its verdict was SIGNOFF FAIL, with the results below.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.08 V, 125 C, best-case passives
     - ss, 1.08 V, 125 C, best-case MIM and rppd
     - ss, 1.08 V, 125 C, best-case MIM, worst-case rppd
     - ff, 1.32 V, -40 C, worst-case passives
   * - zero code (16 to 120)
     - 35
     - 0 (fails)
     - 63
     - 66
   * - zero code, 16 mismatch samples
     - -
     - -
     - 18 to 95, two samples stopped with "timestep too small"
     - -
   * - differential / common-mode phase margin (deg)
     - 101.1 / 95.0
     - 108.1 / 101.0
     - 108.8 / 102.8
     - 99.2 / 98.0
   * - vref droop (mV, at most 0.2)
     - 0.050
     - 0.014
     - 0.014
     - 0.014
   * - comparator decision (ns, at most 15)
     - 4.8
     - 7.7
     - 7.7
     - 3.1
   * - window error, short CLK high / second CLK edge (ps, within 5)
     - -1.1 / -3.6
     - -1.1 / -3.8
     - 0.6 / -4.0
     - -0.1 / -2.8
   * - window at zero interval (150 to 450 ps)
     - met
     - no full window (fails)
     - met
     - met
   * - switch-node step, source / sink (mV, at most 1)
     - 4.4 / 2.6
     - 12.9 / 5.9
     - 24.2 / 9.1
     - 4.5 / 6.4

Before the edge-path changes of this round, the passives crossing with worst-case rppd read 119 with samples from 105 to 128, so the shorter skew fixed the high end. At ss, 125 C with best-case MIM and rppd the zero interval now opens no window at the steering switches, and the zero bench reads the C_pre level alone (-33 LSB sampled, code 0). The same short, slow window at the low switch rail (vswp is 0.25 V there) is the likely cause of the wide mismatch spread at the neighbouring crossing. These crossings are listed as open.

The switch-node step fails at every crossing and at ss_hot (24 mV, ``source`` bench), where it is not a row. At ss_hot the source's dump diode sits at 0.67 V against 0.54 V on C_H, so the dump switch runs at 80 mV drain-source voltage and leaves saturation, and the sink's dump diode sits at 0.47 V. Wider dump diodes trade the step at ss_hot for one at tt: with 16 um by 2 um and 80 um by 1 um the steps read 1.1 and 1.8 mV at ss_hot but 4.3 and 5.8 mV at tt, over the tt row, so that change was not kept. A dump held at the C_H level by a replica of the virtual ground would meet both. Each switch-over moves the switch node's charge with the step, so this is also the likely cause of the short-interval error at ss_hot, where the zero interval reads 7.4 codes below the line through the measured frames.

The dump regulator (see "Dumps held at vcm") replaced the dump diodes after this run, and ``make crossings`` has not been run again since.

A scratch run of the whole converter with zero-interval frames in normal, normal, offset and normal mode after the hold frame sampled -337.2, -337.1, -337.2 and -337.1 mV at ss_hot and -354.9, -354.9, -354.8 and -354.9 mV at tt (schematic), so neither the first frame after reset nor the offset path reads apart from the others at zero interval any more.

Frame benches close to a timestep stop
--------------------------------------

Writing iref and vref in the frame rig as parameters of the same value (10 uA and 0.40 V), to let a bench move them, stopped the measure bench at tt with "timestep too small" at 6.17 us and one zero mismatch sample at 3.11 us, in a ``.ci/run`` on a clean clone. The same netlists with the literal values ran through every corner and all 16 samples. The analog work saw the same stop in the measure bench at ss_cold, and trapezoidal integration saw it too. So the frame benches run close to ngspice's limits, and a change that should not matter can stop them. The reference row now runs on its own deck, which alters the two sources inside the run, and the frame rig keeps the netlists of the passing run. The cause of the stop is not traced yet.

With the drivers drawn at the pairs, the measure bench at ss_cold stopped the same way at 6.67 us, 5 ns after a falling cclk edge in a conversion (extracted core). The same deck with ``.option rshunt=1e12``, which puts 1 Tohm from every node to ground, ran through, and at tt that option moved no code and no sampled output by more than 0.29 LSB (measure bench, extracted core, plain ngspice on the deck that ``signoff sim`` prepared, with and without the option). With that option set, the ``make check`` run then stopped the measure bench at ss_hot instead, at 8.80 us, again 6 ns after a falling cclk edge in a conversion. On that deck ``itl4=100`` and ``gmin=1e-10`` stopped at the same point, while ``rshunt=1e9`` and ``cshunt=1e-16`` (0.1 fF from every node to ground) ran through. Against the frames before the stop, cshunt=1e-16 moved every sampled output up by 0.8 to 1.3 mV (1.0 to 1.6 LSB, alike in every frame, so the correction removes it) and rshunt=1e9 moved them by -0.3 to +0.7 mV. A clean-clone run with rshunt=1e12 and cshunt=1e-16 for every bench then stopped the measure bench at tt (5.73 us), and it moved the edges bench's window errors at ss_hot by up to 1.9 ps, which took the second CLK edge row to -4.98 ps against its 5 ps. cshunt=1e-15 stopped the measure bench at ss_cold during the supply ramp, and cshunt=5e-16 with rshunt=1e12 ran the measure bench through at all four corners (plain ngspice on the decks of that run). The frame rig now sets rshunt=1e12 and cshunt=5e-16 for the frame benches alone, and the block benches run without them. 0.5 fF is below the wiring that every node of the converter carries, but it is not free: at tt it moved the sampled outputs of the measure bench by +2.5 to +4.4 mV (3 to 6 LSB) against the same deck with rshunt alone, mostly alike in every frame, so the correction removes most of it. The stop itself is not traced, and a change of rounding may bring it back.

The stop was then traced on the measure deck that stopped at ss_hot at 4.92 us (the core with ``rail_comp`` at 112 and 92 fF, see "Switch nodes under added wiring"; plain ngspice on the deck that ``signoff sim`` prepared, every node saved from 4.90 us). The last accepted steps were 0.42, 0.83 and 0.53 ns long, taken while the latch had just begun to regenerate (oa and ob at 0.16 and 0.19 V, pa and pb at 0.58 and 0.62 V). The next step failed Newton, and so did every retry down to 1.25e-20 s, 1,313 iterations at that timepoint; after the stop every device current and node voltage reads NaN, and ngspice names no node ("cause unrecorded"). The same deck with one added breakpoint, a corner in the vref source 10 ps after the last accepted point or at 4.92195 us, so that no node is added, ran through both times. Inside the regenerations that completed, the steps were 0.1 to 0.5 ns. So a long step into the regeneration can fail Newton, and the shorter retries from that point then fail too. Why the retries do not recover was not traced in ngspice.

The frame rig therefore carries a step guard: while the comparator is clocked (clkb low) and its latch is unresolved (oa and ob less than half a supply apart), a 1 pF dummy capacitor follows a 200 MHz sine, so the truncation-error control holds the step near 0.2 ns there (0.22 ns at reltol 5e-4 and 0.27 ns at 1e-3 in a deck of the guard alone). It reads clkb, oa and ob and loads no node of the macro, and it is idle for the rest of the frame. With it the two decks that had stopped, the measure bench at ss_hot above and the parasitic bench at tt with 107 and 88 fF, ran through (plain ngspice on their decks). In the ``.ci/run`` on a clean clone of 2ad9fdf every frame bench ran through at every corner and mismatch sample, and so did the model bench's whole-converter frames, and the whole run took 252 CPU minutes against 296 on c1202ae. Whether other regenerations keep enough margin at 0.2 ns is not known beyond the runs made since.

Integrator core layout
----------------------

The core is drawn by Magic scripts under ``layout/`` that place the kit's generator devices and draw every strap net by net. The integrator sits at the origin with its positive half below the axis at y = 51 um and its negative half mirrored above it, and the OTA is placed to its right with its input pins level with that axis. C_H is a 6 by 4 array of 23.45 um units, whose middle 2 by 4 units are active in the pattern A B B A below the axis and B A A B above, with a ring of dummies (both plates on vssa) around them. Each active unit has its own TopMetal2 strip out over the dummy row, so no strip crosses a unit of the other net, which cut the chp to chn coupling from 55 to 22 fF. C_F and C_pre form one array of 40 units of 5.69 um, with the columns in the order P N N P N P P N and a ring of dummies, so each half's centroid is on the middle and each half has one edge column. The OTA's input pair is one 26-finger row with the drains in the order A B B A A B B A A B B A and a dummy at each end. The integrator hands outp, outn, vgp and vgn to the OTA at its right edge next to the axis, which keeps those nets short and alike in both halves.

Two hazards for anyone changing the entry script. Writing the OTA cell's GDS on its own before the top cell left its rppd resistors unrecognised in the top GDS, so ``tac_core.tcl`` writes no separate OTA GDS. The OTA script keeps its state in global variables, so it is sourced first and each other cell script runs inside a proc of its own.

The drawn OTA carries far more wiring than the schematic's estimates, because its signal pins sit on its left edge and one routing channel serves a cell 210 um wide. Capacitance per net from ``signoff extract`` on the OTA alone (extracted, capacitance only, every coupling summed):

.. list-table::
   :header-rows: 1

   * - Net
     - Schematic estimate (fF)
     - Extracted (fF)
   * - outp, outn
     - 20
     - 92
   * - inp, inn
     - 10
     - 65 / 64
   * - foldp, foldn
     - 5
     - 55
   * - tail
     - 5
     - 33
   * - ctl
     - 25
     - 96
   * - ibias, vbn
     - 10
     - 119 / 105

In the whole core, chp and chn read 175 and 157 fF against the 60 fF estimated, mostly from the longer channel line to isrc_p. The core bench on the extracted core reads 0.16, 3.19, 0.40 and 0.07 LSB at tt, ss_hot, ss_cold and ff_cold, against 0.13 (tt) and 2.97 (ss_hot) on the schematic, with a swing about 3 % lower (``signoff run signoff/tac_core.toml`` before the dump regulator was drawn).

Cost and fingers of the extracted core
--------------------------------------

Magic extracts every finger of a multi-finger device as a device of its own with ng = 1, and every dummy unit as a device, so the extracted core holds 346 MOSFETs and 99 MIM capacitors against 96 MOSFETs in the schematic. The zero bench at tt took 405 s of user time on the extracted core against 243 s on the schematic, and read code 41 (38.9 LSB sampled) against 60 (57.7 LSB) on the drawn schematic without wire loads (``signoff sim signoff/kagtac.toml zero --corner tt --samples 0``). As a check, the same extracted netlist with the parallel fingers of each device merged back into one device with its ng, summed width and summed junction areas ran in 293 s and sampled 49.5 LSB. So about 11 LSB of the 19 LSB drop at zero interval comes from how the fingers are handed to the kit model (ng enters its edge and stress terms), and not from the wiring. The rows are judged on signoff's own extraction as it stands; the merged netlist was a scratch run and is not used.

Where the frame benches spend their time
----------------------------------------

A second profile looked for a solver setting that would bring the measure bench under 15 CPU minutes. Each timepoint evaluates every device, at about 9 ms a Newton iteration and 3.3 iterations a point, so the cost of a frame bench follows its number of points. A zero run at tt took 5,951 accepted and 1,755 rejected points for 3.2 us (schematic). An idle cclk cycle costs 55 to 72 points and a conversion cycle 230 to 270. After each edge the step stays at 5 to 9 ps for about 100 ps while the input buffer, the drivers, the DAC switches and the comparator switch, because the truncation error is held at the charge floor in every device. The bridge ramps are not the cause, since 80 ps and 150 ps ramps gave the same points, and the relative part of the error cannot be loosened either, because reltol is about half an LSB of the DAC. These settings were tried on the measure bench at tt, ss_hot and ss_cold and the zero bench at tt (schematic, one ``signoff sim`` run each):

.. list-table::
   :header-rows: 1

   * - Setting
     - Points
     - Largest move of a sampled output
     - Kept
   * - KLU
     - unchanged, about 7 % less CPU
     - 0.003 LSB
     - no, the measure bench stopped at tt (4.98 us) and ss_hot (6.80 us)
   * - xtrtol 7, chgtol cut to keep the floor
     - 6 to 8 % fewer
     - 0.82 LSB at ss_hot
     - no
   * - xtrtol 14, chgtol cut to keep the floor
     - 15 % fewer
     - 0.96 LSB at ss_cold, error 21.8 to 26.6 ps at ss_hot
     - no
   * - reltol 1e-3 and xtrtol 7
     - 16 % fewer iterations (zero)
     - 0.02 LSB (zero, tt)
     - not tried on the measure bench
   * - bridge ramps 80 and 150 ps, maxord 3, itl4 30
     - unchanged
     - none
     - no gain

The same profile found that the measure bench as it stood stopped with "timestep too small" at ss_cold at 7.61 us (schematic, before the dump regulator). Every stop seen, with or without KLU, falls 3 to 7 ns after a falling cclk edge in a conversion, while the comparator integrates (pa and pb ramping, oa and ob at 0.25 V and 12 mV apart) and no digital input moves, and Newton then fails at every step down to 1e-19 s. So changes that only alter rounding decide whether a run completes, and no solver option can be proved until that stop is understood.

Drawing the core made the frame benches slower again: the extracted core has 346 MOSFETs against 96 (see above), and the zero bench at tt took 405 s against 243 s.

Error on the extracted core
---------------------------

With the frame benches on the extracted core, and before the window nets were regrouped (next section), the corrected error read 43.4, 118.1, 43.9 and 27.5 ps at tt, ss_hot, ss_cold and ff_cold (``make check``), against 7.6 ps at tt and 17.8 ps at ss_hot on the schematic. The measured frames still lie on a line: at tt the 0.1, 0.5, 1.0, 1.4 and 1.8 ns frames read 97, 252, 440, 590 and 742, about 387 codes a nanosecond. The offset frame, a zero interval, reads 41 where that line gives 58, and at ss_hot 21 where it gives 65. So the extracted core loses charge on the shortest windows, and the two-point correction carries that into every interval. Two scratch runs of the zero bench on the extracted netlist point at the pulse at the steering switches:

.. list-table::
   :header-rows: 1

   * - Change to the extracted netlist
     - zero code
   * - none
     - 41 at tt, 21 at ss_hot
   * - pair-driver devices doubled (m = 2)
     - 33 at tt
   * - parallel fingers merged into one device with its ng
     - 44 at ss_hot

The pair-driver nets sph, spd, snh and snd carry 57 to 59 fF in the layout against the 10 fF estimated, and the switch node xp 45 fF against 5 fF, so the pulse that reaches the steering pair has other edges than on the schematic, and the zero-interval charge moves with the edge shape. The next steps are drivers placed beside the steering pair, with the pair-driver nets kept short and matched, and then a look at the finger handling before the next extraction.

Window nets beside their complements
------------------------------------

The extraction showed why the pair-driver nets were heavy. In the channel and in the pair-driver columns each window net ran beside its complement: sph and spd were coupled by 19.3 fF, snh and snd by 17.4 fF, wph and wpd by 15.7 fF and wnh and wnd by 16.7 fF, and each edge saw that coupling twice. The channel lines and the pair-driver columns now come in two groups of one polarity (spd, snh, wph and wnd against sph, snd, wpd and wnh) with vdda and the other rails between them, and chp and chn sit apart with vref between them. The couplings fell to 8.1 fF (sph to spd) and 8.9 fF (snh to snd); what is left lies inside isrc_p and isrc_n. DRC and LVS pass (``signoff run signoff/tac_core.toml --only drc,lvs``).

A scratch core bench, run with plain ngspice outside signoff and not committed, shows how the sampled output follows short intervals. The edge path (normal mode, q1 falling) drives the core with its bias block and both DAC arrays, in frames at 0, 0.1, 0.2, 0.5 and 1.0 ns. The table gives each short frame's distance from the line through the 0.5 and 1.0 ns frames, in LSB. The bench starts from an operating point in the reset phase, so its zero-interval frame follows a long reset, and it has no characterisation path. At tt that operating point did not converge in any of the runs below, and ngspice found it with its transient start instead (its log says "source stepping failed", then "Transient op started"); at ss_hot it converged. Its figures compare netlists with each other; they are not the converter's codes.

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt: 0, 0.1, 0.2 ns
     - ss_hot: 0, 0.1, 0.2 ns
   * - drawn schematic, no wire loads
     - -10.6, -7.3, -5.3
     - -19.1, -10.4, -11.9
   * - extracted, before the regrouping
     - -39.1, -11.0, -7.2
     - -67.0, -16.8, -12.0
   * - extracted, nets regrouped (kept)
     - -18.6, -9.3, -5.6
     - -52.6, -10.8, -10.5
   * - regrouped, sink pull-ups (PMOS on vswn) twice as wide
     - -23.3, -9.3, -6.1
     - -71.6, -17.5, -14.0
   * - regrouped, sink pull-ups three times as wide
     - -53.9, -12.4, -7.0
     - -68.4, -22.7, -16.1
   * - regrouped, the weak device of each pair driver three times as wide
     - -29.0, -11.9, -6.9
     - -66.3, -14.6, -12.9
   * - schematic, the weak device of each pair driver three times as wide
     - -16.3, -10.0, -6.9
     - -27.2, -14.0, -14.2
   * - regrouped, 1 pF (or 2 pF) from the dump to vssa
     - -19.5, -9.9, -6.1
     - -52.7, -10.9, -10.5
   * - regrouped, wnh and wnd inverters in the edge path one size up
     - -25.4, -13.1, -8.5
     - -94.3, -13.6, -11.9
   * - as above, and wph and wpd inverters one size up with their pre-drivers
     - -41.9, -15.8, -9.8
     - -97.4, -18.6, -14.4

The regrouping halves the extra loss at tt and takes a fifth of it away at ss_hot. In the whole converter (``make check`` with the regrouped layout, extracted core) the corrected error now reads 19.4, 52.2, 15.3 and 15.7 ps at tt, ss_hot, ss_cold and ff_cold, so only ss_hot misses the row. The zero-interval code reads 57, 57, 87 and 44 (47 to 67 over the 16 mismatch samples at tt), the offset frame lies 5 codes (tt) and 19 codes (ss_hot) below the line through the 0.1 and 0.5 ns frames, and the step at tt reads 2.610 ps. The largest error at tt now falls at 0.5 ns (519.4 ps) and at ss_hot at 0.1 ns (152.2 ps). Every change that made the window edges faster or the pair drivers stronger read the zero interval lower, and a capacitor on the dump changed nothing, so the zero interval does not lose its charge because the pulse is too slow to reach full swing. Waveforms of the zero-interval frame at ss_hot show where it goes instead. On the schematic the dump moves by -70 to +30 mV as the sink pair switches 30 to 50 ps before the source pair. On the extracted core, snh reaches only 0.70 V against 0.86 V on the schematic (vswn is 0.80 V), so the sink's H switch barely conducts for a zero interval. So the charge follows the timing of the source pair against the sink pair, and of H against D within each pair, and the wire loads shift both. In an earlier form of the same bench, with an ideal window into inverters, 40 fF on xp and 22 fF on xn moved nothing (-17.8 against -18.4 LSB at 0.13 ns, schematic). 50 fF on each pair-driver output and 15 fF on each input gave the extracted core's loss on the schematic (-19.0 against -5.5 LSB at 0.18 ns). The next step is a run that records the currents into C_H+, C_H- and the dump through a zero-interval window at ss_hot, with the source and sink pairs timed apart, before any size changes again.

What a frame costs on the extracted core
----------------------------------------

A profiled zero run at tt on the extracted core (``signoff sim signoff/kagtac.toml zero --corner tt --samples 0``, then the same deck with ``rusage all`` and every accepted timepoint written out) took 5,867 accepted and 1,691 rejected points and 25,338 iterations for 3.2 us, in 377 s. 319 s of that went on loading the devices, 12.6 ms an iteration, against about 9.4 ms on the schematic. The points are not more than on the schematic (5,951), so the extracted core costs more because of its devices alone. The whole converter holds 1,049 MOSFETs: 378 in the edge path, 192 in the logic's drivers, 346 in the extracted core, 115 in the ADC and 18 in the bias block.

Per cclk cycle the run takes 55 to 72 points while the converter idles and 226 to 265 while it converts. In a conversion cycle about 70 points fall in the 0.35 ns after the rising edge, where the logic's new trial bit leaves through the drivers to the DAC switches at 1 to 6 ps steps, and 45 more while the DAC settles. About 60 points fall in the 0.4 ns after the falling edge, where the comparator fires, and 45 more while it regenerates, with another 30 at its decision. The zero bench spends about 890 points on the supply ramp and reset, 1,000 on the hold frame and 3,900 on the zero frame.

From these figures, the measure bench (about 28,000 points at tt) needs about 1,500 s on the extracted core. Even at the schematic's cost per iteration it would need about 1,100 s, and 15 CPU minutes would need a cost of at most 7.4 ms an iteration. The 570 transistors of the edge path and the logic's drivers, which the architecture keeps at transistor level, are more than half of the converter's MOSFETs. No solver setting has passed the 0.5 LSB proof (see "Where the frame benches spend their time"). So the 15 minute limit on one run, and 150 minutes in all with 20 zero runs, cannot be met by tuning the benches or the simulator while the frame benches simulate whole frames of the whole converter on transistors; it stays open.

Short windows on the drawn core
-------------------------------

With the core extracted, the offset frame (a zero interval) read below the line through the measured frames, 12 codes at tt and 24 at ss_hot against the 0.5 and 1.0 ns frames, and the correction carried that into every interval (19.4 and 52.2 ps of error). We traced it with single-frame runs: the zero bench's deck with its frame moved to a normal interval of 0, 0.5 or 1.0 ns, run by plain ngspice on the deck and extracted netlist that ``signoff sim`` prepares, with the pair-driver nets, the edge path's window nets, the switch nodes, the dump and C_H saved. Where the table says so, the extracted netlist or the edge path was edited in the copy. The figure is the sampled output of the zero frame minus the line through the 0.5 and 1.0 ns frames, in LSB. None of these decks is committed.

.. list-table::
   :header-rows: 1

   * - Netlist (extracted core)
     - tt
     - ss_hot
   * - layout as it stood, drivers right of isrc_n
     - -11.2
     - -25.9
   * - wiring capacitors of sph, spd, snh and snd taken out
     - -4.9
     - -10.0
   * - as above, off-going driver devices twice as wide
     -
     - -13.8
   * - as above, on-going driver devices twice as wide
     -
     - -23.0
   * - as above, both twice as wide
     -
     - -30.0
   * - as above, off-going devices half as wide
     -
     - -14.1
   * - as above, on-going devices half as wide
     -
     - -12.1
   * - wiring kept, off-going devices four times as wide
     - -23.9
     - -55.7
   * - wiring kept, off-going or on-going devices half as wide
     -
     - -30.7, -49.8
   * - wiring out, sink window inverters inv_4 to inv_8
     -
     - -25.7
   * - wiring out, window chain rebuilt (below)
     - -2.4
     - -3.7
   * - drivers drawn at the pairs, window chain rebuilt
     - -4.2
     - -7.3
   * - as above, off-going devices 1.5 and 2 times as wide
     -
     - -6.6, -7.0
   * - as above, source drivers 8 and 16 um
     - -4.6
     - -7.1
   * - as above, switch-node wiring (xp, xn) taken out
     -
     - -6.2
   * - as above, 2 pF from the dump to vssa
     -
     - -7.1

Two causes showed. The first was the wiring on the switch gates. Each of sph, spd, snh and snd carried 56 to 58 fF, because the drivers sat right of isrc_n and their outputs ran up to the channel and across. In the zero frame at ss_hot the off-going gates then stopped short (spd at 0.993 V, snd at 0.137 V), so each closing edge started from a level that depended on the window. The drivers are now two cells, ``drivers_p`` above isrc_p and ``drivers_n`` above isrc_n, and their outputs reach the gate pins in about 13 um of Metal3. The extraction gives sph, spd, snh and snd 33 to 45 fF each, most of it inside the driver and pair cells, and wph to wnd 13 to 22 fF. Stronger or weaker drivers did not help at any point of the search, so the sizes stayed near those of the old cell.

The second cause was the window chain in the edge path. The window gate w (a NOR2_2) drove an inv_4, an inv_2 and a buffer, and the inv_4 drove the sink drivers' 32 um PMOS directly. At ss_hot w rose 172 ps after clk_seen_n and wnh fell 189 ps after w, so the zero interval's window lost 28 ps on the sink side and 11 ps on the source side before it reached the drivers. w and wn now drive only two inv_2 each, and an inv_8 drives each driver input, so every pair gate is two stages after its window gate. At ss_hot the windows at the H gates now grow by 504 to 506 ps for 500 ps of interval, down to zero.

What is left is charge, not window width. The C_H waveforms at tt show that after each opening the C_H current first dips (chp falls by 1.8 mV while the dummy's gate trails the H gate) and then surges as the switch node settles, which takes about 200 ps. A zero-interval window is about 280 ps at tt, so it closes before that settles. Stronger or weaker off-going devices, the switch-node wiring and a dump capacitor each moved the offset frame by about one LSB, so none of them is the lever. The next step is the pair itself: dummy gates that switch with their H gates rather than with the D gates, and a switch node that settles faster.

Source and sink pairs switching apart
-------------------------------------

The sink gates were two inversions from the window gates (inv_4, then the driver) and the source gates three (inv_2, inv_8, then the driver). The source therefore opened 6 to 8 ps and closed 12 to 15 ps after the sink, and 34 ps after it in the zero frame at ss_hot (extracted core). While only one pair has switched, the dump carries the whole current, and the regulator can shed only its own 20 to 30 uA. The rebuilt window chain above gives both pairs two stages after their window gate, but the source H then follows w and the sink H follows wn, whose edges differ by the flop's Q and Q_N delay. The driver sizes make up the rest. The ``pair_skew`` row takes the largest time between sph and snh crossing mid-swing, opening and closing, for a zero interval and for 1.6 ns (``edges``, schematic with the extracted wire loads of the new driver cells):

.. list-table::
   :header-rows: 1

   * - Variant
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - rebuilt chain, old driver sizes
     - 17.4
     - 22.7
     - 25.0
     - 7.6
   * - source pull-ups 8 um
     - 4.6
     - 10.3
     - 9.9
     - 1.5
   * - and source pull-downs 16 um
     - 4.1
     - 10.3
     - 10.8
     - 2.6
   * - and sink pull-ups 28 um
     - 5.4
     - 10.3
     - 10.8
     - 1.3
   * - and source pull-downs 10 um
     -
     - 8.5
     -
     - 18.6
   * - and source pull-downs 14 um (kept)
     - 2.7
     - 7.8
     - 8.5
     - 4.9
   * - source inverters inv_4 (pull-ups 8, pull-downs 16 um)
     - 8.7
     - 5.8
     - 5.5
     - 11.1
   * - source first inverters inv_1
     - 62.1
     - 91.6
     - 99.5
     - 37.5
   * - sink inverters inv_16
     - 35.1
     - 54.2
     - 59.0
     - 17.9

The opening skew follows the window chain and barely follows the driver sizes, while the closing skew follows the off-going devices. The chain is steep to size: one step of a first inverter moves the pairs apart by 40 to 100 ps, so the balance is set in the drivers. The kept sizes leave the source opening 2 to 8 ps before the sink at tt and the slow corners and 5 ps after it at ff_cold, and the closing within 3 ps. The second CLK edge row reads -4.8 ps at ss_hot with these sizes (-3.7 ps before), inside its 5 ps.

Common mode in reset
--------------------

In reset the OTA is in unity gain with C_H on its inputs, and the refresh capacitors of the SC-CMFB joined the sense capacitors only in transfer, once a frame. With the control node tied to the replica level through 25 kohm, the output common mode in reset had no DC loop and settled wherever the folding branch and the CMFB devices balanced. The zero bench now prints that common mode minus vcm just before rs falls (``cm_offset_mv``). Over the 16 mismatch samples at tt it read -132 to +121 mV (sd 78 mV, extracted core), and sh froze that level on C_H while the dump regulator held the dump near vcm. The codes did not follow it (correlation -0.05), but the switch-node steps did. With C_H held 132 mV off vdda/2 the ``source`` bench read 4.0 to 10.0 mV at tt and 5.5 to 25.7 mV at ss_hot (schematic, parameter ``ch_offset``), against 1 mV.

The logic now gives a refresh phase ``cmr``, high in the first half of every cclk cycle from 7.0 to 14.0, in every cycle of the hold frame, and while rst_n is low. It moves the refresh capacitors to vcm and vcr, and ``cmrb`` moves them back across the outputs and the control node, so the SC-CMFB runs in every reset cycle and settles within a few. In transfer the refresh capacitors stay across the outputs as before. The 25 kohm tie and its switch are gone, because the loop now brings every reset to the same state. With the switches at equal size their charge left the common mode 8 mV low (schematic), so the reference-side switch is twice the sense-side one. The common-mode loop in reset reads 115 to 131 degrees at 5.6 to 28 MHz over the corners, beside 93 to 104 degrees in transfer (``loop``, schematic, ``pm_cm_reset_deg``). The refresh lines leave the OTA on its east side, because next to vcm and iota they coupled 56 fF into vcm and left the common mode 30 mV low.

Over the 16 mismatch samples the common mode at the end of reset now reads -16.6 to +9.8 mV (sd 8.0 mV, extracted core, zero bench at tt before the last driver sizes), and -15.7 to +17.6 mV with the final sizes and the frame rig's shunts (``.ci/run`` on 6a4b84c, zero codes 59 to 80). What is left comes from the mismatch between the OTA and its replica, which sets the control level, and from 1 to 3 fF between the refresh lines and the control node in the extracted wiring (-6 to -10 mV at the four corners in the core bench). The dump regulator holds the dump about 14 mV below vcm, so the steps are smallest near -12 mV and grow for positive offsets: at +9.8 mV the sink step reads 1.62 mV at tt (``source``, schematic), over the 1 mV that the tt rows hold at the nominal level.

Step over its limit once the offset frame moved
-----------------------------------------------

With the drivers at the pairs and the window chain rebuilt, the offset frame read 4 codes higher at tt, so the span between the offset and slope frames shrank and the step read 2.636 ps against 2.625 ps (measure bench at tt, extracted core, scratch ``signoff sim`` run). The offset frame had been low before, and that had hidden a C_F about 5 % too large. The C_F and C_pre units went from 5.69 to 5.6 um, which keeps C_pre/C_F and the pedestal's charge part, and the step reads 2.560 ps (``.ci/run`` on 6a4b84c).

Clock root over its fanout limit
--------------------------------

In the first pass of the SAR logic through the stock flow, with 100 um between clock buffers, the tree's root buffer drove all 16 leaf buffers directly against the Liberty's fanout limit of 8. The slack and the router's checks were clean, so none of the flow figures showed it (OpenROAD's ``6_finish.rpt`` did). The buffer distance is now 40 um, which keeps an intermediate level, and the flow's final report has no slew, capacitance or fanout violation. The per-corner report now lists the Liberty's limit checks, and ``flow.violations`` counts them with the router's DRC, the antennas and the unrouted nets (``signoff sim`` of the flow bench: 0 violations, 0.306 ns slack at the slow corner and 0.07 ns at the fast one).

Source fault caught by a void run
---------------------------------

The planted dump_to_rail fault moves the source's switch-node step to 15.1 mV at tt, far past its 1 mV, but the fault run was counted as caught because the dump regulator's loop gain then never crosses 0 dB and the failed measure voided the whole run. A void run is no catch. The source bench now starts the crossing at zero and prints the regulator's margin only where the crossing is found, and the bench lists that measure as one that may fail. The row then reads 15.1 mV and fails on its figure (``signoff sim`` of the source bench on a patched copy at tt), while the dump phase margin row fails on its missing figure if the crossing is ever lost in the product.

Model against the transistors at 1 ns
-------------------------------------

The model bench fits the model's current, pedestal and skew from the core with its bias and edge path at four intervals, the DAC weights from each bit's own step, and the comparator offset from a staircase, then compares the model's code at 1 ns with one whole-converter frame on transistors. Three versions were run (``signoff sim`` of the model bench, extracted core):

1. Block decks without the frame rig's solver options read 8 LSB apart at tt. The rig's 0.5 fF node shunts lengthen the window by about 18 ps (663.4 against 681.0 ps at 0.4 ns in the core run at tt), so the block decks now take the rig's ``.option`` lines.
2. Two intervals (0.4 and 1.6 ns) and DAC weights read over a whole trial sequence gave 0 LSB at tt and 5 LSB at ss_hot, with an INL of 5.3 LSB. Top-plate leakage at 125 C moved the trial levels during the sequence (w0 read 1.21 and w9 508), so the weights now come from each bit's step less the drift just before it.
3. Four intervals and the step weights give 0, 2, 3 and 1 LSB at tt, ss_hot, ss_cold and ff_cold, and an INL of 0.55 to 0.85 LSB.

A fourth version put an empty frame before each measured one. It read 3 LSB at ss_hot and 2 at ss_cold and cost 60 % more time, so it was dropped. Before quantisation the model reads 0.4 to 2.2 LSB below the transistors, most at the slow corners, so ss_cold sits on the 3 LSB limit. The core run shows the skew growing with the interval (352 to 362 ps over 0.2 to 2.0 ns at ss_hot, 401 to 414 ps at ss_cold), which a constant skew cannot follow. Its cause in the edge path is not traced.

The planted ADC fault swaps outp and outn at the ADC inputs in ``kagtac.spice``. The block runs never instantiate that level, so the model keeps 460 at tt while the transistors read 562.

Flow refused its run folder under CI
------------------------------------

``flow/run.sh`` refused any work folder inside the repository, so that the flow's GDS and ODB files could not land among the sources. Under ``signoff run`` the command's folder lies in ``build/signoff``, inside the clone, and the first clean-clone ``.ci/run`` of the flow (on aa07382) gave no flow figures. The script now allows ``build/``, which git ignores, and still refuses every other folder of the repository (clean-clone ``.ci/run`` on 799741e: 0 violations, 0.306 and 0.07 ns).

Switch nodes under added wiring
-------------------------------

The parasitic bench closed its 100 fF loads onto ``xdut.xtac.xcore.xsource.xp`` and ``xdut.xtac.xcore.xsink.xn``, names that exist only in the schematic hierarchy. In the extracted core the nets are ``xsource_xp`` and ``xsink_xn``, and ngspice makes a new node for a name that does not resolve, so both loads hung on floating nodes and the row read the drift between frames (0.3562 ps, ``.ci/run`` on 799741e). The bench now loads the extracted nets, starts each load at vdd, and prints ``load_offset_mv``, the larger difference between a load and its switch node before the loaded frame, which the ``parasitic_load`` row holds to 5 mV. On the extracted core it reads 0.059 mV. With the two load lines pointed back at the schematic names (a scratch copy of the run's deck, run by plain ngspice), it read 845.9 mV, and the code moved by 0.34 LSB, the drift between frames. With the loads on the real nets, the core as it stood moved the 1 ns code by 6.0 ps (-2.40 LSB at the nominal 2.5 ps step) at tt, against 5 ps (``signoff sim`` of the parasitic bench, extracted core).

Waveforms of that run (the parasitic deck with the core's nets written out) show two parts. As a window opens, the H switch's gate charge leaves through its driver into the switch level, so vswp steps up by 6.1 mV and vswn down by 4.5 mV (edges bench, schematic, tt, ``.ci/run`` on a clean clone of c1202ae). The levels come from the bias string through about 10 kohm onto 20 pF, so the step lasts the whole window, and the switch nodes follow it: xp sits 6.5 mV higher and xn 4.6 mV lower in the window than before it. A load on the node takes that step's charge out of the window's. On top of that each pair transition spikes the node (xp by +34 mV, xn by +29 and -30 mV) for 0.3 to 0.5 ns, and how much of that charge comes back to C_H depends on how fast the node can move, so on its load. The level step is the part a design can take away without touching the pairs.

The runs below put each change into a scratch copy of the parasitic deck at tt, on the extracted core as it stood with the new circuit added as a schematic with its estimated wire loads, or on the drawn and extracted cell where the table says so. The figure is the change of the 1 ns code in LSB; -2.0 is the 5 ps limit. None of these decks is committed.

.. list-table::
   :header-rows: 1

   * - Variant
     - LSB
     - Other rows
   * - as it stood
     - -2.40
     -
   * - switch levels from ideal sources
     - -1.87
     -
   * - 60 pF more on vswp and vswn
     - -2.37
     - the levels then settle over microseconds, and frames drift
   * - on-going driver devices twice as wide; off-going half and twice as wide
     - -3.90; -3.61, -3.13
     -
   * - make-before-break from tied NOR and NAND gates
     - -1.58
     - offset frame 32 LSB below its line
   * - inverter on each H input onto 90 and 75 fF on the levels
     - -1.56
     - ``offset_line`` -8.78 LSB at tt (-7.07 before)
   * - as above with drivers of 28 and 11 um, drawn
     - -0.83
     - ``offset_line`` -8.46 LSB at tt, ``second_clk_edge`` -6.86 ps at ss_hot
   * - two inverters (1/0.5 um, then 8/4 um) on each pair's own D input onto 90 and 75 fF, drawn
     - -1.55
     - ``second_clk_edge`` -5.56 ps at ss_hot (edges, schematic)
   * - as above onto 118 and 97 fF
     - -1.13
     - ``second_clk_edge`` -5.18 ps at ss_hot
   * - one inverter on the other pair's D input, in step with the H gate, drawn
     - -2.54
     -
   * - one inverter on wnd for vswp and on wnh for vswn
     -
     - ``pair_skew`` 21 to 35 ps
   * - two inverters on the D inputs, the second releasing through 1 um or a long 0.5 um device
     - -2.15, -1.98
     -
   * - two inverters (3/1.5 um, then 8/8 um) on the D inputs onto 90 and 75 fF
     - -1.95
     -
   * - as above onto 118 and 97 fF
     - -1.38
     -
   * - as above, drawn
     - -1.35
     - ``second_clk_edge`` -4.87 ps at ss_hot (reltol 1e-4); the measure bench stopped with "timestep too small" at 4.11 us at ss_cold
   * - as above onto 123 and 102 fF, drawn
     -
     - ``second_clk_edge`` -5.24 ps at ss_hot (reltol 1e-4); ``offset_line`` -5.545 LSB at ss_hot (-5.03 before)
   * - as above onto 112 and 92 fF, drawn
     - -1.53
     - ``second_clk_edge`` -6.01 ps at ss_hot (reltol 1e-4), -4.11 ps (1e-5); the measure bench stopped at 4.92 us at ss_hot
   * - as above onto 107 and 88 fF, drawn
     -
     - ``second_clk_edge`` -4.22 ps at ss_hot (1e-5); the measure bench ran through at all four corners, and the parasitic bench stopped at 3.73 us at tt

A compensation that moves the level in step with the H gate holds xp and xn flat in the window (within 1.9 and 0.7 mV), yet moved the code more: its charge at the closing edge lifts vswp while spd falls, so the D switch turns on later and the closing spike grows (xp +49 mV against +34 mV). Two inverters on the pair's own D input act once the pair has switched, so both pair transitions keep their rails, and in the window the levels sit within 0.4 to 1.2 mV of their levels before it (112 and 92 fF, edges bench, schematic, reltol 1e-5, all four corners), against 5.6 and -4.2 mV without the cell at ss_hot. The stronger first inverter keeps that delay short at ss_hot, where the weaker one put ``second_clk_edge`` past its limit. More capacitance moves the 1 ns code less. The other figures did not follow the cap size smoothly. ``second_clk_edge`` at ss_hot read -4.78 ps without the cell at reltol 1e-4 and -4.87 to -6.01 ps with it, and one fF more estimated wiring on kp moved it by more than 1 ps. On the 112 and 92 fF deck it read -6.01, -4.88, -4.11 and -4.02 ps at reltol 1e-4, 2e-5, 1e-5 and 5e-6, and without the cell -4.78, -4.21 and -3.69 ps at the first three, so at reltol 1e-4 that row carries more than a picosecond of the simulator's error. The edges bench stays at reltol 1e-4 with the core as it is, where the row reads -4.78 ps at ss_hot. The frame benches' stops (measure at 4.11 us at ss_cold and at 4.92 us at ss_hot, parasitic at 3.73 us at tt) all fell while the comparator integrates, which is where ``timestep_margin`` on the pending list has seen every stop. The cell is idle there, so the caps changed the stops only through the simulator's path, and each size tried stopped one run or another.

The 107 and 88 fF version went into the clean-clone ``.ci/run`` of 4c18a22, where the parasitic bench stopped at tt; on ``signoff sim`` runs of the same netlist the measure bench had read the offset frame at -6.628, -5.396, -1.265 and -3.916 LSB against its line at tt, ss_hot, ss_cold and ff_cold (-7.072, -5.03, -1.341 and -4.173 without the cell) and the error after correction at 9.44, 13.04, 7.735 and 7.714 ps (9.44, 11.07, 7.749 and 8.683). A stop is a failed check, so the cell is not in the core, the core is as it was before, and the parasitic row stays listed at 6.0 ps. The cell's schematic and layout script are in 4c18a22 (``cells/rail_comp.sch``, ``layout/rail_comp.tcl``), drawn right of isrc_n with its inputs on the wpd and wnd lines, which it lengthened by about 110 and 40 um (22 and 16 fF). Bringing it back needed the frame benches to run through first.

With the step guard in the frame rig (see "Frame benches close to a timestep stop") the 107 and 88 fF cell is back in the core as drawn in 4c18a22, and the edges bench runs at reltol 1e-5 again. The parasitic bench reads 3.913 ps at tt, and the measure bench ran through at all four corners; the ``.ci/run`` on a clean clone of 2ad9fdf gave the same figures. The guard itself moves the frame benches' figures, so the table compares both cores with it (``signoff sim`` of the measure bench, extracted core; the first column is the ``.ci/run`` on a clean clone of c1202ae). Each cell gives the offset frame against its line in LSB, then the error after correction in ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Core before, no guard
     - Core before, guard
     - With rail_comp, guard
   * - tt
     - -7.072, 9.44
     - -7.461, 12.0
     - -6.565, 9.44
   * - ss_hot
     - -5.03, 11.07
     - -4.91, 11.07
     - -5.124, 13.04
   * - ss_cold
     - -1.341, 7.749
     - -1.73, 7.735
     - -2.266, 8.824
   * - ff_cold
     - -4.173, 8.683
     - -4.183, 8.683
     - -3.557, 7.714

The settling figure at ss_hot reads 3.015 LSB before and 3.014 LSB with the cell, and at ss_cold 0.485 and 0.493 LSB (limit 0.5). At ss_cold the offset frame against its line moves with the pattern of time steps while the comparator decides, which falls in the integrator's reset: on the same deck with the cell it read -1.265 LSB without the guard and -2.266, -2.56 and -1.38 LSB with the guard at 200, 400 and 800 MHz (steps near 0.2, 0.1 and 0.05 ns), and on the core before -1.341, -1.73 and -2.331 LSB without it and at 200 and 400 MHz. The readings do not converge as the step shrinks, so at ss_cold the bench resolves that figure to about 0.6 LSB either way, the row sits within that of its limit on both cores, and the cell's share there is below what the bench resolves. The committed guard runs at 200 MHz, chosen for its cost before these runs, where ss_cold reads -2.266 LSB with the cell. At tt, where the listed figure of the row stands, the cell takes the offset frame 0.9 LSB nearer its line.

