* kagtac noise: timing noise at a 2 ns window from .noise of the bias chain and sources, plus kT/C terms
.include ../build/xschem/bias.spice
.include ../build/xschem/isrc_p.spice
.include ../build/xschem/isrc_n.spice
.include ../build/xschem/dump_reg.spice
.include ../build/xschem/integ.spice
.include ../build/xschem/ota.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/dac_array.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2

* Bias chain and both sources, window open
vdda vdda 0 {vdd}
iref 0 iref dc 10u ac 1
riref iref 0 100meg
xbias vdda 0 iref vdda vbp vcp vswp vbn vcn vswn vcm vcmd iota bias
xsource vdda 0 vbp vcp vswp vdda chp dump isrc_p
xsink vdda 0 vbn vcn vswn 0 chn dump isrc_n
xdump vdda 0 iota vbn vcm dump dump dump_reg

* C_H top plates held at vcm through current sensors
vhold hold 0 {vdd/2}
vsp chp hold 0
vsn hold chn 0

* Source plus sink charge is what the differential output sees, so both currents add,
* through current-controlled sources that make no noise of their own
hsp halfway 0 vsp 1
hsn sense halfway vsn 1

* Integrator in transfer: C_H on the virtual grounds, reset open
* The 1 TH inductors hold the DC point and are open from 1 Hz up; they make no noise.
vref vref 0 0.4
vhi hi 0 {vdd}
vlo lo 0 0
xinteg vdda 0 thp thn vgp vgn outp outn vref hi lo lo hi hi lo integ
xota vdda 0 vgp vgn outp outn vcm iota lo hi ota
* DAC bottom plates through their tracking switches, as the sample sees the output
xtrackp outp dacp 0 rppd w=1u l=5.53u m=1 b=0
xtrackn outn dacn 0 rppd w=1u l=5.53u m=1 b=0
xdacp dacp 0 cap_cmim w=37.8u l=37.8u m=1
xdacn dacn 0 cap_cmim w=37.8u l=37.8u m=1
vcmhold cmhold 0 {vdd/2}
lgp vgp cmhold 1t
lgn vgn cmhold 1t
lop outp cmhold 1t
lon outn cmhold 1t

* Comparator in its integration phase, driven through one DAC array
* The array tracks ain with its top plate off, so ain reaches the comparator
* with the array's own attenuation. pa and pb are held through current sensors
* at the middle of their rise, so the sensors see the pair's drain currents.
.param vtop={vdd/2 - 0.9*(vdd/2 - 0.2)}
vtopcm topcm 0 {vtop}
vain ain 0 dc {vdd/2} ac 0
xdacz vdda 0 vref topcm ain ztop lo hi hi lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo dac_array
lztop ztop topcm 1t
xcmpz vdda 0 ztop topcm hi zoutp zoutn comparator
vzhold zhold 0 0.15
vzpa xcmpz.pa zholdp 0
vzpb xcmpz.pb zholdn 0
rzpa zholdp zhold 1m
rzpb zholdn zhold 1m
vzoa xcmpz.oa 0 0
vzob xcmpz.ob 0 0
hzp zhalf 0 vzpa 1
hzn zsense zhalf vzpb -1

* A free comparator for the length of the integration phase
vclkz clkz 0 pwl(0 0 1n 0 1.03n {vdd})
xcmpf vdda 0 topcm topcm clkz foutp foutn comparator

.csparam vdd={vdd}

.control
tran 5p 8n uic
let zmid = (v(xcmpf.oa) + v(xcmpf.ob)) / 2
meas tran tclk when v(clkz)=$&vdd/2 rise=1
meas tran tlatch when zmid=0.1 rise=1
let tint = tlatch - tclk
let tint_ns = tint * 1e9
echo "comparator_tint_ns = $&tint_ns"
set tint = $&tint
op
let isum = i(vsp) + i(vsn)
noise v(sense) iref dec 20 100 100g
setplot noise1

* Window of 2 ns: charge noise is S_i(f) |sin(pi f T) / (pi f)|^2 integrated over f
let window = 2n
let f = frequency
let si = onoise_spectrum^2
let h = sin(pi * f * window) / (pi * f)
let density = si * h * h * f * ln(10) / 20
let variance = mean(density) * length(density)
let sources_ps = sqrt(variance) / op1.isum * 1e12
echo "sources_ps = $&sources_ps"
set sources = $&sources_ps
set slope = $&op1.isum

* OTA, switches and passives in transfer, as the DAC arrays sample them
noise v(dacn, dacp) iref dec 20 1k 100g
setplot noise4
let ota_volts = onoise_total
let ota_ps = ota_volts / ($slope / 0.64p) * 1e12
echo "ota_ps = $&ota_ps"

* kT/C: auto-zero leaves 2kT C_H on each C_H and reset leaves kT C_F on each C_F.
* The DAC's own kT/C is in the .noise above, through the tracking resistors. The
* comparator comes from its own .noise run below.
let kt = 1.380649e-23 * (273.15 + 27)
let slope_volts = $slope / 0.64p
let hold_ps = sqrt(2 * 2 * kt * 3.3p) / $slope * 1e12
let feedback_ps = sqrt(2 * kt * 0.64p) / $slope * 1e12

* Comparator: the pair's differential current noise integrated over its
* integration window, against the signal charge gm v T of that window
noise v(zsense) vain dec 20 1k 100g
setplot noise5
let zf = frequency
let zh = sin(pi * zf * $tint) / (pi * zf)
let zdensity = onoise_spectrum^2 * zh * zh * zf * ln(10) / 20
let zcharge = sqrt(mean(zdensity) * length(zdensity))
set zcharge = $&zcharge
alter vain acmag=1
ac lin 1 1k 1k
let zgm = abs(v(zsense))
set zgm = $&zgm
setplot noise4
let comparator_uv = $zcharge / ($zgm * $tint) * 1e6
echo "comparator_uv = $&comparator_uv"
let comparator_ps = comparator_uv * 1e-6 / slope_volts * 1e12
echo "hold_ps = $&hold_ps"
echo "feedback_ps = $&feedback_ps"
echo "comparator_ps = $&comparator_ps"
let timing_ps = sqrt($sources^2 + ota_ps^2 + hold_ps^2 + feedback_ps^2 + comparator_ps^2)
echo "timing_ps = $&timing_ps"
.endc
.end
