v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 20 -700 0 1 {name=p1 lab=vdda}
C {iopin.sym} 20 400 0 1 {name=p2 lab=vssa}
C {iopin.sym} 20 -70 0 1 {name=p3 lab=chp}
C {iopin.sym} 3780 -70 0 0 {name=p4 lab=chn}
C {iopin.sym} 1100 -10 0 0 {name=p5 lab=vgp}
C {iopin.sym} 2700 -10 0 1 {name=p6 lab=vgn}
C {iopin.sym} 1800 -10 0 0 {name=p7 lab=outp}
C {iopin.sym} 2000 -10 0 1 {name=p8 lab=outn}
C {ipin.sym} 1100 350 0 0 {name=p9 lab=vref}
C {ipin.sym} 400 -40 0 0 {name=p10 lab=sh}
C {ipin.sym} 900 -40 0 1 {name=p11 lab=shb}
C {ipin.sym} 1120 -520 0 0 {name=p12 lab=rs}
C {ipin.sym} 1640 -520 0 1 {name=p13 lab=rsb}
C {ipin.sym} 1495 280 0 0 {name=p14 lab=pre}
C {ipin.sym} 1075 280 0 0 {name=p15 lab=preb}

T {P side} 20 -800 0 0 0.5 0.5 {}
T {N side} 3780 -800 0 1 0.5 0.5 {}
N 20 400 60 400 {}
N 60 400 1595 400 {}
N 1595 400 2625 400 {}
N 2625 400 3740 400 {}

