kagtac OTA loop gain in the transfer and reset configurations, with the integrator, bias and DAC arrays as built

.param vdd=1.2
.param dv=0
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/xschem/bias.spice
.include ../build/xschem/integ.spice
.include ../build/xschem/ota.spice
.include ../build/xschem/dac_array.spice

* Supplies and references
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Iref 0 iref 10u
Rref iref 0 100meg
Vref vref_src vssa 0.4
Rvref vref_src vref 10
Vrst rst vssa {vdd}
Xbias vdda vssa iref rst vbp vcp vswp vbn vcn vswn vcm vcmd iota bias

* Transfer phase: C_H on the virtual grounds, reset open, C_pre stepped
Vhi hi vssa {vdd}
Vlo lo vssa 0
Xinteg vdda vssa chp chn vgp vgn outp outn vref hi lo lo hi hi lo integ
Xota vdda vssa xinp xinn outp outn vcm iota lo hi ota

* DAC arrays tracking the outputs, top plates at vcm, every bit switch open
Xdacp vdda vssa vref vcmd outp topp hi lo hi lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo dac_array
Xdacn vdda vssa vref vcmd outn topn hi lo hi lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo dac_array

* Loop break between each virtual ground and its OTA input
Vbrp xinp vgp dc 0 ac 0
Ibrp vssa xinp dc 0 ac 0
Vbrn xinn vgn dc 0 ac 0
Ibrn vssa xinn dc 0 ac 0

* Common-mode injection at the outputs
Icmp vssa outp dc 0 ac 0
Icmn vssa outn dc 0 ac 0

* DC point: inputs at mid-rail, outputs at mid-rail plus dv
* The inductors hold it and are open circuits from 10 Hz up.
Vhin hin vssa {vdd/2}
Lhgp vgp hin 1e12
Lhgn vgn hin 1e12
Vhop hop vssa {vdd/2+dv}
Vhon hon vssa {vdd/2-dv}
Lhop outp hop 1e12
Lhon outn hon 1e12

* Reset phase, a copy with its own bias: OTA in unity gain per side with C_H on
* its inputs and the refresh capacitors on the outputs and ctl, the half of a
* reset cycle with the most loop gain. DAC tracking is off and its top plates
* are held at vcmd, so no node floats at the operating point.
.subckt reset_loop vdda vssa vref rst hi lo hin outp outn
Iref 0 iref 10u
Rref iref 0 100meg
Xbias vdda vssa iref rst vbp vcp vswp vbn vcn vswn vcm vcmd iota bias
Xinteg vdda vssa chp chn vgp vgn outp outn vref hi lo hi lo lo hi integ
Xota vdda vssa vgp vgn outp outn vcm iota lo hi ota
Xdacp vdda vssa vref vcmd outp topp hi lo lo hi
+ lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi dac_array
Xdacn vdda vssa vref vcmd outn topn hi lo lo hi
+ lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi dac_array
Lhgp vgp hin 1e12
Lhgn vgn hin 1e12
Lhop outp hin 1e12
Lhon outn hin 1e12
.ends reset_loop
Xr vdda vssa vref rst hi lo hin outp_r outn_r reset_loop
Icmp_r vssa outp_r dc 0 ac 0
Icmn_r vssa outn_r dc 0 ac 0

.control
* differential loop, voltage injection
alter vbrp acmag=1
alter vbrn acmag=1
alter @vbrn[acphase]=180
ac dec 20 10 1g
let xdm = v(xinp) - v(xinn)
let tv = -(v(vgp) - v(vgn)) / xdm
let adm = (v(outp) - v(outn)) / (v(xinn) - v(xinp))
meas ac a0_mid_db find vdb(adm) at=10
echo "a0_mid_db = $&a0_mid_db"

* differential loop, current injection
alter vbrp acmag=0
alter vbrn acmag=0
alter ibrp acmag=1
alter ibrn acmag=1
alter @ibrn[acphase]=180
ac dec 20 10 1g
let iy = i(vbrp) - i(vbrn)
let ti = iy / (2 - iy)
let tdm = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = cph(tdm) * 180 / pi
meas ac ugf_dm when tdm_db=0 fall=last
meas ac ph_dm find tdm_ph at=ugf_dm
let pm_dm_deg = 180 + ph_dm
let ugf_dm_mhz = ugf_dm / 1e6
echo "pm_dm_deg = $&pm_dm_deg"
echo "ugf_dm_mhz = $&ugf_dm_mhz"
alter ibrp acmag=0
alter ibrn acmag=0

