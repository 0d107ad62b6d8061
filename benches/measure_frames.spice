* kagtac measurement frames: offset, slope and six intervals after a hold frame, shared by the measure benches
* Frame grid
* cclk rises at 10 ns + n*62.5 ns and rst_n at 1.02 us, so the synchroniser starts the
* counter on the edge at t0 = 1.135 us. Frame k (k = 1 is the hold frame) starts at
* t0 + (k-1) us and arm rises there.
.param ta=20n
.param t2={t0+1*tf+ta} t3={t0+2*tf+ta} t4={t0+3*tf+ta} t5={t0+4*tf+ta}
.param t6={t0+5*tf+ta} t7={t0+6*tf+ta} t8={t0+7*tf+ta} t9={t0+8*tf+ta}
.param tslope=1.6n d4=0.1n d5=0.5n d6=1.0n d7=1.4n d8=1.8n d9=2.0n

* Q event: rise = 1 for a rising event, sel = 1 to measure q2. The other Q idles.
.param qi={vdd*(1-rise)} qe={vdd*rise}
.param e1={(1-sel)*qe+sel*qi} e2={sel*qe+(1-sel)*qi}

* Memory edges
vclk clk_src 0 pwl(0 0
+ {t4} 0 {t4+tr} {vdd} {t4+10n} {vdd} {t4+10n+tr} 0
+ {t5} 0 {t5+tr} {vdd} {t5+10n} {vdd} {t5+10n+tr} 0
+ {t6} 0 {t6+tr} {vdd} {t6+10n} {vdd} {t6+10n+tr} 0
+ {t7} 0 {t7+tr} {vdd} {t7+10n} {vdd} {t7+10n+tr} 0
+ {t8} 0 {t8+tr} {vdd} {t8+10n} {vdd} {t8+10n+tr} 0
+ {t9} 0 {t9+tr} {vdd} {t9+10n} {vdd} {t9+10n+tr} 0)
rclk clk_src clk 50
vq1 q1_src 0 pwl(0 0 300n {qi}
+ {t4+d4} {qi} {t4+d4+tr} {e1} {t4+200n} {e1} {t4+200n+tr} {qi}
+ {t5+d5} {qi} {t5+d5+tr} {e1} {t5+200n} {e1} {t5+200n+tr} {qi}
+ {t6+d6} {qi} {t6+d6+tr} {e1} {t6+200n} {e1} {t6+200n+tr} {qi}
+ {t7+d7} {qi} {t7+d7+tr} {e1} {t7+200n} {e1} {t7+200n+tr} {qi}
+ {t8+d8} {qi} {t8+d8+tr} {e1} {t8+200n} {e1} {t8+200n+tr} {qi}
+ {t9+d9} {qi} {t9+d9+tr} {e1} {t9+200n} {e1} {t9+200n+tr} {qi})
rq1 q1_src q1 50
vq2 q2_src 0 pwl(0 0 300n {qi}
+ {t4+d4} {qi} {t4+d4+tr} {e2} {t4+200n} {e2} {t4+200n+tr} {qi}
+ {t5+d5} {qi} {t5+d5+tr} {e2} {t5+200n} {e2} {t5+200n+tr} {qi}
+ {t6+d6} {qi} {t6+d6+tr} {e2} {t6+200n} {e2} {t6+200n+tr} {qi}
+ {t7+d7} {qi} {t7+d7+tr} {e2} {t7+200n} {e2} {t7+200n+tr} {qi}
+ {t8+d8} {qi} {t8+d8+tr} {e2} {t8+200n} {e2} {t8+200n+tr} {qi}
+ {t9+d9} {qi} {t9+d9+tr} {e2} {t9+200n} {e2} {t9+200n+tr} {qi})
rq2 q2_src q2 50

* Characterisation edges with the Q event's polarity: offset (frame 2, no delay) and slope (frame 3)
vcoff coff_src 0 pwl(0 0
+ {t2} 0 {t2+tr} {vdd} {t2+10n} {vdd} {t2+10n+tr} 0
+ {t3} 0 {t3+tr} {vdd} {t3+10n} {vdd} {t3+10n+tr} 0)
rcoff coff_src clk_off 50
vcoffd coffd_src 0 pwl(0 0 300n {qi}
+ {t2} {qi} {t2+tr} {qe} {t2+200n} {qe} {t2+200n+tr} {qi}
+ {t3+tslope} {qi} {t3+tslope+tr} {qe} {t3+200n} {qe} {t3+200n+tr} {qi})
rcoffd coffd_src clk_offd 50

* Static pins; mode moves in the middle of the frame before
vsel selq_src 0 {sel*vdd}
rsel selq_src selq 50
vqr qrise_src 0 {rise*vdd}
rqr qrise_src qrise 50
vm0 m0_src 0 pwl(0 0 {t2-500n} 0 {t2-500n+tr} {vdd} {t3-500n} {vdd} {t3-500n+tr} 0)
rm0 m0_src mode0 50
vm1 m1_src 0 pwl(0 0 {t3-500n} 0 {t3-500n+tr} {vdd} {t4-500n} {vdd} {t4-500n+tr} 0)
rm1 m1_src mode1 50

.csparam vdd={vdd} t0={t0} tf={tf} tck={tck}

.control
set xtrtol=4
save code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid xdut.outp xdut.outn
+ vdda#branch vddd#branch vref#branch iref
let tend = t0 + 9 * tf + 1.6 * tck
* The print step only caps the timestep, which the edges set far lower
tran 10n $&tend uic
let vout = v(xdut.outn) - v(xdut.outp)
let half = vdd / 2

* Per frame: valid pulse, the code after it, integrator output at the sample and a cycle before
foreach k 2 3 4 5 6 7 8 9
  let tstart = t0 + ($k - 1) * tf
  let tnext = tstart + tf
  let tread = tnext + 1.5 * tck
  let tsample = tstart + 6 * tck - 0.3n
  let tbefore = tsample - tck
  meas tran valid_f$k max v(valid) from=$&tnext to=$&tread
  set frame = _f$k
  let code = 0
  foreach b 9 8 7 6 5 4 3 2 1 0
    meas tran bit$b$frame find v(code$b) at=$&tread
    let code = code * 2 + (bit$b$frame gt half)
  end
  echo "code_f$k = $&code"
  meas tran vs_f$k find vout at=$&tsample
  meas tran vb_f$k find vout at=$&tbefore
end

* Power over the eight measured frames
let tpa = t0 + tf
let tpb = t0 + 9 * tf
meas tran ia avg vdda#branch from=$&tpa to=$&tpb
meas tran id avg vddd#branch from=$&tpa to=$&tpb
meas tran ir avg vref#branch from=$&tpa to=$&tpb
meas tran viref avg v(iref) from=$&tpa to=$&tpb
let power_uw = (-(ia + id) * vdd - ir * 0.4 + 10u * viref) * 1e6
echo "power_uw = $&power_uw"
rusage cputime
.endc