T {C_H 3.3 pF in four units, 77 mV top-plate
swing for 2.3 ns at -10% MIM} 90 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 60 100 0 0 {name=CHP1 model=cap_cmim w=23.45u l=23.45u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 190 100 0 0 {name=CHP2 model=cap_cmim w=23.45u l=23.45u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 320 100 0 0 {name=CHP3 model=cap_cmim w=23.45u l=23.45u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 450 100 0 0 {name=CHP4 model=cap_cmim w=23.45u l=23.45u m=1 spiceprefix=X}
N 20 -70 60 -70 {}
N 60 -70 480 -70 {}
N 60 -70 60 70 {}
N 60 70 190 70 {}
N 190 70 320 70 {}
N 320 70 450 70 {}
N 60 130 190 130 {}
N 190 130 320 130 {}
N 320 130 450 130 {}
N 60 130 60 400 {}

T {C_H switch, long channel, under 3 kohm
at mid-rail at ss_cold} 420 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -40 0 0 {name=MHPN l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
T {PMOS half of the C_H switch} 700 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -40 2 0 {name=MHPP l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
N 400 -40 440 -40 {}
N 480 -40 580 -40 {}
C {lab_pin.sym} 580 -40 0 1 {name=l1 lab=vssa}
N 820 -40 720 -40 {}
C {lab_pin.sym} 720 -40 0 0 {name=l2 lab=vdda}
N 860 -40 900 -40 {}
N 480 -70 820 -70 {}
N 480 -10 820 -10 {}
N 820 -10 1000 -10 {}
N 1000 -10 1100 -10 {}

N 1000 -550 1000 -410 {}
N 1000 -410 1000 -270 {}
N 1000 -270 1000 -10 {}
N 1000 -10 1000 90 {}
N 1800 -490 1800 -350 {}
N 1800 -350 1800 -210 {}
N 1800 -210 1800 -10 {}

T {C_F reset switch, long channel
for mid-rail at ss_cold} 1140 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -520 0 0 {name=MRPN l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u}
T {PMOS half of the reset switch} 1480 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -520 2 0 {name=MRPP l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
N 1120 -520 1180 -520 {}
N 1220 -520 1320 -520 {}
C {lab_pin.sym} 1320 -520 0 1 {name=l3 lab=vssa}
N 1560 -520 1460 -520 {}
C {lab_pin.sym} 1460 -520 0 0 {name=l4 lab=vdda}
N 1600 -520 1640 -520 {}
N 1000 -550 1220 -550 {}
N 1220 -550 1560 -550 {}
N 1220 -490 1560 -490 {}
N 1560 -490 1800 -490 {}

T {C_F 0.635 pF in 13 units sets the 2.5 ps step at tt
with every gain term. Bottom plate on the output} 1070 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1070 -380 0 0 {name=CFP1 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1175 -380 0 0 {name=CFP2 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1280 -380 0 0 {name=CFP3 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1385 -380 0 0 {name=CFP4 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1490 -380 0 0 {name=CFP5 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1595 -380 0 0 {name=CFP6 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1700 -380 0 0 {name=CFP7 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1070 -240 0 0 {name=CFP8 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1175 -240 0 0 {name=CFP9 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1280 -240 0 0 {name=CFP10 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1385 -240 0 0 {name=CFP11 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1490 -240 0 0 {name=CFP12 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1595 -240 0 0 {name=CFP13 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
N 1000 -410 1070 -410 {}
N 1070 -410 1175 -410 {}
N 1175 -410 1280 -410 {}
N 1280 -410 1385 -410 {}
N 1385 -410 1490 -410 {}
N 1490 -410 1595 -410 {}
N 1595 -410 1700 -410 {}
N 1070 -350 1175 -350 {}
N 1175 -350 1280 -350 {}
N 1280 -350 1385 -350 {}
N 1385 -350 1490 -350 {}
N 1490 -350 1595 -350 {}
N 1595 -350 1700 -350 {}
N 1700 -350 1800 -350 {}
N 1000 -270 1070 -270 {}
N 1070 -270 1175 -270 {}
N 1175 -270 1280 -270 {}
N 1280 -270 1385 -270 {}
N 1385 -270 1490 -270 {}
N 1490 -270 1595 -270 {}
N 1070 -210 1175 -210 {}
N 1175 -210 1280 -210 {}
N 1280 -210 1385 -210 {}
N 1385 -210 1490 -210 {}
N 1490 -210 1595 -210 {}
N 1595 -210 1800 -210 {}

T {C_pre 0.342 pF = 0.539 C_F steps the output to 40 LSB below code 0,
and the window skew (265 ps at tt) lifts a zero interval clear of it} 1070 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1070 120 0 0 {name=CPP1 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1175 120 0 0 {name=CPP2 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1280 120 0 0 {name=CPP3 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1385 120 0 0 {name=CPP4 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1490 120 0 0 {name=CPP5 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1595 120 0 0 {name=CPP6 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1700 120 0 0 {name=CPP7 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
N 1000 90 1070 90 {}
N 1070 90 1175 90 {}
N 1175 90 1280 90 {}
N 1280 90 1385 90 {}
N 1385 90 1490 90 {}
N 1490 90 1595 90 {}
N 1595 90 1700 90 {}
N 1070 150 1175 150 {}
N 1175 150 1280 150 {}
N 1280 150 1385 150 {}
N 1385 150 1490 150 {}
N 1490 150 1595 150 {}
N 1595 150 1700 150 {}
N 1175 150 1175 200 {}
N 1175 200 1175 250 {}
C {lab_wire.sym} 1175 200 0 0 {name=l5 lab=platep}
N 1595 150 1595 250 {}

T {P plate on vref before transfer} 1210 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1155 280 0 0 {name=MPP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 1075 280 1135 280 {}
N 1175 280 1245 280 {}
C {lab_pin.sym} 1245 280 0 1 {name=l6 lab=vssa}
N 1175 310 1175 350 {}
N 1175 350 1100 350 {}
T {P plate to vssa at transfer,
pulling outp up} 1610 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1575 280 0 0 {name=MPP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 1495 280 1555 280 {}
N 1595 280 1665 280 {}
C {lab_pin.sym} 1665 280 0 1 {name=l7 lab=vssa}
N 1595 310 1595 400 {}

T {C_H, matched to CHP} 3710 170 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3740 100 0 1 {name=CHN1 model=cap_cmim w=23.45u l=23.45u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3610 100 0 1 {name=CHN2 model=cap_cmim w=23.45u l=23.45u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3480 100 0 1 {name=CHN3 model=cap_cmim w=23.45u l=23.45u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3350 100 0 1 {name=CHN4 model=cap_cmim w=23.45u l=23.45u m=1 spiceprefix=X}
N 3780 -70 3740 -70 {}
N 3740 -70 3320 -70 {}
N 3740 -70 3740 70 {}
N 3740 70 3610 70 {}
N 3610 70 3480 70 {}
N 3480 70 3350 70 {}
N 3740 130 3610 130 {}
N 3610 130 3480 130 {}
N 3480 130 3350 130 {}
N 3740 130 3740 400 {}

T {C_H switch, N side} 3380 -190 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 -40 0 1 {name=MHNN l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
T {PMOS half, N side} 3100 -130 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -40 2 1 {name=MHNP l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
N 3360 -40 3400 -40 {}
C {lab_pin.sym} 3400 -40 0 1 {name=l8 lab=sh}
N 3320 -40 3220 -40 {}
C {lab_pin.sym} 3220 -40 0 0 {name=l9 lab=vssa}
N 2980 -40 3080 -40 {}
C {lab_pin.sym} 3080 -40 0 1 {name=l10 lab=vdda}
N 2940 -40 2900 -40 {}
C {lab_pin.sym} 2900 -40 0 0 {name=l11 lab=shb}
N 3320 -70 2980 -70 {}
N 3320 -10 2980 -10 {}
N 2980 -10 2800 -10 {}
N 2800 -10 2700 -10 {}

N 2800 -550 2800 -410 {}
N 2800 -410 2800 -270 {}
N 2800 -270 2800 -10 {}
N 2800 -10 2800 90 {}
N 2000 -490 2000 -350 {}
N 2000 -350 2000 -210 {}
N 2000 -210 2000 -10 {}

T {C_F reset switch, N side} 2660 -660 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -520 0 1 {name=MRNN l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u}
T {PMOS half, N side} 2320 -620 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 -520 2 1 {name=MRNP l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
N 2620 -520 2680 -520 {}
C {lab_pin.sym} 2680 -520 0 1 {name=l12 lab=rs}
N 2580 -520 2480 -520 {}
C {lab_pin.sym} 2480 -520 0 0 {name=l13 lab=vssa}
N 2240 -520 2340 -520 {}
C {lab_pin.sym} 2340 -520 0 1 {name=l14 lab=vdda}
N 2200 -520 2160 -520 {}
C {lab_pin.sym} 2160 -520 0 0 {name=l15 lab=rsb}
N 2800 -550 2580 -550 {}
N 2580 -550 2240 -550 {}
N 2580 -490 2240 -490 {}
N 2240 -490 2000 -490 {}

T {C_F, N side} 2730 -180 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2730 -380 0 1 {name=CFN1 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2625 -380 0 1 {name=CFN2 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2520 -380 0 1 {name=CFN3 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2415 -380 0 1 {name=CFN4 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2310 -380 0 1 {name=CFN5 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2205 -380 0 1 {name=CFN6 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2100 -380 0 1 {name=CFN7 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2730 -240 0 1 {name=CFN8 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2625 -240 0 1 {name=CFN9 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2520 -240 0 1 {name=CFN10 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2415 -240 0 1 {name=CFN11 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2310 -240 0 1 {name=CFN12 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2205 -240 0 1 {name=CFN13 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
N 2800 -410 2730 -410 {}
N 2730 -410 2625 -410 {}
N 2625 -410 2520 -410 {}
N 2520 -410 2415 -410 {}
N 2415 -410 2310 -410 {}
N 2310 -410 2205 -410 {}
N 2205 -410 2100 -410 {}
N 2730 -350 2625 -350 {}
N 2625 -350 2520 -350 {}
N 2520 -350 2415 -350 {}
N 2415 -350 2310 -350 {}
N 2310 -350 2205 -350 {}
N 2205 -350 2100 -350 {}
N 2100 -350 2000 -350 {}
N 2800 -270 2730 -270 {}
N 2730 -270 2625 -270 {}
N 2625 -270 2520 -270 {}
N 2520 -270 2415 -270 {}
N 2415 -270 2310 -270 {}
N 2310 -270 2205 -270 {}
N 2730 -210 2625 -210 {}
N 2625 -210 2520 -210 {}
N 2520 -210 2415 -210 {}
N 2415 -210 2310 -210 {}
N 2310 -210 2205 -210 {}
N 2205 -210 2000 -210 {}

T {C_pre, N side} 2730 20 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2730 120 0 1 {name=CPN1 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2625 120 0 1 {name=CPN2 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2520 120 0 1 {name=CPN3 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2415 120 0 1 {name=CPN4 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2310 120 0 1 {name=CPN5 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2205 120 0 1 {name=CPN6 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2100 120 0 1 {name=CPN7 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
N 2800 90 2730 90 {}
N 2730 90 2625 90 {}
N 2625 90 2520 90 {}
N 2520 90 2415 90 {}
N 2415 90 2310 90 {}
N 2310 90 2205 90 {}
N 2205 90 2100 90 {}
N 2730 150 2625 150 {}
N 2625 150 2520 150 {}
N 2520 150 2415 150 {}
N 2415 150 2310 150 {}
N 2310 150 2205 150 {}
N 2205 150 2100 150 {}
N 2625 150 2625 200 {}
N 2625 200 2625 250 {}
C {lab_wire.sym} 2625 200 0 1 {name=l16 lab=platen}
N 2205 150 2205 250 {}

T {N plate on vssa before transfer} 2590 315 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2645 280 0 1 {name=MPN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 2665 280 2725 280 {}
C {lab_pin.sym} 2725 280 0 1 {name=l17 lab=preb}
N 2625 280 2555 280 {}
C {lab_pin.sym} 2555 280 0 0 {name=l18 lab=vssa}
N 2625 310 2625 400 {}
T {N plate to vref at transfer,
pulling outn down} 2190 315 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2225 280 0 1 {name=MPN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 2245 280 2305 280 {}
C {lab_pin.sym} 2305 280 0 1 {name=l19 lab=pre}
N 2205 280 2135 280 {}
C {lab_pin.sym} 2135 280 0 0 {name=l20 lab=vssa}
N 2205 310 2205 350 {}
N 2205 350 2280 350 {}
C {lab_pin.sym} 2280 350 0 1 {name=l21 lab=vref}

T {Estimated wire loads} 3920 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3980 -480 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3980 -510 0 0 {name=l22 lab=chp}
C {sg13g2_pr/cap_cpara.sym} 4130 -480 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4130 -510 0 0 {name=l23 lab=vgp}
C {sg13g2_pr/cap_cpara.sym} 4280 -480 0 0 {name=CW5 model=cparasitic C=64f spiceprefix=X}
C {lab_pin.sym} 4280 -510 0 0 {name=l24 lab=outp}
C {sg13g2_pr/cap_cpara.sym} 4430 -480 0 0 {name=CW7 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 4430 -510 0 0 {name=l25 lab=platep}
N 3980 -450 4130 -450 {}
N 4130 -450 4280 -450 {}
N 4280 -450 4430 -450 {}
N 4430 -450 4490 -450 {}
C {lab_pin.sym} 4490 -450 0 1 {name=l26 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3980 -300 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3980 -330 0 0 {name=l27 lab=chn}
C {sg13g2_pr/cap_cpara.sym} 4130 -300 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4130 -330 0 0 {name=l28 lab=vgn}
C {sg13g2_pr/cap_cpara.sym} 4280 -300 0 0 {name=CW6 model=cparasitic C=64f spiceprefix=X}
C {lab_pin.sym} 4280 -330 0 0 {name=l29 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 4430 -300 0 0 {name=CW8 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 4430 -330 0 0 {name=l30 lab=platen}
N 3980 -270 4130 -270 {}
N 4130 -270 4280 -270 {}
N 4280 -270 4430 -270 {}
N 4430 -270 4490 -270 {}
C {lab_pin.sym} 4490 -270 0 1 {name=l31 lab=vssa}
