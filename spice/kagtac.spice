* kagtac: time-to-digital converter macro
.subckt kagtac vdda vssa vddd vssd iref vref clk q1 q2 selq qrise mode1 mode0 clk_off clk_offd cclk rst_n arm
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
xbias vdda vssa iref rst_n vbp vcp vswp vbn vcn vswn vcm vcmd iota bias
xtac vddd vssd vdda vssa vbp vcp vswp vbn vcn vswn vcm iota vref clk q1 q2 clk_off clk_offd selq qrise mode1 mode0
+ arm rs wopen wlive sh shb rsb cmr cmrb pre preb outp outn tac
* the ADC code rises with the interval, which drives outn up and outp down
xadc vdda vssa vddd vssd vref vcmd outn outp top topb trk trkb
+ hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 clkc cmp sar_adc
xlogic vddd vssd cclk rst_n cmp wopen wlive arm sh shb rs rsb cmr cmrb pre preb top topb trk trkb
+ hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 clkc
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid sar_io
.ends kagtac
