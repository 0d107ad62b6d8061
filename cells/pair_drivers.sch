v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 20 -40 0 0 {name=p1 lab=wph}
C {ipin.sym} 520 -40 0 0 {name=p2 lab=wpd}
C {ipin.sym} 1780 -40 0 1 {name=p3 lab=wnh}
C {ipin.sym} 1280 -40 0 1 {name=p4 lab=wnd}
C {iopin.sym} 20 -180 0 1 {name=p5 lab=vdda}
C {iopin.sym} 1780 100 0 0 {name=p6 lab=vssa}
C {iopin.sym} 20 100 0 1 {name=p7 lab=vswp}
C {iopin.sym} 1780 -180 0 0 {name=p8 lab=vswn}
C {opin.sym} 180 -40 0 0 {name=p9 lab=sph}
C {opin.sym} 680 -40 0 0 {name=p10 lab=spd}
C {opin.sym} 1620 -40 0 1 {name=p11 lab=snh}
C {opin.sym} 1120 -40 0 1 {name=p12 lab=snd}

T {Source switch drivers} 20 -280 0 0 0.4 0.4 {}
T {Sink switch drivers} 1780 -280 0 1 0.4 0.4 {}
N 20 -180 120 -180 {}
N 120 -180 620 -180 {}
N 20 100 120 100 {}
N 120 100 620 100 {}
N 1180 -180 1680 -180 {}
N 1680 -180 1780 -180 {}
N 1180 100 1680 100 {}
N 1680 100 1780 100 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPHU l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u}
T {H off, kept weak like the NOR2 stacks
it replaces, so D is on before H lets go} 230 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=MPHD l=0.13u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.32p ad=3.42p ps=26.88u pd=20.28u}
T {H on, its body on the substrate sits vswp
under the source, so 18 um (14.8 um before)} 230 30 0 0 0.2 0.2 {}
N 120 -130 120 -180 {}
N 120 -100 140 -100 {}
N 140 -100 140 -130 {}
N 120 -130 140 -130 {}
N 120 -70 120 -40 {}
N 120 -40 120 -10 {}
N 120 -40 180 -40 {}
N 120 50 120 100 {}
N 120 20 170 20 {}
C {lab_pin.sym} 170 20 0 1 {name=l1 lab=vssa}
N 80 -100 60 -100 {}
N 60 -100 60 -40 {}
N 60 -40 60 20 {}
N 60 20 80 20 {}
N 20 -40 60 -40 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPDU l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u}
T {equal to MPHU} 730 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 20 0 0 {name=MPDD l=0.13u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.32p ad=3.42p ps=26.88u pd=20.28u}
T {equal to MPHD} 730 30 0 0 0.2 0.2 {}
N 620 -130 620 -180 {}
N 620 -100 640 -100 {}
N 640 -100 640 -130 {}
N 620 -130 640 -130 {}
N 620 -70 620 -40 {}
N 620 -40 620 -10 {}
N 620 -40 680 -40 {}
N 620 50 620 100 {}
N 620 20 670 20 {}
C {lab_pin.sym} 670 20 0 1 {name=l2 lab=vssa}
N 580 -100 560 -100 {}
N 560 -100 560 -40 {}
N 560 -40 560 20 {}
N 560 20 580 20 {}
N 520 -40 560 -40 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 1 {name=MNDU l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.28p ad=6.08p ps=43.64u pd=35.04u}
T {equal to MNHU, in the same vswn well} 1070 -125 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 20 0 1 {name=MNDD l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
T {equal to MNHD} 1070 30 0 1 0.2 0.2 {}
N 1180 -130 1180 -180 {}
N 1180 -100 1160 -100 {}
N 1160 -100 1160 -130 {}
N 1180 -130 1160 -130 {}
N 1180 -70 1180 -40 {}
N 1180 -40 1180 -10 {}
N 1180 -40 1120 -40 {}
N 1180 50 1180 100 {}
N 1180 20 1160 20 {}
N 1160 20 1160 50 {}
N 1180 50 1160 50 {}
N 1220 -100 1240 -100 {}
N 1240 -100 1240 -40 {}
N 1240 -40 1240 20 {}
N 1240 20 1220 20 {}
N 1280 -40 1240 -40 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 1 {name=MNHU l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.28p ad=6.08p ps=43.64u pd=35.04u}
T {H on, wide so it turns on before D lets go.
Its own n-well is tied to vswn, so there is
no body effect on a Vsg of only vswn} 1570 -145 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 20 0 1 {name=MNHD l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
T {H off, weak, so D is on before H lets go} 1570 30 0 1 0.2 0.2 {}
N 1680 -130 1680 -180 {}
N 1680 -100 1660 -100 {}
N 1660 -100 1660 -130 {}
N 1680 -130 1660 -130 {}
N 1680 -70 1680 -40 {}
N 1680 -40 1680 -10 {}
N 1680 -40 1620 -40 {}
N 1680 50 1680 100 {}
N 1680 20 1660 20 {}
N 1660 20 1660 50 {}
N 1680 50 1660 50 {}
N 1720 -100 1740 -100 {}
N 1740 -100 1740 -40 {}
N 1740 -40 1740 20 {}
N 1740 20 1720 20 {}
N 1780 -40 1740 -40 {}

T {Estimated wire loads} 1940 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1980 -140 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1980 -170 0 0 {name=l3 lab=sph}
T {source switch
gates} 1950 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -140 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 -170 0 0 {name=l4 lab=spd}
T {source switch
gates} 2070 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2220 -140 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2220 -170 0 0 {name=l5 lab=snh}
T {sink switch
gates} 2190 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2340 -140 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2340 -170 0 0 {name=l6 lab=snd}
T {sink switch
gates} 2310 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2460 -140 0 0 {name=CW5 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2460 -170 0 0 {name=l7 lab=vswn}
T {n-well of MNHU
and MNDU} 2430 -80 0 0 0.2 0.2 {}
N 1980 -110 2100 -110 {}
N 2100 -110 2220 -110 {}
N 2220 -110 2340 -110 {}
N 2340 -110 2460 -110 {}
N 2460 -110 2520 -110 {}
C {lab_pin.sym} 2520 -110 0 1 {name=l8 lab=vssa}
