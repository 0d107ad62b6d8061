# kagtac

kagtac is a time-to-digital converter hard macro on IHP SG13G2. It measures the read access time of a register file, the interval from a rising CLK to the selected Q event, over 0 to 2 ns and returns a 10-bit code with a 2.5 ps nominal step. It runs from 1.08 to 1.32 V and from -40 to 125 C, one conversion every microsecond.

A cascoded differential current source (100 uA) is steered into two 3.3 pF cap_cmim holding capacitors for exactly the window between the two edges. The holding capacitors, with all the wiring on their top plates, are then discharged into the virtual grounds of a fully differential folded-cascode OTA, so the charge I T lands on the 0.635 pF feedback capacitors whatever the routing capacitance is. A 10-bit SAR ADC with bottom-plate sampling and a StrongARM comparator digitises the result. The edge path delays the Q event by about 265 ps at tt (an rppd and cap_cmim delay; the CLK path carries a copy of the skew's inverters), so even a zero interval reaches the steering switches as a clean pulse. Outside the window both currents go to one dump node, which a shunt regulator holds at vcm, the level of the holding capacitors, so the node between the steering switches stays put when the current moves. The switch drivers sit at their pairs, and every pair gate is two stages after the edge path's window gates, so the source and sink pairs switch together. In reset the CMFB refresh capacitors toggle in every cclk cycle, which holds the output common mode, and with it the level left on C_H, at vcm. C_pre steps the output to 40 LSB below code 0, and a zero interval reads 44 to 87 codes over the corners on the extracted core. Offset and slope characterisation frames give a two-point correction, done in Tcl.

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
 tac_core (the integrator core): drivers_p, drivers_n, isrc_p, isrc_n, dump_reg, integ, ota
```

| Level | Source | Contents |
|---|---|---|
| leaf cells | `cells/*.sch` (xschem) | bias, drivers_p, drivers_n, isrc_p, isrc_n, dump_reg, integ, ota, comparator, dac_array |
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
| clk_off, clk_offd | input | characterisation edges; clk_offd follows clk_off by the ring's delay (0 or 1.6 ns) with the Q event's polarity |
| cclk | input | 16 MHz conversion clock |
| rst_n | input | asynchronous reset, active low; hold it low for at least 0.7 us after the supplies are up |
| arm | output | high during the cycle in which clk and the Q event must arrive (clk 5 to 50 ns after arm rises) |
| code9 .. code0 | output | raw code, held for one frame |
| valid | output | one cclk cycle high when a new code is out |

A frame is 16 cclk cycles. arm is high in cycle 0, the integrator transfers in cycles 1 to 5, the DAC samples at the start of cycle 6, and the ten bit decisions follow. The code of a frame comes out, with its valid pulse, in cycle 1 of the next frame. After reset the first frame only holds the integrator in reset and auto-zero, so the first valid code belongs to frame 2. A frame with no window reads 0 and a window still open when arm falls reads 1023.

## Results

The figures come from one `make check` run, the `.ci/run` on a clean clone of 6a4b84c (`signoff run` on `signoff/kagtac.toml` and `signoff/tac_core.toml`), except the q2 row (`make q2`), which was run on the schematic before the core was drawn. The frame benches (measure, zero, range, parasitic) and the core bench simulate the extracted integrator core, with the other blocks (bias, edge path, DAC, comparator, logic drivers) on their schematics. The loop, noise, source and edges benches build their circuits from the core's cells one by one and run on the cell schematics. No model exists yet. A dash marks a corner at which the row is not stated, and rows marked open are on the list in `signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench (view) | Status |
|---|---|---|---|---|---|---|---|
| error after two-point correction | at most 20 ps | 9.4 | 11.1 | 7.7 | 8.7 | measure (extracted core) | met |
| step | 2.375 to 2.625 ps | 2.560 | - | - | - | measure (extracted core) | met |
| code at 2.0 ns | at most 1022 | 850 | 775 | 778 | 943 | measure (extracted core) | met |
| frames with no valid code | 0 | 0 | 0 | 0 | 0 | measure (extracted core) | met |
| settling at the sample | at most 0.5 LSB | 0.27 | 2.97 | 0.46 | 0.07 | measure (extracted core) | open at ss_hot |
| supply power at 1 MS/s | at most 1000 uW | 820 | - | - | - | measure (extracted core) | met |
| shift for 100 fF on the switch nodes | at most 5 ps | 0.36 | - | - | - | parasitic (extracted core) | met |
| differential phase margin | at least 60 deg | 103.2 | 110.6 | 117.4 | 97.9 | loop (schematic) | met |
| common-mode phase margin | at least 60 deg | 100.7 | 104.4 | 102.6 | 93.2 | loop (schematic) | met |
| code at zero interval | 16 to 120 | 69 | 85 | 100 | 53 | zero (extracted core) | met |
| code at zero interval, 16 mismatch samples | 16 to 120 | 59 to 80 | - | - | - | zero (extracted core) | met |
| timing noise at 2 ns, estimate | at most 2 ps rms | 2.049 | - | - | - | noise (schematic) | open |
| core settling, core alone | at most 0.5 LSB | 0.21 | 3.47 | 0.47 | 0.05 | core (extracted) | open at ss_hot |
| model, logic bench, reset test, flow | | not built | | | | | open |

The project's own rows:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench (view) |
|---|---|---|---|---|---|---|
| offset frame against the 0.5 to 1.0 ns line | -2 to 2 LSB | -7.1 | -5.0 | -1.3 | -4.2 | measure (extracted core) |
| window error, CLK high for 0.4 ns | -5 to 5 ps | -3.1 | -1.0 | 0.1 | -1.9 | edges (schematic) |
| window error, 400 MHz CLK through arm | -5 to 5 ps | -3.4 | -4.8 | -2.0 | -4.0 | edges (schematic) |
| window still open when arm falls, late clk | at least 0 ps | 544 | 868 | 871 | 355 | edges (schematic) |
| window still open when arm falls, no Q | at least 0 ps | 558 | 901 | 906 | 366 | edges (schematic) |
| window at zero interval | 150 to 450 ps | 260 | 357 | 414 | 177 | edges (schematic) |
| source against sink H gates | at most 10 ps | 2.7 | 7.8 | 8.5 | 4.9 | edges (schematic) |
| control edges off their place | 0 | 0 | 0 | 0 | 0 | sequence (schematic) |
| vref droop at the comparisons, 300 ohm source | at most 0.2 mV | 0.013 | 0.018 | 0.013 | 0.009 | adc (schematic) |
| dump regulator phase margin | at least 60 deg | 71.2 | 72.1 | 65.1 | 70.8 | source (schematic) |
| switch-node step, source and sink | at most 1 mV | 0.55, 0.94 | - | - | - | source (schematic) |
| code with clk and no Q event | 1023 | 1023 | - | - | - | parasitic (extracted core) |
| code with a Q event and no clk | 0 | 0 | - | - | - | parasitic (extracted core) |
| code at 2.0 ns, iref 1 % high, vref 1 % low | at most 1022 | - | - | - | 962 | range (extracted core) |
| error with q2 rising | at most 20 ps | 8.7 | - | - | - | measure_q2 (`make q2`, schematic, before the core was drawn) |

The offset frame row is open at tt, ss_hot and ff_cold. The CMFB's common-mode margin in reset reads 125.1, 130.6, 127.6 and 114.8 degrees (loop, schematic), and over the 16 mismatch samples the output common mode at the end of reset reads -15.7 to +17.6 mV against vcm (zero, extracted core), both from the same run.

The correction's error fell from 19.4, 52.2, 15.3 and 15.7 ps (tt, ss_hot, ss_cold, ff_cold) in the run before the pair drivers were drawn at their pairs and the window chain was rebuilt. The offset frame, a zero interval, still reads a few LSB below the line through the 0.5 and 1.0 ns frames, because the steering pair's own transient after opening has not settled when a zero-interval window closes, and that row stays listed. The design notes give the single-frame runs behind the repair ("Short windows on the drawn core", "Source and sink pairs switching apart" and "Common mode in reset").

The crossings of the specification's ranges that the locked corners leave out run from `make crossings` (`crossings/kagtac_crossings.toml`), outside CI. Their results, on the schematic before the dump regulator, are in the design notes.

## Layout

The integrator core (tac_core) is drawn in Magic by `layout/tac_core.tcl` and one script per cell, which place the kit's device generators and draw the straps net by net. C_H+ and C_H- are one common-centroid array of 23.45 um units with a ring of dummies, C_F and C_pre of both halves share one array of 5.6 um units with dummies, the OTA's input pair, the regulator's pair and the mirrors are interdigitated with dummies at the ends, and each pair's drivers sit directly above it. The core measures about 543 by 245 um and passes the kit's KLayout DRC and LVS (`signoff run signoff/tac_core.toml`). `scripts/layout_png.py` renders the picture below from `build/layout/tac_core.gds`.

![tac_core layout](doc/tac_core_layout.png)

## Use

The main job runs the measure bench at the typical corner and prints the raw codes, the corrected times and the frame figures:

    make && signoff sim signoff/kagtac.toml measure --corner tt

It takes 20 to 25 minutes of wall time at each corner on the extracted core, against a plan of 15 CPU minutes.

The tests build everything, run the tcltest cases and then `signoff run` on every configuration in `signoff/`:

    make check

In `.ci/run` on a clean clone with 8 cores (6a4b84c), the whole of `make check` took 24 minutes of wall time and 162 CPU minutes (user time), against a budget of 150 CPU minutes, and ended SIGNOFF OPEN for both configurations. The figures in the tables above came out of that run. The design notes ("What a frame costs on the extracted core") show why the budget cannot be met by tuning the benches or the simulator while the frame benches simulate whole frames of the whole converter on transistors.

Two longer runs have their own targets and configurations outside `signoff/`, so CI does not run them: `make q2` repeats the measure bench with q2 rising at tt (about 15 CPU minutes), and `make crossings` runs the block benches at the crossings of the supply, temperature and passives ranges.

`signoff` is a tool the project needs. It is installed on the chip machines of this project, not fetched by the build. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the list in `signoff/pending`.

Other tools used here: xschem (netlists), Magic (layout), KLayout (GDS post-processing and the layout picture), ngspice with the kit's OSDI models, Icarus Verilog, tclsh with tcltest, GNU make.
