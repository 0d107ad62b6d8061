* tac: edge path and the integrator core
.subckt tac vddd vssd vdda vssa vbp vcp vswp vbn vcn vswn vcm iota vref clk q1 q2 clk_off clk_offd selq qrise mode1 mode0
+ arm rs wopen wlive sh shb rsb cmr cmrb pre preb outp outn
xedge vddd vssd clk q1 q2 clk_off clk_offd selq qrise mode1 mode0 arm rs wph wpd wnh wnd wopen wlive edge_path
xcore vdda vssa vbp vcp vswp vbn vcn vswn vcm iota vref wph wpd wnh wnd sh shb rs rsb cmr cmrb pre preb outp outn tac_core
.ends tac
