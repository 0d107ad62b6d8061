* Edge path: polarity, source select, skew, capture flops and window gates

.subckt edge_path vddd vssd clk q1 q2 clk_off clk_offd selq qrise mode1 mode0 arm rs wph wpd wnh wnd
+ wopen wlive

* Static controls
xmode char mode1 mode0 vddd vssd sg13g2_or2_1
xnormal normal char vddd vssd sg13g2_inv_1
xselqn selqn selq vddd vssd sg13g2_inv_1
xone one vddd vssd sg13g2_tiehi
xarm armi arm vddd vssd sg13g2_buf_2

* Source enables
xenq1 en_q1 char selq vddd vssd sg13g2_nor2_1
xenq2 en_q2 char selqn vddd vssd sg13g2_nor2_1
xeno1 en_o1 normal selq vddd vssd sg13g2_nor2_1
xeno2 en_o2 normal selqn vddd vssd sg13g2_nor2_1

* Polarity and gating
* Every source gets its own XNOR and AND2 before any mux, so only rising edges
* reach the muxes and at most one data input of each mux can switch in a
* frame, whatever the mode. A disabled source is held low at its AND2. The
* CLK path is a copy of the Q path with the XNOR inputs tied high, and clk and
* clk_off each feed one gate per mode mux, as clk_offd does, so every source
* crosses the same cells on the same pins.
xq1x q1r q1 qrise vddd vssd sg13g2_xnor2_1
xq2x q2r q2 qrise vddd vssd sg13g2_xnor2_1
xoffd1x offd1r clk_offd qrise vddd vssd sg13g2_xnor2_1
xoffd2x offd2r clk_offd qrise vddd vssd sg13g2_xnor2_1
xq1g q1g q1r en_q1 vddd vssd sg13g2_and2_1
xq2g q2g q2r en_q2 vddd vssd sg13g2_and2_1
xoffd1g offd1g offd1r en_o1 vddd vssd sg13g2_and2_1
xoffd2g offd2g offd2r en_o2 vddd vssd sg13g2_and2_1

xclk1x clk1r clk one vddd vssd sg13g2_xnor2_1
xclk2x clk2r clk one vddd vssd sg13g2_xnor2_1
xoff1x off1r clk_off one vddd vssd sg13g2_xnor2_1
xoff2x off2r clk_off one vddd vssd sg13g2_xnor2_1
xclk1g clk1g clk1r en_q1 vddd vssd sg13g2_and2_1
xclk2g clk2g clk2r en_q2 vddd vssd sg13g2_and2_1
xoff1g off1g off1r en_o1 vddd vssd sg13g2_and2_1
xoff2g off2g off2r en_o2 vddd vssd sg13g2_and2_1

* Q path
xq1m q1m q1g offd1g char vddd vssd sg13g2_mux2_1
xq2m q2m q2g offd2g char vddd vssd sg13g2_mux2_1
xqsel qsel q1m q2m selq vddd vssd sg13g2_mux2_1

* CLK path
xc1m clk1m clk1g off1g char vddd vssd sg13g2_mux2_1
xc2m clk2m clk2g off2g char vddd vssd sg13g2_mux2_1
xcsel clksel clk1m clk2m selq vddd vssd sg13g2_mux2_1

* Skew
* An rppd-cap_cmim delay holds the Q event back, so a zero interval still
* reaches the pair drivers as a clean window (185 ps at ff_cold, 266 ps at tt
* and 413 ps at ss_cold in the edges bench, schematic). The CLK path has the
* same four inverters, so only the RC and the slow ramp it gives the second
* inverter make the skew.
xskew1 qskew1 qsel vddd vssd sg13g2_inv_2
xskewr qskew1 qramp vssd rppd w=0.5u l=21.7u m=1 b=0
xskewc qramp vssd cap_cmim w=3.65u l=3.65u m=1
xskew2 qskew2 qramp vddd vssd sg13g2_inv_1
xskew3 qskew3 qskew2 vddd vssd sg13g2_inv_1
xskew4 qclk qskew3 vddd vssd sg13g2_inv_2

* CLK copy of the skew inverters
xcdel1 clkdel1 clksel vddd vssd sg13g2_inv_2
xcdel2 clkdel2 clkdel1 vddd vssd sg13g2_inv_1
xcdel3 clkdel3 clkdel2 vddd vssd sg13g2_inv_1
xcdel4 clkd clkdel3 vddd vssd sg13g2_inv_2

* Capture flops
xcff clk_seen clk_seen_n clkd one armi vddd vssd sg13g2_dfrbp_1
xqff q_seen q_seen_n qclk one armi vddd vssd sg13g2_dfrbp_1

