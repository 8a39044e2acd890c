# Detailed routing takes the pin access that global routing stored, and a diode inserted now has none,
# so each repair routes again with a pin access of its own. The stock flow also stops after five.
set repairs 0
while { [check_antennas] > 0 && $repairs < 5 } {
    repair_antennas
    detailed_route -min_access_points 1 -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt -droute_end_iter 64 -verbose 1
    incr repairs
}
