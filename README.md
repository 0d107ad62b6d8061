# kagtac

kagtac is a time-to-digital converter hard macro on IHP SG13G2. It measures the read access time of a register file, the interval from a rising CLK to the selected Q event, over 0 to 2 ns and returns a 10-bit code with a 2.5 ps nominal step. It runs from 1.08 to 1.32 V and from -40 to 125 C, one conversion every microsecond.

A cascoded differential current source (100 uA) is steered into two 3.3 pF cap_cmim holding capacitors for exactly the window between the two edges. The holding capacitors, with all the wiring on their top plates, are then discharged into the virtual grounds of a fully differential folded-cascode OTA, so the charge I T lands on the 0.635 pF feedback capacitors whatever the routing capacitance is. A 10-bit SAR ADC with bottom-plate sampling and a StrongARM comparator digitises the result. The edge path delays the Q event by about 265 ps at tt (an rppd and cap_cmim delay; the CLK path carries a copy of the skew's inverters), so even a zero interval reaches the steering switches as a clean pulse. Outside the window both currents go to one dump node, which a shunt regulator holds at vcm, the level of the holding capacitors, so the node between the steering switches sits at the same level whichever branch carries the current. As a window opens, each H switch's gate charge steps its switch level through the driver, and `rail_comp` takes that charge back through a cap_cmim once the pair has switched, so in the window each level sits within 1 mV of its level before it (vswp -0.52 to +0.18 mV and vswn +0.29 to +0.91 mV over the four corners, edges bench, schematic, `.ci/run` on a clean clone of 2ad9fdf; without the cell +6.1 and -4.5 mV at tt in the `.ci/run` on a clean clone of c1202ae). The switch drivers sit at their pairs, and every pair gate is two stages after the edge path's window gates, so the source and sink pairs switch together. In reset the CMFB refresh capacitors toggle in every cclk cycle, which holds the output common mode, and with it the level left on C_H, at vcm. C_pre steps the output to 40 LSB below code 0, and a zero interval reads 55 to 98 codes over the corners on the extracted core (zero bench, `.ci/run` on a clean clone of 2ad9fdf). Offset and slope characterisation frames give a two-point correction, done in Tcl.

## Block diagram

```
 clk ──┐                                            iref ─► bias ─► source, cascode and switch levels, vcm
 q1 ───┤  edge_path (sg13g2 stdcells)                                │
 q2 ───┼─ select, polarity, skew, capture flops ─ W ─► drivers_p / drivers_n ─► isrc_p / isrc_n ─► C_H+ / C_H-
 clk_off, clk_offd ┘          ▲ arm                   (cascode, then a saturated steering pair with dummies)
                              │                                      │ sh
 cclk ─► sar_io (SystemVerilog under d_cosim) ── phases ──► integ + ota (C_F, C_pre, SC-CMFB) ─► sar_adc
                ▲                                                                                  │
                └─────────────────────────── comparator decision ◄─────────────────────────────────┘
                └─► code[9:0], valid
 tac_core (the integrator core): drivers_p, drivers_n, rail_comp, isrc_p, isrc_n, dump_reg, integ, ota
```

| Level | Source | Contents |
|---|---|---|
| leaf cells | `cells/*.sch` (xschem) | bias, drivers_p, drivers_n, rail_comp, isrc_p, isrc_n, dump_reg, integ, ota, comparator, dac_array |
| edge path | `spice/edge_path.spice` | kit stdcell instances |
| levels | `spice/tac_core.spice`, `tac.spice`, `sar_adc.spice`, `kagtac.spice` | hand-written SPICE |
| logic | `rtl/sar_logic.sv`, `spice/sar_io.spice` | frame sequencer and SAR register, run in ngspice through d_cosim and Icarus |
| correction | `tcl/correct.tcl` | two-point correction, run as the measure bench's post-processing |
| layout | `layout/tac_core.tcl` and one script per cell | the integrator core drawn in Magic from the kit's device generators |

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.08 to 1.32 V |
| vddd, vssd | supply | edge path and logic supply, same range |
| iref | input | 10 uA reference current into the pin, from a source of 100 Mohm or more |
| vref | input | 0.40 V ADC reference, decoupled on the macro (9.6 pF), from a source of 300 ohm or less |
| clk | input | memory clock; its first rising edge while arm is high opens the window |
| q1, q2 | input | memory data outputs |
| selq | input | 0 measures q1, 1 measures q2 |
| qrise | input | 1 when the Q event is a rising edge, 0 when it is falling |
| mode1, mode0 | input | 00 normal, 01 offset characterisation, 10 slope characterisation |
| clk_off, clk_offd | input | characterisation edges; clk_offd follows clk_off by the ring's delay (0 or 1.6 ns) with the Q event's polarity, and each comes with the edge rate of the pin it stands in for (clk, the Q event) |
| cclk | input | 16 MHz conversion clock |
| rst_n | input | asynchronous reset, active low; hold it low for at least 0.7 us after the supplies are up |
| arm | output | high during the cycle in which clk and the Q event must arrive (clk 5 to 50 ns after arm rises) |
| code9 .. code0 | output | raw code, held for one frame |
| valid | output | one cclk cycle high when a new code is out |

A frame is 16 cclk cycles. arm is high in cycle 0, the integrator transfers in cycles 1 to 5, the DAC samples at the start of cycle 6, and the ten bit decisions follow. The code of a frame comes out, with its valid pulse, in cycle 1 of the next frame. After reset the first frame only holds the integrator in reset and auto-zero, so the first valid code belongs to frame 2. A frame with no window reads 0 and a window still open when arm falls reads 1023.

## Results

The figures come from one `make check` run, the `.ci/run` on a clean clone of 2ad9fdf (`signoff run` on `signoff/kagtac.toml` and `signoff/tac_core.toml`). The frame benches (measure, zero, range, parasitic) and the core bench simulate the extracted integrator core, with the other blocks (bias, edge path, DAC, comparator, logic drivers) on their schematics, and their view reads "extracted". The loop, noise, source and edges benches build their circuits from the core's cells one by one and run on the cell schematics. The model bench compares the model, whose parameters come from block runs on the extracted core, with one whole-converter frame on the extracted core, and its INL figure is the model's alone. The logic figures come from RTL simulation in Icarus and the flow figures from the routed SAR logic. A dash marks a corner at which the row is not run, and rows marked pending are on the list in `signoff/pending`. `scripts/datasheet.py` writes the tables below and the characteristics table of the datasheet (`doc/datasheet.rst`) from the same run, so the two agree. Against the previous clean-clone run on c1202ae, rail_comp is in the core, so every bench on the extracted core (the frame benches, the core bench and the model's whole-converter frame) simulates it; the frame benches and the model's frame carry the step guard, which changes their time steps while the comparator decides; and the edges bench builds the cell in and runs at reltol 1e-5. The loop, noise and source benches and the logic and flow figures come from unchanged circuits and decks.

<!-- results: written by scripts/datasheet.py -->

Figures from .ci/run on a clean clone of 2ad9fdf.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench (view) | Status |
|---|---|---|---|---|---|---|---|
| largest error after two-point correction at five intervals from 100 ps to 1.8 ns, extracted core | at most 20 ps | 9.44 | 13.04 | 8.824 | 7.714 | measure (extracted) | met |
| the same error, stretch goal | at most 10 ps | 9.44 | 13.04 | 8.824 | 7.714 | measure (extracted) | missed, stretch |
| code step from the offset and slope characterisation frames, nominal 2.5 ps | 2.375 to 2.625 ps | 2.56 | - | - | - | measure (extracted) | met |
| raw code for a 2.0 ns interval stays below full scale | at most 1022 LSB | 850 | 774 | 778 | 946 | measure (extracted) | met |
| change of the 1 ns result when 100 fF is added at the node between the steering switches | at most 5 ps | 3.913 | - | - | - | parasitic (extracted) | met |
| frames at 1 MS/s with a 16 MHz conversion clock that give no valid code | at most 0 frames | 0 | 0 | 0 | 0 | measure (extracted) | met |
| integrator settling error at the first comparison | at most 0.5 LSB | 0.3009 | 3.014 | 0.4927 | 0.07974 | measure (extracted) | missed, pending |
| mean power from every supply and reference pin at 1 MS/s | at most 1000 uW | 820.6 | - | - | - | measure (extracted) | met |
| OTA differential loop phase margin in the transfer phase | at least 60 deg | 103.2 | 110.6 | 117.4 | 97.86 | loop (schematic) | met |
| OTA common-mode feedback loop phase margin in the transfer phase | at least 60 deg | 100.7 | 104.4 | 102.6 | 93.19 | loop (schematic) | met |
| raw code at zero interval | 16 to 120 LSB | 69 | 84 | 98 | 55 | zero (extracted) | met |
| raw code at zero interval, every fixed-seed mismatch sample | 16 to 120 LSB | 59 to 79 | - | - | - | zero (extracted) | met |
| input-referred timing noise at a 2 ns interval, estimated from .noise and kT/C | at most 2 ps rms | 2.049 | - | - | - | noise (schematic) | missed, pending |
| model code against transistor code for a 1 ns interval | at most 3 LSB | 1 | 3 | 3 | 1 | model (model against extracted) | met |
| model INL over a full ramp | at most 1 LSB | 0.305 | 0.394 | 0.339 | 0.312 | model (model) | met, stretch |
| failed checks in the self-checking SAR logic bench | at most 0 checks | 0 | - | - | - | logic (RTL in Icarus) | met |
| outputs that are unknown after reset | at most 0 outputs | 0 | - | - | - | logic (RTL in Icarus) | met |
| routing and design-rule violations left by the stock flow | at most 0 violations | 0 | - | - | - | flow (routed logic) | met |
| worst setup or hold slack at the slow corner with a 5% derate | at least 0 ns | 0.306 | - | - | - | flow (routed logic) | met |
| worst setup or hold slack at the fast corner with a 5% derate | at least 0 ns | 0.07 | - | - | - | flow (routed logic) | met |
| integrator output move over the last conversion-clock cycle before the DAC samples, after a 2 ns window, on the extracted core with its bias and phase drivers | at most 0.5 LSB | 0.2011 | 3.473 | 0.4634 | 0.06451 | core (extracted) | missed, pending |

The project's own rows:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench (view) | Status |
|---|---|---|---|---|---|---|---|
| step of the source's switch node when the current moves from C_H to the dump | at most 1 mV | 0.5455 | - | - | - | source (schematic) | met |
| step of the sink's switch node when the current moves from C_H to the dump | at most 1 mV | 0.9381 | - | - | - | source (schematic) | met |
| phase margin of the regulator that holds both dumps at vcm, with both currents in the dump | at least 60 deg | 71.23 | 72.07 | 65.14 | 70.84 | source (schematic) | met |
| each 100 fF load of the parasitic bench sits at its switch node's level before the loaded frame, so it hangs on the extracted net | at most 5 mV | 0.059 | - | - | - | parasitic (extracted) | met |
| code of a frame with clk and no Q event: the window is still open when arm falls | at least 1023 LSB | 1023 | - | - | - | parasitic (extracted) | met |
| code of a frame with a Q event and no clk: no window opens | at most 0 LSB | 0 | - | - | - | parasitic (extracted) | met |
| window error with CLK high for only 0.4 ns and Q at 1.8 ns: the window follows edges, not levels | -5 to 5 ps | -2.524 | -2.719 | -1.32 | -2.57 | edges (schematic) | met |
| window error with a 400 MHz CLK running through arm: later CLK edges do not reopen the window | -5 to 5 ps | -3.683 | -4.219 | -2.463 | -3.227 | edges (schematic) | met |
| a window opened by a late CLK is still open when arm falls, so the frame reads overrange | at least 0 ps | 541.4 | 864.3 | 867.7 | 353.6 | edges (schematic) | met |
| a window with no Q event is still open when arm falls, so the frame reads overrange | at least 0 ps | 556 | 897.6 | 901.1 | 364.9 | edges (schematic) | met |
| a zero interval reaches both switch pairs as one full-swing window of the skew's width | 150 to 450 ps | 261.3 | 360.8 | 416.5 | 178 | edges (schematic) | met |
| time between the source and sink H gates crossing mid-swing, at the opening and the closing of a zero interval and of 1.6 ns | at most 10 ps | 1.162 | 5.752 | 5.874 | 5.696 | edges (schematic) | met |
| control edges more than 2 ns away from their place in the frame | at most 0 edges | 0 | 0 | 0 | 0 | sequence (schematic) | met |
| vref below 0.40 V at the comparisons after a full trial code, fed through 300 ohm: at most a quarter LSB of the trial | at most 0.2 mV | 0.0129 | 0.0184 | 0.0126 | 0.0095 | adc (schematic) | met |
| sampled output of the offset frame, a zero interval, against the line through the 0.5 and 1.0 ns frames | -2 to 2 LSB | -6.565 | -5.124 | -2.266 | -3.557 | measure (extracted) | missed, pending |
| raw code for a 2.0 ns interval stays below full scale with both references at their worst | at most 1022 LSB | - | - | - | 964 | range (extracted) | met |

Figures that the benches print beside their rows:

| Figure | tt | ss_hot | ss_cold | ff_cold | Bench (view) |
|---|---|---|---|---|---|
| CMFB phase margin in reset (deg) | 125.1 | 130.6 | 127.6 | 114.8 | loop (schematic) |
| output common mode against vcm at the end of reset, 16 mismatch samples (mV) | -18.84 to 3.364 | - | - | - | zero (extracted) |

<!-- end of results -->

The error with q2 rising reads 8.7 ps at tt (measure_q2 from `make q2`, schematic), from a run made before the core was drawn, and it has not been repeated on the extracted core.

The correction's error fell from 19.4, 52.2, 15.3 and 15.7 ps (tt, ss_hot, ss_cold, ff_cold) in the run before the pair drivers were drawn at their pairs and the window chain was rebuilt. The offset frame, a zero interval, still reads a few LSB below the line through the 0.5 and 1.0 ns frames, because the steering pair's own transient after opening has not settled when a zero-interval window closes, and that row stays listed. The design notes give the single-frame runs behind the repair ("Short windows on the drawn core", "Source and sink pairs switching apart" and "Common mode in reset"). Without `rail_comp`, 100 fF on both switch nodes moved the 1 ns code by 6.0 ps against 5 ps; the design notes give the runs behind the cell ("Switch nodes under added wiring"). The frame rig holds the time step near 0.2 ns while the comparator decides, because a longer step there had stopped runs with "timestep too small" ("Frame benches close to a timestep stop").

The crossings of the specification's ranges that the locked corners leave out run from `make crossings` (`crossings/kagtac_crossings.toml`), outside CI. Their results, on the schematic before the dump regulator, are in the design notes.

## Model and logic

`rtl/kagtac_model.sv` is a real-number model of the whole macro for the chip's simulations, with the macro's pins. The window runs from the captured clk edge to the selected Q event plus the skew, the integrator output is the current times the window over C_F less the C_pre pedestal with a settling and a leakage term, and the ADC decides against the DAC's own weights with the comparator's offset. It runs the product's `rtl/sar_logic.sv` inside, so the model and the transistors share one sequencer. Its parameters are read from a file named by `+model_params=FILE`, and `code_for_interval` gives the equation's code for an interval.

The `model` bench (`model/model.tcl`) makes those parameters at each corner from its own block runs on the extracted core: the core with its bias and edge path at 0.2, 0.8, 1.4 and 2.0 ns, the DAC one bit at a time, and the comparator on a staircase. It then runs the model at 1 ns and over a ramp from 0 to 2 ns in 1 ps steps, and the whole converter on transistors for the same 1 ns frame. It prints the difference of the two codes (`code_1ns_error_lsb`) and the model's INL after the two-point correction (`inl_lsb`).

The `logic` bench (`rtl/tb/`) drives the model through 300 frames with random intervals from a fixed seed and the edge cases of the frame (no clk, a late clk, a second clk edge, Q before clk, mode and select changes, the characterisation modes and a reset in mid-frame), and checks every code and valid pulse against the model's equation and the frame table. Its reset test starts `sar_logic` with every register unknown and counts outputs that are still unknown at any cclk edge after the synchroniser releases. The `flow` bench (`flow/run.sh`) takes `sar_logic` through the kit's stock OpenROAD flow with the slow and fast Liberty corners and a 5 % derate, then times the routed logic at each corner alone. `flow/constraint.sdc` holds every output to 2 ns from either cclk edge, and holds the enables of the two gated clocks at the pins (clkc and cmr) to their clock inputs with a data check.

## Layout

The integrator core (tac_core) is drawn in Magic by `layout/tac_core.tcl` and one script per cell, which place the kit's device generators and draw the straps net by net. C_H+ and C_H- are one common-centroid array of 23.45 um units with a ring of dummies, C_F and C_pre of both halves share one array of 5.6 um units with dummies, the OTA's input pair, the regulator's pair and the mirrors are interdigitated with dummies at the ends, each pair's drivers sit directly above it, and rail_comp sits right of isrc_n. The core measures about 543 by 245 um and passes the kit's KLayout DRC and LVS (`signoff run signoff/tac_core.toml`). `scripts/layout_png.py` renders the picture below from `build/layout/tac_core.gds`.

![tac_core layout](doc/tac_core_layout.png)

## Use

The main job runs the measure bench at the typical corner and prints the raw codes, the corrected times and the frame figures:

    make && signoff sim signoff/kagtac.toml measure --corner tt

It took 16 to 18 minutes of wall time at each corner on the extracted core in the `.ci/run` on a clean clone of 2ad9fdf, against a plan of 15 CPU minutes.

The model bench, the logic bench and the flow run the same way, one corner at a time for the model (about 8 CPU minutes a corner) and once for the logic and the flow (about 1 second and 4 CPU minutes):

    signoff sim signoff/kagtac.toml model --corner tt
    signoff sim signoff/kagtac.toml logic
    signoff sim signoff/kagtac.toml flow

The tests build everything, run the tcltest cases and then `signoff run` on every configuration in `signoff/`:

    make check

In `.ci/run` on a clean clone with 8 cores (2ad9fdf), the whole of `make check` took 46 minutes of wall time and 252 CPU minutes (user time), against a budget of 150 CPU minutes, and ended SIGNOFF OPEN for both configurations. The figures in the tables above came out of that run. The run on c1202ae, without rail_comp and the step guard, took 296 CPU minutes, with each measure corner at 19 to 21 minutes of wall time against 16 to 18 minutes now; which of the two changes saved the time was not measured. The run on 6a4b84c took 162. The model bench and the model fault take 8 to 9 minutes a corner each and the flow about 4 CPU minutes, which makes about 72, and the rest of the rise since 6a4b84c has not been traced. On 2 cores the run would take about 126 minutes, over the 120 at which such a machine stops CI. The design notes ("What a frame costs on the extracted core") show why the budget cannot be met by tuning the benches or the simulator while the frame benches simulate whole frames of the whole converter on transistors.

The results tables above, the datasheet's tables and its plots are written by `scripts/datasheet.py` from the `build/signoff` folder of a run, after `make`, with a label that names the run. It needs matplotlib, which the build does not install:

    python3 -m venv /tmp/venv && /tmp/venv/bin/pip install matplotlib
    /tmp/venv/bin/python scripts/datasheet.py build/signoff "make check on COMMIT"

The committed tables were written from the `build/signoff` folder of the `.ci/run` on a clean clone of 2ad9fdf, with that run as the label.

Two longer runs have their own targets and configurations outside `signoff/`, so CI does not run them: `make q2` repeats the measure bench with q2 rising at tt (about 15 CPU minutes), and `make crossings` runs the block benches at the crossings of the supply, temperature and passives ranges.

`signoff` is a tool the project needs. It is installed on the chip machines of this project, not fetched by the build. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the list in `signoff/pending`.

Other tools used here: xschem (netlists), Magic (layout), KLayout (GDS post-processing and the layout picture), ngspice with the kit's OSDI models, Icarus Verilog (the model, the logic bench and d_cosim), OpenROAD-flow-scripts with Yosys and OpenROAD (`$FLOW_HOME`, the flow bench), tclsh with tcltest, GNU make.
