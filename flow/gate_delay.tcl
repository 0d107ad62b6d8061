# Delay cells on the clock gate enables, sourced by the flow after the clock tree

# repair_timing leaves a hold miss on a data check alone, so we put one delay
# cell in front of each gate enable that leads its clock edge by less than
# 0.1 ns. The margin covers what routing still moves.
source $::env(SAR_FLOW_DIR)/gates.tcl

estimate_parasitics -placement
foreach port {clkc cmr} {
    set enable_input [lindex [gated_clock_inputs $port] 1]
    set slack [get_property $enable_input slack_min]
    puts "gate enable [get_full_name $enable_input] of $port: hold slack $slack"
    if {$slack < 0.1} {
        insert_buffer -buffer_cell sg13g2_dlygate4sd1_1 -load_pins [list $enable_input] \
            -buffer_name ${port}_enable_delay -net_name ${port}_enable_delayed
    }
}
detailed_placement
