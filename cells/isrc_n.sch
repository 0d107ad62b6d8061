v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vssa}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=vbn}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=vcn}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=snh}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=snd}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=chn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 l=2u w=32u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.04p ad=6.08p ps=42.8u pd=35.8u}
C {lab_pin.sym} 220 -30 0 1 {name=l8 lab=s1}
C {lab_pin.sym} 220 30 0 1 {name=l9 lab=vssa}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 220 0 0 1 {name=l11 lab=vssa}
T {sink: Vov near 0.2 V at 100 uA, 64 um2 gate for 1/f and matching} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MC l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {lab_pin.sym} 420 -30 0 1 {name=l12 lab=xn}
C {lab_pin.sym} 420 30 0 1 {name=l13 lab=s1}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=vcn}
C {lab_pin.sym} 420 0 0 1 {name=l15 lab=vssa}
T {cascode: keeps s1 still, so the sink sees no switching} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNH l=0.2u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.76p ad=5.76p ps=33.44u pd=33.44u}
C {lab_pin.sym} 620 -30 0 1 {name=l16 lab=chn}
C {lab_pin.sym} 620 30 0 1 {name=l17 lab=xn}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=snh}
C {lab_pin.sym} 620 0 0 1 {name=l19 lab=vssa}
T {steering switch to C_H, saturated: xn = vswn - Vgs whichever side conducts} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MND l=0.2u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.76p ad=5.76p ps=33.44u pd=33.44u}
C {lab_pin.sym} 820 -30 0 1 {name=l20 lab=dump}
C {lab_pin.sym} 820 30 0 1 {name=l21 lab=xn}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=snd}
C {lab_pin.sym} 820 0 0 1 {name=l23 lab=vssa}
T {steering switch to the dump, equal to MNH} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNHX l=0.2u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.88p ad=2.88p ps=17.44u pd=17.44u}
C {lab_pin.sym} 1020 -30 0 1 {name=l24 lab=chn}
C {lab_pin.sym} 1020 30 0 1 {name=l25 lab=chn}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=snd}
C {lab_pin.sym} 1020 0 0 1 {name=l27 lab=vssa}
T {half-size dummy on C_H, opposite phase, takes back the gate charge} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNDX l=0.2u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.88p ad=2.88p ps=17.44u pd=17.44u}
C {lab_pin.sym} 1220 -30 0 1 {name=l28 lab=dump}
C {lab_pin.sym} 1220 30 0 1 {name=l29 lab=dump}
C {lab_pin.sym} 1180 0 0 0 {name=l30 lab=snh}
C {lab_pin.sym} 1220 0 0 1 {name=l31 lab=vssa}
T {half-size dummy on the dump, opposite phase} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MDD l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 1420 -30 0 1 {name=l32 lab=vdda}
C {lab_pin.sym} 1420 30 0 1 {name=l33 lab=dump}
C {lab_pin.sym} 1380 0 0 0 {name=l34 lab=dump}
C {lab_pin.sym} 1420 0 0 1 {name=l35 lab=vdda}
T {dump diode near vcm, so both switch drains sit alike} 1360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l36 lab=xn}
C {lab_pin.sym} 1600 30 0 0 {name=l37 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l38 lab=chn}
C {lab_pin.sym} 1800 30 0 0 {name=l39 lab=vssa}
