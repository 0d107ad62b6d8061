v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -480 0 0 {name=p6 lab=outp}
C {opin.sym} -400 -460 0 0 {name=p7 lab=outn}
T {StrongARM latch with PMOS inputs for the 0.2 V top-plate common mode, then a NOR set-reset latch} -400 -700 0 0 0.2 0.2 {}
T {clock, tail, input pair and integration} -300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vssa}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {drives the 16u tail gate and four resets} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 260 30 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=vdda}
T {twice n for a symmetric edge} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M3 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 500 30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 460 0 0 0 {name=l11 lab=clkb}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=vdda}
T {runs in triode near vdda, W sets about 0.3 mA at the start of evaluation} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M4 l=0.5u w=64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 740 30 0 1 {name=l14 lab=pa}
C {lab_pin.sym} 700 0 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=vdda}
T {32 um2 for 0.4 mV sigma Vth, gm/Id about 8.5} 700 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M5 l=0.5u w=64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} 980 -30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 980 30 0 1 {name=l18 lab=pb}
C {lab_pin.sym} 940 0 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=vdda}
T {matched to M4} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 lab=pa}
C {lab_pin.sym} 1200 30 0 0 {name=l22 lab=vssa}
T {433 fF integration, about 0.1 mV rms noise} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C2 model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l23 lab=pb}
C {lab_pin.sym} 1440 30 0 0 {name=l24 lab=vssa}
T {matched to C1} 1420 50 0 0 0.2 0.2 {}
T {regeneration and reset while clk is low} -300 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M6 l=0.4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=pa}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=oa}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=ob}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vdda}
T {latch PMOS passes the pair current, long L for matching} -20 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 300 0 0 {name=M7 l=0.4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 260 270 0 1 {name=l29 lab=pb}
C {lab_pin.sym} 260 330 0 1 {name=l30 lab=ob}
C {lab_pin.sym} 220 300 0 0 {name=l31 lab=oa}
C {lab_pin.sym} 260 300 0 1 {name=l32 lab=vdda}
T {matched to M6} 220 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=M8 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 500 270 0 1 {name=l33 lab=oa}
C {lab_pin.sym} 500 330 0 1 {name=l34 lab=vssa}
C {lab_pin.sym} 460 300 0 0 {name=l35 lab=ob}
C {lab_pin.sym} 500 300 0 1 {name=l36 lab=vssa}
T {1.6 um2, its offset is divided by the integration gain} 460 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=M9 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 740 270 0 1 {name=l37 lab=ob}
C {lab_pin.sym} 740 330 0 1 {name=l38 lab=vssa}
C {lab_pin.sym} 700 300 0 0 {name=l39 lab=oa}
C {lab_pin.sym} 740 300 0 1 {name=l40 lab=vssa}
T {matched to M8} 700 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 980 270 0 1 {name=l41 lab=pa}
C {lab_pin.sym} 980 330 0 1 {name=l42 lab=vssa}
C {lab_pin.sym} 940 300 0 0 {name=l43 lab=clkb}
C {lab_pin.sym} 980 300 0 1 {name=l44 lab=vssa}
T {clears 433 fF in a few ns} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 270 0 1 {name=l45 lab=pb}
C {lab_pin.sym} 1220 330 0 1 {name=l46 lab=vssa}
C {lab_pin.sym} 1180 300 0 0 {name=l47 lab=clkb}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=vssa}
T {matched to M10} 1180 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 300 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1460 270 0 1 {name=l49 lab=oa}
C {lab_pin.sym} 1460 330 0 1 {name=l50 lab=vssa}
C {lab_pin.sym} 1420 300 0 0 {name=l51 lab=clkb}
C {lab_pin.sym} 1460 300 0 1 {name=l52 lab=vssa}
T {small node, minimum useful width} 1420 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 300 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1700 270 0 1 {name=l53 lab=ob}
C {lab_pin.sym} 1700 330 0 1 {name=l54 lab=vssa}
C {lab_pin.sym} 1660 300 0 0 {name=l55 lab=clkb}
C {lab_pin.sym} 1700 300 0 1 {name=l56 lab=vssa}
T {matched to M12} 1660 350 0 0 0.2 0.2 {}
T {set-reset latch, holds while clk is low} -300 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 570 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 20 630 0 1 {name=l58 lab=sa}
C {lab_pin.sym} -20 600 0 0 {name=l59 lab=oa}
C {lab_pin.sym} 20 600 0 1 {name=l60 lab=vdda}
T {series PMOS twice n width} -20 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 600 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 260 570 0 1 {name=l61 lab=sa}
C {lab_pin.sym} 260 630 0 1 {name=l62 lab=outp}
C {lab_pin.sym} 220 600 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 260 600 0 1 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 500 570 0 1 {name=l65 lab=outp}
C {lab_pin.sym} 500 630 0 1 {name=l66 lab=vssa}
C {lab_pin.sym} 460 600 0 0 {name=l67 lab=oa}
C {lab_pin.sym} 500 600 0 1 {name=l68 lab=vssa}
T {light load on oa} 460 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 740 570 0 1 {name=l69 lab=outp}
C {lab_pin.sym} 740 630 0 1 {name=l70 lab=vssa}
C {lab_pin.sym} 700 600 0 0 {name=l71 lab=outn}
C {lab_pin.sym} 740 600 0 1 {name=l72 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 980 570 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} 980 630 0 1 {name=l74 lab=sb}
C {lab_pin.sym} 940 600 0 0 {name=l75 lab=ob}
C {lab_pin.sym} 980 600 0 1 {name=l76 lab=vdda}
T {mirror of M14 to M17} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 570 0 1 {name=l77 lab=sb}
C {lab_pin.sym} 1220 630 0 1 {name=l78 lab=outn}
C {lab_pin.sym} 1180 600 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 1220 600 0 1 {name=l80 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1460 570 0 1 {name=l81 lab=outn}
C {lab_pin.sym} 1460 630 0 1 {name=l82 lab=vssa}
C {lab_pin.sym} 1420 600 0 0 {name=l83 lab=ob}
C {lab_pin.sym} 1460 600 0 1 {name=l84 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1700 570 0 1 {name=l85 lab=outn}
C {lab_pin.sym} 1700 630 0 1 {name=l86 lab=vssa}
C {lab_pin.sym} 1660 600 0 0 {name=l87 lab=outp}
C {lab_pin.sym} 1700 600 0 1 {name=l88 lab=vssa}
T {wire loads} -300 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l89 lab=tail}
C {lab_pin.sym} 0 930 0 0 {name=l90 lab=vssa}
T {local wiring} -20 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 900 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 240 870 0 0 {name=l91 lab=pa}
C {lab_pin.sym} 240 930 0 0 {name=l92 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 480 900 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 480 870 0 0 {name=l93 lab=pb}
C {lab_pin.sym} 480 930 0 0 {name=l94 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 720 900 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l95 lab=oa}
C {lab_pin.sym} 720 930 0 0 {name=l96 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 960 900 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 870 0 0 {name=l97 lab=ob}
C {lab_pin.sym} 960 930 0 0 {name=l98 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l99 lab=outp}
C {lab_pin.sym} 1200 930 0 0 {name=l100 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1440 900 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 870 0 0 {name=l101 lab=outn}
C {lab_pin.sym} 1440 930 0 0 {name=l102 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1680 900 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1680 870 0 0 {name=l103 lab=clkb}
C {lab_pin.sym} 1680 930 0 0 {name=l104 lab=vssa}
