v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vssa}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=inp}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=inn}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=outp}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=outn}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=vcm}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=ibias}
C {iopin.sym} -200 -240 0 0 {name=p9 lab=rs}
C {iopin.sym} -200 -220 0 0 {name=p10 lab=rsb}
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
T {one finger of tail and sink} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPB2 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vbnc}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdda}
T {1:1 copy of the reference} 880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RBN w=0.5e-6 l=34e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=vbnc}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=xbn}
T {18 k, 0.18 V of Vds for the sinks} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNB2 l=0.5u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 lab=xbn}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=xbn}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=vssa}
C {lab_pin.sym} 1520 0 0 1 {name=l22 lab=vssa}
T {one fifth of the NMOS cascode} 1480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNB3 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 lab=vbpc}
C {lab_pin.sym} 1780 0 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 1820 30 0 1 {name=l25 lab=vssa}
C {lab_pin.sym} 1820 0 0 1 {name=l26 lab=vssa}
T {same as MNB1, 10 uA} 1780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPB3 l=0.5u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.264p ad=3.264p ps=19.88u pd=19.88u}
C {lab_pin.sym} 2120 -30 0 1 {name=l27 lab=xbp}
C {lab_pin.sym} 2080 0 0 0 {name=l28 lab=vbpc}
C {lab_pin.sym} 2120 30 0 1 {name=l29 lab=vbpc}
C {lab_pin.sym} 2120 0 0 1 {name=l30 lab=vdda}
T {one fifth of the PMOS cascode} 2080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RBP w=0.5e-6 l=29e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l31 lab=vdda}
C {lab_pin.sym} 2400 30 0 0 {name=l32 lab=xbp}
T {15 k, 0.15 V of Vsd for the sources} 2380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MTAIL l=1u w=84u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.32p ad=14.28p ps=29.44u pd=4.76u}
C {lab_pin.sym} 2720 -30 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 2680 0 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 2720 30 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} 2720 0 0 1 {name=l36 lab=vssa}
T {14 fingers of MNB1, 140 uA} 2680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=M1A l=1u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=10.88p ps=35.4u pd=2.72u}
C {lab_pin.sym} 3020 -30 0 1 {name=l37 lab=foldn}
C {lab_pin.sym} 2980 0 0 0 {name=l38 lab=inp}
C {lab_pin.sym} 3020 30 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 3020 0 0 1 {name=l40 lab=vssa}
T {long channel for low Vth at ss_cold, gm/Id near 18} 2980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 0 0 0 {name=M1B l=1u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=10.88p ps=35.4u pd=2.72u}
C {lab_pin.sym} 3320 -30 0 1 {name=l41 lab=foldp}
C {lab_pin.sym} 3280 0 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 3320 30 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 3320 0 0 1 {name=l44 lab=vssa}
T {matches M1A} 3280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP1P l=0.5u w=130u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=23.8p ad=23.8p ps=24.76u pd=24.76u}
C {lab_pin.sym} 20 370 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} -20 400 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 20 430 0 1 {name=l47 lab=foldp}
C {lab_pin.sym} 20 400 0 1 {name=l48 lab=vdda}
T {13 fingers of MPB0, 120 uA at its lower Vsd} -20 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MP2P l=0.5u w=48u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.792p ad=9.792p ps=21.24u pd=21.24u}
C {lab_pin.sym} 320 370 0 1 {name=l49 lab=foldp}
C {lab_pin.sym} 280 400 0 0 {name=l50 lab=vbpc}
C {lab_pin.sym} 320 430 0 1 {name=l51 lab=outp}
C {lab_pin.sym} 320 400 0 1 {name=l52 lab=vdda}
T {0.5 uA/sq at 50 uA for swing to 0.74 V} 280 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MN2P l=0.5u w=12u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.448p ad=2.448p ps=6.84u pd=6.84u}
C {lab_pin.sym} 620 370 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 580 400 0 0 {name=l54 lab=vbnc}
C {lab_pin.sym} 620 430 0 1 {name=l55 lab=srcp}
C {lab_pin.sym} 620 400 0 1 {name=l56 lab=vssa}
T {five fingers of MNB2} 580 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MN3P l=1u w=30u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.12p ad=6.12p ps=14.04u pd=14.04u}
C {lab_pin.sym} 920 370 0 1 {name=l57 lab=srcp}
C {lab_pin.sym} 880 400 0 0 {name=l58 lab=ctl}
C {lab_pin.sym} 920 430 0 1 {name=l59 lab=vssa}
C {lab_pin.sym} 920 400 0 1 {name=l60 lab=vssa}
T {five fingers of MNB1, 50 uA} 880 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MP1N l=0.5u w=130u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=23.8p ad=23.8p ps=24.76u pd=24.76u}
C {lab_pin.sym} 1220 370 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 1220 430 0 1 {name=l63 lab=foldn}
C {lab_pin.sym} 1220 400 0 1 {name=l64 lab=vdda}
T {13 fingers of MPB0, 120 uA at its lower Vsd} 1180 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MP2N l=0.5u w=48u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.792p ad=9.792p ps=21.24u pd=21.24u}
C {lab_pin.sym} 1520 370 0 1 {name=l65 lab=foldn}
C {lab_pin.sym} 1480 400 0 0 {name=l66 lab=vbpc}
C {lab_pin.sym} 1520 430 0 1 {name=l67 lab=outn}
C {lab_pin.sym} 1520 400 0 1 {name=l68 lab=vdda}
T {0.5 uA/sq at 50 uA for swing to 0.74 V} 1480 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MN2N l=0.5u w=12u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.448p ad=2.448p ps=6.84u pd=6.84u}
C {lab_pin.sym} 1820 370 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 1780 400 0 0 {name=l70 lab=vbnc}
C {lab_pin.sym} 1820 430 0 1 {name=l71 lab=srcn}
C {lab_pin.sym} 1820 400 0 1 {name=l72 lab=vssa}
T {five fingers of MNB2} 1780 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MN3N l=1u w=30u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.12p ad=6.12p ps=14.04u pd=14.04u}
C {lab_pin.sym} 2120 370 0 1 {name=l73 lab=srcn}
C {lab_pin.sym} 2080 400 0 0 {name=l74 lab=ctl}
C {lab_pin.sym} 2120 430 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 2120 400 0 1 {name=l76 lab=vssa}
T {five fingers of MNB1, 50 uA} 2080 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 400 0 0 {name=CSP model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 370 0 0 {name=l77 lab=outp}
C {lab_pin.sym} 2400 430 0 0 {name=l78 lab=ctl}
T {0.2 pF, with CR four times the sink gates} 2380 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 400 0 0 {name=CSN model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 370 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 2700 430 0 0 {name=l80 lab=ctl}
T {0.2 pF, with CR four times the sink gates} 2680 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=MLK l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3020 370 0 1 {name=l81 lab=ctl}
C {lab_pin.sym} 2980 400 0 0 {name=l82 lab=vbnc}
C {lab_pin.sym} 3020 430 0 1 {name=l83 lab=vbn}
C {lab_pin.sym} 3020 400 0 1 {name=l84 lab=vssa}
T {sets the DC level of ctl, about 2 us with its capacitance} 2980 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 400 0 0 {name=CRP model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 370 0 0 {name=l85 lab=crpt}
C {lab_pin.sym} 3300 430 0 0 {name=l86 lab=crpb}
T {0.2 pF, moves CS halfway each frame} 3280 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CRN model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l87 lab=crnt}
C {lab_pin.sym} 0 830 0 0 {name=l88 lab=crnb}
T {0.2 pF, moves CS halfway each frame} -20 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MSOPN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 770 0 1 {name=l89 lab=outp}
C {lab_pin.sym} 280 800 0 0 {name=l90 lab=rsb}
C {lab_pin.sym} 320 830 0 1 {name=l91 lab=crpt}
C {lab_pin.sym} 320 800 0 1 {name=l92 lab=vssa}
T {long channel, mid-rail at ss_cold} 280 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MSOPP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 770 0 1 {name=l93 lab=crpt}
C {lab_pin.sym} 580 800 0 0 {name=l94 lab=rs}
C {lab_pin.sym} 620 830 0 1 {name=l95 lab=outp}
C {lab_pin.sym} 620 800 0 1 {name=l96 lab=vdda}
T {twice the NMOS width} 580 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MSCPN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 920 770 0 1 {name=l97 lab=crpb}
C {lab_pin.sym} 880 800 0 0 {name=l98 lab=rsb}
C {lab_pin.sym} 920 830 0 1 {name=l99 lab=ctl}
C {lab_pin.sym} 920 800 0 1 {name=l100 lab=vssa}
T {long channel, mid-rail at ss_cold} 880 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MSCPP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 770 0 1 {name=l101 lab=ctl}
C {lab_pin.sym} 1180 800 0 0 {name=l102 lab=rs}
C {lab_pin.sym} 1220 830 0 1 {name=l103 lab=crpb}
C {lab_pin.sym} 1220 800 0 1 {name=l104 lab=vdda}
T {twice the NMOS width} 1180 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MSVPN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1520 770 0 1 {name=l105 lab=vcm}
C {lab_pin.sym} 1480 800 0 0 {name=l106 lab=rs}
C {lab_pin.sym} 1520 830 0 1 {name=l107 lab=crpt}
C {lab_pin.sym} 1520 800 0 1 {name=l108 lab=vssa}
T {long channel, mid-rail at ss_cold} 1480 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MSVPP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1820 770 0 1 {name=l109 lab=crpt}
C {lab_pin.sym} 1780 800 0 0 {name=l110 lab=rsb}
C {lab_pin.sym} 1820 830 0 1 {name=l111 lab=vcm}
C {lab_pin.sym} 1820 800 0 1 {name=l112 lab=vdda}
T {twice the NMOS width} 1780 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MSBPN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2120 770 0 1 {name=l113 lab=vbn}
C {lab_pin.sym} 2080 800 0 0 {name=l114 lab=rs}
C {lab_pin.sym} 2120 830 0 1 {name=l115 lab=crpb}
C {lab_pin.sym} 2120 800 0 1 {name=l116 lab=vssa}
T {long channel, mid-rail at ss_cold} 2080 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MSBPP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2420 770 0 1 {name=l117 lab=crpb}
C {lab_pin.sym} 2380 800 0 0 {name=l118 lab=rsb}
C {lab_pin.sym} 2420 830 0 1 {name=l119 lab=vbn}
C {lab_pin.sym} 2420 800 0 1 {name=l120 lab=vdda}
T {twice the NMOS width} 2380 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 800 0 0 {name=MSONN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2720 770 0 1 {name=l121 lab=outn}
C {lab_pin.sym} 2680 800 0 0 {name=l122 lab=rsb}
C {lab_pin.sym} 2720 830 0 1 {name=l123 lab=crnt}
C {lab_pin.sym} 2720 800 0 1 {name=l124 lab=vssa}
T {long channel, mid-rail at ss_cold} 2680 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 800 0 0 {name=MSONP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 3020 770 0 1 {name=l125 lab=crnt}
C {lab_pin.sym} 2980 800 0 0 {name=l126 lab=rs}
C {lab_pin.sym} 3020 830 0 1 {name=l127 lab=outn}
C {lab_pin.sym} 3020 800 0 1 {name=l128 lab=vdda}
T {twice the NMOS width} 2980 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 800 0 0 {name=MSCNN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3320 770 0 1 {name=l129 lab=crnb}
C {lab_pin.sym} 3280 800 0 0 {name=l130 lab=rsb}
C {lab_pin.sym} 3320 830 0 1 {name=l131 lab=ctl}
C {lab_pin.sym} 3320 800 0 1 {name=l132 lab=vssa}
T {long channel, mid-rail at ss_cold} 3280 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MSCNP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 1170 0 1 {name=l133 lab=ctl}
C {lab_pin.sym} -20 1200 0 0 {name=l134 lab=rs}
C {lab_pin.sym} 20 1230 0 1 {name=l135 lab=crnb}
C {lab_pin.sym} 20 1200 0 1 {name=l136 lab=vdda}
T {twice the NMOS width} -20 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MSVNN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 1170 0 1 {name=l137 lab=vcm}
C {lab_pin.sym} 280 1200 0 0 {name=l138 lab=rs}
C {lab_pin.sym} 320 1230 0 1 {name=l139 lab=crnt}
C {lab_pin.sym} 320 1200 0 1 {name=l140 lab=vssa}
T {long channel, mid-rail at ss_cold} 280 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MSVNP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 1170 0 1 {name=l141 lab=crnt}
C {lab_pin.sym} 580 1200 0 0 {name=l142 lab=rsb}
C {lab_pin.sym} 620 1230 0 1 {name=l143 lab=vcm}
C {lab_pin.sym} 620 1200 0 1 {name=l144 lab=vdda}
T {twice the NMOS width} 580 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MSBNN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 920 1170 0 1 {name=l145 lab=vbn}
C {lab_pin.sym} 880 1200 0 0 {name=l146 lab=rs}
C {lab_pin.sym} 920 1230 0 1 {name=l147 lab=crnb}
C {lab_pin.sym} 920 1200 0 1 {name=l148 lab=vssa}
T {long channel, mid-rail at ss_cold} 880 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MSBNP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 1170 0 1 {name=l149 lab=crnb}
C {lab_pin.sym} 1180 1200 0 0 {name=l150 lab=rsb}
C {lab_pin.sym} 1220 1230 0 1 {name=l151 lab=vbn}
C {lab_pin.sym} 1220 1200 0 1 {name=l152 lab=vdda}
T {twice the NMOS width} 1180 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=CWOP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l153 lab=outp}
C {lab_pin.sym} 1500 1230 0 0 {name=l154 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1800 1200 0 0 {name=CWON model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l155 lab=outn}
C {lab_pin.sym} 1800 1230 0 0 {name=l156 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2100 1200 0 0 {name=CWIP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l157 lab=inp}
C {lab_pin.sym} 2100 1230 0 0 {name=l158 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2400 1200 0 0 {name=CWIN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l159 lab=inn}
C {lab_pin.sym} 2400 1230 0 0 {name=l160 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2700 1200 0 0 {name=CWFP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 1170 0 0 {name=l161 lab=foldp}
C {lab_pin.sym} 2700 1230 0 0 {name=l162 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3000 1200 0 0 {name=CWFN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 1170 0 0 {name=l163 lab=foldn}
C {lab_pin.sym} 3000 1230 0 0 {name=l164 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3300 1200 0 0 {name=CWT model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3300 1170 0 0 {name=l165 lab=tail}
C {lab_pin.sym} 3300 1230 0 0 {name=l166 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=CWSP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l167 lab=srcp}
C {lab_pin.sym} 0 1630 0 0 {name=l168 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 1600 0 0 {name=CWSN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 1570 0 0 {name=l169 lab=srcn}
C {lab_pin.sym} 300 1630 0 0 {name=l170 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 1600 0 0 {name=CWC model=cparasitic C=45f spiceprefix=X}
C {lab_pin.sym} 600 1570 0 0 {name=l171 lab=ctl}
C {lab_pin.sym} 600 1630 0 0 {name=l172 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 900 1600 0 0 {name=CWRP model=cparasitic C=22f spiceprefix=X}
C {lab_pin.sym} 900 1570 0 0 {name=l173 lab=crpb}
C {lab_pin.sym} 900 1630 0 0 {name=l174 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 1600 0 0 {name=CWRN model=cparasitic C=22f spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l175 lab=crnb}
C {lab_pin.sym} 1200 1630 0 0 {name=l176 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1500 1600 0 0 {name=CWB1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 0 {name=l177 lab=ibias}
C {lab_pin.sym} 1500 1630 0 0 {name=l178 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1800 1600 0 0 {name=CWB2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 0 {name=l179 lab=vbn}
C {lab_pin.sym} 1800 1630 0 0 {name=l180 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2100 1600 0 0 {name=CWB3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 0 {name=l181 lab=vbnc}
C {lab_pin.sym} 2100 1630 0 0 {name=l182 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2400 1600 0 0 {name=CWB4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 1570 0 0 {name=l183 lab=vbpc}
C {lab_pin.sym} 2400 1630 0 0 {name=l184 lab=vssa}
