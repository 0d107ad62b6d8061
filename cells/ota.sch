v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 20 -1200 0 1 {name=p1 lab=vdda}
C {iopin.sym} 20 -200 0 1 {name=p2 lab=vssa}
C {ipin.sym} 2750 -900 0 0 {name=p3 lab=inp}
C {ipin.sym} 3450 -900 0 1 {name=p4 lab=inn}
C {opin.sym} 2680 -720 0 0 {name=p5 lab=outp}
C {opin.sym} 3520 -720 0 1 {name=p6 lab=outn}
C {ipin.sym} 2580 360 0 0 {name=p7 lab=vcm}
C {iopin.sym} 100 -980 0 1 {name=p8 lab=ibias}
C {ipin.sym} 3000 1000 0 0 {name=p9 lab=cmr}
C {ipin.sym} 1920 450 0 0 {name=p10 lab=cmrb}

T {Folded-cascode OTA with gain-boosted cascodes and switched-capacitor CMFB} 20 -1440 0 0 0.5 0.5 {}
N 20 -1200 200 -1200 {}
N 200 -1200 500 -1200 {}
N 500 -1200 800 -1200 {}
N 800 -1200 1100 -1200 {}
N 1100 -1200 1800 -1200 {}
N 1800 -1200 2100 -1200 {}
N 2100 -1200 2300 -1200 {}
N 2300 -1200 2550 -1200 {}
N 2550 -1200 3650 -1200 {}
N 3650 -1200 3900 -1200 {}
N 3900 -1200 4100 -1200 {}
N 4100 -1200 4400 -1200 {}
N 4400 -1200 4700 -1200 {}
N 20 -200 500 -200 {}
N 500 -200 800 -200 {}
N 800 -200 1100 -200 {}
N 1100 -200 1800 -200 {}
N 1800 -200 2100 -200 {}
N 2100 -200 2550 -200 {}
N 2550 -200 3100 -200 {}
N 3100 -200 3650 -200 {}
N 3650 -200 4100 -200 {}
N 4100 -200 4400 -200 {}
N 4400 -200 4700 -200 {}

