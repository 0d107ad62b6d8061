v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=vbp}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=vcp}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=sph}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=spd}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=chp}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=dump}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 l=1u w=64u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.08p ad=12.16p ps=81.2u pd=67.8u}
C {lab_pin.sym} 220 -30 0 1 {name=l8 lab=vdda}
C {lab_pin.sym} 220 30 0 1 {name=l9 lab=xp}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 220 0 0 1 {name=l11 lab=vdda}
T {source: Vov near 0.2 V at 100 uA, 64 um2 gate for 1/f and matching} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPH l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {lab_pin.sym} 420 -30 0 1 {name=l12 lab=xp}
C {lab_pin.sym} 420 30 0 1 {name=l13 lab=ah}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=sph}
C {lab_pin.sym} 420 0 0 1 {name=l15 lab=vdda}
T {steering switch to C_H: full-swing gate, 10 mV drop} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPD l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {lab_pin.sym} 620 -30 0 1 {name=l16 lab=xp}
C {lab_pin.sym} 620 30 0 1 {name=l17 lab=ad}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=spd}
C {lab_pin.sym} 620 0 0 1 {name=l19 lab=vdda}
T {steering switch to dump, equal to MPH} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPHX l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {lab_pin.sym} 820 -30 0 1 {name=l20 lab=xp}
C {lab_pin.sym} 820 30 0 1 {name=l21 lab=xp}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=spd}
C {lab_pin.sym} 820 0 0 1 {name=l23 lab=vdda}
T {half-size dummy on xp, opposite phase} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPDX l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {lab_pin.sym} 1020 -30 0 1 {name=l24 lab=xp}
C {lab_pin.sym} 1020 30 0 1 {name=l25 lab=xp}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=sph}
C {lab_pin.sym} 1020 0 0 1 {name=l27 lab=vdda}
T {half-size dummy on xp, opposite phase} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MCH l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.56p ad=12.16p ps=83.64u pd=67.04u}
C {lab_pin.sym} 1220 -30 0 1 {name=l28 lab=ah}
C {lab_pin.sym} 1220 30 0 1 {name=l29 lab=chp}
C {lab_pin.sym} 1180 0 0 0 {name=l30 lab=vcp}
C {lab_pin.sym} 1220 0 0 1 {name=l31 lab=vdda}
T {cascode holds ah, so xp stays put whichever side conducts} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MCD l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.56p ad=12.16p ps=83.64u pd=67.04u}
C {lab_pin.sym} 1420 -30 0 1 {name=l32 lab=ad}
C {lab_pin.sym} 1420 30 0 1 {name=l33 lab=dump}
C {lab_pin.sym} 1380 0 0 0 {name=l34 lab=vcp}
C {lab_pin.sym} 1420 0 0 1 {name=l35 lab=vdda}
T {dump cascode equal to MCH, so ad equals ah} 1360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l36 lab=xp}
C {lab_pin.sym} 1600 30 0 0 {name=l37 lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l38 lab=chp}
C {lab_pin.sym} 1800 30 0 0 {name=l39 lab=vdda}
