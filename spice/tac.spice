* tac: edge path and the integrator core
.subckt tac vddd vssd vdda vssa vbp vcp vbn vcn vcm iota vref clk q1 q2 clk_off clk_offd selq qrise mode1 mode0
+ arm sh shb rs rsb pre preb outp outn
* full-swing pair drives: the cascodes below the switches hold the switch nodes
xedge vddd vssd vdda vssa vssa vdda clk q1 q2 clk_off clk_offd selq qrise mode1 mode0 arm sph spd snh snd edge_path
xcore vdda vssa vbp vcp vbn vcn vcm iota vref sph spd snh snd sh shb rs rsb pre preb outp outn tac_core
.ends tac
