* kagtac model: DAC weights from the top plates after one sample at zero input
.include header.spice
.include cells.spice
.include kit_extra.spice
.include solver.spice
.include levels.spice
.param tc=62.5n tr=30p vrefv=0.40
.csparam vdd={vdd} tc={tc}

* Supplies
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 0.1
vddd vddd_src 0 {vdd}
rddd vddd_src vddd 0.1

* Reference through the largest source impedance that the Ports table allows
vref vref_src 0 {vrefv}
rref vref_src vref 300

* vcm from two 50 kohm rppd and 5 pF, as in the bias block
xrcm1 vdda vcm 0 rppd w=0.5e-6 l=96e-6 m=1 b=0
xrcm2 vcm 0 0 rppd w=0.5e-6 l=96e-6 m=1 b=0
xccm vcm 0 cap_cmim w=58e-6 l=58e-6 m=1

* Zero differential input through 1 kohm, like the OTA output
vin in_src 0 {vdd/2}
rinp in_src inp 1k
rinn in_src inn 1k

* Phases. The run starts in tracking, top opens at 6.0 (the sample) and trk at
* 6.5. From 7.0 the code is 0, and bit k alone is on from 8 + k to 8.5 + k.
vtop top_src 0 pwl(0 {vdd} {6*tc} {vdd} {6*tc + tr} 0)
rtop top_src top 50
vtopb topb_src 0 pwl(0 0 {6*tc} 0 {6*tc + tr} {vdd})
rtopb topb_src topb 50
vtrk trk_src 0 pwl(0 {vdd} {6.5*tc} {vdd} {6.5*tc + tr} 0)
rtrk trk_src trk 50
vtrkb trkb_src 0 pwl(0 0 {6.5*tc} 0 {6.5*tc + tr} {vdd})
rtrkb trkb_src trkb 50
vclkc clkc 0 0

.subckt single_bit hi lo k=0
vhi hi_src 0 pwl(0 0 {(8 + k)*tc} 0 {(8 + k)*tc + tr} {vdd} {(8.5 + k)*tc} {vdd} {(8.5 + k)*tc + tr} 0)
rhi hi_src hi 50
vlo lo_src 0 pwl(0 0 {7*tc} 0 {7*tc + tr} {vdd} {(8 + k)*tc} {vdd} {(8 + k)*tc + tr} 0
+ {(8.5 + k)*tc} 0 {(8.5 + k)*tc + tr} {vdd})
rlo lo_src lo 50
.ends single_bit
xb9 hi9 lo9 single_bit k=9
xb8 hi8 lo8 single_bit k=8
xb7 hi7 lo7 single_bit k=7
xb6 hi6 lo6 single_bit k=6
xb5 hi5 lo5 single_bit k=5
xb4 hi4 lo4 single_bit k=4
xb3 hi3 lo3 single_bit k=3
xb2 hi2 lo2 single_bit k=2
xb1 hi1 lo1 single_bit k=1
xb0 hi0 lo0 single_bit k=0

xadc vdda 0 vddd 0 vref vcm inp inn top topb trk trkb
+ hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 clkc cmp sar_adc
xload cmpb cmp vddd 0 sg13g2_inv_1

.control
set num_threads=1
save xadc.topp xadc.topn vref
let tend = 18 * tc
tran 0.2n $&tend
let diff = v(xadc.topp) - v(xadc.topn)

* Step of the top-plate difference as bit k comes on, read 2 ns before and
* 25 ns after. The top plates leak towards vcm at 125 C by some tenths of an
* LSB a cycle, so the drift over the 20 ns before the step is read as well
* and taken off.
foreach k 0 1 2 3 4 5 6 7 8 9
  let on = (8 + $k) * tc
  let at = on - 22n
  meas tran prior$k find diff at=$&at
  let at = on - 2n
  meas tran before$k find diff at=$&at
  let at = on + 25n
  meas tran after$k find diff at=$&at
end
let drift_ratio = 27 / 20
echo "drift_ratio = $&drift_ratio"
meas tran vref_mean avg v(vref) from=$&tc to=$&tend
echo "vref_mean = $&vref_mean"

* Top-plate common mode at code 0, for the comparator run
let common = (v(xadc.topp) + v(xadc.topn)) / 2
let at = 7.9 * tc
meas tran top_common find common at=$&at
.endc
.end
