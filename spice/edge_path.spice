* Edge path: polarity, source select, skew, capture flops, window gates and pair drivers

.subckt edge_path vddd vssd vdda vssa vswp vswn clk q1 q2 clk_off clk_offd selq qrise mode1 mode0 arm rs sph spd snh snd
+ wopen wlive

* Static controls
xmode char mode1 mode0 vddd vssd sg13g2_or2_1
xone one vddd vssd sg13g2_tiehi
xarm armi arm vddd vssd sg13g2_buf_2

* Polarity
* Every source gets its own XNOR before any mux, so only rising edges reach the
* muxes, the skew chain and the flops. The CLK sources take a constant one and
* so cross the same arc as a rising Q. clk_offd has one XNOR for each mode mux
* to give it the load that q1 and q2 see.
xq1x q1r q1 qrise vddd vssd sg13g2_xnor2_1
xq2x q2r q2 qrise vddd vssd sg13g2_xnor2_1
xoffd1x offd1r clk_offd qrise vddd vssd sg13g2_xnor2_1
xoffd2x offd2r clk_offd qrise vddd vssd sg13g2_xnor2_1
xclkx clkr clk one vddd vssd sg13g2_xnor2_1
xoffx offr clk_off one vddd vssd sg13g2_xnor2_1

* Q path
xq1m q1m q1r offd1r char vddd vssd sg13g2_mux2_1
xq2m q2m q2r offd2r char vddd vssd sg13g2_mux2_1
xqsel qsel q1m q2m selq vddd vssd sg13g2_mux2_1

* CLK path
* Both data inputs of the selq mux take the same net, so the CLK path keeps
* the depth and arcs of the Q path whatever selq is.
xcm clkm clkr offr char vddd vssd sg13g2_mux2_1
xcsel clksel clkm clkm selq vddd vssd sg13g2_mux2_1

* Skew
* An rppd-cap_cmim delay holds the Q event back by about 300 ps at tt. A window
* that wide passes the gates and pair drivers cleanly even at zero interval, and
* the passives spread far less over corners than a chain of gate delays.
xskew1 qskew1 qsel vddd vssd sg13g2_inv_2
xskewr qskew1 qramp vssd rppd w=0.5u l=16.7u m=1 b=0
xskewc qramp vssd cap_cmim w=3.65u l=3.65u m=1
xskew2 qskew2 qramp vddd vssd sg13g2_inv_1
xskew3 qskew3 qskew2 vddd vssd sg13g2_inv_1
xskew4 qclk qskew3 vddd vssd sg13g2_inv_2

* Capture flops
xcff clk_seen clk_seen_n clksel one armi vddd vssd sg13g2_dfrbp_1
xqff q_seen q_seen_n qclk one armi vddd vssd sg13g2_dfrbp_1

* Window gates
* Q_N leads Q by one stage inside the flop, so w (from Q_N of the CLK flop and
* Q of the Q flop) opens early and closes late, and wn opens late and closes
* early. Every H switch takes its gate from w and every D switch from wn, which
* makes each pair make-before-break on both edges. arm is not a gate input
* because its reset clears clk_seen, and two-input gates keep the short
* windows sharp.
xw w clk_seen_n q_seen vddd vssd sg13g2_nor2_2
xwn wn clk_seen q_seen_n vddd vssd sg13g2_nand2_2
xwa wa w vddd vssd sg13g2_inv_4
xwna wna wn vddd vssd sg13g2_inv_4
xwp wp w vddd vssd sg13g2_inv_2
xwnp wnp wn vddd vssd sg13g2_inv_2
xwb wb wp vddd vssd sg13g2_inv_8
xwnb wnb wnp vddd vssd sg13g2_inv_8

* Window flags for the logic
* wlive is the window without arm, so the cclk edge that ends arm still reads
* it (overrange). wopen records that a window opened at all and holds until
* the integrator reset (no window reads 0). A small buffer keeps both off w.
xwl wlive w vddd vssd sg13g2_buf_1
xrsn rsn rs vddd vssd sg13g2_inv_1
xwof wopen wopen_n wlive one rsn vddd vssd sg13g2_dfrbp_1

