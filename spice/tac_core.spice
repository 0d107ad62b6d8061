* tac_core: current sources, integrator and OTA (the drawn core)
.subckt tac_core vdda vssa vbp vcp vbn vcn vcm iota vref sph spd snh snd sh shb rs rsb pre preb outp outn
xsource vdda vssa vbp vcp sph spd chp isrc_p
xsink vdda vssa vbn vcn snh snd chn isrc_n
xinteg vdda vssa chp chn vgp vgn outp outn vref sh shb rs rsb pre preb integ
xota vdda vssa vgp vgn outp outn vcm iota rs rsb ota
.ends tac_core
