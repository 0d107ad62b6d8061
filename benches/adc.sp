kagtac adc: one bottom-plate sample, then two SAR trial codes either side of the input
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/dac_array.spice
.include ../spice/sar_adc.spice
.option method=gear reltol=1e-4

.param vdd=1.2
.param vrefv=0.40
.param vd=-0.1234
.param tc=62.5n
.param tr=30p

* Trial codes. Both dummy units sit at vssa in conversion, so trial T flips at
* 512*(1 + vd/vref) = T + 0.5 and the code the SAR keeps is one below the rounded value.
.param codex={512*(1 + vd/vrefv)}
.param code={floor(codex - 0.5)}
.param codea={code - 2}
.param codeb={code + 2}
.func bit(c, i) {floor(c/pow(2, i)) - 2*floor(c/pow(2, i + 1))}

* trial A as a node voltage, for the control block
vcodea codea_value 0 {codea}

* Supplies. The 0.1 ohm leads avoid a timestep-too-small stop that the ideal
* sources give at the first comparator evaluation.
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 0.1
vddd vddd_src 0 {vdd}
rddd vddd_src vddd 0.1

* Reference through the largest source impedance that the Ports table allows
vref vref_src 0 {vrefv}
rref vref_src vref 300

* vcm from two 50 kohm rppd and 5 pF, as in the bias block. vdiv carries the
* divider current so that it can be left out of the comparator energy.
vdiv vdda divider 0
xrcm1 divider vcm 0 rppd w=0.5e-6 l=96e-6 m=1 b=0
xrcm2 vcm 0 0 rppd w=0.5e-6 l=96e-6 m=1 b=0
xccm vcm 0 cap_cmim w=58e-6 l=58e-6 m=1

* input, 1 kohm like the OTA output
vinp inp_src 0 {vdd/2 + vd/2}
rinp inp_src inp 1k
vinn inn_src 0 {vdd/2 - vd/2}
rinn inn_src inn 1k

* Phases. The run starts in tracking. top opens at 6.0 (the sample),
* trk at 6.5, trial A is applied at 7.0 and trial B at 8.0.
vtop top_src 0 pwl(0 {vdd} {6*tc} {vdd} {6*tc + tr} 0)
rtop top_src top 50
vtopb topb_src 0 pwl(0 0 {6*tc} 0 {6*tc + tr} {vdd})
rtopb topb_src topb 50
vtrk trk_src 0 pwl(0 {vdd} {6.5*tc} {vdd} {6.5*tc + tr} 0)
rtrk trk_src trk 50
vtrkb trkb_src 0 pwl(0 0 {6.5*tc} 0 {6.5*tc + tr} {vdd})
rtrkb trkb_src trkb 50
vclkc clkc_src 0 pwl(0 0 {7.5*tc} 0 {7.5*tc + tr} {vdd} {8*tc} {vdd} {8*tc + tr} 0
+ {8.5*tc} 0 {8.5*tc + tr} {vdd} {9*tc} {vdd} {9*tc + tr} 0)
rclkc clkc_src clkc 50

* DAC bits, 0 while tracking, then trial A and trial B
.subckt trial out a=0 b=0
v1 src 0 pwl(0 0 {7*tc} 0 {7*tc + tr} {a*vdd} {8*tc} {a*vdd} {8*tc + tr} {b*vdd})
r1 src out 50
.ends trial
xhi9 hi9 trial a={bit(codea, 9)} b={bit(codeb, 9)}
xhi8 hi8 trial a={bit(codea, 8)} b={bit(codeb, 8)}
xhi7 hi7 trial a={bit(codea, 7)} b={bit(codeb, 7)}
xhi6 hi6 trial a={bit(codea, 6)} b={bit(codeb, 6)}
xhi5 hi5 trial a={bit(codea, 5)} b={bit(codeb, 5)}
xhi4 hi4 trial a={bit(codea, 4)} b={bit(codeb, 4)}
xhi3 hi3 trial a={bit(codea, 3)} b={bit(codeb, 3)}
xhi2 hi2 trial a={bit(codea, 2)} b={bit(codeb, 2)}
xhi1 hi1 trial a={bit(codea, 1)} b={bit(codeb, 1)}
xhi0 hi0 trial a={bit(codea, 0)} b={bit(codeb, 0)}
xlo9 lo9 trial a={1 - bit(codea, 9)} b={1 - bit(codeb, 9)}
xlo8 lo8 trial a={1 - bit(codea, 8)} b={1 - bit(codeb, 8)}
xlo7 lo7 trial a={1 - bit(codea, 7)} b={1 - bit(codeb, 7)}
xlo6 lo6 trial a={1 - bit(codea, 6)} b={1 - bit(codeb, 6)}
xlo5 lo5 trial a={1 - bit(codea, 5)} b={1 - bit(codeb, 5)}
xlo4 lo4 trial a={1 - bit(codea, 4)} b={1 - bit(codeb, 4)}
xlo3 lo3 trial a={1 - bit(codea, 3)} b={1 - bit(codeb, 3)}
xlo2 lo2 trial a={1 - bit(codea, 2)} b={1 - bit(codeb, 2)}
xlo1 lo1 trial a={1 - bit(codea, 1)} b={1 - bit(codeb, 1)}
xlo0 lo0 trial a={1 - bit(codea, 0)} b={1 - bit(codeb, 0)}

