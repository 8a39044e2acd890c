# Flow: integrator sums mapped into slow complex gates

## Symptom

With both feedback cases summed from registered operands and v selecting at the end, the flow run to the clock tree and timed at ss_100C_1v60 with placement parasitics still put the integrators at -0.38 ns (full-width states) and, with the second and third integrators cut to 20, 18 and then 12 fractional bits, at +0.05, -0.13 and -0.78 ns. A 14-bit three-input sum took 8 ns, through 16 cells, among them or3_1 (0.93 ns), o41a_1 (1.03 ns) and a2111oi_2 (0.69 ns). Runs that differed only in the RTL's width moved the slack by up to 0.8 ns either way.

## Cause

ABC maps at the typical corner, where cells with three or four series PMOS devices cost little. At ss_100C_1v60 they are two to four times slower than a two-input gate, and the flow's repair, held to the worst 5 % of the failing endpoints, resized few of them. Narrower sums did not help, because ABC rebuilt each one from the same kind of cells. Banning or4, nor4, o41a, or3 and nor3 cells (DONT_USE_CELLS) gave or3b and o2111ai in their place and -0.39 to -0.02 ns. Synthesising at the slow corner's Liberty (an override of LIB_FILES) gave -0.15 ns. The repair of every failing endpoint with a 0.3 ns setup margin gave +0.06 ns.

## Fix

Each sum is a prefix_sum instance (rtl/prefix_sum.sv): a carry-save row and Kogge-Stone carries whose nets carry the keep attribute, so ABC maps each prefix node on its own as a two-level gate. The integrators left the list of paths within 0.5 ns of failing. The same module forms the triangle's candidates and comparisons. The cell area of the synthesised logic rose from 47,500 to 59,451 um2 in `make build`. The flow's repair settings were left as they were.
