read_db $::env(ROUTED_ODB)

# fill, tap and decap cells carry no signal, so they stay out of the simulated netlist
set physical {}
foreach master [lsort -unique [lmap inst [[ord::get_db_block] getInsts] {[$inst getMaster] getName}]] {
    set signals 0
    foreach mterm [[[ord::get_db] findMaster $master] getMTerms] {
        if {[$mterm getSigType] ni {POWER GROUND}} {
            incr signals
        }
    }
    if {$signals == 0} {
        lappend physical $master
    }
}
puts "netlist leaves out: $physical"
write_verilog -remove_cells $physical $::env(ACTIVITY_NETLIST)
