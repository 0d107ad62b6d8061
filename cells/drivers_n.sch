v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 680 -40 0 1 {name=p1 lab=wnh}
C {ipin.sym} 180 -40 0 1 {name=p2 lab=wnd}
C {iopin.sym} 680 100 0 0 {name=p3 lab=vssa}
C {iopin.sym} 680 -180 0 0 {name=p4 lab=vswn}
C {opin.sym} 520 -40 0 1 {name=p5 lab=snh}
C {opin.sym} 20 -40 0 1 {name=p6 lab=snd}

T {Sink switch drivers} 680 -280 0 1 0.4 0.4 {}
N 80 -180 580 -180 {}
N 580 -180 680 -180 {}
N 80 100 580 100 {}
N 580 100 680 100 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 1 {name=MNDU l=0.13u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.92p ad=5.92p ps=34.96u pd=34.96u}
T {equal to MNHU, in the same vswn well} -30 -125 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 1 {name=MNDD l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
T {equal to MNHD} -30 30 0 1 0.2 0.2 {}
N 80 -130 80 -180 {}
N 80 -100 60 -100 {}
N 60 -100 60 -130 {}
N 80 -130 60 -130 {}
N 80 -70 80 -40 {}
N 80 -40 80 -10 {}
N 80 -40 20 -40 {}
N 80 50 80 100 {}
N 80 20 60 20 {}
N 60 20 60 50 {}
N 80 50 60 50 {}
N 120 -100 140 -100 {}
N 140 -100 140 -40 {}
N 140 -40 140 20 {}
N 140 20 120 20 {}
N 180 -40 140 -40 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 1 {name=MNHU l=0.13u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.92p ad=5.92p ps=34.96u pd=34.96u}
T {H on, wide so it turns on before D lets go;
28 um opens with the source H. Its own n-well
is tied to vswn, so no body effect on a Vsg of vswn} 470 -145 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 20 0 1 {name=MNHD l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
T {H off, weak, so D is on before H lets go} 470 30 0 1 0.2 0.2 {}
N 580 -130 580 -180 {}
N 580 -100 560 -100 {}
N 560 -100 560 -130 {}
N 580 -130 560 -130 {}
N 580 -70 580 -40 {}
N 580 -40 580 -10 {}
N 580 -40 520 -40 {}
N 580 50 580 100 {}
N 580 20 560 20 {}
N 560 20 560 50 {}
N 580 50 560 50 {}
N 620 -100 640 -100 {}
N 640 -100 640 -40 {}
N 640 -40 640 20 {}
N 640 20 620 20 {}
N 680 -40 640 -40 {}

T {Estimated wire loads} 840 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 880 -140 0 0 {name=CW1 model=cparasitic C=41f spiceprefix=X}
C {lab_pin.sym} 880 -170 0 0 {name=l1 lab=snh}
T {sink switch
gates} 850 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -140 0 0 {name=CW2 model=cparasitic C=45f spiceprefix=X}
C {lab_pin.sym} 1000 -170 0 0 {name=l2 lab=snd}
T {sink switch
gates} 970 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 -140 0 0 {name=CW3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1120 -170 0 0 {name=l3 lab=vswn}
T {n-well of MNHU
and MNDU} 1090 -80 0 0 0.2 0.2 {}
N 880 -110 1000 -110 {}
N 1000 -110 1120 -110 {}
N 1120 -110 1180 -110 {}
C {lab_pin.sym} 1180 -110 0 1 {name=l4 lab=vssa}