* common-mode loop
* The control node has no pin, so the loop is broken there by extraction. Two runs with
* the wire load on ctl at its own value and at 10 pF give the two-port from the outputs
* to ctl, and the loop gain with ctl as the break point follows from it.
alter icmp acmag=1
alter icmn acmag=1
ac dec 20 10 1g
let va = (v(outp) + v(outn)) / 2
let ca = v(xota.ctl)
let cwire = @c.xota.xcwc.c1[capacitance]
set cwire = $&cwire
alter c.xota.xcwc.c1 capacitance = 10p
ac dec 20 10 1g
let vb = (v(outp) + v(outn)) / 2
let cb = v(xota.ctl)
alter c.xota.xcwc.c1 capacitance = $cwire
let yk = j(2 * pi * frequency) * (10p - $cwire)
let det = ac3.va * cb - vb * ac3.ca
let ys = yk * cb * ac3.ca / (vb * ac3.ca - ac3.va * cb)
let yout = 2 * (cb - ac3.ca) / det
let gfb = 2 * (ac3.va - vb) / det
let h = ac3.ca / ac3.va
let tcm = (gfb + ys) * h / (yout - ys * h)
let tcm_db = db(tcm)
let tcm_ph = cph(tcm) * 180 / pi
meas ac ugf_cm when tcm_db=0 fall=last
meas ac ph_cm find tcm_ph at=ugf_cm
let pm_cm_deg = 180 + ph_cm
let ugf_cm_mhz = ugf_cm / 1e6
echo "pm_cm_deg = $&pm_cm_deg"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
alter icmp acmag=0
alter icmn acmag=0

* open-loop gain at the ends of the output swing
alterparam dv=0.2
reset
alter vbrp acmag=1
alter vbrn acmag=1
alter @vbrn[acphase]=180
ac lin 1 10 10
let a_hi = (v(outp) - v(outn)) / (v(xinn) - v(xinp))
let a0_hi_db = db(a_hi)
alterparam dv=-0.2
reset
alter vbrp acmag=1
alter vbrn acmag=1
alter @vbrn[acphase]=180
ac lin 1 10 10
let a_lo = (v(outp) - v(outn)) / (v(xinn) - v(xinp))
let a0_lo_db = db(a_lo)
let a0_db = ac1.a0_mid_db
if ac5.a0_hi_db < a0_db
  let a0_db = ac5.a0_hi_db
end
if a0_lo_db < a0_db
  let a0_db = a0_lo_db
end
echo "a0_hi_db = $&ac5.a0_hi_db"
echo "a0_lo_db = $&a0_lo_db"
echo "a0_db = $&a0_db"

* common-mode loop in reset, broken at ctl as above
alter icmp_r acmag=1
alter icmn_r acmag=1
ac dec 20 10 1g
let va = (v(outp_r) + v(outn_r)) / 2
let ca = v(xr.xota.ctl)
let cwire = @c.xr.xota.xcwc.c1[capacitance]
set cwire = $&cwire
alter c.xr.xota.xcwc.c1 capacitance = 10p
ac dec 20 10 1g
let vb = (v(outp_r) + v(outn_r)) / 2
let cb = v(xr.xota.ctl)
alter c.xr.xota.xcwc.c1 capacitance = $cwire
let yk = j(2 * pi * frequency) * (10p - $cwire)
let det = ac7.va * cb - vb * ac7.ca
let ys = yk * cb * ac7.ca / (vb * ac7.ca - ac7.va * cb)
let yout = 2 * (cb - ac7.ca) / det
let gfb = 2 * (ac7.va - vb) / det
let h = ac7.ca / ac7.va
let tcm = (gfb + ys) * h / (yout - ys * h)
let tcm_db = db(tcm)
let tcm_ph = cph(tcm) * 180 / pi
meas ac ugf_cm_reset when tcm_db=0 fall=last
meas ac ph_cm_reset find tcm_ph at=ugf_cm_reset
let pm_cm_reset_deg = 180 + ph_cm_reset
let ugf_cm_reset_mhz = ugf_cm_reset / 1e6
echo "pm_cm_reset_deg = $&pm_cm_reset_deg"
echo "ugf_cm_reset_mhz = $&ugf_cm_reset_mhz"
alter icmp_r acmag=0
alter icmn_r acmag=0
.endc

.end
