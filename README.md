# kagtac

kagtac is a time-to-digital converter hard macro on IHP SG13G2. It measures the read access time of a register file, the interval from a rising CLK to the selected Q event, over 0 to 2 ns and returns a 10-bit code with a 2.5 ps nominal step. It runs from 1.08 to 1.32 V and from -40 to 125 C, one conversion every microsecond.

A cascoded differential current source (100 uA) is steered into two 3.3 pF cap_cmim holding capacitors for exactly the window between the two edges. The holding capacitors, with all the wiring on their top plates, are then discharged into the virtual grounds of a fully differential folded-cascode OTA, so the charge I T lands on the 0.635 pF feedback capacitors whatever the routing capacitance is. A 10-bit SAR ADC with bottom-plate sampling and a StrongARM comparator digitises the result. The edge path delays the Q event by about 320 ps (an rppd and cap_cmim delay), so even a zero interval reaches the steering switches as a clean pulse, and C_pre takes most of that back. A zero interval reads 30 to 107 codes over the corners. Offset and slope characterisation frames give a two-point correction, done in Tcl.

## Block diagram

```
 clk ──┐                                            iref ─► bias ─► source, cascode and switch levels, vcm
 q1 ───┤  edge_path (sg13g2 stdcells)                                │
 q2 ───┼─ select, polarity, skew, capture flops ─ W ─► pair_drivers ─► isrc_p / isrc_n ─► C_H+ / C_H-
 clk_off, clk_offd ┘          ▲ arm                   (cascode, then a saturated steering pair with dummies)
                              │                                      │ sh
 cclk ─► sar_io (SystemVerilog under d_cosim) ── phases ──► integ + ota (C_F, C_pre, SC-CMFB) ─► sar_adc
                ▲                                                                                  │
                └─────────────────────────── comparator decision ◄─────────────────────────────────┘
                └─► code[9:0], valid
 tac_core (the integrator core): pair_drivers, isrc_p, isrc_n, integ, ota
```

| Level | Source | Contents |
|---|---|---|
| leaf cells | `cells/*.sch` (xschem) | bias, pair_drivers, isrc_p, isrc_n, integ, ota, comparator, dac_array |
| edge path | `spice/edge_path.spice` | kit stdcell instances |
| levels | `spice/tac_core.spice`, `tac.spice`, `sar_adc.spice`, `kagtac.spice` | hand-written SPICE |
| logic | `rtl/sar_logic.sv`, `spice/sar_io.spice` | frame sequencer and SAR register, run in ngspice through d_cosim and Icarus |
| correction | `tcl/correct.tcl` | two-point correction, run as the measure bench's post-processing |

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

All figures below come from the schematic (no layout is extracted yet, and no model exists yet) and from one run of `make check` (`signoff run signoff/kagtac.toml`) on a clean clone. A dash marks a corner at which the row is not stated. Rows marked open are on the list in `signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|---|
| error after two-point correction | at most 20 ps | 8.1 | 21.8 | 37.2 | 10.0 | measure | open |
| step | 2.375 to 2.625 ps | 2.528 | - | - | - | measure | met |
| code at 2.0 ns | at most 1022 | 850 | 803 | 793 | 937 | measure | met |
| frames with no valid code | 0 | 0 | 0 | 0 | 0 | measure | met |
| settling at the sample | at most 0.5 LSB | 0.67 | 4.2 | 0.73 | 0.11 | measure | open |
| supply power at 1 MS/s | at most 1000 uW | 856 | - | - | - | measure | met |
| shift for 100 fF on the switch nodes | at most 5 ps | 3.2 | - | - | - | parasitic | met |
| differential phase margin | at least 60 deg | 107.1 | 104.0 | 112.2 | 109.6 | loop | met |
| common-mode phase margin | at least 60 deg | 99.9 | 97.2 | 103.6 | 100.2 | loop | met |
| code at zero interval | 16 to 120 | 59 | 107 | 98 | 30 | zero | met |
| code at zero interval, 16 mismatch samples | 16 to 120 | 51 to 65 | - | - | - | zero | met |
| timing noise at 2 ns, estimate | at most 2 ps rms | 2.06 | - | - | - | noise | open |
| model, logic bench, reset test, flow | | not built | | | | | open |

The project's own rows, from the same run:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| window error, CLK high for 0.4 ns | -5 to 5 ps | -0.9 | -1.7 | -9.5 (open) | -0.5 | edges |
| window error, 400 MHz CLK through arm | -5 to 5 ps | -3.0 | -2.9 | -8.8 (open) | 0.1 | edges |
| window still open when arm falls, late clk | at least 0 ps | 564 | 893 | 894 | 371 | edges |
| window still open when arm falls, no Q | at least 0 ps | 579 | 927 | 928 | 383 | edges |
| window at zero interval | 150 to 450 ps | 317 | 418 | 386 | 233 | edges |
| control edges off their place | 0 | 0 | 0 | 0 | 0 | sequence |
| switch-node step, source and sink | at most 1 mV | 0.49, 0.67 | - | - | - | source |
| error with q2 rising | at most 20 ps | 8.1 | - | - | - | measure_q2 |

The measure bench at tt reads 103.6, 508.1, 1003.5, 1400.3 and 1799.7 ps for intervals of 0.1, 0.5, 1.0, 1.4 and 1.8 ns after correction.

## Use

The main job runs the measure bench at the typical corner and prints the raw codes, the corrected times and the frame figures:

    make && signoff sim signoff/kagtac.toml measure --corner tt

It takes about 14 minutes of one CPU at tt and 16 at ss_cold (two runs side by side on a shared 8-core machine), against a plan of 15.

The tests build everything, run the tcltest cases and then `signoff run` on every configuration in `signoff/`:

    make check

On 8 cores the whole run took 40 minutes of wall time and 214 CPU minutes, and ended SIGNOFF OPEN.

`signoff` is a tool the project needs. It is installed on the chip machines of this project, not fetched by the build. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the list in `signoff/pending`.

Other tools used here: xschem (netlists), ngspice with the kit's OSDI models, Icarus Verilog, tclsh with tcltest, GNU make.
