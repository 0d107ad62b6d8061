* kagtac frame rig: models, netlists, supplies, references, cclk, rst_n and the macro with its loads
.include ../build/xschem/bias.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/dac_array.spice
.include ../spice/edge_path.spice
.include ../build/tac_core_drawn.spice
.include ../spice/tac.spice
.include ../spice/sar_adc.spice
.include ../spice/sar_io.spice
.include ../spice/kagtac.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.param vdd=1.2

* ngspice cuts trtol from 7 to 1 for the whole circuit when XSPICE devices are present.
* The decks set xtrtol=4 and chgtol is cut by the same factor, so the charge floor of the
* truncation error, which the sub-LSB results depend on, stays where it was.
.option chgtol=2.5e-15
* rshunt and cshunt put 1 Tohm and 0.5 fF from every node to ground. Without them
* the measure bench stops with "timestep too small" while the comparator integrates,
* at one corner or another as rounding falls.
.option rshunt=1e12 cshunt=5e-16
.param tck=62.5n t0=1.135u tf=1u tr=30p

* Supplies and references
* Everything starts from zero, so the OTA, CMFB and bias come up from uncharged capacitors.
* 0.1 ohm supply leads, so the comparator's switching current meets a real source
vdda vdda_src 0 pwl(0 0 300n {vdd})
rdda vdda_src vdda 0.1
vddd vddd_src 0 pwl(0 0 300n {vdd})
rddd vddd_src vddd 0.1
vssa vssa_src 0 0
rssa vssa_src vssa 0.1
vssd vssd_src 0 0
rssd vssd_src vssd 0.1
iref 0 iref pwl(0 0 300n 10u)
riref iref 0 100meg
* vref through the largest source impedance that the Ports table allows
vref vref_src 0 pwl(0 0 300n 0.4)
rref vref_src vref 300

* Clocks and reset
* cclk pauses for nine cycles in the middle of the reset hold, where the logic only waits
* and its reset is asynchronous. Each cclk edge costs about as many timepoints as an edge
* in a conversion.
vcclk cclk_src cclk_late pulse(0 {vdd} 10n {tr} {tr} {tck/2-tr} {tck} 6)
vcclk_late cclk_late 0 pulse(0 {vdd} {10n+15*tck} {tr} {tr} {tck/2-tr} {tck})
rcclk cclk_src cclk 50
* rst_n stays low for 0.7 us after the supplies are up, the minimum of the Ports table,
* so the gate-line filters settle through their bypasses during reset
vrst rst_src 0 pwl(0 0 1.02u 0 {1.02u+tr} {vdd})
rrst rst_src rst_n 50

xdut vdda vssa vddd vssd iref vref clk q1 q2 selq qrise mode1 mode0 clk_off clk_offd cclk rst_n arm
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid kagtac

* Output loads
cl9 code9 0 10f
cl8 code8 0 10f
cl7 code7 0 10f
cl6 code6 0 10f
cl5 code5 0 10f
cl4 code4 0 10f
cl3 code3 0 10f
cl2 code2 0 10f
cl1 code1 0 10f
cl0 code0 0 10f
clv valid 0 10f
cla arm 0 10f

* Step guard. A time step of 0.5 to 1 ns into the comparator's regeneration can fail
* Newton, and every shorter retry from that point then failed too, which ended runs with
* "timestep too small" (design notes, "Frame benches close to a timestep stop"). While
* the comparator is clocked (clkb low) and its latch has not resolved (oa and ob less
* than half a supply apart), this 1 pF dummy follows a 200 MHz sine, so the truncation
* error control holds the step near 0.2 ns. Otherwise its source is zero. It reads
* three comparator nets and loads none of them.
bguard sguard 0 v = (1 - v(xdut.xadc.xcmp.clkb)/{vdd}) * max(0, 1 - abs(v(xdut.xadc.xcmp.oa) - v(xdut.xadc.xcmp.ob))/(0.5*{vdd})) * sin(2*3.14159265*200e6*time)
cguard sguard 0 1p
