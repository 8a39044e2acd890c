# Flow: ripple carries at the slow corner

## Symptom

The first run of the flow (`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk ... route` with flow/config.mk of commit 128c0fa less its ADDER_MAP_FILE, TNS_END_PERCENT and SKIP_LAST_GASP lines) reached a worst setup slack of -7.7 ns at the slow corner during its floorplan repair, on modulator.x1[27] in the div_clk domain, and was stopped there. OpenSTA on its synthesised netlist (1_synth.odb, ideal clocks, no wires, before any repair) gave -10.8 ns on the same path and -6.3 ns in the ref_clk domain on the band search's count comparison.

## Cause

The platform's adder map (ADDER_MAP_FILE) turns every adder into a ripple chain of the kit's fa and ha cells. Each carry takes about 0.9 ns at ss_100C_1v60, so one 32-bit sum in the modulator's integrators takes over 10 ns on its own.

## Fix

The adder map is cleared in flow/config.mk, so that Yosys builds Kogge-Stone carries and ABC maps them for speed. OpenSTA on the synthesised netlist of that configuration gave -7.2 ns in the div_clk domain before repair, with 6461 cells and 53,500 um2 against 5003 cells and 49,000 um2. The slack stayed negative (flow-slow-corner-arithmetic.md).
