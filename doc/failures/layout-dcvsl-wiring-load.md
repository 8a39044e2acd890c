# Layout: the extracted DCVSL cells miscount at the slow corner

## Symptom

On the first drawing of the divider, the extracted netlist at the slow corner (ss, 1.71 V, 125 C) and 2.7 GHz stopped the divider testbench with "div rose 29 times, 41 expected". During the first word (16, every p bit low) clk3 ran at a quarter of the input rate as it should, but out3 changed at irregular intervals of 5 to 23 input periods where 8 were due.

## Cause

The DCVSL cells were sized against 2 fF of estimated wiring on out, outb and modout and none on their inner nodes. In the drawing, out3 and out3b carried 30 to 32 fF, mod3 and mod4 about 25 fF and the inner latch nodes 10 to 20 fF. The 0.42 um PMOS loads of the master, mod and swallow latches then took most of a clk3 half period (0.74 ns at 2.7 GHz) to lift their nodes, and the slave with 1 um loads needed 0.7 ns from the rising edge of clk3 to out3.

Short runs of the testbench deck on edited copies of the extracted netlist located it. With every wiring capacitance removed the extracted devices divide correctly. With only the capacitances of the DCVSL nets removed, the words that swallow in cells 3 and 4 (20 and 24) count correctly and those that swallow in the CML cells (17 and 18) still do not (see the note on the CML swallow path).

## Fix

Each DCVSL cell now drives every net that leaves it through an inverter (2 um PMOS, 1 um NMOS), so the latches drive only their own readers and the inverters drive the wires. The latches were scaled to the drawn loads: 1.5 um PMOS loads and 3 um NMOS branches and feet in the master, mod and swallow latches, and 2 um loads, 6 um data pair and 6 um foot in the slave. The second stage of the CML-to-CMOS shifter went from 2/1 um to 4/2 um for the larger clock feet, and the CMOS-to-CML shifter from minimum size to 2/1 um for 27 fF on mod3p and mod3n. In the layout each output inverter stands beside the latch that drives it, so only the strongly driven nets run to the ports, and a supply column separates the port columns of clk and clkb and of out and outb.

With these changes the extracted cell 3 switches out3 0.30 ns after clk3 at the slow corner, against 0.70 ns before. The attempts on the way are listed in the layout document (section "Attempts at the slow corner").
