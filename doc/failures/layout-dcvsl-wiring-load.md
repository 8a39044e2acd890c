# Layout: the extracted DCVSL cells miscount at the slow corner

## Symptom

On the extracted divider at the slow corner (ss, 1.71 V, 125 C) and 2.7 GHz, the divider testbench stopped with "div rose 29 times, 41 expected" (14 times on an earlier drawing). During the first word (16, every p bit low) clk3 ran at a quarter of the input rate as it should, but out3 changed at irregular intervals of 5 to 23 input periods where 8 were due. In the final drawing x3 settles into dividing by 3 with p2 low.

## Cause

The DCVSL cells were sized against 2 fF of estimated wiring on out, outb and modout and none on the other nodes. In the drawing, out3 and out3b carry 30 to 32 fF. The slave of x3 drives out3 through 1 um PMOS loads into its own master and mod latch and into the clock feet of x4, and at the slow corner it no longer settles within half a period of clk3 (about 0.74 ns).

Short runs (70 ns, word 16 held, slow corner) of the testbench deck on edited copies of the extracted netlists of the earlier and the final drawing located it. With every wiring capacitance removed the extracted devices divide correctly (div every 16 input periods). With the couplings between signal nets moved to ground, x3 still miscounts, so the load itself matters and not only the coupling. With only the capacitances on out3 and out3b removed (about 30 fF each), the divider counts correctly, while removing those on clk3 and clk3b, on the latch nodes of x3 and x4, or on mod3 and mod4 does not help.

## Fix

Not fixed in the layout. The DCVSL cells were rearranged (clock feet together beside the slave, the readers of out next to them, a supply track between complementary wires), which brought the latch nodes of x3 from about 20 fF in the first drawing to 9 to 13 fF, but out3 only from 36 fF to 31 fF, and that was not enough. The cells must be sized for about 35 fF on out and outb (for example stronger slave loads and pull-downs, or a buffer between cell 3 and cell 4), or drawn far more compactly than one track per net allows.
