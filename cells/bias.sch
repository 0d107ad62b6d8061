v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vssa}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=iref}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=rst_n}
C {opin.sym} -200 -320 0 0 {name=p5 lab=vbp}
C {opin.sym} -200 -300 0 0 {name=p6 lab=vcp}
C {opin.sym} -200 -280 0 0 {name=p7 lab=vswp}
C {opin.sym} -200 -260 0 0 {name=p8 lab=vbn}
C {opin.sym} -200 -240 0 0 {name=p9 lab=vcn}
C {opin.sym} -200 -220 0 0 {name=p10 lab=vswn}
C {opin.sym} -200 -200 0 0 {name=p11 lab=vcm}
C {opin.sym} -200 -180 0 0 {name=p12 lab=vcmd}
C {opin.sym} -200 -160 0 0 {name=p13 lab=iota}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN0 l=2u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.088p ad=1.088p ps=7.08u pd=7.08u}
C {lab_pin.sym} 220 -30 0 1 {name=l14 lab=iref}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 180 0 0 0 {name=l16 lab=iref}
C {lab_pin.sym} 220 0 0 1 {name=l17 lab=vssa}
T {reference diode, one tenth of the sink MN1} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RN w=0.5u l=192u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 400 30 0 0 {name=l19 lab=vbn}
T {gate-line low-pass with CN, 100 kohm} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CN model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 600 30 0 0 {name=l21 lab=vssa}
T {4 pF: corner near 400 kHz; a larger one settles too slowly after power-up} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MBN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 820 -30 0 1 {name=l22 lab=iref}
C {lab_pin.sym} 820 30 0 1 {name=l23 lab=vbn}
C {lab_pin.sym} 780 0 0 0 {name=l24 lab=hold}
C {lab_pin.sym} 820 0 0 1 {name=l25 lab=vssa}
T {RN bypass while rst_n is low, NMOS half, wide to conduct at ss_cold} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN2 l=2u w=9.6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.176p ad=1.216p ps=7.76u pd=3.96u}
C {lab_pin.sym} 1020 -30 0 1 {name=l26 lab=vbpr}
C {lab_pin.sym} 1020 30 0 1 {name=l27 lab=vssa}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=iref}
C {lab_pin.sym} 1020 0 0 1 {name=l29 lab=vssa}
T {30 uA into the source replica, so CP comes down from vdda within reset} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPB l=1u w=19.2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.352p ad=2.432p ps=14.16u pd=7.16u}
C {lab_pin.sym} 1220 -30 0 1 {name=l30 lab=vdda}
C {lab_pin.sym} 1220 30 0 1 {name=l31 lab=vbpr}
C {lab_pin.sym} 1180 0 0 0 {name=l32 lab=vbpr}
C {lab_pin.sym} 1220 0 0 1 {name=l33 lab=vdda}
T {three tenths of MP1, at its current density} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RP w=0.5u l=192u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l34 lab=vbpr}
C {lab_pin.sym} 1400 30 0 0 {name=l35 lab=vbp}
T {gate-line low-pass with CP, 100 kohm} 1360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CP model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} 1600 30 0 0 {name=l37 lab=vdda}
T {4 pF to vdda, so the source gate follows the supply} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1820 -30 0 1 {name=l38 lab=vbp}
C {lab_pin.sym} 1820 30 0 1 {name=l39 lab=vbpr}
C {lab_pin.sym} 1780 0 0 0 {name=l40 lab=rst_n}
C {lab_pin.sym} 1820 0 0 1 {name=l41 lab=vdda}
T {RP bypass, PMOS half for the start from vdda; small, since its leak at 125 C lifts vbp through RP} 1760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MHP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 -30 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 2020 30 0 1 {name=l43 lab=hold}
C {lab_pin.sym} 1980 0 0 0 {name=l44 lab=rst_n}
C {lab_pin.sym} 2020 0 0 1 {name=l45 lab=vdda}
T {hold = not rst_n for the NMOS bypass halves} 1960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MHN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 220 220 0 1 {name=l46 lab=hold}
C {lab_pin.sym} 220 280 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 180 250 0 0 {name=l48 lab=rst_n}
C {lab_pin.sym} 220 250 0 1 {name=l49 lab=vssa}
C {sg13g2_pr/rppd.sym} 400 250 0 0 {name=RSW w=0.5u l=4.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 220 0 0 {name=l50 lab=vcp}
C {lab_pin.sym} 400 280 0 0 {name=l51 lab=vswp}
T {2.4 kohm: switch low level sits 0.12 V under vcp, so the saturated pair leaves the cascode in saturation} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MN3 l=2u w=16u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.52p ad=3.52p ps=21.4u pd=21.4u}
C {lab_pin.sym} 620 220 0 1 {name=l52 lab=vswp}
C {lab_pin.sym} 620 280 0 1 {name=l53 lab=vssa}
C {lab_pin.sym} 580 250 0 0 {name=l54 lab=iref}
C {lab_pin.sym} 620 250 0 1 {name=l55 lab=vssa}
T {50 uA through the cascode and switch bias string, so vswp charges its 20 pF within reset} 560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 250 0 0 {name=CSW model=cap_cmim w=57.5u l=57.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 220 0 0 {name=l56 lab=vswp}
C {lab_pin.sym} 800 280 0 0 {name=l57 lab=vdda}
T {low rail reservoir, 5 pF to vdda} 760 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MPC l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {lab_pin.sym} 1020 220 0 1 {name=l58 lab=vdda}
C {lab_pin.sym} 1020 280 0 1 {name=l59 lab=cpd}
C {lab_pin.sym} 980 250 0 0 {name=l60 lab=cpd}
C {lab_pin.sym} 1020 250 0 1 {name=l61 lab=vdda}
T {four cascode fingers at the cascode's current density: its Vsg tracks the cascode} 960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 250 0 0 {name=RC w=0.5u l=11.5u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 220 0 0 {name=l62 lab=cpd}
C {lab_pin.sym} 1200 280 0 0 {name=l63 lab=vcp}
T {6 kohm at 50 uA leaves about 0.3 V across the source} 1160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 250 0 0 {name=CC model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 220 0 0 {name=l64 lab=vcp}
C {lab_pin.sym} 1400 280 0 0 {name=l65 lab=vdda}
T {0.7 pF holds vcp through switching kicks} 1360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=MP4 l=1u w=32u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.04p ad=7.04p ps=40.6u pd=40.6u}
C {lab_pin.sym} 1620 220 0 1 {name=l66 lab=vdda}
C {lab_pin.sym} 1620 280 0 1 {name=l67 lab=vswn}
C {lab_pin.sym} 1580 250 0 0 {name=l68 lab=vbsw}
C {lab_pin.sym} 1620 250 0 1 {name=l69 lab=vdda}
T {50 uA through the NMOS cascode and switch bias string} 1560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 250 0 0 {name=RSWN w=0.5u l=4.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 220 0 0 {name=l70 lab=vswn}
C {lab_pin.sym} 1800 280 0 0 {name=l71 lab=vcn}
T {2.4 kohm: switch high level 0.12 V over vcn} 1760 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 250 0 0 {name=CSWN model=cap_cmim w=66.4u l=66.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 220 0 0 {name=l72 lab=vswn}
C {lab_pin.sym} 2000 280 0 0 {name=l73 lab=vssa}
T {high rail reservoir, 6.6 pF to vssa} 1960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=RCN w=0.5u l=11.5u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 470 0 0 {name=l74 lab=vcn}
C {lab_pin.sym} 200 530 0 0 {name=l75 lab=cnd}
T {6 kohm at 50 uA leaves about 0.3 V across the sink} 160 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MNC l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {lab_pin.sym} 420 470 0 1 {name=l76 lab=cnd}
C {lab_pin.sym} 420 530 0 1 {name=l77 lab=vssa}
C {lab_pin.sym} 380 500 0 0 {name=l78 lab=cnd}
C {lab_pin.sym} 420 500 0 1 {name=l79 lab=vssa}
T {two cascode fingers at the cascode's current density: its Vgs tracks the cascode} 360 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=CCN model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l80 lab=vcn}
C {lab_pin.sym} 600 530 0 0 {name=l81 lab=vssa}
T {0.7 pF holds vcn through switching kicks} 560 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MN5 l=2u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.088p ad=1.088p ps=7.08u pd=7.08u}
C {lab_pin.sym} 820 470 0 1 {name=l82 lab=iota}
C {lab_pin.sym} 820 530 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 780 500 0 0 {name=l84 lab=iref}
C {lab_pin.sym} 820 500 0 1 {name=l85 lab=vssa}
T {10 uA drawn from the OTA bias pin} 760 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 500 0 0 {name=RM1 w=0.5u l=96u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 470 0 0 {name=l86 lab=vdda}
C {lab_pin.sym} 1000 530 0 0 {name=l87 lab=vcm}
T {vcm divider, 50 kohm each} 960 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=RM2 w=0.5u l=96u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l88 lab=vcm}
C {lab_pin.sym} 1200 530 0 0 {name=l89 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1400 500 0 0 {name=CM model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 470 0 0 {name=l90 lab=vcm}
C {lab_pin.sym} 1400 530 0 0 {name=l91 lab=vssa}
T {4 pF} 1360 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 500 0 0 {name=RD1 w=0.5u l=48u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l92 lab=vdda}
C {lab_pin.sym} 1600 530 0 0 {name=l93 lab=vcmd}
T {DAC top-plate level, 25 kohm each, stiffer for the top-plate reset charge} 1560 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 500 0 0 {name=RD2 w=0.5u l=48u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 470 0 0 {name=l94 lab=vcmd}
C {lab_pin.sym} 1800 530 0 0 {name=l95 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 2000 500 0 0 {name=CD1 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 470 0 0 {name=l96 lab=vcmd}
C {lab_pin.sym} 2000 530 0 0 {name=l97 lab=vssa}
T {10 pF per plate side absorbs the 1.7 pC reset kick} 1960 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 750 0 0 {name=CD2 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 200 720 0 0 {name=l98 lab=vcmd}
C {lab_pin.sym} 200 780 0 0 {name=l99 lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 400 750 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 720 0 0 {name=l100 lab=vbp}
C {lab_pin.sym} 400 780 0 0 {name=l101 lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 600 750 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 600 780 0 0 {name=l103 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 800 750 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 720 0 0 {name=l104 lab=vcp}
C {lab_pin.sym} 800 780 0 0 {name=l105 lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 1000 750 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 720 0 0 {name=l106 lab=vcn}
C {lab_pin.sym} 1000 780 0 0 {name=l107 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MBNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 220 970 0 1 {name=l108 lab=vbn}
C {lab_pin.sym} 220 1030 0 1 {name=l109 lab=iref}
C {lab_pin.sym} 180 1000 0 0 {name=l110 lab=rst_n}
C {lab_pin.sym} 220 1000 0 1 {name=l111 lab=vdda}
T {RN bypass, PMOS half for the start-up} 160 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MDN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 420 970 0 1 {name=l112 lab=vbn}
C {lab_pin.sym} 420 1030 0 1 {name=l113 lab=vbn}
C {lab_pin.sym} 380 1000 0 0 {name=l114 lab=rst_n}
C {lab_pin.sym} 420 1000 0 1 {name=l115 lab=vssa}
T {dummy on the filtered side takes back the bypass's turn-off charge; 3 um balances it against the PMOS half} 360 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MBPN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 620 970 0 1 {name=l116 lab=vbpr}
C {lab_pin.sym} 620 1030 0 1 {name=l117 lab=vbp}
C {lab_pin.sym} 580 1000 0 0 {name=l118 lab=hold}
C {lab_pin.sym} 620 1000 0 1 {name=l119 lab=vssa}
T {RP bypass, NMOS half, gate at vdda so it conducts at ss_cold} 560 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MDP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 820 970 0 1 {name=l120 lab=vbp}
C {lab_pin.sym} 820 1030 0 1 {name=l121 lab=vbp}
C {lab_pin.sym} 780 1000 0 0 {name=l122 lab=rst_n}
C {lab_pin.sym} 820 1000 0 1 {name=l123 lab=vssa}
T {RP bypass dummy, as MDN} 760 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MN6 l=2u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.088p ad=1.088p ps=7.08u pd=7.08u}
C {lab_pin.sym} 1020 970 0 1 {name=l124 lab=vbsw}
C {lab_pin.sym} 1020 1030 0 1 {name=l125 lab=vssa}
C {lab_pin.sym} 980 1000 0 0 {name=l126 lab=iref}
C {lab_pin.sym} 1020 1000 0 1 {name=l127 lab=vssa}
T {10 uA for MPS} 960 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPS l=1u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.176p ad=2.176p ps=13.48u pd=13.48u}
C {lab_pin.sym} 1220 970 0 1 {name=l128 lab=vdda}
C {lab_pin.sym} 1220 1030 0 1 {name=l129 lab=vbsw}
C {lab_pin.sym} 1180 1000 0 0 {name=l130 lab=vbsw}
C {lab_pin.sym} 1220 1000 0 1 {name=l131 lab=vdda}
T {own diode for MP4: on vbpr it waited for CP and coupled the rising vswn into vbp} 1160 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1000 0 0 {name=CSW2 model=cap_cmim w=99.6u l=99.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 970 0 0 {name=l132 lab=vswp}
C {lab_pin.sym} 1400 1030 0 0 {name=l133 lab=vssa}
T {15 pF to vssa, so vswp starts near its level at power-up and not at vdda} 1360 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1000 0 0 {name=CSWN2 model=cap_cmim w=93.9u l=93.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 970 0 0 {name=l134 lab=vswn}
C {lab_pin.sym} 1600 1030 0 0 {name=l135 lab=vdda}
T {13.2 pF to vdda, so vswn starts near its level at power-up} 1560 1050 0 0 0.2 0.2 {}
