v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 20 -40 0 0 {name=p1 lab=wph}
C {ipin.sym} 520 -40 0 0 {name=p2 lab=wpd}
C {iopin.sym} 20 -180 0 1 {name=p3 lab=vdda}
C {iopin.sym} 780 160 0 0 {name=p4 lab=vssa}
C {iopin.sym} 20 100 0 1 {name=p5 lab=vswp}
C {opin.sym} 180 -40 0 0 {name=p6 lab=sph}
C {opin.sym} 680 -40 0 0 {name=p7 lab=spd}

T {Source switch drivers} 20 -280 0 0 0.4 0.4 {}
N 20 -180 120 -180 {}
N 120 -180 620 -180 {}
N 20 100 120 100 {}
N 120 100 620 100 {}
N 720 160 780 160 {}
C {lab_pin.sym} 720 160 0 0 {name=l3 lab=vssa}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPHU l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
T {H off, weaker than MPHD so D is on before
H lets go; 8 um closes with the sink H} 230 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=MPHD l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.71p ad=2.66p ps=23.12u pd=15.52u}
T {H on, its body on the substrate sits vswp
under the source; 14 um opens with the sink H} 230 30 0 0 0.2 0.2 {}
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

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPDU l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
T {equal to MPHU} 730 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 20 0 0 {name=MPDD l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.71p ad=2.66p ps=23.12u pd=15.52u}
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

T {Estimated wire loads} 940 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 980 -140 0 0 {name=CW1 model=cparasitic C=34f spiceprefix=X}
C {lab_pin.sym} 980 -170 0 0 {name=l4 lab=sph}
T {source switch
gates} 950 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -140 0 0 {name=CW2 model=cparasitic C=38f spiceprefix=X}
C {lab_pin.sym} 1100 -170 0 0 {name=l5 lab=spd}
T {source switch
gates} 1070 -80 0 0 0.2 0.2 {}
N 980 -110 1100 -110 {}
N 1100 -110 1160 -110 {}
C {lab_pin.sym} 1160 -110 0 1 {name=l6 lab=vssa}
