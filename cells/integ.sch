v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vssa}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=chp}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=chn}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=vgp}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=vgn}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=outp}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=outn}
C {ipin.sym} -200 -240 0 0 {name=p9 lab=vref}
C {ipin.sym} -200 -220 0 0 {name=p10 lab=sh}
C {ipin.sym} -200 -200 0 0 {name=p11 lab=shb}
C {ipin.sym} -200 -180 0 0 {name=p12 lab=rs}
C {ipin.sym} -200 -160 0 0 {name=p13 lab=rsb}
C {ipin.sym} -200 -140 0 0 {name=p14 lab=pre}
C {ipin.sym} -200 -120 0 0 {name=p15 lab=preb}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CHP1 model=cap_cmim w=23.45u l=23.45u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l16 lab=chp}
C {lab_pin.sym} 200 30 0 0 {name=l17 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=CHP2 model=cap_cmim w=23.45u l=23.45u m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l200 lab=chp}
C {lab_pin.sym} 200 830 0 0 {name=l201 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 280 800 0 0 {name=CHP3 model=cap_cmim w=23.45u l=23.45u m=1 spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l202 lab=chp}
C {lab_pin.sym} 280 830 0 0 {name=l203 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 360 800 0 0 {name=CHP4 model=cap_cmim w=23.45u l=23.45u m=1 spiceprefix=X}
C {lab_pin.sym} 360 770 0 0 {name=l204 lab=chp}
C {lab_pin.sym} 360 830 0 0 {name=l205 lab=vssa}
T {C_H 3.3 pF: 77 mV top-plate swing for 2.3 ns at -10% MIM} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CHN1 model=cap_cmim w=23.45u l=23.45u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l18 lab=chn}
C {lab_pin.sym} 400 30 0 0 {name=l19 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 200 950 0 0 {name=CHN2 model=cap_cmim w=23.45u l=23.45u m=1 spiceprefix=X}
C {lab_pin.sym} 200 920 0 0 {name=l206 lab=chn}
C {lab_pin.sym} 200 980 0 0 {name=l207 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 280 950 0 0 {name=CHN3 model=cap_cmim w=23.45u l=23.45u m=1 spiceprefix=X}
C {lab_pin.sym} 280 920 0 0 {name=l208 lab=chn}
C {lab_pin.sym} 280 980 0 0 {name=l209 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 360 950 0 0 {name=CHN4 model=cap_cmim w=23.45u l=23.45u m=1 spiceprefix=X}
C {lab_pin.sym} 360 920 0 0 {name=l210 lab=chn}
C {lab_pin.sym} 360 980 0 0 {name=l211 lab=vssa}
T {C_H 3.3 pF, matched to CHP} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MHPN l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 620 -30 0 1 {name=l20 lab=chp}
C {lab_pin.sym} 620 30 0 1 {name=l21 lab=vgp}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=sh}
C {lab_pin.sym} 620 0 0 1 {name=l23 lab=vssa}
T {C_H switch, long channel: under 3 kohm at mid-rail at ss_cold} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MHPP l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 820 -30 0 1 {name=l24 lab=vgp}
C {lab_pin.sym} 820 30 0 1 {name=l25 lab=chp}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=shb}
C {lab_pin.sym} 820 0 0 1 {name=l27 lab=vdda}
T {PMOS half of the C_H switch} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MHNN l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1020 -30 0 1 {name=l28 lab=chn}
C {lab_pin.sym} 1020 30 0 1 {name=l29 lab=vgn}
C {lab_pin.sym} 980 0 0 0 {name=l30 lab=sh}
C {lab_pin.sym} 1020 0 0 1 {name=l31 lab=vssa}
T {C_H switch, N side} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MHNP l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 1220 -30 0 1 {name=l32 lab=vgn}
C {lab_pin.sym} 1220 30 0 1 {name=l33 lab=chn}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=shb}
C {lab_pin.sym} 1220 0 0 1 {name=l35 lab=vdda}
T {PMOS half, N side} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CFP1 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l36 lab=vgp}
C {lab_pin.sym} 1400 30 0 0 {name=l37 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 200 1100 0 0 {name=CFP2 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1070 0 0 {name=l212 lab=vgp}
C {lab_pin.sym} 200 1130 0 0 {name=l213 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 280 1100 0 0 {name=CFP3 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 280 1070 0 0 {name=l214 lab=vgp}
C {lab_pin.sym} 280 1130 0 0 {name=l215 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 360 1100 0 0 {name=CFP4 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 360 1070 0 0 {name=l216 lab=vgp}
C {lab_pin.sym} 360 1130 0 0 {name=l217 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 440 1100 0 0 {name=CFP5 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l218 lab=vgp}
C {lab_pin.sym} 440 1130 0 0 {name=l219 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 520 1100 0 0 {name=CFP6 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=l220 lab=vgp}
C {lab_pin.sym} 520 1130 0 0 {name=l221 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 600 1100 0 0 {name=CFP7 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l222 lab=vgp}
C {lab_pin.sym} 600 1130 0 0 {name=l223 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 680 1100 0 0 {name=CFP8 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 680 1070 0 0 {name=l224 lab=vgp}
C {lab_pin.sym} 680 1130 0 0 {name=l225 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 760 1100 0 0 {name=CFP9 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 760 1070 0 0 {name=l226 lab=vgp}
C {lab_pin.sym} 760 1130 0 0 {name=l227 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 840 1100 0 0 {name=CFP10 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1070 0 0 {name=l228 lab=vgp}
C {lab_pin.sym} 840 1130 0 0 {name=l229 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 920 1100 0 0 {name=CFP11 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l230 lab=vgp}
C {lab_pin.sym} 920 1130 0 0 {name=l231 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1000 1100 0 0 {name=CFP12 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 0 {name=l232 lab=vgp}
C {lab_pin.sym} 1000 1130 0 0 {name=l233 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1080 1100 0 0 {name=CFP13 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1070 0 0 {name=l234 lab=vgp}
C {lab_pin.sym} 1080 1130 0 0 {name=l235 lab=outp}
T {C_F 0.635 pF sets the 2.5 ps step at tt with every gain term; bottom plate on the output} 1360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CFN1 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l38 lab=vgn}
C {lab_pin.sym} 1600 30 0 0 {name=l39 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 200 1250 0 0 {name=CFN2 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1220 0 0 {name=l236 lab=vgn}
C {lab_pin.sym} 200 1280 0 0 {name=l237 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 280 1250 0 0 {name=CFN3 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 280 1220 0 0 {name=l238 lab=vgn}
C {lab_pin.sym} 280 1280 0 0 {name=l239 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 360 1250 0 0 {name=CFN4 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 360 1220 0 0 {name=l240 lab=vgn}
C {lab_pin.sym} 360 1280 0 0 {name=l241 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 440 1250 0 0 {name=CFN5 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 440 1220 0 0 {name=l242 lab=vgn}
C {lab_pin.sym} 440 1280 0 0 {name=l243 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 520 1250 0 0 {name=CFN6 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1220 0 0 {name=l244 lab=vgn}
C {lab_pin.sym} 520 1280 0 0 {name=l245 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 600 1250 0 0 {name=CFN7 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1220 0 0 {name=l246 lab=vgn}
C {lab_pin.sym} 600 1280 0 0 {name=l247 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 680 1250 0 0 {name=CFN8 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 680 1220 0 0 {name=l248 lab=vgn}
C {lab_pin.sym} 680 1280 0 0 {name=l249 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 760 1250 0 0 {name=CFN9 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 760 1220 0 0 {name=l250 lab=vgn}
C {lab_pin.sym} 760 1280 0 0 {name=l251 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 840 1250 0 0 {name=CFN10 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1220 0 0 {name=l252 lab=vgn}
C {lab_pin.sym} 840 1280 0 0 {name=l253 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 920 1250 0 0 {name=CFN11 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 920 1220 0 0 {name=l254 lab=vgn}
C {lab_pin.sym} 920 1280 0 0 {name=l255 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1000 1250 0 0 {name=CFN12 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1220 0 0 {name=l256 lab=vgn}
C {lab_pin.sym} 1000 1280 0 0 {name=l257 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1080 1250 0 0 {name=CFN13 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1220 0 0 {name=l258 lab=vgn}
C {lab_pin.sym} 1080 1280 0 0 {name=l259 lab=outn}
T {C_F, N side} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MRPN l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 1820 -30 0 1 {name=l40 lab=vgp}
C {lab_pin.sym} 1820 30 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 1780 0 0 0 {name=l42 lab=rs}
C {lab_pin.sym} 1820 0 0 1 {name=l43 lab=vssa}
T {C_F reset switch, long channel for mid-rail at ss_cold} 1760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MRPP l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 2020 -30 0 1 {name=l44 lab=outp}
C {lab_pin.sym} 2020 30 0 1 {name=l45 lab=vgp}
C {lab_pin.sym} 1980 0 0 0 {name=l46 lab=rsb}
C {lab_pin.sym} 2020 0 0 1 {name=l47 lab=vdda}
T {PMOS half of the reset switch} 1960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MRNN l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 220 220 0 1 {name=l48 lab=vgn}
C {lab_pin.sym} 220 280 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 180 250 0 0 {name=l50 lab=rs}
C {lab_pin.sym} 220 250 0 1 {name=l51 lab=vssa}
T {C_F reset switch, N side} 160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MRNP l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 420 220 0 1 {name=l52 lab=outn}
C {lab_pin.sym} 420 280 0 1 {name=l53 lab=vgn}
C {lab_pin.sym} 380 250 0 0 {name=l54 lab=rsb}
C {lab_pin.sym} 420 250 0 1 {name=l55 lab=vdda}
T {PMOS half, N side} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 250 0 0 {name=CPP1 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 600 220 0 0 {name=l56 lab=vgp}
C {lab_pin.sym} 600 280 0 0 {name=l57 lab=platep}
C {sg13g2_pr/cap_cmim.sym} 200 1400 0 0 {name=CPP2 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1370 0 0 {name=l260 lab=vgp}
C {lab_pin.sym} 200 1430 0 0 {name=l261 lab=platep}
C {sg13g2_pr/cap_cmim.sym} 280 1400 0 0 {name=CPP3 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l262 lab=vgp}
C {lab_pin.sym} 280 1430 0 0 {name=l263 lab=platep}
C {sg13g2_pr/cap_cmim.sym} 360 1400 0 0 {name=CPP4 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 360 1370 0 0 {name=l264 lab=vgp}
C {lab_pin.sym} 360 1430 0 0 {name=l265 lab=platep}
C {sg13g2_pr/cap_cmim.sym} 440 1400 0 0 {name=CPP5 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 440 1370 0 0 {name=l266 lab=vgp}
C {lab_pin.sym} 440 1430 0 0 {name=l267 lab=platep}
C {sg13g2_pr/cap_cmim.sym} 520 1400 0 0 {name=CPP6 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1370 0 0 {name=l268 lab=vgp}
C {lab_pin.sym} 520 1430 0 0 {name=l269 lab=platep}
C {sg13g2_pr/cap_cmim.sym} 600 1400 0 0 {name=CPP7 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l270 lab=vgp}
C {lab_pin.sym} 600 1430 0 0 {name=l271 lab=platep}
T {C_pre 0.342 pF = 0.539 C_F: steps the output to 40 LSB below code 0, and the window skew (265 ps at tt) lifts a zero interval clear of it} 560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 250 0 0 {name=CPN1 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 800 220 0 0 {name=l58 lab=vgn}
C {lab_pin.sym} 800 280 0 0 {name=l59 lab=platen}
C {sg13g2_pr/cap_cmim.sym} 200 1550 0 0 {name=CPN2 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1520 0 0 {name=l272 lab=vgn}
C {lab_pin.sym} 200 1580 0 0 {name=l273 lab=platen}
C {sg13g2_pr/cap_cmim.sym} 280 1550 0 0 {name=CPN3 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 280 1520 0 0 {name=l274 lab=vgn}
C {lab_pin.sym} 280 1580 0 0 {name=l275 lab=platen}
C {sg13g2_pr/cap_cmim.sym} 360 1550 0 0 {name=CPN4 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 360 1520 0 0 {name=l276 lab=vgn}
C {lab_pin.sym} 360 1580 0 0 {name=l277 lab=platen}
C {sg13g2_pr/cap_cmim.sym} 440 1550 0 0 {name=CPN5 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 440 1520 0 0 {name=l278 lab=vgn}
C {lab_pin.sym} 440 1580 0 0 {name=l279 lab=platen}
C {sg13g2_pr/cap_cmim.sym} 520 1550 0 0 {name=CPN6 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1520 0 0 {name=l280 lab=vgn}
C {lab_pin.sym} 520 1580 0 0 {name=l281 lab=platen}
C {sg13g2_pr/cap_cmim.sym} 600 1550 0 0 {name=CPN7 model=cap_cmim w=5.69u l=5.69u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1520 0 0 {name=l282 lab=vgn}
C {lab_pin.sym} 600 1580 0 0 {name=l283 lab=platen}
T {C_pre, N side} 760 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MPP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1020 220 0 1 {name=l60 lab=platep}
C {lab_pin.sym} 1020 280 0 1 {name=l61 lab=vref}
C {lab_pin.sym} 980 250 0 0 {name=l62 lab=preb}
C {lab_pin.sym} 1020 250 0 1 {name=l63 lab=vssa}
T {P plate on vref before transfer} 960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MPP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 220 0 1 {name=l64 lab=platep}
C {lab_pin.sym} 1220 280 0 1 {name=l65 lab=vssa}
C {lab_pin.sym} 1180 250 0 0 {name=l66 lab=pre}
C {lab_pin.sym} 1220 250 0 1 {name=l67 lab=vssa}
T {P plate to vssa at transfer, pulling outp up} 1160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=MPN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1420 220 0 1 {name=l68 lab=platen}
C {lab_pin.sym} 1420 280 0 1 {name=l69 lab=vssa}
C {lab_pin.sym} 1380 250 0 0 {name=l70 lab=preb}
C {lab_pin.sym} 1420 250 0 1 {name=l71 lab=vssa}
T {N plate on vssa before transfer} 1360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=MPN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 220 0 1 {name=l72 lab=platen}
C {lab_pin.sym} 1620 280 0 1 {name=l73 lab=vref}
C {lab_pin.sym} 1580 250 0 0 {name=l74 lab=pre}
C {lab_pin.sym} 1620 250 0 1 {name=l75 lab=vssa}
T {N plate to vref at transfer, pulling outn down} 1560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 250 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1800 220 0 0 {name=l76 lab=chp}
C {lab_pin.sym} 1800 280 0 0 {name=l77 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2000 250 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2000 220 0 0 {name=l78 lab=chn}
C {lab_pin.sym} 2000 280 0 0 {name=l79 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 200 500 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l80 lab=vgp}
C {lab_pin.sym} 200 530 0 0 {name=l81 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 400 500 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l82 lab=vgn}
C {lab_pin.sym} 400 530 0 0 {name=l83 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=CW5 model=cparasitic C=64f spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l84 lab=outp}
C {lab_pin.sym} 600 530 0 0 {name=l85 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 800 500 0 0 {name=CW6 model=cparasitic C=64f spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l86 lab=outn}
C {lab_pin.sym} 800 530 0 0 {name=l87 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1000 500 0 0 {name=CW7 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l88 lab=platep}
C {lab_pin.sym} 1000 530 0 0 {name=l89 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=CW8 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l90 lab=platen}
C {lab_pin.sym} 1200 530 0 0 {name=l91 lab=vssa}
