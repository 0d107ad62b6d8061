sequence: SAR logic under d_cosim against the frame table

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../spice/sar_io.spice

.param vdd=1.2
.param cycle=62.5n
* cclk rises at 10 ns + k cycles. rst_n is released at 200 ns, the synchronizer
* lets the counter go at the fourth rising edge (197.5 ns + 2 cycles = 322.5 ns),
* and frame 1 is the hold frame, so frame 2 starts at 1322.5 ns.
.param frame2=1322.5n
.csparam vdd={vdd}
.csparam cycle={cycle}
.csparam frame2={frame2}

* Supplies
vvddd vddd 0 {vdd}
vvssd vssd 0 0

* Clock, reset and comparator through 50 ohm
vcclk cclk_src vssd pulse(0 {vdd} 10n 30p 30p {cycle/2-30p} {cycle})
rcclk cclk_src cclk 50
vrst rst_src vssd pwl(0 0 200n 0 200.03n {vdd})
rrst rst_src rst_n 50
* cmp is high at the odd rising edges of cclk and changes 10 ns after each
* falling edge, as a comparator would, so every code is 1010101010 (682).
vcmp cmp_src vssd pulse(0 {vdd} 51.25n 30p 30p {cycle-30p} {2*cycle})
rcmp cmp_src cmp 50
* Every frame saw a window and closed it in time
vwopen wopen_src vssd {vdd}
rwopen wopen_src wopen 50
vwlive wlive_src vssd 0
rwlive wlive_src wlive 50

xdut vddd vssd cclk rst_n cmp wopen wlive arm sh shb rs rsb cmr cmrb pre preb top topb trk trkb
+ hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0
+ clkc code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid sar_io

* Loads
* Phase controls 100 fF, DAC bits 20 fF, comparator clock 50 fF, pins 10 fF
xl_sh sh vssd cap_cmim w=8.2u l=8.2u
xl_shb shb vssd cap_cmim w=8.2u l=8.2u
xl_rs rs vssd cap_cmim w=8.2u l=8.2u
xl_rsb rsb vssd cap_cmim w=8.2u l=8.2u
xl_cmr cmr vssd cap_cmim w=8.2u l=8.2u
xl_cmrb cmrb vssd cap_cmim w=8.2u l=8.2u
xl_pre pre vssd cap_cmim w=8.2u l=8.2u
xl_preb preb vssd cap_cmim w=8.2u l=8.2u
xl_top top vssd cap_cmim w=8.2u l=8.2u
xl_topb topb vssd cap_cmim w=8.2u l=8.2u
xl_trk trk vssd cap_cmim w=8.2u l=8.2u
xl_trkb trkb vssd cap_cmim w=8.2u l=8.2u
xl_hi9 hi9 vssd cap_cmim w=3.65u l=3.65u
xl_hi8 hi8 vssd cap_cmim w=3.65u l=3.65u
xl_hi7 hi7 vssd cap_cmim w=3.65u l=3.65u
xl_hi6 hi6 vssd cap_cmim w=3.65u l=3.65u
xl_hi5 hi5 vssd cap_cmim w=3.65u l=3.65u
xl_hi4 hi4 vssd cap_cmim w=3.65u l=3.65u
xl_hi3 hi3 vssd cap_cmim w=3.65u l=3.65u
xl_hi2 hi2 vssd cap_cmim w=3.65u l=3.65u
xl_hi1 hi1 vssd cap_cmim w=3.65u l=3.65u
xl_hi0 hi0 vssd cap_cmim w=3.65u l=3.65u
xl_lo9 lo9 vssd cap_cmim w=3.65u l=3.65u
xl_lo8 lo8 vssd cap_cmim w=3.65u l=3.65u
xl_lo7 lo7 vssd cap_cmim w=3.65u l=3.65u
xl_lo6 lo6 vssd cap_cmim w=3.65u l=3.65u
xl_lo5 lo5 vssd cap_cmim w=3.65u l=3.65u
xl_lo4 lo4 vssd cap_cmim w=3.65u l=3.65u
xl_lo3 lo3 vssd cap_cmim w=3.65u l=3.65u
xl_lo2 lo2 vssd cap_cmim w=3.65u l=3.65u
xl_lo1 lo1 vssd cap_cmim w=3.65u l=3.65u
xl_lo0 lo0 vssd cap_cmim w=3.65u l=3.65u
xl_clkc clkc vssd cap_cmim w=5.77u l=5.77u
xl_arm arm vssd cap_cmim w=2.58u l=2.58u
xl_code9 code9 vssd cap_cmim w=2.58u l=2.58u
xl_code8 code8 vssd cap_cmim w=2.58u l=2.58u
xl_code7 code7 vssd cap_cmim w=2.58u l=2.58u
xl_code6 code6 vssd cap_cmim w=2.58u l=2.58u
xl_code5 code5 vssd cap_cmim w=2.58u l=2.58u
xl_code4 code4 vssd cap_cmim w=2.58u l=2.58u
xl_code3 code3 vssd cap_cmim w=2.58u l=2.58u
xl_code2 code2 vssd cap_cmim w=2.58u l=2.58u
xl_code1 code1 vssd cap_cmim w=2.58u l=2.58u
xl_code0 code0 vssd cap_cmim w=2.58u l=2.58u
xl_valid valid vssd cap_cmim w=2.58u l=2.58u

