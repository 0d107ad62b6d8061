* kagtac noise: timing noise at a 2 ns window from .noise of the bias chain and sources, plus kT/C terms
.include ../build/xschem/bias.spice
.include ../build/xschem/isrc_p.spice
.include ../build/xschem/isrc_n.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2

* Bias chain and both sources, window open
vdda vdda 0 {vdd}
iref 0 iref dc 10u ac 1
riref iref 0 100meg
xbias vdda 0 iref vbp vcp vbn vcn vcm vcmd iota bias
riota vdda iota 50k
xsource vdda vbp vcp 0 vdda chp 0 isrc_p
xsink 0 vbn vcn vdda 0 chn vdda isrc_n

* C_H top plates held at vcm through current sensors
vhold hold 0 {vdd/2}
vsp chp hold 0
vsn hold chn 0

* Source plus sink charge is what the differential output sees, so both currents add
fsp 0 sense vsp 1
fsn 0 sense vsn 1
rsense sense 0 1g

.csparam vdd={vdd}

.control
op
let isum = i(vsp) + i(vsn)
noise v(sense) iref dec 20 100 100g
setplot noise1

* Window of 2 ns: charge noise is S_i(f) |sin(pi f T) / (pi f)|^2 integrated over f
let window = 2n
let f = frequency
let si = (onoise_spectrum / 1g)^2
let h = sin(pi * f * window) / (pi * f)
let density = si * h * h * f * ln(10) / 20
let variance = mean(density) * length(density)
let sources_ps = sqrt(variance) / op1.isum * 1e12
echo "sources_ps = $&sources_ps"
echo "isum_ua = $&op1.isum"
.endc
.end
