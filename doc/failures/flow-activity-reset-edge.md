# Flow: the activity bench never locked on the RTL

## Symptom

The first form of flow/activity_bench.sv locked the synthesised netlist 2669 reference cycles after the pd write, but on the RTL it read the states 0 1 2 1 2 and stopped at its limit of 3200 cycles without lock. The band-search count and the Gray count were unknown from the start.

## Cause

rst_n was declared with the initial value 0, which gives no negedge event, and div_clk is stopped while pd is set. The RTL's flip-flops of the div_clk domain therefore saw neither a reset edge nor a clock edge and stayed unknown, and the search read an unknown count. The kit's flip-flop primitives take the reset level at time 0, so the netlist hid the fault.

## Fix

rst_n starts high and falls 1 ns later, as in the reset bench. The RTL then locks at the same cycle as the netlist, and tests/test_flow.py runs the bench on the RTL.
