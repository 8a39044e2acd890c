# the routed design at the slow and fast corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(ROUTED_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(ROUTED_SPEF)
read_spef $::env(ROUTED_SPEF)

# slack
foreach corner {slow fast} {
    puts "slack $corner setup [sta::worst_slack -max -corner $corner]"
    puts "slack $corner hold [sta::worst_slack -min -corner $corner]"
}

# the divider's word window, and the paths between registers, apart
foreach corner {slow fast} {
    set word [find_timing_paths -to [get_ports {p[*]}] -path_delay max -scene $corner]
    set registers [find_timing_paths -to [all_registers -data_pins] -path_delay max -scene $corner]
    puts "slack $corner word [get_property [lindex $word 0] slack]"
    puts "slack $corner registers [get_property [lindex $registers 0] slack]"
}