* Pair drivers
* The P pair swings between vswp and vdda, the N pair between vssa and vswn.
* Tied NOR2 inputs give the P drivers a parallel pull-down onto vswp, and tied
* NAND2 inputs give the N drivers a parallel pull-up onto vswn, which are the
* weak edges on these rails. Five cells share each output, because 70 fF of
* switch gate and wire on the reduced swing is slow to move.
xsph1 sph wb wb vdda vswp sg13g2_nor2_2
xsph2 sph wb wb vdda vswp sg13g2_nor2_2
xsph3 sph wb wb vdda vswp sg13g2_nor2_2
xsph4 sph wb wb vdda vswp sg13g2_nor2_2
xsph5 sph wb wb vdda vswp sg13g2_nor2_2
xspd1 spd wnb wnb vdda vswp sg13g2_nor2_2
xspd2 spd wnb wnb vdda vswp sg13g2_nor2_2
xspd3 spd wnb wnb vdda vswp sg13g2_nor2_2
xspd4 spd wnb wnb vdda vswp sg13g2_nor2_2
xspd5 spd wnb wnb vdda vswp sg13g2_nor2_2
xsnh1 snh wa wa vswn vssa sg13g2_nand2_2
xsnh2 snh wa wa vswn vssa sg13g2_nand2_2
xsnh3 snh wa wa vswn vssa sg13g2_nand2_2
xsnh4 snh wa wa vswn vssa sg13g2_nand2_2
xsnh5 snh wa wa vswn vssa sg13g2_nand2_2
xsnd1 snd wna wna vswn vssa sg13g2_nand2_2
xsnd2 snd wna wna vswn vssa sg13g2_nand2_2
xsnd3 snd wna wna vswn vssa sg13g2_nand2_2
xsnd4 snd wna wna vswn vssa sg13g2_nand2_2
xsnd5 snd wna wna vswn vssa sg13g2_nand2_2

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
xc_char char vssd cparasitic c=5f
xc_one one vssd cparasitic c=5f
xc_armi armi vssd cparasitic c=5f
xc_q1r q1r vssd cparasitic c=2f
xc_q2r q2r vssd cparasitic c=2f
xc_offd1r offd1r vssd cparasitic c=2f
xc_offd2r offd2r vssd cparasitic c=2f
xc_clkr clkr vssd cparasitic c=2f
xc_offr offr vssd cparasitic c=2f
xc_q1m q1m vssd cparasitic c=3f
xc_q2m q2m vssd cparasitic c=3f
xc_qsel qsel vssd cparasitic c=3f
xc_qskew1 qskew1 vssd cparasitic c=2f
xc_qskew2 qskew2 vssd cparasitic c=2f
xc_qskew3 qskew3 vssd cparasitic c=2f
xc_qclk qclk vssd cparasitic c=3f
xc_clkm clkm vssd cparasitic c=3f
xc_clksel clksel vssd cparasitic c=3f
xc_clk_seen clk_seen vssd cparasitic c=3f
xc_clk_seen_n clk_seen_n vssd cparasitic c=3f
xc_q_seen q_seen vssd cparasitic c=3f
xc_q_seen_n q_seen_n vssd cparasitic c=3f
xc_w w vssd cparasitic c=3f
xc_wn wn vssd cparasitic c=3f
xc_wa wa vssd cparasitic c=5f
xc_wna wna vssd cparasitic c=5f
xc_wp wp vssd cparasitic c=3f
xc_wnp wnp vssd cparasitic c=3f
xc_wb wb vssd cparasitic c=5f
xc_wnb wnb vssd cparasitic c=5f
xc_sph sph vssa cparasitic c=20f
xc_spd spd vssa cparasitic c=20f
xc_snh snh vssa cparasitic c=20f
xc_snd snd vssa cparasitic c=20f

.ends edge_path
