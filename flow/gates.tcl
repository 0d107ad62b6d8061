# Finds the clock gate behind an output port of sar_logic

# Returns the gate's clock input and enable input, walking back from the port
# through any buffers that the flow has put in front of it.
proc gated_clock_inputs {port} {
    set net [get_nets $port]
    while 1 {
        set gate [get_cells -of_objects [get_pins -of_objects $net -filter "direction==output"]]
        set inputs [get_pins -of_objects $gate -filter "direction==input"]
        if {[llength $inputs] != 1} break
        set net [get_nets -of_objects $inputs]
    }
    set clock_input {}
    set enable_input {}
    foreach pin $inputs {
        set sources [lmap source [get_fanin -to $pin -startpoints_only -flat] {get_property $source full_name}]
        if {$sources eq "cclk"} {
            set clock_input $pin
        } else {
            set enable_input $pin
        }
    }
    if {[llength $inputs] != 2 || $clock_input eq {} || $enable_input eq {}} {
        error "no gate with one clock and one enable input drives $port"
    }
    return [list $clock_input $enable_input]
}
