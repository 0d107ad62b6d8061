edges: edge path window, skew and edge cases

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/drivers_p.spice
.include ../build/xschem/drivers_n.spice
.include ../build/xschem/rail_comp.spice
.include ../build/xschem/isrc_p.spice
.include ../build/xschem/isrc_n.spice
.include ../build/xschem/dump_reg.spice
.include ../spice/edge_path.spice

.param vdd=1.2
.csparam vdd={vdd}
* The window figures are differences of interpolated crossing times. At reltol 1e-4
* second_clk_edge at ss, 125 C moved by more than 1 ps with 1 fF more wiring, and from
* 1e-5 to 5e-6 it moves by about 0.1 ps, so the deck runs at 1e-5, which takes about a
* quarter more time (design notes, "Switch nodes under added wiring").
.option method=gear reltol=1e-5

* Supplies
vvddd vddd 0 {vdd}
vvdda vdda 0 {vdd}
vvssd vssd 0 0
vvssa vssa 0 0

* Bias
iiref vdda iref 10u
rirefpar vdda iref 100meg
vrst rst_src vssa {vdd}
rrst rst_src rst_n 50
xbias vdda vssa iref rst_n vbp vcp vswp vbn vcn vswn vcm vcmd iota bias
xriota vdda iota vssa rppd w=0.5u l=38u m=1 b=0

* Stimulus
* One case in each 100 ns slot from 100 ns on. arm is high from 10 ns to
* 72.5 ns into the slot, and the static pins change at 2 ns, while arm is low.
*   1 q1 falling 1.0 ns after clk
*   2 q2 rising 1.0 ns after clk
*   3 clk high for 0.4 ns only, q1 at 1.8 ns
*   4 clk at 400 MHz through the slot, q1 at 1.8 ns
*   5 clk 5 ns before arm falls, q1 after arm has fallen
*   6 clk with no Q event
*   7 offset mode, clk_off and clk_offd together
*   8 slope mode, clk_offd 1.6 ns after clk_off
*   9 q1 falling together with clk
*  10 to 15 q1 falling 0.1, 0.5, 1.6, 1.8, 2.3 and 1.0 ns after clk
vclk clk_src vssd pwl(
+ 0 0 130n 0 130.03n {vdd} 145n {vdd} 145.03n 0 230n 0 230.03n {vdd} 245n {vdd} 245.03n 0
+ 330n 0 330.03n {vdd} 330.4n {vdd} 330.43n 0 430n 0 430.03n {vdd} 431.25n {vdd} 431.28n 0
+ 432.5n 0 432.53n {vdd} 433.75n {vdd} 433.78n 0 435n 0 435.03n {vdd} 436.25n {vdd} 436.28n 0
+ 437.5n 0 437.53n {vdd} 438.75n {vdd} 438.78n 0 440n 0 440.03n {vdd} 441.25n {vdd} 441.28n 0
+ 442.5n 0 442.53n {vdd} 443.75n {vdd} 443.78n 0 445n 0 445.03n {vdd} 446.25n {vdd} 446.28n 0
+ 447.5n 0 447.53n {vdd} 448.75n {vdd} 448.78n 0 567.5n 0 567.53n {vdd} 580n {vdd} 580.03n 0
+ 630n 0 630.03n {vdd} 645n {vdd} 645.03n 0 930n 0 930.03n {vdd} 945n {vdd} 945.03n 0
+ 1030n 0 1030.03n {vdd} 1045n {vdd} 1045.03n 0 1130n 0 1130.03n {vdd} 1145n {vdd} 1145.03n 0
+ 1230n 0 1230.03n {vdd} 1245n {vdd} 1245.03n 0 1330n 0 1330.03n {vdd} 1345n {vdd} 1345.03n 0
+ 1430n 0 1430.03n {vdd} 1445n {vdd} 1445.03n 0 1530n 0 1530.03n {vdd} 1545n {vdd} 1545.03n 0)
rclk clk_src clk 50
vq1 q1_src vssd pwl(
+ 0 {vdd} 131n {vdd} 131.03n 0 190n 0 190.03n {vdd} 331.8n {vdd} 331.83n 0 390n 0 390.03n {vdd}
+ 431.8n {vdd} 431.83n 0 490n 0 490.03n {vdd} 574.5n {vdd} 574.53n 0 590n 0 590.03n {vdd}
+ 930n {vdd} 930.03n 0 990n 0 990.03n {vdd} 1030.1n {vdd} 1030.13n 0 1090n 0 1090.03n {vdd}
+ 1130.5n {vdd} 1130.53n 0 1190n 0 1190.03n {vdd} 1231.6n {vdd} 1231.63n 0 1290n 0 1290.03n {vdd}
+ 1331.8n {vdd} 1331.83n 0 1390n 0 1390.03n {vdd} 1432.3n {vdd} 1432.33n 0 1490n 0 1490.03n {vdd}
+ 1531n {vdd} 1531.03n 0 1590n 0 1590.03n {vdd})
rq1 q1_src q1 50
vq2 q2_src vssd pwl(
+ 0 0 231n 0 231.03n {vdd} 290n {vdd} 290.03n 0)
rq2 q2_src q2 50
vclk_off clk_off_src vssd pwl(
+ 0 0 730n 0 730.03n {vdd} 745n {vdd} 745.03n 0 830n 0 830.03n {vdd} 845n {vdd} 845.03n 0)
rclk_off clk_off_src clk_off 50
vclk_offd clk_offd_src vssd pwl(
+ 0 {vdd} 730n {vdd} 730.03n 0 790n 0 790.03n {vdd} 831.6n {vdd} 831.63n 0 890n 0 890.03n {vdd})
rclk_offd clk_offd_src clk_offd 50
vselq selq_src vssd pwl(
+ 0 0 202n 0 202.03n {vdd} 302n {vdd} 302.03n 0)
rselq selq_src selq 50
vqrise qrise_src vssd pwl(
+ 0 0 202n 0 202.03n {vdd} 302n {vdd} 302.03n 0)
rqrise qrise_src qrise 50
vmode1 mode1_src vssd pwl(
+ 0 0 802n 0 802.03n {vdd} 902n {vdd} 902.03n 0)
rmode1 mode1_src mode1 50
vmode0 mode0_src vssd pwl(
+ 0 0 702n 0 702.03n {vdd} 802n {vdd} 802.03n 0)
rmode0 mode0_src mode0 50
varm arm_src vssd pwl(
+ 0 0 110n 0 110.03n {vdd} 172.5n {vdd} 172.53n 0 210n 0 210.03n {vdd} 272.5n {vdd} 272.53n 0
+ 310n 0 310.03n {vdd} 372.5n {vdd} 372.53n 0 410n 0 410.03n {vdd} 472.5n {vdd} 472.53n 0
+ 510n 0 510.03n {vdd} 572.5n {vdd} 572.53n 0 610n 0 610.03n {vdd} 672.5n {vdd} 672.53n 0
+ 710n 0 710.03n {vdd} 772.5n {vdd} 772.53n 0 810n 0 810.03n {vdd} 872.5n {vdd} 872.53n 0
+ 910n 0 910.03n {vdd} 972.5n {vdd} 972.53n 0 1010n 0 1010.03n {vdd} 1072.5n {vdd} 1072.53n 0
+ 1110n 0 1110.03n {vdd} 1172.5n {vdd} 1172.53n 0 1210n 0 1210.03n {vdd} 1272.5n {vdd} 1272.53n 0
+ 1310n 0 1310.03n {vdd} 1372.5n {vdd} 1372.53n 0 1410n 0 1410.03n {vdd} 1472.5n {vdd} 1472.53n 0
+ 1510n 0 1510.03n {vdd} 1572.5n {vdd} 1572.53n 0)
rarm arm_src arm 50

