* kagtac model: edge path and integrator core at four intervals, for the slope, skew and pedestal
.include header.spice
.include cells.spice
.include kit_extra.spice
.include solver.spice
.include levels.spice
.param tck=62.5n tr=30p
.csparam vdd={vdd} tck={tck}

* Supplies and references
* The run starts at the operating point in the reset phase (cycle 6.5 of a frame).
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 0.1
vddd vddd_src 0 {vdd}
rddd vddd_src vddd 0.1
iref 0 iref 10u
riref iref 0 100meg
vref vref_src 0 0.4
rref vref_src vref 300
xcref vref 0 cap_cmim w=40e-6 l=40e-6 m=4
vrst rst 0 {vdd}
xbias vdda 0 iref rst vbp vcp vswp vbn vcn vswn vcm vcmd iota bias

* Frame timing
* Four frames start at ta + n tf, each with clk 20 ns into cycle 0 and q1
* falling one interval later. Cycle n of a frame starts at n tck.
.param t0={9.5*tck} ta={t0} tf={16*tck} tw=20n
.param interval_1=0.2n interval_2=0.8n interval_3=1.4n interval_4=2.0n
.csparam ta={ta} tf={tf} interval_1={interval_1} interval_2={interval_2} interval_3={interval_3} interval_4={interval_4}

* Phases as the logic drives them, repeating every frame
* arm high 0 to 1.0, sh low 15.5 to 1.0, rs high 6.5 to 15.0, pre high 1.0 to 6.5,
* top high 1.5 to 6.0, trk high 1.5 to 6.5, DAC bottom plates to vssa 7.0 to 16.0,
* cmr high in the first half of reset cycles 7 to 14, and from the start
varm arm_src 0 pulse(0 {vdd} {ta} {tr} {tr} {tck-tr} {tf})
vsh sh_src 0 pulse({vdd} 0 {ta-0.5*tck} {tr} {tr} {1.5*tck-tr} {tf})
vrs rs_src 0 pulse({vdd} 0 {ta-tck} {tr} {tr} {7.5*tck-tr} {tf})
vpre pre_src 0 pulse(0 {vdd} {ta+tck} {tr} {tr} {5.5*tck-tr} {tf})
vtop top_src 0 pulse(0 {vdd} {ta+1.5*tck} {tr} {tr} {4.5*tck-tr} {tf})
vtrk trk_src 0 pulse(0 {vdd} {ta+1.5*tck} {tr} {tr} {5*tck-tr} {tf})
vlo lo_src 0 pulse({vdd} 0 {ta+1.5*tck} {tr} {tr} {5.5*tck-tr} {tf})
vhalf cmr_half 0 pulse(0 {vdd} {0.5*tck} {tr} {tr} {0.5*tck-tr} {tck})
vgate cmr_gate 0 pulse({vdd} 0 {8.25*tck} {tr} {tr} {8*tck-tr} {tf})
bcmr cmr_src 0 v={v(cmr_half) * v(cmr_gate) / vdd}

* Phase drivers as in the logic, a control and its complement from the same
* instant, each through its own buf_8
.subckt phasedrv src out outb vddd
bbar srcb 0 v={vdd - v(src)}
xd out src vddd 0 sg13g2_buf_8
xdb outb srcb vddd 0 sg13g2_buf_8
.ends phasedrv
xsh sh_src sh shb vddd phasedrv
xrs rs_src rs rsb vddd phasedrv
xcmr cmr_src cmr cmrb vddd phasedrv
xpre pre_src pre preb vddd phasedrv
xtop top_src top topb vddd phasedrv
xtrk trk_src trk trkb vddd phasedrv
xlo lo_src lo lon vddd phasedrv
rarm arm_src arm_in 50
xarm arm arm_in vddd 0 sg13g2_buf_2

* Edges through 50 ohm: clk rises, q1 falls one interval later
.param c1={ta+tw} c2={ta+tf+tw} c3={ta+2*tf+tw} c4={ta+3*tf+tw}
vclk clk_src 0 pulse(0 {vdd} {ta+tw} {tr} {tr} {10n-tr} {tf})
rclk clk_src clk 50
vq1 q1_src 0 pwl(0 {vdd} {c1+interval_1} {vdd} {c1+interval_1+tr} 0 {c1+200n} 0 {c1+200n+tr} {vdd}
+ {c2+interval_2} {vdd} {c2+interval_2+tr} 0 {c2+200n} 0 {c2+200n+tr} {vdd}
+ {c3+interval_3} {vdd} {c3+interval_3+tr} 0 {c3+200n} 0 {c3+200n+tr} {vdd}
+ {c4+interval_4} {vdd} {c4+interval_4+tr} 0 {c4+200n} 0 {c4+200n+tr} {vdd})
rq1 q1_src q1 50

* Idle pins: q2 and clk_offd high, the static pins low
vq2 q2 0 {vdd}
vcoff clk_off 0 0
vcoffd clk_offd 0 {vdd}
vsel selq 0 0
vqr qrise 0 0
vm0 mode0 0 0
vm1 mode1 0 0

* Edge path and core, with the two DAC arrays as the next stage
xtac vddd 0 vdda 0 vbp vcp vswp vbn vcn vswn vcm iota vref clk q1 q2 clk_off clk_offd selq qrise mode1 mode0
+ arm rs wopen wlive sh shb rsb cmr cmrb pre preb outp outn tac
xdacp vdda 0 vref vcmd outp topp top topb trk trkb
+ 0 0 0 0 0 0 0 0 0 0 lo lo lo lo lo lo lo lo lo lo dac_array
xdacn vdda 0 vref vcmd outn topn top topb trk trkb
+ 0 0 0 0 0 0 0 0 0 0 lo lo lo lo lo lo lo lo lo lo dac_array

.control
set num_threads=1
save outp outn xtac.wph
let tend = ta + 3 * tf + 6.2 * tck
tran 0.5n $&tend
let vout = v(outn) - v(outp)
let half = vdd / 2

* Window at the source H gate driver input, and the output at the sample and
* three half cycles before it
foreach n 1 2 3 4
  let from = ta + ($n - 1) * tf + 10n
  meas tran open_$n when v(xtac.wph)=$&half rise=1 from=$&from
  meas tran close_$n when v(xtac.wph)=$&half fall=1 from=$&from
  let sample = ta + ($n - 1) * tf + 6 * tck - 0.3n
  foreach back 0 1 2 3
    let at = sample - $back * tck / 2
    meas tran v$n$back find vout at=$&at
  end
end
echo "interval_1 = $&interval_1"
echo "interval_2 = $&interval_2"
echo "interval_3 = $&interval_3"
echo "interval_4 = $&interval_4"
echo "cycle = $&tck"
.endc
.end
