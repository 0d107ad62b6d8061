# Routed-design checks for one library corner, run by openroad on the flow's results
set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
set library $::env([string toupper $corner]_LIBRARY)

read_liberty $library
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Timing with the derate from the SDC
puts "corner $corner"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -format end -group_path_count 5
report_checks -path_delay min -format end -group_path_count 5

# Antennas and unrouted nets
check_antennas
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terminals > 1 && [$net getWire] eq "NULL"} {
        puts "unrouted [$net getName]"
        incr unrouted
    }
}
puts "unrouted nets $unrouted"

# Slew, capacitance and fanout limits of the Liberty
puts "limit checks"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "end of limit checks"
