* kagtac source: bias chain with both steered sources, currents and switch-node stability
.include ../build/xschem/bias.spice
.include ../build/xschem/isrc_p.spice
.include ../build/xschem/isrc_n.spice
.include ../build/xschem/dump_reg.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2 on=1 ch_offset=0

vdda vdda 0 {vdd}
iref 0 iref 10u
riref iref 0 100meg
xbias vdda 0 iref vdda vbp vcp vswp vbn vcn vswn vcm vcmd iota bias
riota vdda iota 50k

* Steering state: on=1 sends both currents to C_H, on=0 to the dumps
* The pair gates sit at the bias block's switch levels when on
esph sph 0 vol='on * v(vswp) + (1 - on) * v(vdda)'
espd spd 0 vol='(1 - on) * v(vswp) + on * v(vdda)'
esnh snh 0 vol='on * v(vswn)'
esnd snd 0 vol='(1 - on) * v(vswn)'
xsource vdda 0 vbp vcp sph spd chp dump isrc_p
xsink vdda 0 vbn vcn snh snd chn dump isrc_n
xdump vdda 0 iota vbn vcm sense dump dump_reg
* Series break in the regulator loop, for its loop gain
vbreak sense dump dc 0 ac 0
* ch_offset moves both C_H plates off vdd/2 in common mode
vchp chp 0 {vdd/2 + ch_offset}
vchn chn 0 {vdd/2 + ch_offset}

.csparam vdd={vdd} ch_offset={ch_offset}

.control
let vch = vdd / 2 + ch_offset
op
let isource_ua = i(vchp) * 1e6
let isink_ua = -i(vchn) * 1e6
echo "isource_ua = $&isource_ua"
echo "isink_ua = $&isink_ua"
set isource = $&isource_ua
set isink = $&isink_ua
set xp_on = $&v(xsource.xp)
set xn_on = $&v(xsink.xn)

* Output resistance over the 77 mV top-plate swing of a 2.3 ns window
alter vchp dc = $&vch + 0.077
alter vchn dc = $&vch - 0.077
op
let rout_source_mohm = 0.077 / abs(i(vchp) * 1e6 - $isource)
let rout_sink_mohm = 0.077 / abs(-i(vchn) * 1e6 - $isink)
echo "rout_source_mohm = $&rout_source_mohm"
echo "rout_sink_mohm = $&rout_sink_mohm"

* Switch nodes with the current in the dumps
alter vchp dc = $&vch
alter vchn dc = $&vch
alterparam on = 0
reset
op
let xp_step_mv = abs(v(xsource.xp) - $xp_on) * 1000
let xn_step_mv = abs(v(xsink.xn) - $xn_on) * 1000
echo "xp_step_mv = $&xp_step_mv"
echo "xn_step_mv = $&xn_step_mv"

* Dump regulator loop gain, both currents in the dump
alter vbreak ac = 1
ac dec 20 1k 10g
let loop = -v(dump) / v(sense)
let loop_db = db(loop)
let loop_ph = 180 * cph(loop) / pi
* A failed meas leaves its old value, so the crossing starts at zero and a loop that
* never crosses 0 dB prints no margin
let dump_ugf = 0
meas ac dump_ugf when loop_db=0 fall=last
if dump_ugf > 0
  meas ac dump_ph find loop_ph at=dump_ugf
  let dump_pm_deg = 180 + dump_ph
  let dump_ugf_mhz = dump_ugf / 1e6
  echo "dump_ugf_mhz = $&dump_ugf_mhz"
  echo "dump_pm_deg = $&dump_pm_deg"
end
.endc
.end
