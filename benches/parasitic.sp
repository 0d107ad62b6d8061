* kagtac parasitic: three 1 ns frames, the middle one with 100 fF on both switch nodes between the steering switches
.include frame_rig.spice

* 1 ns intervals in frames 2, 3 and 4, q1 falling
.param ta=20n tw=1n
.param t2={t0+tf+ta} t3={t0+2*tf+ta} t4={t0+3*tf+ta}
vclk clk_src 0 pwl(0 0
+ {t2} 0 {t2+tr} {vdd} {t2+10n} {vdd} {t2+10n+tr} 0
+ {t3} 0 {t3+tr} {vdd} {t3+10n} {vdd} {t3+10n+tr} 0
+ {t4} 0 {t4+tr} {vdd} {t4+10n} {vdd} {t4+10n+tr} 0)
rclk clk_src clk 50
vq1 q1_src 0 pwl(0 0 300n {vdd}
+ {t2+tw} {vdd} {t2+tw+tr} 0 {t2+200n} 0 {t2+200n+tr} {vdd}
+ {t3+tw} {vdd} {t3+tw+tr} 0 {t3+200n} 0 {t3+200n+tr} {vdd}
+ {t4+tw} {vdd} {t4+tw+tr} 0 {t4+200n} 0 {t4+200n+tr} {vdd})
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

* Added wiring, switched in during frame 2's reset and out during frame 3's,
* so frames 2 and 4 bracket frame 3 and any drift between frames cancels.
* Only one transient can run, because the co-simulated logic does not restart.
.param ton={t0+tf+10*tck} toff={t0+2*tf+10*tck}
vswitch swctl 0 pwl(0 0 {ton} 0 {ton+tr} 1 {toff} 1 {toff+tr} 0)
sxp xdut.xtac.xcore.xsource.xp cxp swctl 0 wiring
sxn xdut.xtac.xcore.xsink.xn cxn swctl 0 wiring
.model wiring sw vt=0.5 vh=0.1 ron=1 roff=1e12
cxp cxp vdda 100f
cxn cxn vssa 100f

.csparam vdd={vdd} t0={t0} tf={tf} tck={tck}

.control
save xdut.outp xdut.outn
let tend = t0 + 3 * tf + 6 * tck
tran 1n $&tend uic
let vout = v(xdut.outn) - v(xdut.outp)
let ts2 = t0 + tf + 6 * tck - 0.3n
let ts3 = ts2 + tf
let ts4 = ts3 + tf
meas tran clean_before find vout at=$&ts2
meas tran loaded find vout at=$&ts3
meas tran clean_after find vout at=$&ts4

* The code step at the typical corner is 2.5 ps
let shift_lsb = (loaded - (clean_before + clean_after) / 2) / (0.8 / 1024)
let shift_ps = abs(shift_lsb) * 2.5
echo "shift_lsb = $&shift_lsb"
echo "shift_ps = $&shift_ps"
.endc
.end