* The integrator reset stays low here, so the window flags only set
vrs rs_src vssd 0
rrs rs_src rs 50

xdut vddd vssd clk q1 q2 clk_off clk_offd selq qrise mode1 mode0 arm rs
+ wph wpd wnh wnd wopen wlive edge_path
xlwopen wopen vssd cap_cmim w=2.6u l=2.6u
xlwlive wlive vssd cap_cmim w=2.6u l=2.6u

* Pair drivers, the switch-level compensation and the steering pairs they drive
* C_H stands in for the integrator, reset to vcm through 1 kohm so that the
* long windows of slots 5 and 6 do not pull the pairs out of saturation.
xsource_drivers wph wpd vdda vssa vswp sph spd drivers_p
xsink_drivers wnh wnd vssa vswn snh snd drivers_n
xcomp wpd wnd vdda vssa vswp vswn rail_comp
xsource vdda vssa vbp vcp sph spd chp dump isrc_p
xsink vdda vssa vbn vcn snh snd chn dump isrc_n
xdump vdda vssa iota vbn vcm dump dump dump_reg
xchp chp vssa cap_cmim w=46.9u l=46.9u m=1
xchn chn vssa cap_cmim w=46.9u l=46.9u m=1
xrchp chp vcm vssa rppd w=0.5u l=1.9u m=1 b=0
xrchn chn vcm vssa rppd w=0.5u l=1.9u m=1 b=0

.control
save v(sph) v(spd) v(snh) v(snd) v(vswp) v(vswn) v(arm)
tran 2p 1600n 0 200p

