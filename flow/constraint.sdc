current_design sar_logic

set cclk_period 62.5
set half_period [expr {$cclk_period / 2.0}]

# A control edge may lie at most 2 ns from its place in the frame, so every
# output must reach its pin within 2 ns of the cclk edge that launches it. The
# outputs are held to both cclk edges, and a path from either edge gets 2 ns.
set control_budget 2.0

create_clock -name cclk -period $cclk_period [get_ports cclk]
set_clock_uncertainty 0.1 [get_clocks cclk]

# 5 % derate on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads of spice/sar_io.spice
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set phases [get_ports {sh rs cmr pre top trk}]
set_load 0.030 $phases
set_load 0.010 [get_ports {arm clkc hi[*] lo[*] code[*] valid}]

# rst_n is asynchronous, and the two-flop synchroniser owns its release
set_false_path -from [get_ports rst_n]

# The comparator is clocked by clkc, which rises on the falling cclk edge, and
# decides within 15 ns. Its SR latch holds the decision until the next one.
set_input_delay -max 17.0 -clock cclk -clock_fall [get_ports cmp]
set_input_delay -min 0.5 -clock cclk -clock_fall [get_ports cmp]

# The window flags come from the edge path. clk arrives 5 to 50 ns after arm
# rises, so both flags are settled well before the edge that ends cycle 0.
set_input_delay -max 54.0 -clock cclk [get_ports {wopen wlive}]
set_input_delay -min 5.0 -clock cclk [get_ports {wopen wlive}]

# Controls from both clock edges
set outputs [all_outputs]
set_output_delay -max [expr {$half_period - $control_budget}] -clock cclk $outputs
set_output_delay -max [expr {$half_period - $control_budget}] -clock cclk -clock_fall -add_delay $outputs
set_output_delay -min 0.0 -clock cclk -add_delay $outputs
set_output_delay -min 0.0 -clock cclk -clock_fall -add_delay $outputs

# Gated clocks at the pins
# clkc is converting AND NOT cclk, and cmr is cmr_en AND cclk. Each enable
# comes from a flop on the cclk edge that closes its gate, so that edge must
# reach the gate's clock input before the enable moves, or the pin glitches.
# No clock gating check is inferred for a gate that only drives a port, so we
# find the gate and hold its enable to its clock input with a data check. The
# enable has half a period before the gate opens again, so only hold is checked.
# The check has no margin of its own, as the derate and the clock uncertainty
# already hold some. OpenSTA pairs a data check one period apart, and the
# multicycle setting moves the hold check back onto the edge that launches the
# enable (it warns that the enable input is no endpoint, and applies it).
source $::env(SAR_FLOW_DIR)/gates.tcl

foreach port {clkc cmr} {
    lassign [gated_clock_inputs $port] clock_input enable_input
    set_data_check -from $clock_input -to $enable_input -hold 0.0
    set_multicycle_path -setup 2 -to $enable_input
}