T {Bias} 20 -1300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -1100 0 0 {name=MPB0 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
T {reference diode, 0.5 uA/sq keeps
Vsd of the sources small} 230 -960 0 0 0.2 0.2 {}
N 200 -1130 200 -1200 {}
N 200 -1100 220 -1100 {}
N 220 -1100 220 -1130 {}
N 220 -1130 200 -1130 {}
N 160 -1100 140 -1100 {}
N 140 -1100 140 -1040 {}
N 140 -1040 200 -1040 {}
N 200 -1070 200 -1040 {}
N 200 -1040 200 -980 {}
N 200 -980 100 -980 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 480 -1100 0 0 {name=MPB1 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
T {1:1 copy of
the reference} 590 -1150 0 0 0.2 0.2 {}
N 500 -1130 500 -1200 {}
N 500 -1100 520 -1100 {}
N 520 -1100 520 -1130 {}
N 520 -1130 500 -1130 {}
N 460 -1100 420 -1100 {}
C {lab_pin.sym} 420 -1100 0 0 {name=l1 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -900 0 0 {name=MNB1 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
T {reference for the tail, the sinks
and the booster tails} 530 -850 0 0 0.2 0.2 {}
N 500 -1070 500 -990 {}
N 500 -990 500 -930 {}
N 460 -900 440 -900 {}
N 440 -900 440 -990 {}
N 440 -990 500 -990 {}
N 500 -990 560 -990 {}
C {lab_pin.sym} 560 -990 0 1 {name=l2 lab=vbn}
N 500 -900 520 -900 {}
N 520 -900 520 -870 {}
N 520 -870 500 -870 {}
N 500 -870 500 -200 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 780 -1100 0 0 {name=MPB2 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
T {1:1 copy of
the reference} 890 -1150 0 0 0.2 0.2 {}
N 800 -1130 800 -1200 {}
N 800 -1100 820 -1100 {}
N 820 -1100 820 -1130 {}
N 820 -1130 800 -1130 {}
N 760 -1100 720 -1100 {}
C {lab_pin.sym} 720 -1100 0 0 {name=l3 lab=ibias}
N 800 -1070 800 -1000 {}
N 800 -1000 800 -930 {}
N 800 -1000 860 -1000 {}
C {lab_pin.sym} 860 -1000 0 1 {name=l4 lab=vrn}
C {sg13g2_pr/rppd.sym} 800 -900 0 0 {name=RBN w=0.5e-6 l=29e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
T {15 k, sets Vds of
the sinks to 0.15 V} 830 -840 0 0 0.2 0.2 {}
N 800 -870 800 -200 {}

C {sg13g2_pr/rppd.sym} 1100 -1100 0 0 {name=RBP w=0.5e-6 l=19e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
T {10 k, sets Vsd of
the sources to 0.1 V} 1220 -1150 0 0 0.2 0.2 {}
N 1100 -1130 1100 -1200 {}
N 1100 -1070 1100 -1000 {}
N 1100 -1000 1100 -930 {}
N 1100 -1000 1160 -1000 {}
C {lab_pin.sym} 1160 -1000 0 1 {name=l5 lab=xp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -900 0 0 {name=MNB3 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
T {same as MNB1, 10 uA} 1130 -850 0 0 0.2 0.2 {}
N 1060 -900 1020 -900 {}
C {lab_pin.sym} 1020 -900 0 0 {name=l6 lab=vbn}
N 1100 -900 1120 -900 {}
N 1120 -900 1120 -870 {}
N 1120 -870 1100 -870 {}
N 1100 -870 1100 -200 {}

T {Gain boost, P side} 1600 -1300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -1110 0 1 {name=MAP3P l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
T {mirror load,
wide for low Vsg} 1700 -1130 0 1 0.2 0.2 {}
N 1800 -1140 1800 -1200 {}
N 1800 -1110 1780 -1110 {}
N 1780 -1110 1780 -1140 {}
N 1780 -1140 1800 -1140 {}
N 1840 -1110 1880 -1110 {}
N 1880 -1110 2060 -1110 {}
N 1880 -1110 1880 -1050 {}
N 1880 -1050 1800 -1050 {}
N 1800 -1080 1800 -1050 {}
N 1800 -1050 1800 -1025 {}
N 1800 -1025 1800 -1000 {}
C {lab_wire.sym} 1800 -1025 0 0 {name=l7 lab=dpp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -1110 0 0 {name=MAP4P l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
T {matches MAP3} 2190 -1130 0 0 0.2 0.2 {}
N 2100 -1140 2100 -1200 {}
N 2100 -1110 2120 -1110 {}
N 2120 -1110 2120 -1140 {}
N 2120 -1140 2100 -1140 {}
N 2100 -1080 2100 -1040 {}
N 2100 -1040 2100 -1000 {}
N 2100 -1040 2180 -1040 {}
N 2180 -1040 2260 -1040 {}
C {lab_wire.sym} 2180 -1040 0 0 {name=l8 lab=app}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -970 0 0 {name=MAP2P l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {matches MAP1} 1650 -950 0 1 0.2 0.2 {}
N 1760 -970 1720 -970 {}
C {lab_pin.sym} 1720 -970 0 0 {name=l9 lab=xp}
N 1800 -970 1870 -970 {}
C {lab_pin.sym} 1870 -970 0 1 {name=l10 lab=vssa}
N 1800 -940 1800 -900 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -970 0 1 {name=MAP1P l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {high Vgs keeps its tail
and the mirror load
out of triode} 2130 -950 0 0 0.2 0.2 {}
N 2140 -970 2180 -970 {}
C {lab_pin.sym} 2180 -970 0 1 {name=l11 lab=foldp}
N 2100 -970 2030 -970 {}
C {lab_pin.sym} 2030 -970 0 0 {name=l12 lab=vssa}
N 2100 -940 2100 -900 {}
N 1800 -900 1950 -900 {}
N 1950 -900 2100 -900 {}
N 1950 -900 1950 -875 {}
N 1950 -875 1950 -850 {}
C {lab_wire.sym} 1950 -875 0 0 {name=l13 lab=tpp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1930 -820 0 0 {name=MAPTP l=1u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.632p ad=1.632p ps=10.28u pd=10.28u}
T {0.8 of MNB1, 8 uA} 2040 -820 0 0 0.2 0.2 {}
N 1910 -820 1870 -820 {}
C {lab_pin.sym} 1870 -820 0 0 {name=l14 lab=vbn}
N 1950 -820 1970 -820 {}
N 1970 -820 1970 -790 {}
N 1970 -790 1950 -790 {}
N 1950 -790 1950 -760 {}
C {lab_pin.sym} 1950 -760 0 0 {name=l15 lab=vssa}

C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -1040 0 0 {name=MAPSP l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {shifts the booster output
down to the cascode gate} 2320 -995 0 0 0.2 0.2 {}
N 2300 -1070 2300 -1200 {}
N 2300 -1040 2370 -1040 {}
C {lab_pin.sym} 2370 -1040 0 1 {name=l16 lab=vssa}
N 2300 -1010 2300 -860 {}
N 2300 -860 2300 -810 {}
N 2300 -860 2420 -860 {}
N 2420 -860 2510 -860 {}
C {lab_wire.sym} 2420 -860 0 0 {name=l17 lab=gpp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -780 0 0 {name=MAPIP l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
T {half of MNB1, 5 uA} 2340 -735 0 0 0.2 0.2 {}
N 2260 -780 2220 -780 {}
C {lab_pin.sym} 2220 -780 0 0 {name=l18 lab=vbn}
N 2300 -780 2320 -780 {}
N 2320 -780 2320 -750 {}
N 2320 -750 2300 -750 {}
N 2300 -750 2300 -720 {}
C {lab_pin.sym} 2300 -720 0 0 {name=l19 lab=vssa}

C {sg13g2_pr/sg13_lv_pmos.sym} 1930 -580 0 0 {name=MANTP l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
T {0.8 of MPB0, 8 uA} 2040 -600 0 0 0.2 0.2 {}
N 1950 -610 1950 -640 {}
C {lab_pin.sym} 1950 -640 0 0 {name=l20 lab=vdda}
N 1950 -580 1970 -580 {}
N 1970 -580 1970 -610 {}
N 1970 -610 1950 -610 {}
N 1910 -580 1870 -580 {}
C {lab_pin.sym} 1870 -580 0 0 {name=l21 lab=ibias}
N 1950 -550 1950 -535 {}
N 1950 -535 1950 -520 {}
C {lab_wire.sym} 1950 -535 0 0 {name=l22 lab=tnp}
N 1800 -520 1950 -520 {}
N 1950 -520 2100 -520 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -460 0 1 {name=MAN2P l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
T {matches MAN1} 1650 -450 0 1 0.2 0.2 {}
N 1800 -520 1800 -490 {}
N 1840 -460 1880 -460 {}
C {lab_pin.sym} 1880 -460 0 1 {name=l23 lab=vrn}
N 1800 -460 1730 -460 {}
C {lab_pin.sym} 1730 -460 0 0 {name=l24 lab=vdda}
N 1800 -430 1800 -405 {}
N 1800 -405 1800 -380 {}
N 1800 -380 1800 -350 {}
C {lab_wire.sym} 1800 -405 0 0 {name=l25 lab=dnp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -460 0 0 {name=MAN1P l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
T {narrow, so Vsg exceeds
Vgs of MN2 by 0.3 V} 2235 -505 0 0 0.2 0.2 {}
N 2100 -520 2100 -490 {}
N 2060 -460 2020 -460 {}
C {lab_pin.sym} 2020 -460 0 0 {name=l26 lab=srcp}
N 2100 -460 2170 -460 {}
C {lab_pin.sym} 2170 -460 0 1 {name=l27 lab=vdda}
N 2100 -430 2100 -390 {}
N 2100 -390 2100 -350 {}
N 2100 -390 2380 -390 {}
N 2380 -390 2450 -390 {}
N 2450 -390 2450 -560 {}
N 2450 -560 2510 -560 {}
C {lab_wire.sym} 2380 -390 0 0 {name=l28 lab=gnp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -320 0 1 {name=MAN3P l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {mirror load, 4 um for gain} 1700 -310 0 1 0.2 0.2 {}
N 1840 -320 1880 -320 {}
N 1880 -320 2060 -320 {}
N 1880 -320 1880 -380 {}
N 1880 -380 1800 -380 {}
N 1800 -320 1780 -320 {}
N 1780 -320 1780 -290 {}
N 1780 -290 1800 -290 {}
N 1800 -290 1800 -200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -320 0 0 {name=MAN4P l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {matches MAN3} 2200 -300 0 0 0.2 0.2 {}
N 2100 -320 2120 -320 {}
N 2120 -320 2120 -290 {}
N 2120 -290 2100 -290 {}
N 2100 -290 2100 -200 {}

T {Folded cascode} 2530 -1300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2530 -1100 0 0 {name=MP1P l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=23.8p ad=20.4p ps=44.76u pd=4.08u}
T {12 fingers of MPB0, 110 uA
at its lower Vsd} 2650 -1140 0 0 0.2 0.2 {}
N 2550 -1130 2550 -1200 {}
N 2550 -1100 2570 -1100 {}
N 2570 -1100 2570 -1130 {}
N 2570 -1130 2550 -1130 {}
N 2510 -1100 2470 -1100 {}
C {lab_pin.sym} 2470 -1100 0 0 {name=l29 lab=ibias}
N 2550 -1070 2550 -1005 {}
N 2550 -1005 2550 -980 {}
N 2550 -980 2550 -890 {}
C {lab_wire.sym} 2550 -1005 0 0 {name=l30 lab=foldp}
N 2550 -980 2850 -980 {}
N 2850 -980 2850 -930 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2530 -860 0 0 {name=MP2P l=0.5u w=57.6u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.42p ad=9.792p ps=23.96u pd=4.08u}
T {about 0.2 uA/sq for low Vdsat
at the 0.74 V swing end} 2600 -815 0 0 0.2 0.2 {}
N 2550 -860 2620 -860 {}
C {lab_pin.sym} 2620 -860 0 1 {name=l31 lab=vdda}
N 2550 -830 2550 -720 {}
N 2550 -720 2550 -590 {}
N 2550 -720 2680 -720 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2830 -900 0 0 {name=M1A l=1u w=76.8u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.23p ad=13.06p ps=30.36u pd=4.08u}
T {long channel for low Vth at
ss_cold, gm/Id near 18} 2870 -850 0 0 0.2 0.2 {}
N 2810 -900 2750 -900 {}
N 2850 -900 2920 -900 {}
C {lab_pin.sym} 2920 -900 0 1 {name=l32 lab=vssa}
N 2850 -870 2850 -700 {}
N 2850 -700 3100 -700 {}
N 3100 -700 3350 -700 {}
N 3100 -700 3100 -655 {}
N 3100 -655 3100 -590 {}
C {lab_wire.sym} 3100 -655 0 0 {name=l33 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 -560 0 0 {name=MTAIL l=1u w=100.8u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.56p ad=17.14p ps=25.64u pd=8.16u}
T {175 uA, 4.2 um
fingers like MRT} 3130 -500 0 0 0.2 0.2 {}
N 3060 -560 3020 -560 {}
C {lab_pin.sym} 3020 -560 0 0 {name=l34 lab=vbn}
N 3100 -560 3120 -560 {}
N 3120 -560 3120 -530 {}
N 3120 -530 3100 -530 {}
N 3100 -530 3100 -200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2530 -560 0 0 {name=MN2P l=0.5u w=57.6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.42p ad=9.792p ps=23.96u pd=4.08u}
T {wide for low Vgs and Vdsat
at the 0.34 V swing end} 2600 -510 0 0 0.2 0.2 {}
N 2550 -560 2620 -560 {}
C {lab_pin.sym} 2620 -560 0 1 {name=l35 lab=vssa}
N 2550 -530 2550 -455 {}
N 2550 -455 2550 -350 {}
C {lab_wire.sym} 2550 -455 0 0 {name=l36 lab=srcp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2530 -320 0 0 {name=MN3P l=1u w=14.4u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.856p ad=2.448p ps=9.56u pd=4.08u}
T {23 uA, 1.2 um fingers
like MRN3} 2640 -330 0 0 0.2 0.2 {}
N 2510 -320 2470 -320 {}
C {lab_pin.sym} 2470 -320 0 0 {name=l37 lab=ctl}
N 2550 -320 2570 -320 {}
N 2570 -320 2570 -290 {}
N 2570 -290 2550 -290 {}
N 2550 -290 2550 -200 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3670 -1100 0 1 {name=MP1N l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=23.8p ad=20.4p ps=44.76u pd=4.08u}
T {12 fingers of MPB0, 110 uA
at its lower Vsd} 3550 -1140 0 1 0.2 0.2 {}
N 3650 -1130 3650 -1200 {}
N 3650 -1100 3630 -1100 {}
N 3630 -1100 3630 -1130 {}
N 3630 -1130 3650 -1130 {}
N 3690 -1100 3730 -1100 {}
C {lab_pin.sym} 3730 -1100 0 1 {name=l38 lab=ibias}
N 3650 -1070 3650 -1005 {}
N 3650 -1005 3650 -980 {}
N 3650 -980 3650 -890 {}
C {lab_wire.sym} 3650 -1005 0 1 {name=l39 lab=foldn}
N 3650 -980 3350 -980 {}
N 3350 -980 3350 -930 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3670 -860 0 1 {name=MP2N l=0.5u w=57.6u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.42p ad=9.792p ps=23.96u pd=4.08u}
T {about 0.2 uA/sq for low Vdsat
at the 0.74 V swing end} 3600 -815 0 1 0.2 0.2 {}
N 3650 -860 3580 -860 {}
C {lab_pin.sym} 3580 -860 0 0 {name=l40 lab=vdda}
N 3650 -830 3650 -720 {}
N 3650 -720 3650 -590 {}
N 3650 -720 3520 -720 {}
N 3690 -860 3780 -860 {}
N 3780 -860 3900 -860 {}
C {lab_wire.sym} 3780 -860 0 1 {name=l41 lab=gpn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3370 -900 0 1 {name=M1B l=1u w=76.8u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.23p ad=13.06p ps=30.36u pd=4.08u}
T {matches M1A} 3330 -850 0 1 0.2 0.2 {}
N 3390 -900 3450 -900 {}
N 3350 -900 3280 -900 {}
C {lab_pin.sym} 3280 -900 0 0 {name=l42 lab=vssa}
N 3350 -870 3350 -700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3670 -560 0 1 {name=MN2N l=0.5u w=57.6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.42p ad=9.792p ps=23.96u pd=4.08u}
T {wide for low Vgs and Vdsat
at the 0.34 V swing end} 3600 -510 0 1 0.2 0.2 {}
N 3650 -560 3580 -560 {}
C {lab_pin.sym} 3580 -560 0 0 {name=l43 lab=vssa}
N 3650 -530 3650 -455 {}
N 3650 -455 3650 -350 {}
C {lab_wire.sym} 3650 -455 0 1 {name=l44 lab=srcn}
N 3690 -560 3750 -560 {}
N 3750 -560 3750 -390 {}
N 3750 -390 3820 -390 {}
N 3820 -390 4100 -390 {}
C {lab_wire.sym} 3820 -390 0 1 {name=l45 lab=gnn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3670 -320 0 1 {name=MN3N l=1u w=14.4u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.856p ad=2.448p ps=9.56u pd=4.08u}
T {23 uA, 1.2 um fingers
like MRN3} 3560 -330 0 1 0.2 0.2 {}
N 3690 -320 3730 -320 {}
C {lab_pin.sym} 3730 -320 0 1 {name=l46 lab=ctl}
N 3650 -320 3630 -320 {}
N 3630 -320 3630 -290 {}
N 3630 -290 3650 -290 {}
N 3650 -290 3650 -200 {}

T {Gain boost, N side} 4600 -1300 0 1 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 -1040 0 1 {name=MAPSN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {shifts the booster output
down to the cascode gate} 3880 -995 0 1 0.2 0.2 {}
N 3900 -1070 3900 -1200 {}
N 3900 -1040 3830 -1040 {}
C {lab_pin.sym} 3830 -1040 0 0 {name=l47 lab=vssa}
N 3900 -1010 3900 -860 {}
N 3900 -860 3900 -810 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 -780 0 1 {name=MAPIN l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
T {half of MNB1, 5 uA} 3860 -735 0 1 0.2 0.2 {}
N 3940 -780 3980 -780 {}
C {lab_pin.sym} 3980 -780 0 1 {name=l48 lab=vbn}
N 3900 -780 3880 -780 {}
N 3880 -780 3880 -750 {}
N 3880 -750 3900 -750 {}
N 3900 -750 3900 -720 {}
C {lab_pin.sym} 3900 -720 0 1 {name=l49 lab=vssa}

C {sg13g2_pr/sg13_lv_pmos.sym} 4120 -1110 0 1 {name=MAP4N l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
T {matches MAP3} 4010 -1130 0 1 0.2 0.2 {}
N 4100 -1140 4100 -1200 {}
N 4100 -1110 4080 -1110 {}
N 4080 -1110 4080 -1140 {}
N 4080 -1140 4100 -1140 {}
N 4100 -1080 4100 -1040 {}
N 4100 -1040 4100 -1000 {}
N 4100 -1040 4020 -1040 {}
N 4020 -1040 3940 -1040 {}
C {lab_wire.sym} 4020 -1040 0 1 {name=l50 lab=apn}
C {sg13g2_pr/sg13_lv_pmos.sym} 4380 -1110 0 0 {name=MAP3N l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
T {mirror load,
wide for low Vsg} 4500 -1130 0 0 0.2 0.2 {}
N 4400 -1140 4400 -1200 {}
N 4400 -1110 4420 -1110 {}
N 4420 -1110 4420 -1140 {}
N 4420 -1140 4400 -1140 {}
N 4360 -1110 4320 -1110 {}
N 4320 -1110 4140 -1110 {}
N 4320 -1110 4320 -1050 {}
N 4320 -1050 4400 -1050 {}
N 4400 -1080 4400 -1050 {}
N 4400 -1050 4400 -1025 {}
N 4400 -1025 4400 -1000 {}
C {lab_wire.sym} 4400 -1025 0 1 {name=l51 lab=dpn}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 -970 0 0 {name=MAP1N l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {high Vgs keeps its tail
and the mirror load
out of triode} 4070 -950 0 1 0.2 0.2 {}
N 4060 -970 4020 -970 {}
C {lab_pin.sym} 4020 -970 0 0 {name=l52 lab=foldn}
N 4100 -970 4170 -970 {}
C {lab_pin.sym} 4170 -970 0 1 {name=l53 lab=vssa}
N 4100 -940 4100 -900 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 -970 0 1 {name=MAP2N l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {matches MAP1} 4550 -950 0 0 0.2 0.2 {}
N 4440 -970 4480 -970 {}
C {lab_pin.sym} 4480 -970 0 1 {name=l54 lab=xp}
N 4400 -970 4330 -970 {}
C {lab_pin.sym} 4330 -970 0 0 {name=l55 lab=vssa}
N 4400 -940 4400 -900 {}
N 4400 -900 4250 -900 {}
N 4250 -900 4100 -900 {}
N 4250 -900 4250 -875 {}
N 4250 -875 4250 -850 {}
C {lab_wire.sym} 4250 -875 0 1 {name=l56 lab=tpn}
C {sg13g2_pr/sg13_lv_nmos.sym} 4270 -820 0 1 {name=MAPTN l=1u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.632p ad=1.632p ps=10.28u pd=10.28u}
T {0.8 of MNB1, 8 uA} 4160 -820 0 1 0.2 0.2 {}
N 4290 -820 4330 -820 {}
C {lab_pin.sym} 4330 -820 0 1 {name=l57 lab=vbn}
N 4250 -820 4230 -820 {}
N 4230 -820 4230 -790 {}
N 4230 -790 4250 -790 {}
N 4250 -790 4250 -760 {}
C {lab_pin.sym} 4250 -760 0 1 {name=l58 lab=vssa}

C {sg13g2_pr/sg13_lv_pmos.sym} 4270 -580 0 1 {name=MANTN l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
T {0.8 of MPB0, 8 uA} 4160 -600 0 1 0.2 0.2 {}
N 4250 -610 4250 -640 {}
C {lab_pin.sym} 4250 -640 0 1 {name=l59 lab=vdda}
N 4250 -580 4230 -580 {}
N 4230 -580 4230 -610 {}
N 4230 -610 4250 -610 {}
N 4290 -580 4330 -580 {}
C {lab_pin.sym} 4330 -580 0 1 {name=l60 lab=ibias}
N 4250 -550 4250 -535 {}
N 4250 -535 4250 -520 {}
C {lab_wire.sym} 4250 -535 0 1 {name=l61 lab=tnn}
N 4400 -520 4250 -520 {}
N 4250 -520 4100 -520 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4380 -460 0 0 {name=MAN2N l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
T {matches MAN1} 4550 -450 0 0 0.2 0.2 {}
N 4400 -520 4400 -490 {}
N 4360 -460 4320 -460 {}
C {lab_pin.sym} 4320 -460 0 0 {name=l62 lab=vrn}
N 4400 -460 4470 -460 {}
C {lab_pin.sym} 4470 -460 0 1 {name=l63 lab=vdda}
N 4400 -430 4400 -405 {}
N 4400 -405 4400 -380 {}
N 4400 -380 4400 -350 {}
C {lab_wire.sym} 4400 -405 0 1 {name=l64 lab=dnn}
C {sg13g2_pr/sg13_lv_pmos.sym} 4120 -460 0 1 {name=MAN1N l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
T {narrow, so Vsg exceeds
Vgs of MN2 by 0.3 V} 3965 -505 0 1 0.2 0.2 {}
N 4100 -520 4100 -490 {}
N 4140 -460 4180 -460 {}
C {lab_pin.sym} 4180 -460 0 1 {name=l65 lab=srcn}
N 4100 -460 4030 -460 {}
C {lab_pin.sym} 4030 -460 0 0 {name=l66 lab=vdda}
N 4100 -430 4100 -390 {}
N 4100 -390 4100 -350 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 -320 0 0 {name=MAN3N l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {mirror load, 4 um for gain} 4500 -310 0 0 0.2 0.2 {}
N 4360 -320 4320 -320 {}
N 4320 -320 4140 -320 {}
N 4320 -320 4320 -380 {}
N 4320 -380 4400 -380 {}
N 4400 -320 4420 -320 {}
N 4420 -320 4420 -290 {}
N 4420 -290 4400 -290 {}
N 4400 -290 4400 -200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 -320 0 1 {name=MAN4N l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {matches MAN3} 4000 -300 0 1 0.2 0.2 {}
N 4100 -320 4080 -320 {}
N 4080 -320 4080 -290 {}
N 4080 -290 4100 -290 {}
N 4100 -290 4100 -200 {}

T {Replica} 1000 200 0 0 0.4 0.4 {}
N 1000 300 1200 300 {}
N 1200 300 1600 300 {}
C {lab_pin.sym} 1000 300 0 0 {name=l67 lab=vdda}
N 1000 1200 1200 1200 {}
N 1200 1200 1500 1200 {}
N 1500 1200 1600 1200 {}
C {lab_pin.sym} 1000 1200 0 0 {name=l68 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 400 0 0 {name=MRP1 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
T {one finger of MP1} 1070 390 0 1 0.2 0.2 {}
N 1200 370 1200 300 {}
N 1200 400 1220 400 {}
N 1220 400 1220 370 {}
N 1220 370 1200 370 {}
N 1160 400 1120 400 {}
C {lab_pin.sym} 1120 400 0 0 {name=l69 lab=ibias}
N 1200 430 1200 455 {}
N 1200 455 1200 520 {}
N 1200 520 1200 610 {}
C {lab_wire.sym} 1200 455 0 0 {name=l70 lab=rq}
N 1200 520 1500 520 {}
N 1500 520 1500 610 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 640 0 0 {name=MRP2 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.632p ad=1.632p ps=10.28u pd=10.28u}
T {one finger of MP2} 1070 630 0 1 0.2 0.2 {}
N 1160 640 1120 640 {}
C {lab_pin.sym} 1120 640 0 0 {name=l71 lab=gpp}
N 1200 640 1270 640 {}
C {lab_pin.sym} 1270 640 0 1 {name=l72 lab=vdda}
N 1200 670 1200 760 {}
N 1200 760 1200 850 {}
N 1200 760 1265 760 {}
N 1265 760 1330 760 {}
C {lab_wire.sym} 1265 760 0 0 {name=l73 lab=vcr}
N 1330 760 1330 1060 {}
N 1330 1060 1240 1060 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 880 0 0 {name=MRN2 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.632p ad=1.632p ps=10.28u pd=10.28u}
T {one finger of MN2} 1070 870 0 1 0.2 0.2 {}
N 1160 880 1120 880 {}
C {lab_pin.sym} 1120 880 0 0 {name=l74 lab=gnn}
N 1200 880 1270 880 {}
C {lab_pin.sym} 1270 880 0 1 {name=l75 lab=vssa}
N 1200 910 1200 970 {}
N 1200 970 1200 1030 {}
C {lab_wire.sym} 1200 970 0 0 {name=l76 lab=rs2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1060 0 1 {name=MRN3 l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
T {one finger of MN3,
its gate is the refresh level} 1160 1110 0 1 0.2 0.2 {}
N 1200 1060 1180 1060 {}
N 1180 1060 1180 1090 {}
N 1180 1090 1200 1090 {}
N 1200 1090 1200 1200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 640 0 0 {name=MRI l=1u w=6.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.176p ad=2.176p ps=13.48u pd=13.48u}
T {one finger of M1A} 1520 545 0 0 0.2 0.2 {}
N 1460 640 1420 640 {}
C {lab_pin.sym} 1420 640 0 0 {name=l77 lab=vcm}
N 1500 640 1570 640 {}
C {lab_pin.sym} 1570 640 0 1 {name=l78 lab=vssa}
N 1500 670 1500 710 {}
N 1500 710 1500 770 {}
C {lab_wire.sym} 1500 710 0 0 {name=l79 lab=rt}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 800 0 0 {name=MRT l=1u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.428p ad=1.428p ps=9.08u pd=9.08u}
T {one finger of the tail,
a twelfth of each half} 1540 850 0 0 0.2 0.2 {}
N 1460 800 1420 800 {}
C {lab_pin.sym} 1420 800 0 0 {name=l80 lab=vbn}
N 1500 800 1520 800 {}
N 1520 800 1520 830 {}
N 1520 830 1500 830 {}
N 1500 830 1500 1200 {}

T {Common-mode feedback} 1940 200 0 0 0.4 0.4 {}
T {cmr puts CR on vcm and vcr for the first half of every reset cycle, which gives
the loop a DC path in reset. In transfer CR stays on the outputs and ctl.} 1940 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 450 0 0 {name=MSOPN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {long channel, mid-rail at ss_cold} 1950 375 0 0 0.2 0.2 {}
N 1960 450 1920 450 {}
N 2000 450 2070 450 {}
C {lab_pin.sym} 2070 450 0 1 {name=l81 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 450 2 0 {name=MSOPP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {twice the NMOS width} 2170 375 0 0 0.2 0.2 {}
N 2300 450 2340 450 {}
C {lab_pin.sym} 2340 450 0 1 {name=l82 lab=cmr}
N 2260 450 2190 450 {}
C {lab_pin.sym} 2190 450 0 0 {name=l83 lab=vdda}
N 1940 420 2000 420 {}
N 2000 420 2260 420 {}
C {lab_pin.sym} 1940 420 0 0 {name=l84 lab=outp}
N 2000 480 2260 480 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2480 450 0 0 {name=MSVPN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {long channel, mid-rail at ss_cold} 2640 375 0 0 0.2 0.2 {}
N 2460 450 2420 450 {}
C {lab_pin.sym} 2420 450 0 0 {name=l85 lab=cmr}
N 2500 450 2570 450 {}
C {lab_pin.sym} 2570 450 0 1 {name=l86 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 450 2 0 {name=MSVPP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {twice the NMOS width} 2890 445 0 0 0.2 0.2 {}
N 2800 450 2840 450 {}
C {lab_pin.sym} 2840 450 0 1 {name=l87 lab=cmrb}
N 2760 450 2690 450 {}
C {lab_pin.sym} 2690 450 0 0 {name=l88 lab=vdda}
N 2500 420 2630 420 {}
N 2630 420 2760 420 {}
N 2630 420 2630 360 {}
N 2630 360 2580 360 {}
N 2260 480 2380 480 {}
N 2380 480 2500 480 {}
N 2500 480 2760 480 {}
N 2380 480 2380 505 {}
N 2380 505 2380 530 {}
C {lab_wire.sym} 2380 505 0 0 {name=l89 lab=crpt}

C {sg13g2_pr/cap_cmim.sym} 2380 560 0 0 {name=CRP model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
T {0.2 pF, twice CS} 2500 580 0 0 0.2 0.2 {}
N 2380 590 2380 615 {}
N 2380 615 2380 640 {}
C {lab_wire.sym} 2380 615 0 0 {name=l90 lab=crpb}
N 2000 640 2380 640 {}
N 2380 640 2760 640 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 700 0 0 {name=MSCP l=0.5u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.238p ad=0.238p ps=2.08u pd=2.08u}
T {NMOS only near 0.35 V, small
for low gate leakage} 2100 720 0 0 0.2 0.2 {}
N 2000 640 2000 670 {}
N 1960 700 1920 700 {}
C {lab_pin.sym} 1920 700 0 0 {name=l91 lab=cmrb}
N 2000 700 2070 700 {}
C {lab_pin.sym} 2070 700 0 1 {name=l92 lab=vssa}
N 2000 730 2000 800 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 700 2 1 {name=MSBP l=0.5u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.476p ad=0.476p ps=3.48u pd=3.48u}
T {NMOS only near 0.35 V, twice MSC,
so the charge it leaves on CR cancels
what MSC takes from ctl} 2450 715 0 0 0.2 0.2 {}
N 2760 640 2760 670 {}
N 2720 700 2680 700 {}
C {lab_pin.sym} 2680 700 0 0 {name=l93 lab=cmr}
N 2760 700 2830 700 {}
C {lab_pin.sym} 2830 700 0 1 {name=l94 lab=vssa}
N 2760 730 2760 770 {}
C {lab_pin.sym} 2760 770 0 0 {name=l95 lab=vcr}

N 2000 800 2500 800 {}
N 2500 800 2950 800 {}
N 2950 800 3100 800 {}
N 3100 800 3250 800 {}
N 3250 800 4200 800 {}
C {lab_wire.sym} 2500 800 0 0 {name=l96 lab=ctl}
C {sg13g2_pr/cap_cmim.sym} 2950 740 0 0 {name=CSP model=cap_cmim w=8.15e-6 l=8.15e-6 m=1 spiceprefix=X}
T {0.1 pF, half of CR so each refresh
moves it by two thirds} 2880 600 0 0 0.2 0.2 {}
N 2950 770 2950 800 {}
N 2950 710 2950 680 {}
C {lab_pin.sym} 2950 680 0 0 {name=l97 lab=outp}

C {sg13g2_pr/sg13_lv_nmos.sym} 4220 450 0 1 {name=MSONN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {long channel, mid-rail at ss_cold} 4250 375 0 1 0.2 0.2 {}
N 4240 450 4280 450 {}
C {lab_pin.sym} 4280 450 0 1 {name=l101 lab=cmrb}
N 4200 450 4130 450 {}
C {lab_pin.sym} 4130 450 0 0 {name=l102 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 450 2 1 {name=MSONP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {twice the NMOS width} 4030 375 0 1 0.2 0.2 {}
N 3900 450 3860 450 {}
C {lab_pin.sym} 3860 450 0 0 {name=l103 lab=cmr}
N 3940 450 4010 450 {}
C {lab_pin.sym} 4010 450 0 1 {name=l104 lab=vdda}
N 4260 420 4200 420 {}
N 4200 420 3940 420 {}
C {lab_pin.sym} 4260 420 0 1 {name=l105 lab=outn}
N 4200 480 3940 480 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3720 450 0 1 {name=MSVNN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {long channel, mid-rail at ss_cold} 3560 375 0 1 0.2 0.2 {}
N 3740 450 3780 450 {}
C {lab_pin.sym} 3780 450 0 1 {name=l106 lab=cmr}
N 3700 450 3630 450 {}
C {lab_pin.sym} 3630 450 0 0 {name=l107 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 450 2 1 {name=MSVNP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {twice the NMOS width} 3310 445 0 1 0.2 0.2 {}
N 3400 450 3360 450 {}
C {lab_pin.sym} 3360 450 0 0 {name=l108 lab=cmrb}
N 3440 450 3510 450 {}
C {lab_pin.sym} 3510 450 0 1 {name=l109 lab=vdda}
N 3700 420 3570 420 {}
N 3570 420 3440 420 {}
N 3570 420 3570 360 {}
N 3570 360 3620 360 {}
C {lab_pin.sym} 3620 360 0 1 {name=l110 lab=vcm}
N 3940 480 3820 480 {}
N 3820 480 3700 480 {}
N 3700 480 3440 480 {}
N 3820 480 3820 505 {}
N 3820 505 3820 530 {}
C {lab_wire.sym} 3820 505 0 1 {name=l111 lab=crnt}

C {sg13g2_pr/cap_cmim.sym} 3820 560 0 1 {name=CRN model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
T {0.2 pF, twice CS} 3700 580 0 1 0.2 0.2 {}
N 3820 590 3820 615 {}
N 3820 615 3820 640 {}
C {lab_wire.sym} 3820 615 0 1 {name=l112 lab=crnb}
N 4200 640 3820 640 {}
N 3820 640 3440 640 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 700 0 1 {name=MSCN l=0.5u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.238p ad=0.238p ps=2.08u pd=2.08u}
T {NMOS only near 0.35 V, small
for low gate leakage} 4100 720 0 1 0.2 0.2 {}
N 4200 640 4200 670 {}
N 4240 700 4280 700 {}
C {lab_pin.sym} 4280 700 0 1 {name=l113 lab=cmrb}
N 4200 700 4130 700 {}
C {lab_pin.sym} 4130 700 0 0 {name=l114 lab=vssa}
N 4200 730 4200 800 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 700 2 0 {name=MSBN l=0.5u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.476p ad=0.476p ps=3.48u pd=3.48u}
T {NMOS only near 0.35 V, twice MSC,
so the charge it leaves on CR cancels
what MSC takes from ctl} 3750 715 0 1 0.2 0.2 {}
N 3440 640 3440 670 {}
N 3480 700 3520 700 {}
C {lab_pin.sym} 3520 700 0 1 {name=l115 lab=cmr}
N 3440 700 3370 700 {}
C {lab_pin.sym} 3370 700 0 0 {name=l116 lab=vssa}
N 3440 730 3440 770 {}
C {lab_pin.sym} 3440 770 0 1 {name=l117 lab=vcr}
C {sg13g2_pr/cap_cmim.sym} 3250 740 0 1 {name=CSN model=cap_cmim w=8.15e-6 l=8.15e-6 m=1 spiceprefix=X}
T {0.1 pF, half of CR so each refresh
moves it by two thirds} 3320 600 0 1 0.2 0.2 {}
N 3250 770 3250 800 {}
N 3250 710 3250 680 {}
C {lab_pin.sym} 3250 680 0 1 {name=l118 lab=outn}

T {Estimated wire loads} 4600 200 0 0 0.4 0.4 {}
T {MIM bottom plates at 10 %} 4600 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4650 450 0 0 {name=CWOP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4650 420 0 0 {name=l119 lab=outp}
C {sg13g2_pr/cap_cpara.sym} 4800 450 0 0 {name=CWON model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4800 420 0 0 {name=l120 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 4950 450 0 0 {name=CWIP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4950 420 0 0 {name=l121 lab=inp}
C {sg13g2_pr/cap_cpara.sym} 5100 450 0 0 {name=CWIN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 5100 420 0 0 {name=l122 lab=inn}
C {sg13g2_pr/cap_cpara.sym} 5250 450 0 0 {name=CWFP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5250 420 0 0 {name=l123 lab=foldp}
C {sg13g2_pr/cap_cpara.sym} 5400 450 0 0 {name=CWFN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5400 420 0 0 {name=l124 lab=foldn}
C {sg13g2_pr/cap_cpara.sym} 5550 450 0 0 {name=CWT model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5550 420 0 0 {name=l125 lab=tail}
N 4650 480 4800 480 {}
N 4800 480 4950 480 {}
N 4950 480 5100 480 {}
N 5100 480 5250 480 {}
N 5250 480 5400 480 {}
N 5400 480 5550 480 {}
N 5550 480 5610 480 {}
C {lab_pin.sym} 5610 480 0 1 {name=l126 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4650 650 0 0 {name=CWSP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4650 620 0 0 {name=l127 lab=srcp}
C {sg13g2_pr/cap_cpara.sym} 4800 650 0 0 {name=CWSN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4800 620 0 0 {name=l128 lab=srcn}
C {sg13g2_pr/cap_cpara.sym} 4950 650 0 0 {name=CWC model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 4950 620 0 0 {name=l129 lab=ctl}
C {sg13g2_pr/cap_cpara.sym} 5100 650 0 0 {name=CWRP model=cparasitic C=22f spiceprefix=X}
C {lab_pin.sym} 5100 620 0 0 {name=l130 lab=crpb}
C {sg13g2_pr/cap_cpara.sym} 5250 650 0 0 {name=CWRN model=cparasitic C=22f spiceprefix=X}
C {lab_pin.sym} 5250 620 0 0 {name=l131 lab=crnb}
C {sg13g2_pr/cap_cpara.sym} 5400 650 0 0 {name=CWB1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 5400 620 0 0 {name=l132 lab=ibias}
C {sg13g2_pr/cap_cpara.sym} 5550 650 0 0 {name=CWB2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 5550 620 0 0 {name=l133 lab=vbn}
N 4650 680 4800 680 {}
N 4800 680 4950 680 {}
N 4950 680 5100 680 {}
N 5100 680 5250 680 {}
N 5250 680 5400 680 {}
N 5400 680 5550 680 {}
N 5550 680 5610 680 {}
C {lab_pin.sym} 5610 680 0 1 {name=l134 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4650 850 0 0 {name=CWB5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4650 820 0 0 {name=l135 lab=vcr}
C {sg13g2_pr/cap_cpara.sym} 4800 850 0 0 {name=CWB3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4800 820 0 0 {name=l136 lab=vrn}
C {sg13g2_pr/cap_cpara.sym} 4950 850 0 0 {name=CWB4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4950 820 0 0 {name=l137 lab=xp}
C {sg13g2_pr/cap_cpara.sym} 5100 850 0 0 {name=CWGPP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5100 820 0 0 {name=l138 lab=gpp}
C {sg13g2_pr/cap_cpara.sym} 5250 850 0 0 {name=CWGNP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5250 820 0 0 {name=l139 lab=gnp}
C {sg13g2_pr/cap_cpara.sym} 5400 850 0 0 {name=CWGPN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5400 820 0 0 {name=l140 lab=gpn}
C {sg13g2_pr/cap_cpara.sym} 5550 850 0 0 {name=CWGNN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5550 820 0 0 {name=l141 lab=gnn}
N 4650 880 4800 880 {}
N 4800 880 4950 880 {}
N 4950 880 5100 880 {}
N 5100 880 5250 880 {}
N 5250 880 5400 880 {}
N 5400 880 5550 880 {}
N 5550 880 5610 880 {}
C {lab_pin.sym} 5610 880 0 1 {name=l142 lab=vssa}
