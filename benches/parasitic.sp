* kagtac parasitic: a 1 ns frame with and without 100 fF on the node between the steering switches
.include frame_rig.spice

* a 1 ns interval in frame 2, q1 falling
.param ta=20n t2={t0+tf+ta} tw=1n
vclk clk_src 0 pwl(0 0 {t2} 0 {t2+tr} {vdd} {t2+10n} {vdd} {t2+10n+tr} 0)
rclk clk_src clk 50
vq1 q1_src 0 pwl(0 0 300n {vdd} {t2+tw} {vdd} {t2+tw+tr} 0 {t2+200n} 0 {t2+200n+tr} {vdd})
rq1 q1_src q1 50
vq2 q2_src 0 pwl(0 0 300n {vdd})
rq2 q2_src q2 50
vcoff coff_src 0 0
rcoff coff_src clk_off 50
vcoffd coffd_src 0 pwl(0 0 300n {vdd})
rcoffd coffd_src clk_offd 50
vsel selq_src 0 0
rsel selq_src selq 50
vqr qrise_src 0 0
rqr qrise_src qrise 50
vm0 m0_src 0 0
rm0 m0_src mode0 50
vm1 m1_src 0 0
rm1 m1_src mode1 50

* Added wiring on both sides' switch nodes
.param cpar=0
cxp xdut.xtac.xcore.xsource.xp vdda {cpar}
cxn xdut.xtac.xcore.xsink.xn vssa {cpar}

.csparam vdd={vdd} t0={t0} tf={tf} tck={tck}

.control
save xdut.outp xdut.outn
let tsample = t0 + tf + 6 * tck - 0.3n
tran 0.1n $&tsample uic
let vout = v(xdut.outn) - v(xdut.outp)
meas tran clean find vout at=$&tsample
set clean_volts = $&clean
alterparam cpar = 100f
reset
tran 0.1n $&tsample uic
let vout = v(xdut.outn) - v(xdut.outp)
meas tran loaded find vout at=$&tsample

* The code step at the typical corner is 2.5 ps
let shift_lsb = (loaded - $clean_volts) / (0.8 / 1024)
let shift_ps = abs(shift_lsb) * 2.5
echo "shift_lsb = $&shift_lsb"
echo "shift_ps = $&shift_ps"
.endc
.end
