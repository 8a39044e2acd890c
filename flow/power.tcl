define_corners typical
read_liberty -corner typical $::env(TYPICAL_LIB)
read_db $::env(ROUTED_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# parasitics
switch $::env(PARASITICS) {
    spef {
        read_spef $::env(ROUTED_SPEF)
    }
    global {
        source $::env(PLATFORM_RC)
        estimate_parasitics -global_routing
    }
    placement {
        source $::env(PLATFORM_RC)
        estimate_parasitics -placement
    }
    none {
    }
    default {
        error "unknown parasitics: $::env(PARASITICS)"
    }
}

# Power is judged with every clock at 100 MHz, so div_clk and word_clk are redefined at the reference period.
create_clock -name div_clk -period 10.0 [get_ports div_clk]
create_clock -name word_clk -period 10.0 [get_ports word_clk]
set_propagated_clock [get_clocks {div_clk word_clk}]

# default activity
report_power -corner typical -digits 6 > $::env(POWER_DIR)/power_default.txt

# simulated activity
read_vcd -scope $::env(ACTIVITY_SCOPE) $::env(ACTIVITY_VCD)
report_activity_annotation > $::env(POWER_DIR)/annotation.txt
set registers 0
set annotated 0
foreach pin [all_registers -output_pins] {
    incr registers
    if {[lindex [get_property $pin activity] 2] eq "vcd"} {
        incr annotated
    }
}
set stream [open $::env(POWER_DIR)/annotation.txt a]
puts $stream "register outputs $annotated of $registers"
close $stream
report_power -corner typical -digits 6 > $::env(POWER_DIR)/power_activity.txt
