* kagtac parasitic: three 1 ns frames, the middle one with 100 fF on both switch nodes between the steering switches,
* then a frame with no Q event and one with no clk
.include frame_rig.spice

* 1 ns intervals in frames 2, 3 and 4, q1 falling. Frame 5 has clk and no Q event,
* frame 6 a Q event and no clk.
.param ta=20n tw=1n
.param t2={t0+tf+ta} t3={t0+2*tf+ta} t4={t0+3*tf+ta} t5={t0+4*tf+ta} t6={t0+5*tf+ta}
vclk clk_src 0 pwl(0 0
+ {t2} 0 {t2+tr} {vdd} {t2+10n} {vdd} {t2+10n+tr} 0
+ {t3} 0 {t3+tr} {vdd} {t3+10n} {vdd} {t3+10n+tr} 0
+ {t4} 0 {t4+tr} {vdd} {t4+10n} {vdd} {t4+10n+tr} 0
+ {t5} 0 {t5+tr} {vdd} {t5+10n} {vdd} {t5+10n+tr} 0)
rclk clk_src clk 50
vq1 q1_src 0 pwl(0 0 300n {vdd}
+ {t2+tw} {vdd} {t2+tw+tr} 0 {t2+200n} 0 {t2+200n+tr} {vdd}
+ {t3+tw} {vdd} {t3+tw+tr} 0 {t3+200n} 0 {t3+200n+tr} {vdd}
+ {t4+tw} {vdd} {t4+tw+tr} 0 {t4+200n} 0 {t4+200n+tr} {vdd}
+ {t6+tw} {vdd} {t6+tw+tr} 0 {t6+200n} 0 {t6+200n+tr} {vdd})
rq1 q1_src q1 50
.include idle_pins.spice

* Added wiring on the extracted core's switch nodes, switched in during frame 2's reset
* and out during frame 3's, so frames 2 and 4 bracket frame 3 and any drift between
* frames cancels. Only one transient can run, because the co-simulated logic does not restart.
.param ton={t0+tf+10*tck} toff={t0+2*tf+10*tck}
vswitch swctl 0 pwl(0 0 {ton} 0 {ton+tr} 1 {toff} 1 {toff+tr} 0)
sxp xdut.xtac.xcore.xsource_xp cxp swctl 0 wiring
sxn xdut.xtac.xcore.xsink_xn cxn swctl 0 wiring
.model wiring sw vt=0.5 vh=0.1 ron=1 roff=1e12

* ngspice makes a new node for a name that does not resolve, and a load hung there
* changes nothing. Both loads start at vdd, away from either switch-node level, so
* the load_offset figure reads hundreds of mV unless each one joins its net.
cxp cxp vssa 100f ic={vdd}
cxn cxn vssa 100f ic={vdd}

.csparam vdd={vdd} t0={t0} tf={tf} tck={tck}

.control
set xtrtol=4
save code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 xdut.outp xdut.outn
+ xdut.xtac.xcore.xsource_xp xdut.xtac.xcore.xsink_xn cxp cxn
let tend = t0 + 6 * tf + 1.6 * tck
* The print step only caps the timestep, which the edges set far lower
tran 10n $&tend uic
let vout = v(xdut.outn) - v(xdut.outp)
let ts2 = t0 + tf + 6 * tck - 0.3n
let ts3 = ts2 + tf
let ts4 = ts3 + tf
meas tran clean_before find vout at=$&ts2
meas tran loaded find vout at=$&ts3
meas tran clean_after find vout at=$&ts4

* Each load before frame 3 against its switch node before frame 2, the larger
* of the two differences in mV
let tl2 = t0 + tf + 19n
let tl3 = tl2 + tf
meas tran xp_clean find v(xdut.xtac.xcore.xsource_xp) at=$&tl2
meas tran xn_clean find v(xdut.xtac.xcore.xsink_xn) at=$&tl2
meas tran xp_loaded find v(cxp) at=$&tl3
meas tran xn_loaded find v(cxn) at=$&tl3
let xp_offset = abs(xp_loaded - xp_clean)
let xn_offset = abs(xn_loaded - xn_clean)
let load_offset_mv = 500 * (xp_offset + xn_offset + abs(xp_offset - xn_offset))
echo "load_offset_mv = $&load_offset_mv"

* Nominal code step of 2.5 ps
let shift_lsb = (loaded - (clean_before + clean_after) / 2) / (0.8 / 1024)
let shift_ps = abs(shift_lsb) * 2.5
echo "shift_lsb = $&shift_lsb"
echo "shift_ps = $&shift_ps"

* Codes of frames 5 and 6, read half a cycle after their valid pulse
let half = vdd / 2
foreach k 5 6
  set frame = _f$k
  let tread = t0 + $k * tf + 1.5 * tck
  let code = 0
  foreach b 9 8 7 6 5 4 3 2 1 0
    meas tran bit$b$frame find v(code$b) at=$&tread
    let code = code * 2 + (bit$b$frame gt half)
  end
  let code$frame = code
end
echo "no_q_code = $&code_f5"
echo "no_clk_code = $&code_f6"
.endc
.end
