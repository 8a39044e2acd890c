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

# The divider's word window and the paths into registers apart. Path groups are used because
# find_timing_paths -to on every register's data pin crashed OpenROAD after read_spef.
group_path -name word -to [get_ports {p[*]}]
group_path -name registers -to [all_registers -data_pins]
foreach corner {slow fast} {
    foreach group {word registers} {
        set paths [find_timing_paths -path_group $group -path_delay max -scene $corner]
        puts "slack $corner $group [get_property [lindex $paths 0] slack]"
    }
}
