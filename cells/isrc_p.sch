v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vssa}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=vbp}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=vcp}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=sph}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=spd}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=chp}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 l=1u w=64u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.08p ad=12.16p ps=81.2u pd=67.8u}
C {lab_pin.sym} 220 -30 0 1 {name=l8 lab=vdda}
C {lab_pin.sym} 220 30 0 1 {name=l9 lab=s1}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 220 0 0 1 {name=l11 lab=vdda}
T {source: Vov near 0.2 V at 100 uA, 64 um2 gate for 1/f and matching} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MC l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.56p ad=12.16p ps=83.64u pd=67.04u}
C {lab_pin.sym} 420 -30 0 1 {name=l12 lab=s1}
C {lab_pin.sym} 420 30 0 1 {name=l13 lab=xp}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=vcp}
C {lab_pin.sym} 420 0 0 1 {name=l15 lab=vdda}
T {cascode: keeps s1 still, so the source sees no switching} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPH l=0.2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.52p ad=9.12p ps=66.88u pd=50.28u}
C {lab_pin.sym} 620 -30 0 1 {name=l16 lab=xp}
C {lab_pin.sym} 620 30 0 1 {name=l17 lab=chp}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=sph}
C {lab_pin.sym} 620 0 0 1 {name=l19 lab=vdda}
T {steering switch to C_H, saturated: xp = vswp + Vsg whichever side conducts} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPD l=0.2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.52p ad=9.12p ps=66.88u pd=50.28u}
C {lab_pin.sym} 820 -30 0 1 {name=l20 lab=xp}
C {lab_pin.sym} 820 30 0 1 {name=l21 lab=dump}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=spd}
C {lab_pin.sym} 820 0 0 1 {name=l23 lab=vdda}
T {steering switch to the dump, equal to MPH} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPHX l=0.2u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.76p ad=5.76p ps=33.44u pd=33.44u}
C {lab_pin.sym} 1020 -30 0 1 {name=l24 lab=chp}
C {lab_pin.sym} 1020 30 0 1 {name=l25 lab=chp}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=spd}
C {lab_pin.sym} 1020 0 0 1 {name=l27 lab=vdda}
T {half-size dummy on C_H, opposite phase, takes back the gate charge} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPDX l=0.2u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.76p ad=5.76p ps=33.44u pd=33.44u}
C {lab_pin.sym} 1220 -30 0 1 {name=l28 lab=dump}
C {lab_pin.sym} 1220 30 0 1 {name=l29 lab=dump}
C {lab_pin.sym} 1180 0 0 0 {name=l30 lab=sph}
C {lab_pin.sym} 1220 0 0 1 {name=l31 lab=vdda}
T {half-size dummy on the dump, opposite phase} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MDD l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1420 -30 0 1 {name=l32 lab=dump}
C {lab_pin.sym} 1420 30 0 1 {name=l33 lab=vssa}
C {lab_pin.sym} 1380 0 0 0 {name=l34 lab=dump}
C {lab_pin.sym} 1420 0 0 1 {name=l35 lab=vssa}
T {dump diode near vcm, so both switch drains sit alike} 1360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l36 lab=xp}
C {lab_pin.sym} 1600 30 0 0 {name=l37 lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l38 lab=chp}
C {lab_pin.sym} 1800 30 0 0 {name=l39 lab=vdda}
