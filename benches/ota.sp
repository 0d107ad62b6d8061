kagtac OTA settling after one transfer step

.param vdd=1.2
.param tstep=562.5n
.csparam t_step={tstep}
.csparam t_sample={tstep+281n}
.csparam t_final={tstep+1.5u}
.csparam v_supply={vdd}
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/xschem/ota.spice
.option method=gear reltol=1e-4

* supplies, bias current and vcm divider
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vsense vdda vdda_ota 0
Iref ibias vssa 10u
Rref ibias vssa 100meg
XRcm1 vdda vcm vssa rppd w=0.5e-6 l=194.3e-6 m=1 b=0
XRcm2 vcm vssa vssa rppd w=0.5e-6 l=194.3e-6 m=1 b=0
XCcm vcm vssa cap_cmim w=57.7e-6 l=57.7e-6 m=1

* reset until 500 ns, transfer afterwards
Vrs rsd vssa pwl(0 {vdd} 500n {vdd} 500.03n 0)
Rrs rsd rs 50
Vrsb rsbd vssa pwl(0 0 500n 0 500.03n {vdd})
Rrsb rsbd rsb 50

* CMFB refresh in the first half of each 62.5 ns cycle of the reset, the last one
* ending half a cycle before reset opens
Vcmr cmrd vssa pulse(0 {vdd} 0 30p 30p {31.25n-30p} 62.5n 8)
Rcmr cmrd cmr 50
Vcmrb cmrbd vssa pulse({vdd} 0 0 30p 30p {31.25n-30p} 62.5n 8)
Rcmrb cmrbd cmrb 50

Xota vdda_ota vssa vgp vgn outp outn vcm ibias cmr cmrb ota

* p side: C_H through its switch, C_pre, C_F with its reset switch, DAC bottom plates
XRhp vgp chp vssa rppd w=1e-6 l=5.53e-6 m=1 b=0
XCHp chp vssa cap_cmim w=46.85e-6 l=46.85e-6 m=1
XCPp vgp prep cap_cmim w=14.09e-6 l=14.09e-6 m=1
Vprep prepd vssa pwl(0 0.4 {tstep} 0.4 {tstep+30p} 0)
Rprep prepd prep 50
XCFp vgp outp cap_cmim w=20.6e-6 l=20.6e-6 m=1
XMRpn vgp rs outp vssa sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRpp vgp rsb outp vdda sg13_lv_pmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRtp outp dacp vssa rppd w=1e-6 l=5.53e-6 m=1 b=0
XCDp vssa dacp cap_cmim w=37.8e-6 l=37.8e-6 m=1
XPvgp vgp vssa cparasitic C=30f
XPchp chp vssa cparasitic C=30f
XPprep prep vssa cparasitic C=30f
XPoutp outp vssa cparasitic C=94f
XPdacp dacp vssa cparasitic C=215f

* n side, its C_pre plate stepped the other way
XRhn vgn chn vssa rppd w=1e-6 l=5.53e-6 m=1 b=0
XCHn chn vssa cap_cmim w=46.85e-6 l=46.85e-6 m=1
XCPn vgn pren cap_cmim w=14.09e-6 l=14.09e-6 m=1
Vpren prend vssa pwl(0 0 {tstep} 0 {tstep+30p} 0.4)
Rpren prend pren 50
XCFn vgn outn cap_cmim w=20.6e-6 l=20.6e-6 m=1
XMRnn vgn rs outn vssa sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRnp vgn rsb outn vdda sg13_lv_pmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRtn outn dacn vssa rppd w=1e-6 l=5.53e-6 m=1 b=0
XCDn vssa dacn cap_cmim w=37.8e-6 l=37.8e-6 m=1
XPvgn vgn vssa cparasitic C=30f
XPchn chn vssa cparasitic C=30f
XPpren pren vssa cparasitic C=30f
XPoutn outn vssa cparasitic C=94f
XPdacn dacn vssa cparasitic C=215f

* Start the outputs at vcm. The refresh pulses of the reset then bring the sense
* capacitors to their steady-state charge.
.ic v(outp)={vdd/2} v(outn)={vdd/2}

.control
save outp outn vcm vsense#branch xota.ctl
tran 50p 2.07u 0 0.5n

let vdm = v(outp) - v(outn)
meas tran v_before find vdm at=550n
meas tran v_sample find vdm at=$&t_sample
meas tran v_final find vdm at=$&t_final
meas tran vcm_sample find v(vcm) at=$&t_sample
let vcm_out = (v(outp) + v(outn)) / 2
meas tran vocm_sample find vcm_out at=$&t_sample
meas tran i_mean avg vsense#branch from=0 to=$&t_final

let step_mv = abs(v_final - v_before) * 1e3
let settle_lsb = abs(v_sample - v_final) / 0.78125m
let vocm_mv = (vocm_sample - vcm_sample) * 1e3
let power_uw = i_mean * v_supply * 1e6

* A dead or railed OTA also looks settled, so a step of the wrong size sets the figure to 999.
if step_mv < 300 or step_mv > 450
  echo "ota: output step of $&step_mv mV is outside 300 to 450 mV"
  let settle_lsb = 999
end

let err = abs(vdm - v_final)
meas tran t_in when err=0.39m cross=last
let settle_ns = (t_in - $&t_step) * 1e9

echo "settle_lsb = $&settle_lsb"
echo "settle_ns = $&settle_ns"
echo "step_mv = $&step_mv"
echo "vocm_mv = $&vocm_mv"
echo "power_uw = $&power_uw"
.endc

.end