* Mid-swing crossings of sph and snh
meas tran swp_level avg v(vswp) from=100n to=1600n
meas tran swn_level avg v(vswn) from=100n to=1600n
let steps = length(time)
let t0 = time[0, steps - 2]
let t1 = time[1, steps - 1]
let mid = (vdd + swp_level) / 2
let v0 = v(sph)[0, steps - 2]
let v1 = v(sph)[1, steps - 1]
let slope = v1 - v0 + (v1 eq v0)
let tc = t0 + (mid - v0) * (t1 - t0) / slope
let falls = (v0 ge mid) and (v1 lt mid)
let rises = (v0 lt mid) and (v1 ge mid)
let mid_n = swn_level / 2
let u0 = v(snh)[0, steps - 2]
let u1 = v(snh)[1, steps - 1]
let slope_n = u1 - u0 + (u1 eq u0)
let tc_n = t0 + (mid_n - u0) * (t1 - t0) / slope_n
let falls_n = (u0 ge mid_n) and (u1 lt mid_n)
let rises_n = (u0 lt mid_n) and (u1 ge mid_n)

* Window, closing time, pulse count and swing in each slot
* A window counts only if sph reaches within 10% of its swing of vswp and snh
* within 10% of vswn, so a runt pulse fails.
let window = vector(16)
let window_n = vector(16)
let close = vector(16)
let open_skew = vector(16)
let close_skew = vector(16)
let pulses = vector(16)
let full = vector(16)
foreach slot 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let inside = (t0 ge $slot * 100n) and (t0 lt ($slot + 1) * 100n)
  let window[$slot] = mean((rises - falls) * tc * inside) * (steps - 1) * 1e12
  let window_n[$slot] = mean((falls_n - rises_n) * tc_n * inside) * (steps - 1) * 1e12
  let close[$slot] = mean(rises * tc * inside) * (steps - 1)
  let pulses[$slot] = floor(mean(falls * inside) * (steps - 1) + 0.5)
  let pulses_n = floor(mean(rises_n * inside) * (steps - 1) + 0.5)
  let pulses[$slot] = pulses[$slot] * (pulses_n eq pulses[$slot])
  let bottom = vecmin(v0 + 2 * (1 - inside))
  let top = vecmax(u0 * inside)
  let full[$slot] = (bottom lt swp_level + 0.1 * (vdd - swp_level)) and (top gt 0.9 * swn_level)
  let open_skew[$slot] = (mean(falls * tc * inside) - mean(rises_n * tc_n * inside)) * (steps - 1) * 1e12
  let close_skew[$slot] = (mean(rises * tc * inside) - mean(falls_n * tc_n * inside)) * (steps - 1) * 1e12
end

* Figures in ps
let value = vector(14)
let slot_of = vector(14)
let value[0] = window[1]
let slot_of[0] = 1
let value[1] = window[1] - 1000
let slot_of[1] = 1
let value[2] = window[2] - 1000
let slot_of[2] = 2
let value[3] = window[3] - window[1] - 800
let slot_of[3] = 3
let value[4] = window[4] - window[1] - 800
let slot_of[4] = 4
meas tran arm_fall_late when v(arm)=vdd/2 fall=5
meas tran arm_fall_missing when v(arm)=vdd/2 fall=6
let value[5] = (close[5] - arm_fall_late) * 1e12
let slot_of[5] = 5
let value[6] = (close[6] - arm_fall_missing) * 1e12
let slot_of[6] = 6
let value[7] = window[7]
let slot_of[7] = 7
let value[8] = window[8] - 1600
let slot_of[8] = 8
let value[9] = window[9]
let slot_of[9] = 9
let value[10] = window_n[9]
let slot_of[10] = 9

* Straight line through the 0 and 1.6 ns windows
* The 1.0 ns point comes from slot 15 rather than slot 1, because every
* window pushes charge into vswp and vswn and slot 1 runs before they have
* reached the level that the later slots share.
let gain = (window[12] - window[9]) / 1600
let deviation = vector(4)
let deviation[0] = window[10] - window[9] - 100 * gain
let deviation[1] = window[11] - window[9] - 500 * gain
let deviation[2] = window[15] - window[9] - 1000 * gain
let deviation[3] = window[13] - window[9] - 1800 * gain
let value[11] = vecmax(abs(deviation))
let slot_of[11] = 10
let value[12] = window[14] - window[9] - 2300 * gain
let slot_of[12] = 14

* Source pair against sink pair at mid-swing, opening and closing, zero and 1.6 ns
let skews = vector(4)
let skews[0] = open_skew[9]
let skews[1] = close_skew[9]
let skews[2] = open_skew[12]
let skews[3] = close_skew[12]
let value[13] = vecmax(abs(skews))
let slot_of[13] = 12

