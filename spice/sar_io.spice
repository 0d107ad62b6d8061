* SAR logic under d_cosim, with stdcell input buffers and control drivers

* d_cosim holds every output at 0 until its first input event, so sh and rs
* take their reset level only at the first cclk edge.
* The model delay is cut from its 1 ns default to 10 ps, so the controls leave
* close to the cclk edge that the frame table names.
.model sar_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_logic.vvp"] delay=10p

.subckt sar_io vddd vssd cclk rst_n cmp wopen wlive arm sh shb rs rsb cmr cmrb pre preb top topb trk trkb hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 clkc code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid

* Input buffers
xin_cclk cclk_buf cclk vddd vssd sg13g2_buf_1
xin_rst_n rst_n_buf rst_n vddd vssd sg13g2_buf_1
xin_cmp cmp_buf cmp vddd vssd sg13g2_buf_1
xin_wopen wopen_buf wopen vddd vssd sg13g2_buf_1
xin_wlive wlive_buf wlive vddd vssd sg13g2_buf_1
xw_cclk cclk vssd cparasitic c=20f
xw_rst_n rst_n vssd cparasitic c=5f
xw_cmp cmp vssd cparasitic c=20f
xw_cclk_buf cclk_buf vssd cparasitic c=2f
xw_rst_n_buf rst_n_buf vssd cparasitic c=2f
xw_cmp_buf cmp_buf vssd cparasitic c=2f
xw_wopen wopen vssd cparasitic c=10f
xw_wlive wlive vssd cparasitic c=10f
xw_wopen_buf wopen_buf vssd cparasitic c=2f
xw_wlive_buf wlive_buf vssd cparasitic c=2f

* Analog to digital
* One threshold at mid-supply, so a slow edge never reads as unknown.
ain [cclk_buf rst_n_buf cmp_buf wopen_buf wlive_buf] [d_cclk d_rst_n d_cmp d_wopen d_wlive] sar_in
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Sequencer and SAR register
alogic [d_cclk d_rst_n d_cmp d_wopen d_wlive] [d_arm d_sh d_rs d_cmr d_pre d_top d_trk d_clkc d_hi9 d_hi8 d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0 d_lo9 d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid] sar_logic_cosim

* Digital to analog
* The complements are inverted at the bridge, so a control and its complement leave
* on the same instant and cross matched drivers.
aphase [d_sh ~d_sh d_rs ~d_rs d_cmr ~d_cmr d_pre ~d_pre d_top ~d_top d_trk ~d_trk] [sh_in shb_in rs_in rsb_in cmr_in cmrb_in pre_in preb_in top_in topb_in trk_in trkb_in] sar_out
abits [d_hi9 d_hi8 d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0 d_lo9 d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0] [hi9_in hi8_in hi7_in hi6_in hi5_in hi4_in hi3_in hi2_in hi1_in hi0_in lo9_in lo8_in lo7_in lo6_in lo5_in lo4_in lo3_in lo2_in lo1_in lo0_in] sar_out
aflags [d_arm d_clkc d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid] [arm_in clkc_in code9_in code8_in code7_in code6_in code5_in code4_in code3_in code2_in code1_in code0_in valid_in] sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* Phase drivers
* buf_8 on each phase and complement, for the long-channel switch gates of the integrator and DAC
xdrv_sh sh sh_in vddd vssd sg13g2_buf_8
xdrv_shb shb shb_in vddd vssd sg13g2_buf_8
xdrv_rs rs rs_in vddd vssd sg13g2_buf_8
xdrv_rsb rsb rsb_in vddd vssd sg13g2_buf_8
xdrv_cmr cmr cmr_in vddd vssd sg13g2_buf_8
xdrv_cmrb cmrb cmrb_in vddd vssd sg13g2_buf_8
xdrv_pre pre pre_in vddd vssd sg13g2_buf_8
xdrv_preb preb preb_in vddd vssd sg13g2_buf_8
xdrv_top top top_in vddd vssd sg13g2_buf_8
xdrv_topb topb topb_in vddd vssd sg13g2_buf_8
xdrv_trk trk trk_in vddd vssd sg13g2_buf_8
xdrv_trkb trkb trkb_in vddd vssd sg13g2_buf_8

* DAC bit drivers
xdrv_hi9 hi9 hi9_in vddd vssd sg13g2_buf_2
xdrv_hi8 hi8 hi8_in vddd vssd sg13g2_buf_2
xdrv_hi7 hi7 hi7_in vddd vssd sg13g2_buf_2
xdrv_hi6 hi6 hi6_in vddd vssd sg13g2_buf_2
xdrv_hi5 hi5 hi5_in vddd vssd sg13g2_buf_2
xdrv_hi4 hi4 hi4_in vddd vssd sg13g2_buf_2
xdrv_hi3 hi3 hi3_in vddd vssd sg13g2_buf_2
xdrv_hi2 hi2 hi2_in vddd vssd sg13g2_buf_2
xdrv_hi1 hi1 hi1_in vddd vssd sg13g2_buf_2
xdrv_hi0 hi0 hi0_in vddd vssd sg13g2_buf_2
xdrv_lo9 lo9 lo9_in vddd vssd sg13g2_buf_2
xdrv_lo8 lo8 lo8_in vddd vssd sg13g2_buf_2
xdrv_lo7 lo7 lo7_in vddd vssd sg13g2_buf_2
xdrv_lo6 lo6 lo6_in vddd vssd sg13g2_buf_2
xdrv_lo5 lo5 lo5_in vddd vssd sg13g2_buf_2
xdrv_lo4 lo4 lo4_in vddd vssd sg13g2_buf_2
xdrv_lo3 lo3 lo3_in vddd vssd sg13g2_buf_2
xdrv_lo2 lo2 lo2_in vddd vssd sg13g2_buf_2
xdrv_lo1 lo1 lo1_in vddd vssd sg13g2_buf_2
xdrv_lo0 lo0 lo0_in vddd vssd sg13g2_buf_2

* Comparator clock, arm and outputs
xdrv_clkc clkc clkc_in vddd vssd sg13g2_buf_4
xdrv_arm arm arm_in vddd vssd sg13g2_buf_2
xdrv_code9 code9 code9_in vddd vssd sg13g2_buf_1
xdrv_code8 code8 code8_in vddd vssd sg13g2_buf_1
xdrv_code7 code7 code7_in vddd vssd sg13g2_buf_1
xdrv_code6 code6 code6_in vddd vssd sg13g2_buf_1
xdrv_code5 code5 code5_in vddd vssd sg13g2_buf_1
xdrv_code4 code4 code4_in vddd vssd sg13g2_buf_1
xdrv_code3 code3 code3_in vddd vssd sg13g2_buf_1
xdrv_code2 code2 code2_in vddd vssd sg13g2_buf_1
xdrv_code1 code1 code1_in vddd vssd sg13g2_buf_1
xdrv_code0 code0 code0_in vddd vssd sg13g2_buf_1
xdrv_valid valid valid_in vddd vssd sg13g2_buf_1

.ends sar_io
