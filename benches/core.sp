* kagtac core: the integrator core alone, settling after a 2 ns window, fed from the bias block and phase drivers
.include ../build/xschem/bias.spice
.include ../build/xschem/dac_array.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.param vdd=1.2 tck=62.5n tr=30p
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
* Frame A starts at ta (a 0.3 ns window, a zero interval with its skew) and
* frame B at tb (a 2.3 ns window). Cycle n of a frame starts at n tck.
.param t0={9.5*tck} ta={t0} tb={t0+16*tck} tw=20n
.param wa=0.3n wb=2.3n
.csparam ta={ta} tb={tb}

* Phases as the logic drives them
* sh low 15.5 to 1.0, rs high 6.5 to 15.0, pre high 1.0 to 6.5,
* top high 1.5 to 6.0, trk high 1.5 to 6.5, DAC bottom plates to vssa 7.0 to 16.0
vsh sh_src 0 pwl(0 {vdd} {ta-0.5*tck} {vdd} {ta-0.5*tck+tr} 0 {ta+tck} 0 {ta+tck+tr} {vdd}
+ {tb-0.5*tck} {vdd} {tb-0.5*tck+tr} 0 {tb+tck} 0 {tb+tck+tr} {vdd})
vrs rs_src 0 pwl(0 {vdd} {ta-tck} {vdd} {ta-tck+tr} 0 {ta+6.5*tck} 0 {ta+6.5*tck+tr} {vdd}
+ {tb-tck} {vdd} {tb-tck+tr} 0 {tb+6.5*tck} 0 {tb+6.5*tck+tr} {vdd})
vpre pre_src 0 pwl(0 0 {ta+tck} 0 {ta+tck+tr} {vdd} {ta+6.5*tck} {vdd} {ta+6.5*tck+tr} 0
+ {tb+tck} 0 {tb+tck+tr} {vdd} {tb+6.5*tck} {vdd} {tb+6.5*tck+tr} 0)
vtop top_src 0 pwl(0 0 {ta+1.5*tck} 0 {ta+1.5*tck+tr} {vdd} {ta+6*tck} {vdd} {ta+6*tck+tr} 0
+ {tb+1.5*tck} 0 {tb+1.5*tck+tr} {vdd} {tb+6*tck} {vdd} {tb+6*tck+tr} 0)
vtrk trk_src 0 pwl(0 0 {ta+1.5*tck} 0 {ta+1.5*tck+tr} {vdd} {ta+6.5*tck} {vdd} {ta+6.5*tck+tr} 0
+ {tb+1.5*tck} 0 {tb+1.5*tck+tr} {vdd} {tb+6.5*tck} {vdd} {tb+6.5*tck+tr} 0)
* cmr high in the first half of reset cycles 7 to 14, from the start and in frame A
vcmr cmr_src cmr_frame pulse(0 {vdd} {0.5*tck} {tr} {tr} {0.5*tck-tr} {tck} 8)
vcmra cmr_frame 0 pulse(0 {vdd} {ta+7*tck} {tr} {tr} {0.5*tck-tr} {tck} 8)
vlo lo_src 0 pwl(0 {vdd} {ta+1.5*tck} {vdd} {ta+1.5*tck+tr} 0 {ta+7*tck} 0 {ta+7*tck+tr} {vdd}
+ {tb+1.5*tck} {vdd} {tb+1.5*tck+tr} 0 {tb+7*tck} 0 {tb+7*tck+tr} {vdd})

* Window in cycle 0, 20 ns after the frame starts
vwin win_src 0 pwl(0 0 {ta+tw} 0 {ta+tw+tr} {vdd} {ta+tw+wa} {vdd} {ta+tw+wa+tr} 0
+ {tb+tw} 0 {tb+tw+tr} {vdd} {tb+tw+wb} {vdd} {tb+tw+wb+tr} 0)

* Phase drivers: complements from one inverter each, buf_8 as in the logic's drivers
.subckt phasedrv src out outb vddd
r1 src in 50
xinv inb in vddd 0 sg13g2_inv_2
xd out in vddd 0 sg13g2_buf_8
xdb outb inb vddd 0 sg13g2_buf_8
.ends phasedrv
xsh sh_src sh shb vddd phasedrv
xrs rs_src rs rsb vddd phasedrv
xcmr cmr_src cmr cmrb vddd phasedrv
xpre pre_src pre preb vddd phasedrv
xtop top_src top topb vddd phasedrv
xtrk trk_src trk trkb vddd phasedrv
xlo lo_src lo lon vddd phasedrv

* Window drivers as at the end of the edge path: w and its complement into inverters
rwin win_src win 50
xwinb winb win vddd 0 sg13g2_inv_4
xwph wph winb vddd 0 sg13g2_inv_8
xwpd wpd win vddd 0 sg13g2_inv_8
xwnh wnh win vddd 0 sg13g2_inv_4
xwnd wnd winb vddd 0 sg13g2_inv_4

* The core and its next stage, the two DAC arrays
xcore vdda 0 vbp vcp vswp vbn vcn vswn vcm iota vref wph wpd wnh wnd sh shb rs rsb cmr cmrb pre preb outp outn tac_core
xdacp vdda 0 vref vcmd outp topp top topb trk trkb
+ 0 0 0 0 0 0 0 0 0 0 lo lo lo lo lo lo lo lo lo lo dac_array
xdacn vdda 0 vref vcmd outn topn top topb trk trkb
+ 0 0 0 0 0 0 0 0 0 0 lo lo lo lo lo lo lo lo lo lo dac_array

.control
save outp outn vcm
let tend = tb + 6.2 * tck
tran 0.5n $&tend
let vout = v(outn) - v(outp)
let lsb = 0.8 / 1024

* Output a cycle before and just before each DAC sample
let sa = ta + 6 * tck - 0.3n
let sb = tb + 6 * tck - 0.3n
let pa = sa - tck
let pb = sb - tck
meas tran vs_a find vout at=$&sa
meas tran vb_a find vout at=$&pa
meas tran vs_b find vout at=$&sb
meas tran vb_b find vout at=$&pb
let settle_zero_lsb = abs(vs_a - vb_a) / lsb
let settle_lsb = abs(vs_b - vb_b) / lsb
let swing_lsb = (vs_b - vs_a) / lsb
echo "settle_zero_lsb = $&settle_zero_lsb"
echo "swing_lsb = $&swing_lsb"
echo "settle_lsb = $&settle_lsb"

* Output common mode against vcm just before rs opens, frames A and B
let vcmo = (v(outp) + v(outn)) / 2 - v(vcm)
let ea = ta - tck - 0.3n
let eb = tb - tck - 0.3n
meas tran cm_a find vcmo at=$&ea
meas tran cm_b find vcmo at=$&eb
let cm_offset_first_mv = cm_a * 1000
let cm_offset_mv = cm_b * 1000
echo "cm_offset_first_mv = $&cm_offset_first_mv"
echo "cm_offset_mv = $&cm_offset_mv"
.endc
.end
