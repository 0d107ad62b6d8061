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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vssa}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {drives tail and four resets, 0.2 ns edge} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 260 30 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=vdda}
T {twice n for a symmetric edge} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 500 30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 460 0 0 0 {name=l11 lab=clkb}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=vdda}
T {sets about 0.2 mA in evaluation, long L limits it across corners} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M4 l=0.5u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.88p ad=10.88p ps=64.68u pd=64.68u}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 740 30 0 1 {name=l14 lab=pa}
C {lab_pin.sym} 700 0 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=vdda}
T {16 um2 for 0.55 mV sigma Vth, moderate inversion for gm/Id} 700 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M5 l=0.5u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.88p ad=10.88p ps=64.68u pd=64.68u}
C {lab_pin.sym} 980 -30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 980 30 0 1 {name=l18 lab=pb}
C {lab_pin.sym} 940 0 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=vdda}
T {matched to M4} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 lab=pa}
C {lab_pin.sym} 1200 30 0 0 {name=l22 lab=vssa}
T {216 fF integrates long enough for about 0.11 mV rms noise} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l23 lab=pb}
C {lab_pin.sym} 1440 30 0 0 {name=l24 lab=vssa}
T {matched to C1} 1420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 300 0 0 {name=M6 l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1700 270 0 1 {name=l25 lab=pa}
C {lab_pin.sym} 1700 330 0 1 {name=l26 lab=oa}
C {lab_pin.sym} 1660 300 0 0 {name=l27 lab=ob}
C {lab_pin.sym} 1700 300 0 1 {name=l28 lab=vdda}
T {latch PMOS, L above minimum for matching} 1660 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 300 0 0 {name=M7 l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1940 270 0 1 {name=l29 lab=pb}
C {lab_pin.sym} 1940 330 0 1 {name=l30 lab=ob}
C {lab_pin.sym} 1900 300 0 0 {name=l31 lab=oa}
C {lab_pin.sym} 1940 300 0 1 {name=l32 lab=vdda}
T {matched to M6} 1900 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 300 0 0 {name=M8 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2180 270 0 1 {name=l33 lab=oa}
C {lab_pin.sym} 2180 330 0 1 {name=l34 lab=vssa}
C {lab_pin.sym} 2140 300 0 0 {name=l35 lab=ob}
C {lab_pin.sym} 2180 300 0 1 {name=l36 lab=vssa}
T {0.8 um2, offset divided by the integration gain} 2140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M9 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2420 270 0 1 {name=l37 lab=ob}
C {lab_pin.sym} 2420 330 0 1 {name=l38 lab=vssa}
C {lab_pin.sym} 2380 300 0 0 {name=l39 lab=oa}
C {lab_pin.sym} 2420 300 0 1 {name=l40 lab=vssa}
T {matched to M8} 2380 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2660 270 0 1 {name=l41 lab=pa}
C {lab_pin.sym} 2660 330 0 1 {name=l42 lab=vssa}
C {lab_pin.sym} 2620 300 0 0 {name=l43 lab=clkb}
C {lab_pin.sym} 2660 300 0 1 {name=l44 lab=vssa}
T {clears 150 fF in under 1 ns} 2620 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2900 270 0 1 {name=l45 lab=pb}
C {lab_pin.sym} 2900 330 0 1 {name=l46 lab=vssa}
C {lab_pin.sym} 2860 300 0 0 {name=l47 lab=clkb}
C {lab_pin.sym} 2900 300 0 1 {name=l48 lab=vssa}
T {matched to M10} 2860 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 300 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3140 270 0 1 {name=l49 lab=oa}
C {lab_pin.sym} 3140 330 0 1 {name=l50 lab=vssa}
C {lab_pin.sym} 3100 300 0 0 {name=l51 lab=clkb}
C {lab_pin.sym} 3140 300 0 1 {name=l52 lab=vssa}
T {small node, minimum useful width} 3100 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 300 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3380 270 0 1 {name=l53 lab=ob}
C {lab_pin.sym} 3380 330 0 1 {name=l54 lab=vssa}
C {lab_pin.sym} 3340 300 0 0 {name=l55 lab=clkb}
C {lab_pin.sym} 3380 300 0 1 {name=l56 lab=vssa}
T {matched to M12} 3340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 600 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3620 570 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 3620 630 0 1 {name=l58 lab=sa}
C {lab_pin.sym} 3580 600 0 0 {name=l59 lab=oa}
C {lab_pin.sym} 3620 600 0 1 {name=l60 lab=vdda}
T {series PMOS twice n width} 3580 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 600 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3860 570 0 1 {name=l61 lab=sa}
C {lab_pin.sym} 3860 630 0 1 {name=l62 lab=outp}
C {lab_pin.sym} 3820 600 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 3860 600 0 1 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 600 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4100 570 0 1 {name=l65 lab=outp}
C {lab_pin.sym} 4100 630 0 1 {name=l66 lab=vssa}
C {lab_pin.sym} 4060 600 0 0 {name=l67 lab=oa}
C {lab_pin.sym} 4100 600 0 1 {name=l68 lab=vssa}
T {light load on oa} 4060 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 600 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4340 570 0 1 {name=l69 lab=outp}
C {lab_pin.sym} 4340 630 0 1 {name=l70 lab=vssa}
C {lab_pin.sym} 4300 600 0 0 {name=l71 lab=outn}
C {lab_pin.sym} 4340 600 0 1 {name=l72 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 4560 600 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 4580 570 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} 4580 630 0 1 {name=l74 lab=sb}
C {lab_pin.sym} 4540 600 0 0 {name=l75 lab=ob}
C {lab_pin.sym} 4580 600 0 1 {name=l76 lab=vdda}
T {mirror of M14 to M17} 4540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 600 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 4820 570 0 1 {name=l77 lab=sb}
C {lab_pin.sym} 4820 630 0 1 {name=l78 lab=outn}
C {lab_pin.sym} 4780 600 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 4820 600 0 1 {name=l80 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 600 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 5060 570 0 1 {name=l81 lab=outn}
C {lab_pin.sym} 5060 630 0 1 {name=l82 lab=vssa}
C {lab_pin.sym} 5020 600 0 0 {name=l83 lab=ob}
C {lab_pin.sym} 5060 600 0 1 {name=l84 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 600 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 5300 570 0 1 {name=l85 lab=outn}
C {lab_pin.sym} 5300 630 0 1 {name=l86 lab=vssa}
C {lab_pin.sym} 5260 600 0 0 {name=l87 lab=outp}
C {lab_pin.sym} 5300 600 0 1 {name=l88 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 5520 900 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5520 870 0 0 {name=l89 lab=tail}
C {lab_pin.sym} 5520 930 0 0 {name=l90 lab=vssa}
T {local wiring} 5500 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5760 900 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 5760 870 0 0 {name=l91 lab=pa}
C {lab_pin.sym} 5760 930 0 0 {name=l92 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 6000 900 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 6000 870 0 0 {name=l93 lab=pb}
C {lab_pin.sym} 6000 930 0 0 {name=l94 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 6240 900 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6240 870 0 0 {name=l95 lab=oa}
C {lab_pin.sym} 6240 930 0 0 {name=l96 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 6480 900 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6480 870 0 0 {name=l97 lab=ob}
C {lab_pin.sym} 6480 930 0 0 {name=l98 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 6720 900 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6720 870 0 0 {name=l99 lab=outp}
C {lab_pin.sym} 6720 930 0 0 {name=l100 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 6960 900 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6960 870 0 0 {name=l101 lab=outn}
C {lab_pin.sym} 6960 930 0 0 {name=l102 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 7200 900 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 7200 870 0 0 {name=l103 lab=clkb}
C {lab_pin.sym} 7200 930 0 0 {name=l104 lab=vssa}