xadc vdda 0 vddd 0 vref vcm inp inn top topb trk trkb
+ hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 clkc cmp sar_adc

* next stage: a stdcell input and its wire
xload cmpb cmp vddd 0 sg13g2_inv_1
xwire cmp 0 cparasitic c=10f

* Start the set-reset latch low, so the first decision is a visible edge.
.ic v(xadc.decision)=0

.tran 20p {9.25*tc}
.save v(cmp) v(clkc) v(vref) v(vdda) v(xadc.topp) v(xadc.topn) v(codea_value) i(vdda) i(vddd) i(vref) i(vdiv)

.control
run

* Decisions, read just before clkc falls. The times below follow tc = 62.5 ns.
meas tran supply find v(vdda) at=1n
meas tran level_below find v(cmp) at=499n
meas tran level_above find v(cmp) at=561.5n
let cmp_below = level_below gt 0.5*supply
let cmp_above = level_above gt 0.5*supply
print cmp_below cmp_above

* clkc to cmp at half supply, both decisions must toggle cmp
meas tran delay_below trig v(clkc) val=0.5*supply rise=1 targ v(cmp) val=0.5*supply rise=1 td=468n
meas tran delay_above trig v(clkc) val=0.5*supply rise=2 targ v(cmp) val=0.5*supply fall=1 td=531n
let decision_ns = 1e9*max(delay_below, delay_above)
print decision_ns

* vref at each comparison, and its deepest dip after trial A
meas tran vref_below find v(vref) at=468.7n
meas tran vref_above find v(vref) at=531.2n
meas tran vref_min min v(vref) from=437n to=578n
let vref_droop_mv = 1e3*(0.40 - min(vref_below, vref_above))
let vref_dip_mv = 1e3*(0.40 - vref_min)
print vref_droop_mv vref_dip_mv

* top-plate difference at each comparison gives the DAC gain and the sampled input
meas tran topp_below find v(xadc.topp) at=468.7n
meas tran topn_below find v(xadc.topn) at=468.7n
meas tran topp_above find v(xadc.topp) at=531.2n
meas tran topn_above find v(xadc.topn) at=531.2n
let diff_below = topp_below - topn_below
let diff_above = topp_above - topn_above
let top_diff_below_mv = 1e3*diff_below
let top_diff_above_mv = 1e3*diff_above
meas tran codea find v(codea_value) at=1n
let vref_mean = (vref_below + vref_above)/2
let dac_gain = (diff_above - diff_below)/(vref_mean*8/1024)
let sampled_diff_mv = 1e3*(vref_mean*(2*codea - 1023)/1024 - diff_below/dac_gain)
let code_exact = 512*(1 + sampled_diff_mv/1e3/vref_mean)
print top_diff_below_mv top_diff_above_mv dac_gain sampled_diff_mv code_exact

* energy: one comparator cycle from vdda and vddd less the divider, and vref over both trials
meas tran charge_cmp integ i(vdda) from=468.75n to=531.25n
meas tran charge_div integ i(vdiv) from=468.75n to=531.25n
meas tran charge_buf integ i(vddd) from=468.75n to=531.25n
meas tran charge_ref integ i(vref) from=437.5n to=578n
let cmp_energy_pj = -1e12*supply*(charge_cmp + charge_div + charge_buf)
let vref_charge_fc = -1e15*charge_ref
print cmp_energy_pj vref_charge_fc
.endc
.end
