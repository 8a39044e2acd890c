# Detailed routing takes the pin access that global routing stored, and a diode inserted now has none,
# so each repair routes again with a pin access of its own. The stock flow also stops after five.
set arguments [lsearch -all -inline -not -exact $::env(DETAILED_ROUTE_ARGS) -no_pin_access]
set repairs 0
while { [check_antennas] > 0 && $repairs < 5 } {
    repair_antennas
    detailed_route -min_access_points $::env(MIN_ACCESS_POINTS) -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt {*}$arguments
    incr repairs
}
