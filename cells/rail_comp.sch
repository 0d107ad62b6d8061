v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 20 -300 0 0 {name=p1 lab=wpd}
C {ipin.sym} 20 -260 0 0 {name=p2 lab=wnd}
C {iopin.sym} 20 -220 0 1 {name=p3 lab=vdda}
C {iopin.sym} 20 -180 0 1 {name=p4 lab=vssa}
C {iopin.sym} 20 -140 0 1 {name=p5 lab=vswp}
C {iopin.sym} 20 -100 0 1 {name=p6 lab=vswn}

T {Switch-level charge compensation} 20 -500 0 0 0.4 0.4 {}
T {As a window opens, each H switch's gate charge enters vswp or vswn through its driver.
Two inverters on the pair's own D input, whose edge comes with the H input's, then take
the same charge back through CKP or CKN, so in the window the switch level sits close to
its level before it. They act after the pair has switched, so the switch gates' own edges
keep their rail, and they load the D inputs only, since the H inputs' edges set the window.
As the window closes they hand the charge back.} 20 -470 0 0 0.2 0.2 {}
T {vswp: kp falls after spd rises} 200 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPAU l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
T {sets the delay: 1 um here put\nsecond_clk_edge past its limit\nat ss, 125 C} 230 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 220 -100 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 180 -100 0 0 {name=l3 lab=wpd}
C {lab_pin.sym} 220 -70 0 1 {name=l4 lab=pa}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=MPAD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
T {half of MPAU} 230 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -10 0 1 {name=l5 lab=pa}
C {lab_pin.sym} 220 20 0 1 {name=l6 lab=vssa}
C {lab_pin.sym} 180 20 0 0 {name=l7 lab=wpd}
C {lab_pin.sym} 220 50 0 1 {name=l8 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -100 0 0 {name=MPKU l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
T {hands the charge back\nas the window closes} 590 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -130 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 580 -100 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 540 -100 0 0 {name=l11 lab=pa}
C {lab_pin.sym} 580 -70 0 1 {name=l12 lab=kp}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 20 0 0 {name=MPKD l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
T {equal to MPKU, so kp swings\nfast against the window} 590 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -10 0 1 {name=l13 lab=kp}
C {lab_pin.sym} 580 20 0 1 {name=l14 lab=vssa}
C {lab_pin.sym} 540 20 0 0 {name=l15 lab=pa}
C {lab_pin.sym} 580 50 0 1 {name=l16 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 820 -40 0 0 {name=CKP model=cap_cmim w=8.4u l=8.4u m=1 spiceprefix=X}
T {107 fF, set on the extracted core: more\nmoves the 1 ns code less with 100 fF on\nthe switch nodes, and 123 fF put the offset\nframe a tenth further off its line at ss, 125 C} 860 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -70 0 0 {name=l17 lab=vswp}
C {lab_pin.sym} 820 -10 0 0 {name=l18 lab=kp}
T {vswn: kn rises after snd falls} 1200 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MNAU l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
T {equal to MPAU} 1230 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -130 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 1220 -100 0 1 {name=l20 lab=vdda}
C {lab_pin.sym} 1180 -100 0 0 {name=l21 lab=wnd}
C {lab_pin.sym} 1220 -70 0 1 {name=l22 lab=na}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 20 0 0 {name=MNAD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
T {equal to MPAD} 1230 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -10 0 1 {name=l23 lab=na}
C {lab_pin.sym} 1220 20 0 1 {name=l24 lab=vssa}
C {lab_pin.sym} 1180 20 0 0 {name=l25 lab=wnd}
C {lab_pin.sym} 1220 50 0 1 {name=l26 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -100 0 0 {name=MNKU l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
T {equal to MPKU} 1590 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -130 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 1580 -100 0 1 {name=l28 lab=vdda}
C {lab_pin.sym} 1540 -100 0 0 {name=l29 lab=na}
C {lab_pin.sym} 1580 -70 0 1 {name=l30 lab=kn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 20 0 0 {name=MNKD l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
T {equal to MPKD} 1590 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -10 0 1 {name=l31 lab=kn}
C {lab_pin.sym} 1580 20 0 1 {name=l32 lab=vssa}
C {lab_pin.sym} 1540 20 0 0 {name=l33 lab=na}
C {lab_pin.sym} 1580 50 0 1 {name=l34 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1820 -40 0 0 {name=CKN model=cap_cmim w=7.6u l=7.6u m=1 spiceprefix=X}
T {88 fF, in the ratio of the sink H gate's\ncharge to the source H gate's} 1860 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -70 0 0 {name=l35 lab=vswn}
C {lab_pin.sym} 1820 -10 0 0 {name=l36 lab=kn}
T {Estimated wire loads} 1960 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2000 -200 0 0 {name=CW1 model=cparasitic C=9f spiceprefix=X}
C {lab_pin.sym} 2000 -230 0 0 {name=l37 lab=pa}
C {lab_pin.sym} 2000 -170 0 0 {name=l38 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2120 -200 0 0 {name=CW2 model=cparasitic C=11f spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 0 {name=l39 lab=na}
C {lab_pin.sym} 2120 -170 0 0 {name=l40 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2240 -200 0 0 {name=CW3 model=cparasitic C=17f spiceprefix=X}
C {lab_pin.sym} 2240 -230 0 0 {name=l41 lab=kp}
C {lab_pin.sym} 2240 -170 0 0 {name=l42 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2360 -200 0 0 {name=CW4 model=cparasitic C=19f spiceprefix=X}
C {lab_pin.sym} 2360 -230 0 0 {name=l43 lab=kn}
C {lab_pin.sym} 2360 -170 0 0 {name=l44 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2480 -200 0 0 {name=CW5 model=cparasitic C=22f spiceprefix=X}
C {lab_pin.sym} 2480 -230 0 0 {name=l45 lab=wpd}
C {lab_pin.sym} 2480 -170 0 0 {name=l46 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2600 -200 0 0 {name=CW6 model=cparasitic C=16f spiceprefix=X}
C {lab_pin.sym} 2600 -230 0 0 {name=l47 lab=wnd}
C {lab_pin.sym} 2600 -170 0 0 {name=l48 lab=vssa}
T {window lines on to this cell} 2480 -260 0 0 0.2 0.2 {}
