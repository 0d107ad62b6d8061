v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 20 -300 0 1 {name=p1 lab=vdda}
C {iopin.sym} 980 300 0 0 {name=p2 lab=vssa}
C {ipin.sym} 300 -220 0 0 {name=p3 lab=vbp}
C {ipin.sym} 300 -120 0 0 {name=p4 lab=vcp}
C {ipin.sym} 150 20 0 0 {name=p5 lab=sph}
C {ipin.sym} 650 20 0 1 {name=p6 lab=spd}
C {iopin.sym} 60 120 0 1 {name=p7 lab=chp}

T {Cascoded source with steering switches} 20 -400 0 0 0.4 0.4 {}
N 20 -300 400 -300 {}
N 400 -300 980 -300 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 380 -220 0 0 {name=MP1 l=1u w=64u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.08p ad=12.16p ps=81.2u pd=67.8u}
T {source, Vov near 0.2 V at 100 uA,
64 um2 gate for 1/f and matching} 530 -245 0 0 0.2 0.2 {}
N 400 -250 400 -300 {}
N 400 -220 420 -220 {}
N 420 -220 420 -250 {}
N 420 -250 400 -250 {}
N 360 -220 300 -220 {}
N 400 -190 400 -170 {}
N 400 -170 400 -150 {}
C {lab_wire.sym} 400 -170 0 0 {name=l1 lab=s1}

C {sg13g2_pr/sg13_lv_pmos.sym} 380 -120 0 0 {name=MC l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.56p ad=12.16p ps=83.64u pd=67.04u}
T {cascode, keeps s1 still so the
source sees no switching} 530 -145 0 0 0.2 0.2 {}
N 400 -120 470 -120 {}
C {lab_pin.sym} 470 -120 0 1 {name=l2 lab=vdda}
N 360 -120 300 -120 {}
N 400 -90 400 -65 {}
N 400 -65 400 -40 {}
C {lab_wire.sym} 400 -65 0 0 {name=l3 lab=xp}
N 250 -40 400 -40 {}
N 400 -40 550 -40 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 230 20 0 0 {name=MPH l=0.2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.52p ad=9.12p ps=66.88u pd=50.28u}
T {steering switch to C_H, saturated,
xp = vswp + Vsg whichever side conducts} 190 -30 0 1 0.2 0.2 {}
N 250 -40 250 -10 {}
N 210 20 150 20 {}
N 250 20 320 20 {}
C {lab_pin.sym} 320 20 0 1 {name=l4 lab=vdda}
N 250 50 250 120 {}
N 60 120 250 120 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 570 20 0 1 {name=MPD l=0.2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.52p ad=9.12p ps=66.88u pd=50.28u}
T {steering switch to the dump,
equal to MPH} 620 -30 0 0 0.2 0.2 {}
N 550 -40 550 -10 {}
N 590 20 650 20 {}
N 550 20 480 20 {}
C {lab_pin.sym} 480 20 0 0 {name=l5 lab=vdda}
N 550 50 550 120 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 230 180 0 0 {name=MPHX l=0.2u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.76p ad=5.76p ps=33.44u pd=33.44u}
T {half-size dummy on C_H in opposite
phase, takes back the gate charge} 150 200 0 1 0.2 0.2 {}
N 250 120 250 150 {}
N 250 210 250 230 {}
N 250 230 360 230 {}
N 360 230 360 120 {}
N 360 120 250 120 {}
N 250 180 300 180 {}
C {lab_pin.sym} 300 180 0 1 {name=l6 lab=vdda}
N 210 180 170 180 {}
C {lab_pin.sym} 170 180 0 0 {name=l7 lab=spd}

C {sg13g2_pr/sg13_lv_pmos.sym} 570 180 0 1 {name=MPDX l=0.2u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.76p ad=5.76p ps=33.44u pd=33.44u}
T {half-size dummy on the
dump, opposite phase} 680 200 0 0 0.2 0.2 {}
N 550 120 550 150 {}
N 550 210 550 230 {}
N 550 230 440 230 {}
N 440 230 440 120 {}
N 440 120 550 120 {}
N 550 180 500 180 {}
C {lab_pin.sym} 500 180 0 0 {name=l8 lab=vdda}
N 590 180 630 180 {}
C {lab_pin.sym} 630 180 0 1 {name=l9 lab=sph}

N 550 120 700 120 {}
N 700 120 900 120 {}
C {lab_wire.sym} 700 120 0 0 {name=l10 lab=dump}
C {iopin.sym} 900 120 0 0 {name=p8 lab=dump}
N 820 300 900 300 {}
N 900 300 980 300 {}

T {Estimated wire loads} 1260 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -200 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l11 lab=xp}
C {sg13g2_pr/cap_cpara.sym} 1420 -200 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l12 lab=chp}
N 1300 -170 1420 -170 {}
N 1420 -170 1480 -170 {}
C {lab_pin.sym} 1480 -170 0 1 {name=l13 lab=vdda}
