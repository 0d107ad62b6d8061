v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vssa}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=iref}
C {opin.sym} -200 -340 0 0 {name=p4 lab=vbp}
C {opin.sym} -200 -320 0 0 {name=p5 lab=vcp}
C {opin.sym} -200 -300 0 0 {name=p6 lab=vbn}
C {opin.sym} -200 -280 0 0 {name=p7 lab=vcn}
C {opin.sym} -200 -260 0 0 {name=p8 lab=vcm}
C {opin.sym} -200 -240 0 0 {name=p9 lab=vcmd}
C {opin.sym} -200 -220 0 0 {name=p10 lab=iota}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN0 l=2u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.088p ad=1.088p ps=7.08u pd=7.08u}
C {lab_pin.sym} 220 -30 0 1 {name=l11 lab=iref}
C {lab_pin.sym} 220 30 0 1 {name=l12 lab=vssa}
C {lab_pin.sym} 180 0 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 220 0 0 1 {name=l14 lab=vssa}
T {reference diode, one tenth of the sink MN1} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RN w=0.5u l=192u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l15 lab=iref}
C {lab_pin.sym} 400 30 0 0 {name=l16 lab=vbn}
T {gate-line low-pass with CN, 100 kohm} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CN model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 600 30 0 0 {name=l18 lab=vssa}
T {4 pF: corner near 400 kHz} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2 l=2u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.088p ad=1.088p ps=7.08u pd=7.08u}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=vbpr}
C {lab_pin.sym} 820 30 0 1 {name=l20 lab=vssa}
C {lab_pin.sym} 780 0 0 0 {name=l21 lab=iref}
C {lab_pin.sym} 820 0 0 1 {name=l22 lab=vssa}
T {10 uA into the source replica} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPB l=1u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.176p ad=2.176p ps=13.48u pd=13.48u}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 1020 30 0 1 {name=l24 lab=vbpr}
C {lab_pin.sym} 980 0 0 0 {name=l25 lab=vbpr}
C {lab_pin.sym} 1020 0 0 1 {name=l26 lab=vdda}
T {one tenth of the source MP1} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RP w=0.5u l=192u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l27 lab=vbpr}
C {lab_pin.sym} 1200 30 0 0 {name=l28 lab=vbp}
T {gate-line low-pass with CP, 100 kohm} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CP model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 1400 30 0 0 {name=l30 lab=vdda}
T {4 pF to vdda, so the source gate follows the supply} 1360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN3 l=2u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.088p ad=1.088p ps=7.08u pd=7.08u}
C {lab_pin.sym} 1620 -30 0 1 {name=l31 lab=vcp}
C {lab_pin.sym} 1620 30 0 1 {name=l32 lab=vssa}
C {lab_pin.sym} 1580 0 0 0 {name=l33 lab=iref}
C {lab_pin.sym} 1620 0 0 1 {name=l34 lab=vssa}
T {10 uA into the cascode bias diode} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPC l=1.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 -30 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 1820 30 0 1 {name=l36 lab=vcp}
C {lab_pin.sym} 1780 0 0 0 {name=l37 lab=vcp}
C {lab_pin.sym} 1820 0 0 1 {name=l38 lab=vdda}
T {low-density diode leaves about 0.3 V across source and switch} 1760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CC model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l39 lab=vcp}
C {lab_pin.sym} 2000 30 0 0 {name=l40 lab=vdda}
T {0.7 pF holds vcp through switching kicks} 1960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MP4 l=1u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.176p ad=2.176p ps=13.48u pd=13.48u}
C {lab_pin.sym} 220 220 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 220 280 0 1 {name=l42 lab=vcn}
C {lab_pin.sym} 180 250 0 0 {name=l43 lab=vbpr}
C {lab_pin.sym} 220 250 0 1 {name=l44 lab=vdda}
T {10 uA into the NMOS cascode bias diode} 160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MNC l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 220 0 1 {name=l45 lab=vcn}
C {lab_pin.sym} 420 280 0 1 {name=l46 lab=vssa}
C {lab_pin.sym} 380 250 0 0 {name=l47 lab=vcn}
C {lab_pin.sym} 420 250 0 1 {name=l48 lab=vssa}
T {low-density diode leaves about 0.3 V across sink and switch} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 250 0 0 {name=CCN model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 600 220 0 0 {name=l49 lab=vcn}
C {lab_pin.sym} 600 280 0 0 {name=l50 lab=vssa}
T {0.7 pF holds vcn through switching kicks} 560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MN5 l=2u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.088p ad=1.088p ps=7.08u pd=7.08u}
C {lab_pin.sym} 820 220 0 1 {name=l51 lab=iota}
C {lab_pin.sym} 820 280 0 1 {name=l52 lab=vssa}
C {lab_pin.sym} 780 250 0 0 {name=l53 lab=iref}
C {lab_pin.sym} 820 250 0 1 {name=l54 lab=vssa}
T {10 uA drawn from the OTA bias pin} 760 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 250 0 0 {name=RM1 w=0.5u l=96u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 220 0 0 {name=l55 lab=vdda}
C {lab_pin.sym} 1000 280 0 0 {name=l56 lab=vcm}
T {vcm divider, 50 kohm each} 960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 250 0 0 {name=RM2 w=0.5u l=96u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 220 0 0 {name=l57 lab=vcm}
C {lab_pin.sym} 1200 280 0 0 {name=l58 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1400 250 0 0 {name=CM model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 220 0 0 {name=l59 lab=vcm}
C {lab_pin.sym} 1400 280 0 0 {name=l60 lab=vssa}
T {4 pF} 1360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 250 0 0 {name=RD1 w=0.5u l=48u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 220 0 0 {name=l61 lab=vdda}
C {lab_pin.sym} 1600 280 0 0 {name=l62 lab=vcmd}
T {DAC top-plate level, 25 kohm each, stiffer for the top-plate reset charge} 1560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 250 0 0 {name=RD2 w=0.5u l=48u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 220 0 0 {name=l63 lab=vcmd}
C {lab_pin.sym} 1800 280 0 0 {name=l64 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 2000 250 0 0 {name=CD1 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 220 0 0 {name=l65 lab=vcmd}
C {lab_pin.sym} 2000 280 0 0 {name=l66 lab=vssa}
T {10 pF per plate side absorbs the 1.7 pC reset kick} 1960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=CD2 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l67 lab=vcmd}
C {lab_pin.sym} 200 530 0 0 {name=l68 lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 400 500 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l69 lab=vbp}
C {lab_pin.sym} 400 530 0 0 {name=l70 lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l71 lab=vbn}
C {lab_pin.sym} 600 530 0 0 {name=l72 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 800 500 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l73 lab=vcp}
C {lab_pin.sym} 800 530 0 0 {name=l74 lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 1000 500 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l75 lab=vcn}
C {lab_pin.sym} 1000 530 0 0 {name=l76 lab=vssa}
