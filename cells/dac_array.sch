v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vssa}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=vref}
C {iopin.sym} -400 -520 0 0 {name=p4 lab=vcm}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=in}
C {iopin.sym} -400 -480 0 0 {name=p6 lab=tp}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=top}
C {ipin.sym} -400 -440 0 0 {name=p8 lab=topb}
C {ipin.sym} -400 -420 0 0 {name=p9 lab=trk}
C {ipin.sym} -400 -400 0 0 {name=p10 lab=trkb}
C {ipin.sym} -400 -380 0 0 {name=p11 lab=up9}
C {ipin.sym} -400 -360 0 0 {name=p12 lab=up8}
C {ipin.sym} -400 -340 0 0 {name=p13 lab=up7}
C {ipin.sym} -400 -320 0 0 {name=p14 lab=up6}
C {ipin.sym} -400 -300 0 0 {name=p15 lab=up5}
C {ipin.sym} -400 -280 0 0 {name=p16 lab=up4}
C {ipin.sym} -400 -260 0 0 {name=p17 lab=up3}
C {ipin.sym} -400 -240 0 0 {name=p18 lab=up2}
C {ipin.sym} -400 -220 0 0 {name=p19 lab=up1}
C {ipin.sym} -400 -200 0 0 {name=p20 lab=up0}
C {ipin.sym} -400 -180 0 0 {name=p21 lab=dn9}
C {ipin.sym} -400 -160 0 0 {name=p22 lab=dn8}
C {ipin.sym} -400 -140 0 0 {name=p23 lab=dn7}
C {ipin.sym} -400 -120 0 0 {name=p24 lab=dn6}
C {ipin.sym} -400 -100 0 0 {name=p25 lab=dn5}
C {ipin.sym} -400 -80 0 0 {name=p26 lab=dn4}
C {ipin.sym} -400 -60 0 0 {name=p27 lab=dn3}
C {ipin.sym} -400 -40 0 0 {name=p28 lab=dn2}
C {ipin.sym} -400 -20 0 0 {name=p29 lab=dn1}
C {ipin.sym} -400 0 0 0 {name=p30 lab=dn0}
T {Binary cap_cmim array with bottom-plate sampling, one side of the SAR DAC} -400 -700 0 0 0.2 0.2 {}
T {top plate to vcm while top is high} -300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M1 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 500 -30 0 1 {name=l1 lab=tp}
C {lab_pin.sym} 500 30 0 1 {name=l2 lab=vcm}
C {lab_pin.sym} 460 0 0 0 {name=l3 lab=top}
C {lab_pin.sym} 500 0 0 1 {name=l4 lab=vssa}
T {long L, TG below 3 kohm at vcm at ss_cold} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 740 -30 0 1 {name=l5 lab=tp}
C {lab_pin.sym} 740 30 0 1 {name=l6 lab=vcm}
C {lab_pin.sym} 700 0 0 0 {name=l7 lab=topb}
C {lab_pin.sym} 740 0 0 1 {name=l8 lab=vdda}
T {twice n for balanced injection} 700 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 0 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l9 lab=tp}
C {lab_pin.sym} 960 30 0 0 {name=l10 lab=vssa}
T {top-plate wiring inside the array} 940 50 0 0 0.2 0.2 {}
T {one row a bit: unit caps, bottom-plate load, tracking TG, vref and vssa switches} -300 220 0 0 0.2 0.2 {}
T {Each bit is one cap_cmim instance with the area and the perimeter of its 2^k units, so it keeps its nominal
weight at every corner and takes one mismatch draw of its whole area, as the drawn units together would.
m would share one unit's draw among all copies. The layout draws 2^k unit squares.} -300 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C3 model=cap_cmim w=1207.7297116e-6 l=0.5902884e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l11 lab=tp}
C {lab_pin.sym} 0 330 0 0 {name=l12 lab=b9}
T {bit 9, 512 units} -20 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 300 0 0 {name=C4 model=cparasitic C=109f spiceprefix=X}
C {lab_pin.sym} 240 270 0 0 {name=l13 lab=b9}
C {lab_pin.sym} 240 330 0 0 {name=l14 lab=vssa}
T {MIM bottom plate 10 percent, plus 2 fF wire} 220 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=M5 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 500 270 0 1 {name=l15 lab=in}
C {lab_pin.sym} 500 330 0 1 {name=l16 lab=b9}
C {lab_pin.sym} 460 300 0 0 {name=l17 lab=trk}
C {lab_pin.sym} 500 300 0 1 {name=l18 lab=vssa}
T {tracking TG, 2.4 kohm at vcm at ss_cold, 2.8 ns with this bit} 460 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 300 0 0 {name=M6 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 740 270 0 1 {name=l19 lab=in}
C {lab_pin.sym} 740 330 0 1 {name=l20 lab=b9}
C {lab_pin.sym} 700 300 0 0 {name=l21 lab=trkb}
C {lab_pin.sym} 740 300 0 1 {name=l22 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 300 0 0 {name=M7 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 980 270 0 1 {name=l23 lab=vref}
C {lab_pin.sym} 980 330 0 1 {name=l24 lab=b9}
C {lab_pin.sym} 940 300 0 0 {name=l25 lab=up9}
C {lab_pin.sym} 980 300 0 1 {name=l26 lab=vssa}
T {0.72 kohm at 0.4 V at ss_cold, about 0.5 ns with this bit} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 270 0 1 {name=l27 lab=b9}
C {lab_pin.sym} 1220 330 0 1 {name=l28 lab=vssa}
C {lab_pin.sym} 1180 300 0 0 {name=l29 lab=dn9}
C {lab_pin.sym} 1220 300 0 1 {name=l30 lab=vssa}
T {full gate drive, half the vref switch} 1180 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C9 model=cap_cmim w=603.5694227e-6 l=0.5905773e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l31 lab=tp}
C {lab_pin.sym} 0 630 0 0 {name=l32 lab=b8}
T {bit 8, 256 units} -20 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 600 0 0 {name=C10 model=cparasitic C=55.5f spiceprefix=X}
C {lab_pin.sym} 240 570 0 0 {name=l33 lab=b8}
C {lab_pin.sym} 240 630 0 0 {name=l34 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=M11 l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 500 570 0 1 {name=l35 lab=in}
C {lab_pin.sym} 500 630 0 1 {name=l36 lab=b8}
C {lab_pin.sym} 460 600 0 0 {name=l37 lab=trk}
C {lab_pin.sym} 500 600 0 1 {name=l38 lab=vssa}
T {TG halves with the weight down to a 0.5u floor, so each bit tracks within 4 ns and the
channel charge of the switches adds little to the OTA load} 460 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=M12 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 740 570 0 1 {name=l39 lab=in}
C {lab_pin.sym} 740 630 0 1 {name=l40 lab=b8}
C {lab_pin.sym} 700 600 0 0 {name=l41 lab=trkb}
C {lab_pin.sym} 740 600 0 1 {name=l42 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 980 570 0 1 {name=l43 lab=vref}
C {lab_pin.sym} 980 630 0 1 {name=l44 lab=b8}
C {lab_pin.sym} 940 600 0 0 {name=l45 lab=up8}
C {lab_pin.sym} 980 600 0 1 {name=l46 lab=vssa}
T {halves with the weight down to a 0.5u floor} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 570 0 1 {name=l47 lab=b8}
C {lab_pin.sym} 1220 630 0 1 {name=l48 lab=vssa}
C {lab_pin.sym} 1180 600 0 0 {name=l49 lab=dn8}
C {lab_pin.sym} 1220 600 0 1 {name=l50 lab=vssa}
T {halves with the weight down to a 0.3u floor} 1180 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C15 model=cap_cmim w=301.4888431e-6 l=0.5911569e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l51 lab=tp}
C {lab_pin.sym} 0 930 0 0 {name=l52 lab=b7}
T {bit 7, 128 units} -20 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 900 0 0 {name=C16 model=cparasitic C=28.8f spiceprefix=X}
C {lab_pin.sym} 240 870 0 0 {name=l53 lab=b7}
C {lab_pin.sym} 240 930 0 0 {name=l54 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 900 0 0 {name=M17 l=1u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.425p ad=0.425p ps=3.18u pd=3.18u}
C {lab_pin.sym} 500 870 0 1 {name=l55 lab=in}
C {lab_pin.sym} 500 930 0 1 {name=l56 lab=b7}
C {lab_pin.sym} 460 900 0 0 {name=l57 lab=trk}
C {lab_pin.sym} 500 900 0 1 {name=l58 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 900 0 0 {name=M18 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 740 870 0 1 {name=l59 lab=in}
C {lab_pin.sym} 740 930 0 1 {name=l60 lab=b7}
C {lab_pin.sym} 700 900 0 0 {name=l61 lab=trkb}
C {lab_pin.sym} 740 900 0 1 {name=l62 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 900 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 980 870 0 1 {name=l63 lab=vref}
C {lab_pin.sym} 980 930 0 1 {name=l64 lab=b7}
C {lab_pin.sym} 940 900 0 0 {name=l65 lab=up7}
C {lab_pin.sym} 980 900 0 1 {name=l66 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 870 0 1 {name=l67 lab=b7}
C {lab_pin.sym} 1220 930 0 1 {name=l68 lab=vssa}
C {lab_pin.sym} 1180 900 0 0 {name=l69 lab=dn7}
C {lab_pin.sym} 1220 900 0 1 {name=l70 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C21 model=cap_cmim w=150.4476771e-6 l=0.5923229e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l71 lab=tp}
C {lab_pin.sym} 0 1230 0 0 {name=l72 lab=b6}
T {bit 6, 64 units} -20 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 1200 0 0 {name=C22 model=cparasitic C=15.4f spiceprefix=X}
C {lab_pin.sym} 240 1170 0 0 {name=l73 lab=b6}
C {lab_pin.sym} 240 1230 0 0 {name=l74 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1200 0 0 {name=M23 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 500 1170 0 1 {name=l75 lab=in}
C {lab_pin.sym} 500 1230 0 1 {name=l76 lab=b6}
C {lab_pin.sym} 460 1200 0 0 {name=l77 lab=trk}
C {lab_pin.sym} 500 1200 0 1 {name=l78 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=M24 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 1170 0 1 {name=l79 lab=in}
C {lab_pin.sym} 740 1230 0 1 {name=l80 lab=b6}
C {lab_pin.sym} 700 1200 0 0 {name=l81 lab=trkb}
C {lab_pin.sym} 740 1200 0 1 {name=l82 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 980 1170 0 1 {name=l83 lab=vref}
C {lab_pin.sym} 980 1230 0 1 {name=l84 lab=b6}
C {lab_pin.sym} 940 1200 0 0 {name=l85 lab=up6}
C {lab_pin.sym} 980 1200 0 1 {name=l86 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 1170 0 1 {name=l87 lab=b6}
C {lab_pin.sym} 1220 1230 0 1 {name=l88 lab=vssa}
C {lab_pin.sym} 1180 1200 0 0 {name=l89 lab=dn6}
C {lab_pin.sym} 1220 1200 0 1 {name=l90 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=C27 model=cap_cmim w=74.9253172e-6 l=0.5946828e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l91 lab=tp}
C {lab_pin.sym} 0 1530 0 0 {name=l92 lab=b5}
T {bit 5, 32 units} -20 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 1500 0 0 {name=C28 model=cparasitic C=8.69f spiceprefix=X}
C {lab_pin.sym} 240 1470 0 0 {name=l93 lab=b5}
C {lab_pin.sym} 240 1530 0 0 {name=l94 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1500 0 0 {name=M29 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 500 1470 0 1 {name=l95 lab=in}
C {lab_pin.sym} 500 1530 0 1 {name=l96 lab=b5}
C {lab_pin.sym} 460 1500 0 0 {name=l97 lab=trk}
C {lab_pin.sym} 500 1500 0 1 {name=l98 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1500 0 0 {name=M30 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 1470 0 1 {name=l99 lab=in}
C {lab_pin.sym} 740 1530 0 1 {name=l100 lab=b5}
C {lab_pin.sym} 700 1500 0 0 {name=l101 lab=trkb}
C {lab_pin.sym} 740 1500 0 1 {name=l102 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1500 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 980 1470 0 1 {name=l103 lab=vref}
C {lab_pin.sym} 980 1530 0 1 {name=l104 lab=b5}
C {lab_pin.sym} 940 1500 0 0 {name=l105 lab=up5}
C {lab_pin.sym} 980 1500 0 1 {name=l106 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 1470 0 1 {name=l107 lab=b5}
C {lab_pin.sym} 1220 1530 0 1 {name=l108 lab=vssa}
C {lab_pin.sym} 1180 1500 0 0 {name=l109 lab=dn5}
C {lab_pin.sym} 1220 1500 0 1 {name=l110 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=C33 model=cap_cmim w=37.1604814e-6 l=0.5995186e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l111 lab=tp}
C {lab_pin.sym} 0 1830 0 0 {name=l112 lab=b4}
T {bit 4, 16 units} -20 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 1800 0 0 {name=C34 model=cparasitic C=5.34f spiceprefix=X}
C {lab_pin.sym} 240 1770 0 0 {name=l113 lab=b4}
C {lab_pin.sym} 240 1830 0 0 {name=l114 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1800 0 0 {name=M35 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 500 1770 0 1 {name=l115 lab=in}
C {lab_pin.sym} 500 1830 0 1 {name=l116 lab=b4}
C {lab_pin.sym} 460 1800 0 0 {name=l117 lab=trk}
C {lab_pin.sym} 500 1800 0 1 {name=l118 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1800 0 0 {name=M36 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 1770 0 1 {name=l119 lab=in}
C {lab_pin.sym} 740 1830 0 1 {name=l120 lab=b4}
C {lab_pin.sym} 700 1800 0 0 {name=l121 lab=trkb}
C {lab_pin.sym} 740 1800 0 1 {name=l122 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1800 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 980 1770 0 1 {name=l123 lab=vref}
C {lab_pin.sym} 980 1830 0 1 {name=l124 lab=b4}
C {lab_pin.sym} 940 1800 0 0 {name=l125 lab=up4}
C {lab_pin.sym} 980 1800 0 1 {name=l126 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 1770 0 1 {name=l127 lab=b4}
C {lab_pin.sym} 1220 1830 0 1 {name=l128 lab=vssa}
C {lab_pin.sym} 1180 1800 0 0 {name=l129 lab=dn4}
C {lab_pin.sym} 1220 1800 0 1 {name=l130 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=C39 model=cap_cmim w=18.2703114e-6 l=0.6096886e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l131 lab=tp}
C {lab_pin.sym} 0 2130 0 0 {name=l132 lab=b3}
T {bit 3, 8 units} -20 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 2100 0 0 {name=C40 model=cparasitic C=3.67f spiceprefix=X}
C {lab_pin.sym} 240 2070 0 0 {name=l133 lab=b3}
C {lab_pin.sym} 240 2130 0 0 {name=l134 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2100 0 0 {name=M41 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 500 2070 0 1 {name=l135 lab=in}
C {lab_pin.sym} 500 2130 0 1 {name=l136 lab=b3}
C {lab_pin.sym} 460 2100 0 0 {name=l137 lab=trk}
C {lab_pin.sym} 500 2100 0 1 {name=l138 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2100 0 0 {name=M42 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 2070 0 1 {name=l139 lab=in}
C {lab_pin.sym} 740 2130 0 1 {name=l140 lab=b3}
C {lab_pin.sym} 700 2100 0 0 {name=l141 lab=trkb}
C {lab_pin.sym} 740 2100 0 1 {name=l142 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2100 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 980 2070 0 1 {name=l143 lab=vref}
C {lab_pin.sym} 980 2130 0 1 {name=l144 lab=b3}
C {lab_pin.sym} 940 2100 0 0 {name=l145 lab=up3}
C {lab_pin.sym} 980 2100 0 1 {name=l146 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 2070 0 1 {name=l147 lab=b3}
C {lab_pin.sym} 1220 2130 0 1 {name=l148 lab=vssa}
C {lab_pin.sym} 1180 2100 0 0 {name=l149 lab=dn3}
C {lab_pin.sym} 1220 2100 0 1 {name=l150 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=C45 model=cap_cmim w=8.8076399e-6 l=0.6323601e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l151 lab=tp}
C {lab_pin.sym} 0 2430 0 0 {name=l152 lab=b2}
T {bit 2, 4 units} -20 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 2400 0 0 {name=C46 model=cparasitic C=2.84f spiceprefix=X}
C {lab_pin.sym} 240 2370 0 0 {name=l153 lab=b2}
C {lab_pin.sym} 240 2430 0 0 {name=l154 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2400 0 0 {name=M47 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 500 2370 0 1 {name=l155 lab=in}
C {lab_pin.sym} 500 2430 0 1 {name=l156 lab=b2}
C {lab_pin.sym} 460 2400 0 0 {name=l157 lab=trk}
C {lab_pin.sym} 500 2400 0 1 {name=l158 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2400 0 0 {name=M48 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 2370 0 1 {name=l159 lab=in}
C {lab_pin.sym} 740 2430 0 1 {name=l160 lab=b2}
C {lab_pin.sym} 700 2400 0 0 {name=l161 lab=trkb}
C {lab_pin.sym} 740 2400 0 1 {name=l162 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2400 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 980 2370 0 1 {name=l163 lab=vref}
C {lab_pin.sym} 980 2430 0 1 {name=l164 lab=b2}
C {lab_pin.sym} 940 2400 0 0 {name=l165 lab=up2}
C {lab_pin.sym} 980 2400 0 1 {name=l166 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 2370 0 1 {name=l167 lab=b2}
C {lab_pin.sym} 1220 2430 0 1 {name=l168 lab=vssa}
C {lab_pin.sym} 1180 2400 0 0 {name=l169 lab=dn2}
C {lab_pin.sym} 1220 2400 0 1 {name=l170 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 2700 0 0 {name=C51 model=cap_cmim w=4.0287720e-6 l=0.6912280e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2670 0 0 {name=l171 lab=tp}
C {lab_pin.sym} 0 2730 0 0 {name=l172 lab=b1}
T {bit 1, 2 units} -20 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 2700 0 0 {name=C52 model=cparasitic C=2.42f spiceprefix=X}
C {lab_pin.sym} 240 2670 0 0 {name=l173 lab=b1}
C {lab_pin.sym} 240 2730 0 0 {name=l174 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2700 0 0 {name=M53 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 500 2670 0 1 {name=l175 lab=in}
C {lab_pin.sym} 500 2730 0 1 {name=l176 lab=b1}
C {lab_pin.sym} 460 2700 0 0 {name=l177 lab=trk}
C {lab_pin.sym} 500 2700 0 1 {name=l178 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2700 0 0 {name=M54 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 2670 0 1 {name=l179 lab=in}
C {lab_pin.sym} 740 2730 0 1 {name=l180 lab=b1}
C {lab_pin.sym} 700 2700 0 0 {name=l181 lab=trkb}
C {lab_pin.sym} 740 2700 0 1 {name=l182 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2700 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 980 2670 0 1 {name=l183 lab=vref}
C {lab_pin.sym} 980 2730 0 1 {name=l184 lab=b1}
C {lab_pin.sym} 940 2700 0 0 {name=l185 lab=up1}
C {lab_pin.sym} 980 2700 0 1 {name=l186 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2700 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 2670 0 1 {name=l187 lab=b1}
C {lab_pin.sym} 1220 2730 0 1 {name=l188 lab=vssa}
C {lab_pin.sym} 1180 2700 0 0 {name=l189 lab=dn1}
C {lab_pin.sym} 1220 2700 0 1 {name=l190 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 3000 0 0 {name=C57 model=cap_cmim w=1.18e-6 l=1.18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l191 lab=tp}
C {lab_pin.sym} 0 3030 0 0 {name=l192 lab=b0}
T {bit 0, one unit of 1.18 um square, about 2.09 fF} -20 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 3000 0 0 {name=C58 model=cparasitic C=2.21f spiceprefix=X}
C {lab_pin.sym} 240 2970 0 0 {name=l193 lab=b0}
C {lab_pin.sym} 240 3030 0 0 {name=l194 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3000 0 0 {name=M59 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 500 2970 0 1 {name=l195 lab=in}
C {lab_pin.sym} 500 3030 0 1 {name=l196 lab=b0}
C {lab_pin.sym} 460 3000 0 0 {name=l197 lab=trk}
C {lab_pin.sym} 500 3000 0 1 {name=l198 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3000 0 0 {name=M60 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 2970 0 1 {name=l199 lab=in}
C {lab_pin.sym} 740 3030 0 1 {name=l200 lab=b0}
C {lab_pin.sym} 700 3000 0 0 {name=l201 lab=trkb}
C {lab_pin.sym} 740 3000 0 1 {name=l202 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3000 0 0 {name=M61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 980 2970 0 1 {name=l203 lab=vref}
C {lab_pin.sym} 980 3030 0 1 {name=l204 lab=b0}
C {lab_pin.sym} 940 3000 0 0 {name=l205 lab=up0}
C {lab_pin.sym} 980 3000 0 1 {name=l206 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3000 0 0 {name=M62 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 2970 0 1 {name=l207 lab=b0}
C {lab_pin.sym} 1220 3030 0 1 {name=l208 lab=vssa}
C {lab_pin.sym} 1180 3000 0 0 {name=l209 lab=dn0}
C {lab_pin.sym} 1220 3000 0 1 {name=l210 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 3300 0 0 {name=C63 model=cap_cmim w=1.18e-6 l=1.18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3270 0 0 {name=l211 lab=tp}
C {lab_pin.sym} 0 3330 0 0 {name=l212 lab=bd}
T {dummy unit} -20 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 3300 0 0 {name=C64 model=cparasitic C=2.21f spiceprefix=X}
C {lab_pin.sym} 240 3270 0 0 {name=l213 lab=bd}
C {lab_pin.sym} 240 3330 0 0 {name=l214 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3300 0 0 {name=M65 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 500 3270 0 1 {name=l215 lab=in}
C {lab_pin.sym} 500 3330 0 1 {name=l216 lab=bd}
C {lab_pin.sym} 460 3300 0 0 {name=l217 lab=trk}
C {lab_pin.sym} 500 3300 0 1 {name=l218 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3300 0 0 {name=M66 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 3270 0 1 {name=l219 lab=in}
C {lab_pin.sym} 740 3330 0 1 {name=l220 lab=bd}
C {lab_pin.sym} 700 3300 0 0 {name=l221 lab=trkb}
C {lab_pin.sym} 740 3300 0 1 {name=l222 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3300 0 0 {name=M67 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 3270 0 1 {name=l223 lab=bd}
C {lab_pin.sym} 1220 3330 0 1 {name=l224 lab=vssa}
C {lab_pin.sym} 1180 3300 0 0 {name=l225 lab=trkb}
C {lab_pin.sym} 1220 3300 0 1 {name=l226 lab=vssa}
T {dummy held at vssa through the conversion} 1180 3350 0 0 0.2 0.2 {}
T {bus wiring} -300 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3600 0 0 {name=C199 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 3570 0 0 {name=l227 lab=in}
C {lab_pin.sym} 0 3630 0 0 {name=l228 lab=vssa}
T {input bus across the array} -20 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 3600 0 0 {name=C198 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 240 3570 0 0 {name=l229 lab=vref}
C {lab_pin.sym} 240 3630 0 0 {name=l230 lab=vssa}
T {reference bus across the array} 220 3650 0 0 0.2 0.2 {}
