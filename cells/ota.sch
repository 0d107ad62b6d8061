v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vssa}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=inn}
C {opin.sym} -200 -320 0 0 {name=p5 lab=outp}
C {opin.sym} -200 -300 0 0 {name=p6 lab=outn}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=vcm}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=ibias}
C {ipin.sym} -200 -240 0 0 {name=p9 lab=rs}
C {ipin.sym} -200 -220 0 0 {name=p10 lab=rsb}
T {Folded-cascode OTA with gain-boosted cascodes and switched-capacitor CMFB} -200 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB0 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {reference diode, 0.5 uA/sq keeps Vsd of the sources small} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPB1 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdda}
T {1:1 copy of the reference} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNB1 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vssa}
T {reference for the tail, the sinks and the booster tails} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPB2 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vrn}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdda}
T {1:1 copy of the reference} 880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RBN w=0.5e-6 l=29e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=vrn}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=vssa}
T {15 k, sets Vds of the sinks to 0.15 V} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNB3 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 lab=xp}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=vssa}
C {lab_pin.sym} 1520 0 0 1 {name=l22 lab=vssa}
T {same as MNB1, 10 uA} 1480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RBP w=0.5e-6 l=19e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l23 lab=vdda}
C {lab_pin.sym} 1800 30 0 0 {name=l24 lab=xp}
T {10 k, sets Vsd of the sources to 0.1 V} 1780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MTAIL l=1u w=100.8u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.56p ad=17.14p ps=25.64u pd=8.16u}
C {lab_pin.sym} 2120 -30 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 2080 0 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 2120 30 0 1 {name=l27 lab=vssa}
C {lab_pin.sym} 2120 0 0 1 {name=l28 lab=vssa}
T {175 uA, 4.2 um fingers like MRT} 2080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M1A l=1u w=76.8u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.23p ad=13.06p ps=30.36u pd=4.08u}
C {lab_pin.sym} 2420 -30 0 1 {name=l29 lab=foldp}
C {lab_pin.sym} 2380 0 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 2420 30 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 2420 0 0 1 {name=l32 lab=vssa}
T {long channel for low Vth at ss_cold, gm/Id near 18} 2380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=M1B l=1u w=76.8u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.23p ad=13.06p ps=30.36u pd=4.08u}
C {lab_pin.sym} 2720 -30 0 1 {name=l33 lab=foldn}
C {lab_pin.sym} 2680 0 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 2720 30 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 2720 0 0 1 {name=l36 lab=vssa}
T {matches M1A} 2680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MP1P l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=23.8p ad=20.4p ps=44.76u pd=4.08u}
C {lab_pin.sym} 3020 -30 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 2980 0 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 3020 30 0 1 {name=l39 lab=foldp}
C {lab_pin.sym} 3020 0 0 1 {name=l40 lab=vdda}
T {12 fingers of MPB0, 110 uA at its lower Vsd} 2980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=MP2P l=0.5u w=57.6u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.42p ad=9.792p ps=23.96u pd=4.08u}
C {lab_pin.sym} 3320 -30 0 1 {name=l41 lab=foldp}
C {lab_pin.sym} 3280 0 0 0 {name=l42 lab=gpp}
C {lab_pin.sym} 3320 30 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 3320 0 0 1 {name=l44 lab=vdda}
T {about 0.2 uA/sq for low Vdsat at the 0.74 V swing end} 3280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN2P l=0.5u w=57.6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.42p ad=9.792p ps=23.96u pd=4.08u}
C {lab_pin.sym} 20 370 0 1 {name=l45 lab=outp}
C {lab_pin.sym} -20 400 0 0 {name=l46 lab=gnp}
C {lab_pin.sym} 20 430 0 1 {name=l47 lab=srcp}
C {lab_pin.sym} 20 400 0 1 {name=l48 lab=vssa}
T {wide for low Vgs and Vdsat at the 0.34 V swing end} -20 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MN3P l=1u w=14.4u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.856p ad=2.448p ps=9.56u pd=4.08u}
C {lab_pin.sym} 320 370 0 1 {name=l49 lab=srcp}
C {lab_pin.sym} 280 400 0 0 {name=l50 lab=ctl}
C {lab_pin.sym} 320 430 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 320 400 0 1 {name=l52 lab=vssa}
T {23 uA, 1.2 um fingers like MRN3} 280 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MANTP l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 620 370 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 580 400 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 620 430 0 1 {name=l55 lab=tnp}
C {lab_pin.sym} 620 400 0 1 {name=l56 lab=vdda}
T {0.8 of MPB0, 8 uA} 580 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MAN1P l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 920 370 0 1 {name=l57 lab=tnp}
C {lab_pin.sym} 880 400 0 0 {name=l58 lab=srcp}
C {lab_pin.sym} 920 430 0 1 {name=l59 lab=gnp}
C {lab_pin.sym} 920 400 0 1 {name=l60 lab=vdda}
T {narrow, so Vsg exceeds Vgs of MN2 by 0.3 V} 880 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MAN2P l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1220 370 0 1 {name=l61 lab=tnp}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=vrn}
C {lab_pin.sym} 1220 430 0 1 {name=l63 lab=dnp}
C {lab_pin.sym} 1220 400 0 1 {name=l64 lab=vdda}
T {matches MAN1} 1180 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MAN3P l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1520 370 0 1 {name=l65 lab=dnp}
C {lab_pin.sym} 1480 400 0 0 {name=l66 lab=dnp}
C {lab_pin.sym} 1520 430 0 1 {name=l67 lab=vssa}
C {lab_pin.sym} 1520 400 0 1 {name=l68 lab=vssa}
T {mirror load, 4 um for gain} 1480 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MAN4P l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1820 370 0 1 {name=l69 lab=gnp}
C {lab_pin.sym} 1780 400 0 0 {name=l70 lab=dnp}
C {lab_pin.sym} 1820 430 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 1820 400 0 1 {name=l72 lab=vssa}
T {matches MAN3} 1780 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MAPTP l=1u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.632p ad=1.632p ps=10.28u pd=10.28u}
C {lab_pin.sym} 2120 370 0 1 {name=l73 lab=tpp}
C {lab_pin.sym} 2080 400 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 2120 430 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 2120 400 0 1 {name=l76 lab=vssa}
T {0.8 of MNB1, 8 uA} 2080 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MAP1P l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 370 0 1 {name=l77 lab=app}
C {lab_pin.sym} 2380 400 0 0 {name=l78 lab=foldp}
C {lab_pin.sym} 2420 430 0 1 {name=l79 lab=tpp}
C {lab_pin.sym} 2420 400 0 1 {name=l80 lab=vssa}
T {high Vgs keeps its tail and the mirror load out of triode} 2380 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 400 0 0 {name=MAP2P l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2720 370 0 1 {name=l81 lab=dpp}
C {lab_pin.sym} 2680 400 0 0 {name=l82 lab=xp}
C {lab_pin.sym} 2720 430 0 1 {name=l83 lab=tpp}
C {lab_pin.sym} 2720 400 0 1 {name=l84 lab=vssa}
T {matches MAP1} 2680 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=MAP3P l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 3020 370 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 2980 400 0 0 {name=l86 lab=dpp}
C {lab_pin.sym} 3020 430 0 1 {name=l87 lab=dpp}
C {lab_pin.sym} 3020 400 0 1 {name=l88 lab=vdda}
T {mirror load, wide for low Vsg} 2980 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 400 0 0 {name=MAP4P l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 3320 370 0 1 {name=l89 lab=vdda}
C {lab_pin.sym} 3280 400 0 0 {name=l90 lab=dpp}
C {lab_pin.sym} 3320 430 0 1 {name=l91 lab=app}
C {lab_pin.sym} 3320 400 0 1 {name=l92 lab=vdda}
T {matches MAP3} 3280 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MAPSP l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 770 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} -20 800 0 0 {name=l94 lab=app}
C {lab_pin.sym} 20 830 0 1 {name=l95 lab=gpp}
C {lab_pin.sym} 20 800 0 1 {name=l96 lab=vssa}
T {shifts the booster output down to the cascode gate} -20 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MAPIP l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 320 770 0 1 {name=l97 lab=gpp}
C {lab_pin.sym} 280 800 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 320 830 0 1 {name=l99 lab=vssa}
C {lab_pin.sym} 320 800 0 1 {name=l100 lab=vssa}
T {half of MNB1, 5 uA} 280 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MP1N l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=23.8p ad=20.4p ps=44.76u pd=4.08u}
C {lab_pin.sym} 620 770 0 1 {name=l101 lab=vdda}
C {lab_pin.sym} 580 800 0 0 {name=l102 lab=ibias}
C {lab_pin.sym} 620 830 0 1 {name=l103 lab=foldn}
C {lab_pin.sym} 620 800 0 1 {name=l104 lab=vdda}
T {12 fingers of MPB0, 110 uA at its lower Vsd} 580 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MP2N l=0.5u w=57.6u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.42p ad=9.792p ps=23.96u pd=4.08u}
C {lab_pin.sym} 920 770 0 1 {name=l105 lab=foldn}
C {lab_pin.sym} 880 800 0 0 {name=l106 lab=gpn}
C {lab_pin.sym} 920 830 0 1 {name=l107 lab=outn}
C {lab_pin.sym} 920 800 0 1 {name=l108 lab=vdda}
T {about 0.2 uA/sq for low Vdsat at the 0.74 V swing end} 880 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MN2N l=0.5u w=57.6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.42p ad=9.792p ps=23.96u pd=4.08u}
C {lab_pin.sym} 1220 770 0 1 {name=l109 lab=outn}
C {lab_pin.sym} 1180 800 0 0 {name=l110 lab=gnn}
C {lab_pin.sym} 1220 830 0 1 {name=l111 lab=srcn}
C {lab_pin.sym} 1220 800 0 1 {name=l112 lab=vssa}
T {wide for low Vgs and Vdsat at the 0.34 V swing end} 1180 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MN3N l=1u w=14.4u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.856p ad=2.448p ps=9.56u pd=4.08u}
C {lab_pin.sym} 1520 770 0 1 {name=l113 lab=srcn}
C {lab_pin.sym} 1480 800 0 0 {name=l114 lab=ctl}
C {lab_pin.sym} 1520 830 0 1 {name=l115 lab=vssa}
C {lab_pin.sym} 1520 800 0 1 {name=l116 lab=vssa}
T {23 uA, 1.2 um fingers like MRN3} 1480 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MANTN l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1820 770 0 1 {name=l117 lab=vdda}
C {lab_pin.sym} 1780 800 0 0 {name=l118 lab=ibias}
C {lab_pin.sym} 1820 830 0 1 {name=l119 lab=tnn}
C {lab_pin.sym} 1820 800 0 1 {name=l120 lab=vdda}
T {0.8 of MPB0, 8 uA} 1780 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MAN1N l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 2120 770 0 1 {name=l121 lab=tnn}
C {lab_pin.sym} 2080 800 0 0 {name=l122 lab=srcn}
C {lab_pin.sym} 2120 830 0 1 {name=l123 lab=gnn}
C {lab_pin.sym} 2120 800 0 1 {name=l124 lab=vdda}
T {narrow, so Vsg exceeds Vgs of MN2 by 0.3 V} 2080 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MAN2N l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 2420 770 0 1 {name=l125 lab=tnn}
C {lab_pin.sym} 2380 800 0 0 {name=l126 lab=vrn}
C {lab_pin.sym} 2420 830 0 1 {name=l127 lab=dnn}
C {lab_pin.sym} 2420 800 0 1 {name=l128 lab=vdda}
T {matches MAN1} 2380 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 800 0 0 {name=MAN3N l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2720 770 0 1 {name=l129 lab=dnn}
C {lab_pin.sym} 2680 800 0 0 {name=l130 lab=dnn}
C {lab_pin.sym} 2720 830 0 1 {name=l131 lab=vssa}
C {lab_pin.sym} 2720 800 0 1 {name=l132 lab=vssa}
T {mirror load, 4 um for gain} 2680 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=MAN4N l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 3020 770 0 1 {name=l133 lab=gnn}
C {lab_pin.sym} 2980 800 0 0 {name=l134 lab=dnn}
C {lab_pin.sym} 3020 830 0 1 {name=l135 lab=vssa}
C {lab_pin.sym} 3020 800 0 1 {name=l136 lab=vssa}
T {matches MAN3} 2980 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 800 0 0 {name=MAPTN l=1u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.632p ad=1.632p ps=10.28u pd=10.28u}
C {lab_pin.sym} 3320 770 0 1 {name=l137 lab=tpn}
C {lab_pin.sym} 3280 800 0 0 {name=l138 lab=vbn}
C {lab_pin.sym} 3320 830 0 1 {name=l139 lab=vssa}
C {lab_pin.sym} 3320 800 0 1 {name=l140 lab=vssa}
T {0.8 of MNB1, 8 uA} 3280 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MAP1N l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1170 0 1 {name=l141 lab=apn}
C {lab_pin.sym} -20 1200 0 0 {name=l142 lab=foldn}
C {lab_pin.sym} 20 1230 0 1 {name=l143 lab=tpn}
C {lab_pin.sym} 20 1200 0 1 {name=l144 lab=vssa}
T {high Vgs keeps its tail and the mirror load out of triode} -20 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MAP2N l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 1170 0 1 {name=l145 lab=dpn}
C {lab_pin.sym} 280 1200 0 0 {name=l146 lab=xp}
C {lab_pin.sym} 320 1230 0 1 {name=l147 lab=tpn}
C {lab_pin.sym} 320 1200 0 1 {name=l148 lab=vssa}
T {matches MAP1} 280 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MAP3N l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 620 1170 0 1 {name=l149 lab=vdda}
C {lab_pin.sym} 580 1200 0 0 {name=l150 lab=dpn}
C {lab_pin.sym} 620 1230 0 1 {name=l151 lab=dpn}
C {lab_pin.sym} 620 1200 0 1 {name=l152 lab=vdda}
T {mirror load, wide for low Vsg} 580 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MAP4N l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 920 1170 0 1 {name=l153 lab=vdda}
C {lab_pin.sym} 880 1200 0 0 {name=l154 lab=dpn}
C {lab_pin.sym} 920 1230 0 1 {name=l155 lab=apn}
C {lab_pin.sym} 920 1200 0 1 {name=l156 lab=vdda}
T {matches MAP3} 880 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MAPSN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 1170 0 1 {name=l157 lab=vdda}
C {lab_pin.sym} 1180 1200 0 0 {name=l158 lab=apn}
C {lab_pin.sym} 1220 1230 0 1 {name=l159 lab=gpn}
C {lab_pin.sym} 1220 1200 0 1 {name=l160 lab=vssa}
T {shifts the booster output down to the cascode gate} 1180 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MAPIN l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1520 1170 0 1 {name=l161 lab=gpn}
C {lab_pin.sym} 1480 1200 0 0 {name=l162 lab=vbn}
C {lab_pin.sym} 1520 1230 0 1 {name=l163 lab=vssa}
C {lab_pin.sym} 1520 1200 0 1 {name=l164 lab=vssa}
T {half of MNB1, 5 uA} 1480 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MRP1 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1820 1170 0 1 {name=l165 lab=vdda}
C {lab_pin.sym} 1780 1200 0 0 {name=l166 lab=ibias}
C {lab_pin.sym} 1820 1230 0 1 {name=l167 lab=rq}
C {lab_pin.sym} 1820 1200 0 1 {name=l168 lab=vdda}
T {one finger of MP1} 1780 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MRI l=1u w=6.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.176p ad=2.176p ps=13.48u pd=13.48u}
C {lab_pin.sym} 2120 1170 0 1 {name=l169 lab=rq}
C {lab_pin.sym} 2080 1200 0 0 {name=l170 lab=vcm}
C {lab_pin.sym} 2120 1230 0 1 {name=l171 lab=rt}
C {lab_pin.sym} 2120 1200 0 1 {name=l172 lab=vssa}
T {one finger of M1A} 2080 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MRT l=1u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.428p ad=1.428p ps=9.08u pd=9.08u}
C {lab_pin.sym} 2420 1170 0 1 {name=l173 lab=rt}
C {lab_pin.sym} 2380 1200 0 0 {name=l174 lab=vbn}
C {lab_pin.sym} 2420 1230 0 1 {name=l175 lab=vssa}
C {lab_pin.sym} 2420 1200 0 1 {name=l176 lab=vssa}
T {one finger of the tail, a twelfth of each half} 2380 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1200 0 0 {name=MRP2 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.632p ad=1.632p ps=10.28u pd=10.28u}
C {lab_pin.sym} 2720 1170 0 1 {name=l177 lab=rq}
C {lab_pin.sym} 2680 1200 0 0 {name=l178 lab=gpp}
C {lab_pin.sym} 2720 1230 0 1 {name=l179 lab=vcr}
C {lab_pin.sym} 2720 1200 0 1 {name=l180 lab=vdda}
T {one finger of MP2} 2680 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1200 0 0 {name=MRN2 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.632p ad=1.632p ps=10.28u pd=10.28u}
C {lab_pin.sym} 3020 1170 0 1 {name=l181 lab=vcr}
C {lab_pin.sym} 2980 1200 0 0 {name=l182 lab=gnn}
C {lab_pin.sym} 3020 1230 0 1 {name=l183 lab=rs2}
C {lab_pin.sym} 3020 1200 0 1 {name=l184 lab=vssa}
T {one finger of MN2} 2980 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1200 0 0 {name=MRN3 l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 3320 1170 0 1 {name=l185 lab=rs2}
C {lab_pin.sym} 3280 1200 0 0 {name=l186 lab=vcr}
C {lab_pin.sym} 3320 1230 0 1 {name=l187 lab=vssa}
C {lab_pin.sym} 3320 1200 0 1 {name=l188 lab=vssa}
T {one finger of MN3, its gate is the refresh level} 3280 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CSP model=cap_cmim w=8.15e-6 l=8.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l189 lab=outp}
C {lab_pin.sym} 0 1630 0 0 {name=l190 lab=ctl}
T {0.1 pF, half of CR so the refresh moves it by two thirds a frame} -20 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1600 0 0 {name=CSN model=cap_cmim w=8.15e-6 l=8.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1570 0 0 {name=l191 lab=outn}
C {lab_pin.sym} 300 1630 0 0 {name=l192 lab=ctl}
T {0.1 pF, half of CR so the refresh moves it by two thirds a frame} 280 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MA l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 1570 0 1 {name=l193 lab=anc}
C {lab_pin.sym} 580 1600 0 0 {name=l194 lab=rs}
C {lab_pin.sym} 620 1630 0 1 {name=l195 lab=vcr}
C {lab_pin.sym} 620 1600 0 1 {name=l196 lab=vssa}
T {ties ctl to the replica level in reset, so every reset leaves the sense caps in the same state} 580 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 3200 0 0 {name=RA w=0.5e-6 l=48e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 3170 0 0 {name=l600 lab=ctl}
C {lab_pin.sym} 600 3230 0 0 {name=l601 lab=anc}
T {25 k, weak beside the CM loop} 580 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1600 0 0 {name=CRP model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1570 0 0 {name=l197 lab=crpt}
C {lab_pin.sym} 900 1630 0 0 {name=l198 lab=crpb}
T {0.2 pF, twice CS} 880 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=CRN model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l199 lab=crnt}
C {lab_pin.sym} 1200 1630 0 0 {name=l200 lab=crnb}
T {0.2 pF, twice CS} 1180 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=MSOPN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1520 1570 0 1 {name=l201 lab=outp}
C {lab_pin.sym} 1480 1600 0 0 {name=l202 lab=rsb}
C {lab_pin.sym} 1520 1630 0 1 {name=l203 lab=crpt}
C {lab_pin.sym} 1520 1600 0 1 {name=l204 lab=vssa}
T {long channel, mid-rail at ss_cold} 1480 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MSOPP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1820 1570 0 1 {name=l205 lab=crpt}
C {lab_pin.sym} 1780 1600 0 0 {name=l206 lab=rs}
C {lab_pin.sym} 1820 1630 0 1 {name=l207 lab=outp}
C {lab_pin.sym} 1820 1600 0 1 {name=l208 lab=vdda}
T {twice the NMOS width} 1780 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1600 0 0 {name=MSCP l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 1570 0 1 {name=l209 lab=crpb}
C {lab_pin.sym} 2080 1600 0 0 {name=l210 lab=rsb}
C {lab_pin.sym} 2120 1630 0 1 {name=l211 lab=ctl}
C {lab_pin.sym} 2120 1600 0 1 {name=l212 lab=vssa}
T {NMOS only near 0.35 V, small for low gate leakage} 2080 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=MSVPN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 1570 0 1 {name=l213 lab=vcm}
C {lab_pin.sym} 2380 1600 0 0 {name=l214 lab=rs}
C {lab_pin.sym} 2420 1630 0 1 {name=l215 lab=crpt}
C {lab_pin.sym} 2420 1600 0 1 {name=l216 lab=vssa}
T {long channel, mid-rail at ss_cold} 2380 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1600 0 0 {name=MSVPP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2720 1570 0 1 {name=l217 lab=crpt}
C {lab_pin.sym} 2680 1600 0 0 {name=l218 lab=rsb}
C {lab_pin.sym} 2720 1630 0 1 {name=l219 lab=vcm}
C {lab_pin.sym} 2720 1600 0 1 {name=l220 lab=vdda}
T {twice the NMOS width} 2680 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1600 0 0 {name=MSBP l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3020 1570 0 1 {name=l221 lab=vcr}
C {lab_pin.sym} 2980 1600 0 0 {name=l222 lab=rs}
C {lab_pin.sym} 3020 1630 0 1 {name=l223 lab=crpb}
C {lab_pin.sym} 3020 1600 0 1 {name=l224 lab=vssa}
T {NMOS only near 0.35 V, small for low gate leakage} 2980 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1600 0 0 {name=MSONN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3320 1570 0 1 {name=l225 lab=outn}
C {lab_pin.sym} 3280 1600 0 0 {name=l226 lab=rsb}
C {lab_pin.sym} 3320 1630 0 1 {name=l227 lab=crnt}
C {lab_pin.sym} 3320 1600 0 1 {name=l228 lab=vssa}
T {long channel, mid-rail at ss_cold} 3280 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MSONP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 1970 0 1 {name=l229 lab=crnt}
C {lab_pin.sym} -20 2000 0 0 {name=l230 lab=rs}
C {lab_pin.sym} 20 2030 0 1 {name=l231 lab=outn}
C {lab_pin.sym} 20 2000 0 1 {name=l232 lab=vdda}
T {twice the NMOS width} -20 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2000 0 0 {name=MSCN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 1970 0 1 {name=l233 lab=crnb}
C {lab_pin.sym} 280 2000 0 0 {name=l234 lab=rsb}
C {lab_pin.sym} 320 2030 0 1 {name=l235 lab=ctl}
C {lab_pin.sym} 320 2000 0 1 {name=l236 lab=vssa}
T {NMOS only near 0.35 V, small for low gate leakage} 280 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=MSVNN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 1970 0 1 {name=l237 lab=vcm}
C {lab_pin.sym} 580 2000 0 0 {name=l238 lab=rs}
C {lab_pin.sym} 620 2030 0 1 {name=l239 lab=crnt}
C {lab_pin.sym} 620 2000 0 1 {name=l240 lab=vssa}
T {long channel, mid-rail at ss_cold} 580 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2000 0 0 {name=MSVNP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 920 1970 0 1 {name=l241 lab=crnt}
C {lab_pin.sym} 880 2000 0 0 {name=l242 lab=rsb}
C {lab_pin.sym} 920 2030 0 1 {name=l243 lab=vcm}
C {lab_pin.sym} 920 2000 0 1 {name=l244 lab=vdda}
T {twice the NMOS width} 880 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MSBN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 1970 0 1 {name=l245 lab=vcr}
C {lab_pin.sym} 1180 2000 0 0 {name=l246 lab=rs}
C {lab_pin.sym} 1220 2030 0 1 {name=l247 lab=crnb}
C {lab_pin.sym} 1220 2000 0 1 {name=l248 lab=vssa}
T {NMOS only near 0.35 V, small for low gate leakage} 1180 2050 0 0 0.2 0.2 {}
T {wire loads before layout, MIM bottom plates at 10 %} 1480 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2000 0 0 {name=CWOP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 0 {name=l249 lab=outp}
C {lab_pin.sym} 1500 2030 0 0 {name=l250 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1800 2000 0 0 {name=CWON model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 1970 0 0 {name=l251 lab=outn}
C {lab_pin.sym} 1800 2030 0 0 {name=l252 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2100 2000 0 0 {name=CWIP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 1970 0 0 {name=l253 lab=inp}
C {lab_pin.sym} 2100 2030 0 0 {name=l254 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2400 2000 0 0 {name=CWIN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 1970 0 0 {name=l255 lab=inn}
C {lab_pin.sym} 2400 2030 0 0 {name=l256 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2700 2000 0 0 {name=CWFP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 1970 0 0 {name=l257 lab=foldp}
C {lab_pin.sym} 2700 2030 0 0 {name=l258 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3000 2000 0 0 {name=CWFN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 1970 0 0 {name=l259 lab=foldn}
C {lab_pin.sym} 3000 2030 0 0 {name=l260 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3300 2000 0 0 {name=CWT model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3300 1970 0 0 {name=l261 lab=tail}
C {lab_pin.sym} 3300 2030 0 0 {name=l262 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CWSP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l263 lab=srcp}
C {lab_pin.sym} 0 2430 0 0 {name=l264 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 2400 0 0 {name=CWSN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 2370 0 0 {name=l265 lab=srcn}
C {lab_pin.sym} 300 2430 0 0 {name=l266 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 2400 0 0 {name=CWC model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 600 2370 0 0 {name=l267 lab=ctl}
C {lab_pin.sym} 600 2430 0 0 {name=l268 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 900 2400 0 0 {name=CWRP model=cparasitic C=22f spiceprefix=X}
C {lab_pin.sym} 900 2370 0 0 {name=l269 lab=crpb}
C {lab_pin.sym} 900 2430 0 0 {name=l270 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 2400 0 0 {name=CWRN model=cparasitic C=22f spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l271 lab=crnb}
C {lab_pin.sym} 1200 2430 0 0 {name=l272 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1500 2400 0 0 {name=CWB1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 2370 0 0 {name=l273 lab=ibias}
C {lab_pin.sym} 1500 2430 0 0 {name=l274 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1800 2400 0 0 {name=CWB2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 2370 0 0 {name=l275 lab=vbn}
C {lab_pin.sym} 1800 2430 0 0 {name=l276 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2100 2400 0 0 {name=CWB5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 0 {name=l277 lab=vcr}
C {lab_pin.sym} 2100 2430 0 0 {name=l278 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2400 2400 0 0 {name=CWB3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 2370 0 0 {name=l279 lab=vrn}
C {lab_pin.sym} 2400 2430 0 0 {name=l280 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2700 2400 0 0 {name=CWB4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2700 2370 0 0 {name=l281 lab=xp}
C {lab_pin.sym} 2700 2430 0 0 {name=l282 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3000 2400 0 0 {name=CWGPP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 2370 0 0 {name=l283 lab=gpp}
C {lab_pin.sym} 3000 2430 0 0 {name=l284 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3300 2400 0 0 {name=CWGNP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3300 2370 0 0 {name=l285 lab=gnp}
C {lab_pin.sym} 3300 2430 0 0 {name=l286 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 0 2800 0 0 {name=CWGPN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2770 0 0 {name=l287 lab=gpn}
C {lab_pin.sym} 0 2830 0 0 {name=l288 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 2800 0 0 {name=CWGNN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 2770 0 0 {name=l289 lab=gnn}
C {lab_pin.sym} 300 2830 0 0 {name=l290 lab=vssa}
