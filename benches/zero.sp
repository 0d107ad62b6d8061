* kagtac zero: power-up, a discarded hold frame and one frame at zero interval
.include frame_rig.spice

* clk and q1 (falling) leave the bench at the same instant, 20 ns into frame 2
.param ta=20n t2={t0+tf+ta}
vclk clk_src 0 pwl(0 0 {t2} 0 {t2+tr} {vdd} {t2+10n} {vdd} {t2+10n+tr} 0)
rclk clk_src clk 50
vq1 q1_src 0 pwl(0 0 300n {vdd} {t2} {vdd} {t2+tr} 0 {t2+200n} 0 {t2+200n+tr} {vdd})
rq1 q1_src q1 50
.include idle_pins.spice

.csparam vdd={vdd} t0={t0} tf={tf} tck={tck}

.control
set xtrtol=4
save code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid xdut.outp xdut.outn xdut.vcm
let tend = t0 + 2 * tf + 1.6 * tck
* The print step only caps the timestep, which the edges set far lower
tran 10n $&tend uic
let vout = v(xdut.outn) - v(xdut.outp)
let half = vdd / 2
let tread = t0 + 2 * tf + 1.5 * tck
let tsample = t0 + tf + 6 * tck - 0.3n
set frame = _f2
let code = 0
foreach b 9 8 7 6 5 4 3 2 1 0
  meas tran bit$b$frame find v(code$b) at=$&tread
  let code = code * 2 + (bit$b$frame gt half)
end
echo "code = $&code"

* The sampled output in LSB shows what mismatch does below one code
meas tran vsample find vout at=$&tsample
let sample_lsb = 512 * (1 + vsample / 0.4)
echo "sample_lsb = $&sample_lsb"

* Output common mode against vcm at the end of the hold frame's reset
let vcmout = (v(xdut.outp) + v(xdut.outn)) / 2 - v(xdut.vcm)
let tcm = t0 + 15 * tck - 1n
meas tran cm_offset find vcmout at=$&tcm
let cm_offset_mv = cm_offset * 1000
echo "cm_offset_mv = $&cm_offset_mv"
.endc
.end