* Make-before-break, as a share of each pair's swing
meas tran p_open find v(sph) when v(sph)=v(spd) td=100n cross=1
meas tran p_close find v(sph) when v(sph)=v(spd) td=100n cross=2
meas tran n_open find v(snh) when v(snh)=v(snd) td=100n cross=1
meas tran n_close find v(snh) when v(snh)=v(snd) td=100n cross=2
let p_open_share = (p_open - swp_level) / (vdd - swp_level)
let p_close_share = (p_close - swp_level) / (vdd - swp_level)
let n_open_share = n_open / swn_level
let n_close_share = n_close / swn_level

* Steps of vswp and vswn at the opening and closing edges (1.6 ns case)
let t_close = close[12]
let t_open = t_close - window[12] * 1e-12
let before_open = t_open - 0.1n
let after_open = t_open + 0.8n
let before_close = t_close - 0.1n
let after_close = t_close + 0.8n
meas tran p_a find v(vswp) at=$&before_open
meas tran p_b find v(vswp) at=$&after_open
meas tran p_c find v(vswp) at=$&before_close
meas tran p_d find v(vswp) at=$&after_close
meas tran n_a find v(vswn) at=$&before_open
meas tran n_b find v(vswn) at=$&after_open
meas tran n_c find v(vswn) at=$&before_close
meas tran n_d find v(vswn) at=$&after_close
let swp_open_mv = (p_b - p_a) * 1e3
let swp_close_mv = (p_d - p_c) * 1e3
let swn_open_mv = (n_b - n_a) * 1e3
let swn_close_mv = (n_d - n_c) * 1e3

* Switch gate edges, 10 to 90% of each swing (1.6 ns case)
let p_low = swp_level + 0.1 * (vdd - swp_level)
let p_high = swp_level + 0.9 * (vdd - swp_level)
let n_low = 0.1 * swn_level
let n_high = 0.9 * swn_level
let from_open = t_open - 0.5n
let from_close = t_close - 0.5n
meas tran sph_f1 when v(sph)=$&p_high fall=1 td=$&from_open
meas tran sph_f2 when v(sph)=$&p_low fall=1 td=$&from_open
meas tran sph_r1 when v(sph)=$&p_low rise=1 td=$&from_close
meas tran sph_r2 when v(sph)=$&p_high rise=1 td=$&from_close
meas tran snh_r1 when v(snh)=$&n_low rise=1 td=$&from_open
meas tran snh_r2 when v(snh)=$&n_high rise=1 td=$&from_open
meas tran snh_f1 when v(snh)=$&n_high fall=1 td=$&from_close
meas tran snh_f2 when v(snh)=$&n_low fall=1 td=$&from_close
let sph_open_ps = (sph_f2 - sph_f1) * 1e12
let sph_close_ps = (sph_r2 - sph_r1) * 1e12
let snh_open_ps = (snh_r2 - snh_r1) * 1e12
let snh_close_ps = (snh_f2 - snh_f1) * 1e12

* A case whose slot does not hold exactly one full window prints as failed.
* The short-high and second-edge cases also need the 1 ns case, and the
* linearity figures need every slot they use.
let index = 0
foreach name window_1ns_ps skew_ps q2_rise_skew_ps short_high_ps second_edge_ps late_open_ps missing_q_ps offset_skew_ps slope_ps zero_window_ps zero_window_n_ps linearity_ps deviation_2p3_ps pair_skew_ps
  let slot = slot_of[index]
  let good = (pulses[slot] eq 1) and full[slot]
  if (index eq 3) or (index eq 4)
    let good = good and (pulses[1] eq 1) and full[1]
  end
  if index ge 11
    foreach other 9 10 11 12 13 14 15
      let good = good and (pulses[$other] eq 1) and full[$other]
    end
  end
  let shown = value[index]
  if good
    echo $name = $&shown
  else
    echo $name = failed
  end
  let index = index + 1
end
print p_open_share p_close_share n_open_share n_close_share
print swp_open_mv swp_close_mv swn_open_mv swn_close_mv
print sph_open_ps sph_close_ps snh_open_ps snh_close_ps
let skew_open_zero_ps = skews[0]
let skew_close_zero_ps = skews[1]
let skew_open_slope_ps = skews[2]
let skew_close_slope_ps = skews[3]
echo "skew_open_zero_ps = $&skew_open_zero_ps"
echo "skew_close_zero_ps = $&skew_close_zero_ps"
echo "skew_open_slope_ps = $&skew_open_slope_ps"
echo "skew_close_slope_ps = $&skew_close_slope_ps"
.endc

.end