.control
save v(arm) v(sh) v(shb) v(rs) v(cmr) v(cmrb) v(pre) v(top) v(trk) v(clkc) v(hi9) v(lo9) v(hi0) v(lo0) v(valid)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 20p 4.45u 0 1n

let mid = vdd/2
let c = cycle
let f = frame2

* Edges in frame 2, with the end of the hold frame before it. The first rise of
* sh and rs is their start-up level, which comes with the first cclk edge.
meas tran arm_rise when v(arm)=mid rise=1
meas tran arm_fall when v(arm)=mid fall=1
meas tran sh_fall_hold when v(sh)=mid fall=1
meas tran sh_rise when v(sh)=mid rise=2
meas tran sh_fall when v(sh)=mid fall=2
meas tran shb_rise when v(shb)=mid rise=2
meas tran rs_fall_hold when v(rs)=mid fall=1
meas tran rs_rise when v(rs)=mid rise=2
meas tran rs_fall when v(rs)=mid fall=2
meas tran pre_rise when v(pre)=mid rise=1
meas tran pre_fall when v(pre)=mid fall=1
meas tran top_rise when v(top)=mid rise=1
meas tran top_fall when v(top)=mid fall=1
meas tran trk_rise when v(trk)=mid rise=1
meas tran trk_fall when v(trk)=mid fall=1
meas tran clkc_rise when v(clkc)=mid rise=1
meas tran clkc_fall when v(clkc)=mid fall=1
meas tran clkc_last_rise when v(clkc)=mid rise=10
meas tran clkc_last_fall when v(clkc)=mid fall=10
meas tran hi9_rise when v(hi9)=mid rise=1
meas tran hi9_fall when v(hi9)=mid fall=1
meas tran hi0_rise when v(hi0)=mid rise=1
meas tran hi0_fall when v(hi0)=mid fall=1
meas tran lo0_rise when v(lo0)=mid rise=1
meas tran lo0_fall when v(lo0)=mid fall=1
meas tran valid_rise when v(valid)=mid rise=1
meas tran valid_fall when v(valid)=mid fall=1
meas tran arm_rise3 when v(arm)=mid rise=2

* CMFB refresh: a pulse in the first half of every reset cycle, also while
* rst_n is low, the last one at 14.0. The ninth rise after frame 2 starts is
* cycle 7 of frame 3, so transfer and arm carry none.
let td_reset = 100n
let td_hold = f - 1.75*c
let td_frame = f - 1.25*c
meas tran cmr_reset_rise when v(cmr)=mid rise=1 td=$&td_reset
meas tran cmr_fall_hold when v(cmr)=mid fall=1 td=$&td_hold
meas tran cmr_rise when v(cmr)=mid rise=1 td=$&td_frame
meas tran cmr_fall when v(cmr)=mid fall=1 td=$&td_frame
meas tran cmr_last_rise when v(cmr)=mid rise=8 td=$&td_frame
meas tran cmr_last_fall when v(cmr)=mid fall=8 td=$&td_frame
meas tran cmr_rise3 when v(cmr)=mid rise=9 td=$&td_frame
meas tran cmrb_fall when v(cmrb)=mid fall=1 td=$&td_frame
meas tran cmrb_rise when v(cmrb)=mid rise=1 td=$&td_frame