* Window gates
* w and wn are complements from gates of the two kinds. Each pair takes its H
* gate from one of them and its D gate from the other, so the source and sink
* pairs switch together, two stages after the window gates: the source H and
* the sink D follow w, the sink H and the source D follow wn. Both pairs make
* before they break through their drivers, whose off-going devices are weak.
* w and wn drive only small inverters, because a loaded window gate shortens a
* zero interval's window at ss_hot. arm is not a gate input because its reset
* clears clk_seen.
xw w clk_seen_n q_seen vddd vssd sg13g2_nor2_2
xwn wn clk_seen q_seen_n vddd vssd sg13g2_nand2_2
xwa wa w vddd vssd sg13g2_inv_2
xwb wb w vddd vssd sg13g2_inv_2
xwna wna wn vddd vssd sg13g2_inv_2
xwnb wnb wn vddd vssd sg13g2_inv_2
xwph wph wa vddd vssd sg13g2_inv_8
xwnd wnd wb vddd vssd sg13g2_inv_8
xwnh wnh wna vddd vssd sg13g2_inv_8
xwpd wpd wnb vddd vssd sg13g2_inv_8

* Window flags for the logic
* wlive is the window without arm, so the cclk edge that ends arm still reads
* it (overrange). wopen records that a window opened at all and holds until
* the integrator reset (no window reads 0). It samples q_seen_n when clk_seen
* rises rather than taking w as its clock, because a zero interval gives w a
* pulse too short and low to clock a flop at ss, 125 C with best-case MIM.
xwl wlive w vddd vssd sg13g2_buf_1
xrsn rsn rs vddd vssd sg13g2_inv_1
xwof wopen wopen_n clk_seen q_seen_n rsn vddd vssd sg13g2_dfrbp_1

* Wire loads
xc_wlive wlive vssd cparasitic c=10f
xc_wopen wopen vssd cparasitic c=10f
xc_rs rs vssd cparasitic c=10f
xc_rsn rsn vssd cparasitic c=2f
xc_wopen_n wopen_n vssd cparasitic c=1f
xc_clk clk vssd cparasitic c=20f
xc_q1 q1 vssd cparasitic c=20f
xc_q2 q2 vssd cparasitic c=20f
xc_clk_off clk_off vssd cparasitic c=20f
xc_clk_offd clk_offd vssd cparasitic c=20f
xc_selq selq vssd cparasitic c=10f
xc_qrise qrise vssd cparasitic c=10f
xc_mode1 mode1 vssd cparasitic c=10f
xc_mode0 mode0 vssd cparasitic c=10f
xc_arm arm vssd cparasitic c=20f
xc_char char vssd cparasitic c=8f
xc_normal normal vssd cparasitic c=3f
xc_selqn selqn vssd cparasitic c=3f
xc_one one vssd cparasitic c=8f
xc_armi armi vssd cparasitic c=5f
xc_en_q1 en_q1 vssd cparasitic c=4f
xc_en_q2 en_q2 vssd cparasitic c=4f
xc_en_o1 en_o1 vssd cparasitic c=4f
xc_en_o2 en_o2 vssd cparasitic c=4f
xc_q1r q1r vssd cparasitic c=2f
xc_q2r q2r vssd cparasitic c=2f
xc_offd1r offd1r vssd cparasitic c=2f
xc_offd2r offd2r vssd cparasitic c=2f
xc_clk1r clk1r vssd cparasitic c=2f
xc_clk2r clk2r vssd cparasitic c=2f
xc_off1r off1r vssd cparasitic c=2f
xc_off2r off2r vssd cparasitic c=2f
xc_q1g q1g vssd cparasitic c=2f
xc_q2g q2g vssd cparasitic c=2f
xc_offd1g offd1g vssd cparasitic c=2f
xc_offd2g offd2g vssd cparasitic c=2f
xc_clk1g clk1g vssd cparasitic c=2f
xc_clk2g clk2g vssd cparasitic c=2f
xc_off1g off1g vssd cparasitic c=2f
xc_off2g off2g vssd cparasitic c=2f
xc_q1m q1m vssd cparasitic c=3f
xc_q2m q2m vssd cparasitic c=3f
xc_qsel qsel vssd cparasitic c=3f
xc_clk1m clk1m vssd cparasitic c=3f
xc_clk2m clk2m vssd cparasitic c=3f
xc_clksel clksel vssd cparasitic c=3f
xc_qskew1 qskew1 vssd cparasitic c=2f
xc_qskew2 qskew2 vssd cparasitic c=2f
xc_qskew3 qskew3 vssd cparasitic c=2f
xc_qclk qclk vssd cparasitic c=3f
xc_clkdel1 clkdel1 vssd cparasitic c=2f
xc_clkdel2 clkdel2 vssd cparasitic c=2f
xc_clkdel3 clkdel3 vssd cparasitic c=2f
xc_clkd clkd vssd cparasitic c=3f
xc_clk_seen clk_seen vssd cparasitic c=3f
xc_clk_seen_n clk_seen_n vssd cparasitic c=3f
xc_q_seen q_seen vssd cparasitic c=3f
xc_q_seen_n q_seen_n vssd cparasitic c=3f
xc_w w vssd cparasitic c=3f
xc_wn wn vssd cparasitic c=3f
xc_wa wa vssd cparasitic c=3f
xc_wb wb vssd cparasitic c=3f
xc_wna wna vssd cparasitic c=3f
xc_wnb wnb vssd cparasitic c=3f

* The window nets run into the integrator core to the pair drivers
xc_wph wph vssd cparasitic c=20f
xc_wpd wpd vssd cparasitic c=20f
xc_wnh wnh vssd cparasitic c=20f
xc_wnd wnd vssd cparasitic c=20f

.ends edge_path
