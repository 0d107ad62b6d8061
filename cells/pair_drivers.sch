v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=wph}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=wpd}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=wnh}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=wnd}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=vdda}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=vssa}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=vswp}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=vswn}
C {opin.sym} -200 -240 0 0 {name=p9 lab=sph}
C {opin.sym} -200 -220 0 0 {name=p10 lab=spd}
C {opin.sym} -200 -200 0 0 {name=p11 lab=snh}
C {opin.sym} -200 -180 0 0 {name=p12 lab=snd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPHU l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=sph}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=wph}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdda}
T {H off: kept weak like the NOR2 stacks it replaces, so D is on before H lets go} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MPHD l=0.13u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.32p ad=3.42p ps=26.88u pd=20.28u}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=sph}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=vswp}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=wph}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vssa}
T {H on: body on the substrate sits vswp under the source, so 18 um against 14.8 um before} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPDU l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=spd}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=wpd}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdda}
T {equal to MPHU} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MPDD l=0.13u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.32p ad=3.42p ps=26.88u pd=20.28u}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=spd}
C {lab_pin.sym} 820 30 0 1 {name=l14 lab=vswp}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=wpd}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=vssa}
T {equal to MPHD} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MNHU l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.28p ad=6.08p ps=43.64u pd=35.04u}
C {lab_pin.sym} 220 220 0 1 {name=l17 lab=vswn}
C {lab_pin.sym} 220 280 0 1 {name=l18 lab=snh}
C {lab_pin.sym} 180 250 0 0 {name=l19 lab=wnh}
C {lab_pin.sym} 220 250 0 1 {name=l20 lab=vswn}
T {H on: own n-well tied to vswn, no body effect on a Vsg of only vswn; wide so H turns on before D lets go} 160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MNHD l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 420 220 0 1 {name=l21 lab=snh}
C {lab_pin.sym} 420 280 0 1 {name=l22 lab=vssa}
C {lab_pin.sym} 380 250 0 0 {name=l23 lab=wnh}
C {lab_pin.sym} 420 250 0 1 {name=l24 lab=vssa}
T {H off: weak, so D is on before H lets go} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MNDU l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.28p ad=6.08p ps=43.64u pd=35.04u}
C {lab_pin.sym} 620 220 0 1 {name=l25 lab=vswn}
C {lab_pin.sym} 620 280 0 1 {name=l26 lab=snd}
C {lab_pin.sym} 580 250 0 0 {name=l27 lab=wnd}
C {lab_pin.sym} 620 250 0 1 {name=l28 lab=vswn}
T {equal to MNHU, in the same vswn well} 560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MNDD l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 820 220 0 1 {name=l29 lab=snd}
C {lab_pin.sym} 820 280 0 1 {name=l30 lab=vssa}
C {lab_pin.sym} 780 250 0 0 {name=l31 lab=wnd}
C {lab_pin.sym} 820 250 0 1 {name=l32 lab=vssa}
T {equal to MNHD} 760 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 500 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l33 lab=sph}
C {lab_pin.sym} 200 530 0 0 {name=l34 lab=vssa}
T {wire to the source's switch gates} 160 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 500 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l35 lab=spd}
C {lab_pin.sym} 400 530 0 0 {name=l36 lab=vssa}
T {wire to the source's switch gates} 360 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l37 lab=snh}
C {lab_pin.sym} 600 530 0 0 {name=l38 lab=vssa}
T {wire to the sink's switch gates} 560 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 500 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l39 lab=snd}
C {lab_pin.sym} 800 530 0 0 {name=l40 lab=vssa}
T {wire to the sink's switch gates} 760 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 500 0 0 {name=CW5 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l41 lab=vswn}
C {lab_pin.sym} 1000 530 0 0 {name=l42 lab=vssa}
T {n-well of MNHU and MNDU to the substrate} 960 550 0 0 0.2 0.2 {}
