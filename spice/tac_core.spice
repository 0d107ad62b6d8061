* tac_core: pair drivers, switch-level compensation, current sources, dump regulator, integrator and OTA (the drawn core)
.subckt tac_core vdda vssa vbp vcp vswp vbn vcn vswn vcm iota vref wph wpd wnh wnd sh shb rs rsb cmr cmrb pre preb outp outn
xsource_drivers wph wpd vdda vssa vswp sph spd drivers_p
xsink_drivers wnh wnd vssa vswn snh snd drivers_n
xcomp wpd wnd vdda vssa vswp vswn rail_comp
xsource vdda vssa vbp vcp sph spd chp dump isrc_p
xsink vdda vssa vbn vcn snh snd chn dump isrc_n
xdump vdda vssa iota vbn vcm dump dump dump_reg
xinteg vdda vssa chp chn vgp vgn outp outn vref sh shb rs rsb pre preb integ
xota vdda vssa vgp vgn outp outn vcm iota cmr cmrb ota
.ends tac_core
