v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -300 0 1 {name=p1 lab=vdda}
C {iopin.sym} 0 140 0 1 {name=p2 lab=vssa}
C {ipin.sym} 540 -220 0 0 {name=p3 lab=iota}
C {ipin.sym} 40 60 0 0 {name=p4 lab=vbn}
C {ipin.sym} 420 -60 0 1 {name=p5 lab=vcm}
C {ipin.sym} 40 -60 0 0 {name=p6 lab=sense}
C {iopin.sym} 800 -140 0 0 {name=p7 lab=dump}

T {Dump held at vcm} 0 -400 0 0 0.4 0.4 {}
N 0 -300 160 -300 {}
N 160 -300 320 -300 {}
N 320 -300 640 -300 {}
N 0 140 240 140 {}
N 240 140 640 140 {}

T {Error amplifier} 100 -370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -220 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -220 0 1 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {mirror load} 200 -350 0 0 0.2 0.2 {}
N 160 -250 160 -300 {}
N 320 -250 320 -300 {}
C {lab_pin.sym} 160 -220 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 320 -220 0 0 {name=l2 lab=vdda}
N 120 -270 120 -220 {}
N 120 -220 120 -160 {}
N 120 -160 160 -160 {}
N 120 -270 360 -270 {}
N 360 -270 360 -220 {}
N 160 -190 160 -160 {}
N 160 -160 160 -90 {}
C {lab_wire.sym} 160 -120 0 0 {name=l3 lab=mir}

C {sg13g2_pr/sg13_lv_nmos.sym} 140 -60 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -60 0 1 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {4/1 pair, a few mV of offset
against a 24 mV budget} 380 -20 0 0 0.2 0.2 {}
N 40 -60 120 -60 {}
N 360 -60 420 -60 {}
C {lab_pin.sym} 160 -60 0 1 {name=l4 lab=vssa}
C {lab_pin.sym} 320 -60 0 0 {name=l5 lab=vssa}
N 320 -190 320 -120 {}
N 320 -120 320 -90 {}
C {lab_wire.sym} 320 -160 0 0 {name=l6 lab=gate}
N 160 -30 160 0 {}
N 160 0 240 0 {}
N 240 0 320 0 {}
N 320 0 320 -30 {}
C {lab_wire.sym} 200 0 0 0 {name=l7 lab=tail}

C {sg13g2_pr/sg13_lv_nmos.sym} 220 60 0 0 {name=MT l=2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
T {5 uA tail, a twentieth of the sink's device} 270 50 0 0 0.2 0.2 {}
N 240 0 240 30 {}
N 40 60 200 60 {}
N 240 90 240 140 {}
C {lab_pin.sym} 240 60 0 1 {name=l8 lab=vssa}

T {Shunt stage} 560 -370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -220 0 0 {name=MK l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
T {20 uA from the OTA bias line, so MB
sinks at every corner and mismatch} 680 -250 0 0 0.2 0.2 {}
N 640 -250 640 -300 {}
N 540 -220 600 -220 {}
C {lab_pin.sym} 640 -220 0 1 {name=l9 lab=vdda}
N 640 -190 640 -160 {}
N 640 -160 640 -140 {}
N 640 -140 640 -90 {}
N 640 -140 800 -140 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 620 -60 0 0 {name=MB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {sinks the 20 uA and the source-sink
difference, 9 to 31 uA in all} 680 -50 0 0 0.2 0.2 {}
N 320 -120 500 -120 {}
N 500 -120 600 -120 {}
N 600 -120 600 -60 {}
N 640 -30 640 140 {}
C {lab_pin.sym} 640 -60 0 1 {name=l10 lab=vssa}

C {sg13g2_pr/cap_cmim.sym} 500 -150 0 0 {name=CC model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {Miller, 66 to 73 deg over the corners;
bottom plate on the amplifier output} 380 -200 0 0 0.2 0.2 {}
N 500 -180 560 -180 {}
N 560 -180 560 -160 {}
N 560 -160 640 -160 {}

T {Estimated wire loads} 900 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 940 -200 0 0 {name=CW1 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 940 -230 0 0 {name=l11 lab=dump}
C {sg13g2_pr/cap_cpara.sym} 1060 -200 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1060 -230 0 0 {name=l12 lab=gate}
N 940 -170 1060 -170 {}
N 1060 -170 1120 -170 {}
C {lab_pin.sym} 1120 -170 0 1 {name=l13 lab=vssa}
