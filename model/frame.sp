* kagtac model: the whole converter on transistors, power-up, a discarded hold frame and one frame at 1 ns
.include header.spice
.include cells.spice
.include kit_extra.spice
.include levels.spice
.include frame_rig.spice

* clk rises 20 ns into frame 2 and q1 falls one interval later
.param ta=20n t2={t0+tf+ta} interval=1n
vclk clk_src 0 pwl(0 0 {t2} 0 {t2+tr} {vdd} {t2+10n} {vdd} {t2+10n+tr} 0)
rclk clk_src clk 50
vq1 q1_src 0 pwl(0 0 300n {vdd} {t2+interval} {vdd} {t2+interval+tr} 0 {t2+200n} 0 {t2+200n+tr} {vdd})
rq1 q1_src q1 50
.include idle_pins.spice

.csparam vdd={vdd} t0={t0} tf={tf} tck={tck} interval={interval}

.control
set num_threads=1
set xtrtol=4
save code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid xdut.outp xdut.outn
let tend = t0 + 2 * tf + 1.6 * tck
* The print step only caps the timestep, which the edges set far lower
tran 10n $&tend uic
let half = vdd / 2
let tread = t0 + 2 * tf + 1.5 * tck
let code = 0
foreach b 9 8 7 6 5 4 3 2 1 0
  meas tran bit$b find v(code$b) at=$&tread
  let code = code * 2 + (bit$b gt half)
end
meas tran valid_level find v(valid) at=$&tread
echo "code = $&code"
echo "valid_level = $&valid_level"
echo "interval = $&interval"

* Sampled output in LSB, beside the code
let vout = v(xdut.outn) - v(xdut.outp)
let tsample = t0 + tf + 6 * tck - 0.3n
meas tran vsample find vout at=$&tsample
let sample_lsb = 512 * (1 + vsample / 0.4)
echo "sample_lsb = $&sample_lsb"
.endc
.end
