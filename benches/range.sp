* kagtac range: one 2.0 ns frame with iref 1 % high and vref 1 % low
.include frame_rig.spice

* clk leaves the bench 20 ns into frame 2 and q1 falls 2.0 ns later
.param ta=20n t2={t0+tf+ta} interval=2n
vclk clk_src 0 pwl(0 0 {t2} 0 {t2+tr} {vdd} {t2+10n} {vdd} {t2+10n+tr} 0)
rclk clk_src clk 50
vq1 q1_src 0 pwl(0 0 300n {vdd} {t2+interval} {vdd} {t2+interval+tr} 0 {t2+200n} 0 {t2+200n+tr} {vdd})
rq1 q1_src q1 50
.include idle_pins.spice

.csparam vdd={vdd} t0={t0} tf={tf} tck={tck}

.control
set xtrtol=4

* References at the ends of their tolerance
alter @iref[pwl] = [ 0 0 300e-9 10.1e-6 ]
alter @vref[pwl] = [ 0 0 300e-9 0.396 ]

save code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vref
let tend = t0 + 2 * tf + 1.6 * tck
tran 10n $&tend uic
let half = vdd / 2
let tread = t0 + 2 * tf + 1.5 * tck
let tcheck = t0 + tf
meas tran vref_v find v(vref) at=$&tcheck
set frame = _f2
let code = 0
foreach b 9 8 7 6 5 4 3 2 1 0
  meas tran bit$b$frame find v(code$b) at=$&tread
  let code = code * 2 + (bit$b$frame gt half)
end
echo "code = $&code"
.endc
.end
