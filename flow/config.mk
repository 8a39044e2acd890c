FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lysynth_logic
export DESIGN_NICKNAME = lysynth_logic
export PLATFORM = sky130hd

# VERILOG_FILES comes from the project's Makefile (its RTL list), through lysynth/flow.py
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)constraints.sdc

# The platform's full-adder map gives ripple carries, 0.9 ns a bit at the slow corner, so the adders
# are left to Yosys's Kogge-Stone carries and ABC instead.
export ADDER_MAP_FILE :=

# ABC relaxes every path of what it maps to the depth of the deepest one, so the design is mapped a
# module at a time. Flat, it turned every comparator into a ripple of majority gates. ABC reads the
# platform's typical Liberty, which the platform sets after this file.
export SYNTH_HIERARCHICAL = 1
export SYNTH_MINIMUM_KEEP_SIZE = 0

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export CORE_ASPECT_RATIO = 1

# timing corners: the stock flow repairs at both, from the kit's own Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Timing repair is held to the worst 5 % of the failing endpoints and skips its last gasp, because
# the flow must fit the few CPU minutes left in CI.
export TNS_END_PERCENT = 5
export SKIP_LAST_GASP = 1

# Ports take buf_4 instead of the delay cell that the flow picks by default, which added 0.54 ns to p
# against the divider's window.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# word_clk reaches only the four word flops, so it is left as a plain net from its pin. A tree of
# two clkbuf_16 levels, which the clock tree synthesis builds for any clock, delayed p by 0.7 ns.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets {ref_clk div_clk}

# routing
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)pin_access.tcl

# One access point a pin is enough at 35 % utilisation, and it cuts the pin access to under a third
# of its CPU time and detailed routing to about half. Global routing's pin access and the antenna
# repair's must take the same count, or the repair stops on a pin without an access point (DRT-1231).
export MIN_ACCESS_POINTS = 1

# Detailed routing reuses the pin access of global routing. The antenna repair after it is
# flow/antenna.tcl, because the stock one would route the diodes' nets with the same arguments and
# stop on their missing access points (DRT-0218).
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(FLOW_DIR)antenna.tcl