* Offsets from the table in ns
let off = vector(37)
let off[0] = arm_rise - f
let off[1] = arm_fall - (f + c)
let off[2] = sh_fall_hold - (f - c/2)
let off[3] = sh_rise - (f + c)
let off[4] = sh_fall - (f + 15.5*c)
let off[5] = shb_rise - (f + 15.5*c)
let off[6] = rs_fall_hold - (f - c)
let off[7] = rs_rise - (f + 6.5*c)
let off[8] = rs_fall - (f + 15*c)
let off[9] = pre_rise - (f + c)
let off[10] = pre_fall - (f + 6.5*c)
let off[11] = top_rise - (f + 1.5*c)
let off[12] = top_fall - (f + 6*c)
let off[13] = trk_rise - (f + 1.5*c)
let off[14] = trk_fall - (f + 6.5*c)
let off[15] = clkc_rise - (f + 7.5*c)
let off[16] = clkc_fall - (f + 8*c)
let off[17] = clkc_last_rise - (f + 16.5*c)
let off[18] = clkc_last_fall - (f + 17*c)
let off[19] = hi9_rise - (f + 7*c)
let off[20] = hi9_fall - (f + 17*c)
let off[21] = hi0_rise - (f + 16*c)
let off[22] = hi0_fall - (f + 17*c)
let off[23] = lo0_rise - (f + 7*c)
let off[24] = lo0_fall - (f + 16*c)
let off[25] = valid_rise - (f + 17*c)
let off[26] = valid_fall - (f + 18*c)
let off[27] = arm_rise3 - (f + 16*c)
let off[28] = cmr_reset_rise - (f - 19*c)
let off[29] = cmr_fall_hold - (f - 1.5*c)
let off[30] = cmr_rise - (f + 7*c)
let off[31] = cmr_fall - (f + 7.5*c)
let off[32] = cmr_last_rise - (f + 14*c)
let off[33] = cmr_last_fall - (f + 14.5*c)
let off[34] = cmr_rise3 - (f + 23*c)
let off[35] = cmrb_fall - (f + 7*c)
let off[36] = cmrb_rise - (f + 7.5*c)
let late = abs(off) gt 2n
let timing_errors = floor(mean(late) * length(late) + 0.5)
let worst_offset_ns = vecmax(abs(off)) * 1e9
let mean_delay_ns = mean(off) * 1e9

* Valid pulses, and the first code
let high = v(valid) gt mid
let steps = length(high)
let now = high[1, steps - 1]
let before = high[0, steps - 2]
let ups = now gt before
let valid_count = floor(mean(ups) * length(ups) + 0.5)
let first_valid_us = valid_rise * 1e6
let at = valid_rise + c/2
meas tran b9 find v(code9) at=$&at
meas tran b8 find v(code8) at=$&at
meas tran b7 find v(code7) at=$&at
meas tran b6 find v(code6) at=$&at
meas tran b5 find v(code5) at=$&at
meas tran b4 find v(code4) at=$&at
meas tran b3 find v(code3) at=$&at
meas tran b2 find v(code2) at=$&at
meas tran b1 find v(code1) at=$&at
meas tran b0 find v(code0) at=$&at
let bits = vector(10)
let bits[0] = b0
let bits[1] = b1
let bits[2] = b2
let bits[3] = b3
let bits[4] = b4
let bits[5] = b5
let bits[6] = b6
let bits[7] = b7
let bits[8] = b8
let bits[9] = b9
let weights = vector(10)
let weights = 2^weights
let first_code = floor(mean((bits gt mid) * weights) * 10 + 0.5)

print valid_count first_valid_us first_code timing_errors worst_offset_ns mean_delay_ns
.endc

.end
