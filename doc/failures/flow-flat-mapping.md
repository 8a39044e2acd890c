# Flow: comparators mapped as ripple chains

## Symptom

After the modulator's products were registered, OpenSTA on the flow's synthesised netlist of the whole logic (1_2_yosys.v, ideal clocks, no wires) still gave -5.08 ns at ss_100C_1v60 on the APB refusal, through a chain of 13 maj3 cells on pwdata, and -5.07 ns on the triangle's level. The same apb_registers module synthesised on its own by the same flow steps had no maj3 chain and a worst path of 4.4 ns.

## Cause

ABC maps the whole flattened design against its single deepest path and then recovers area on every shorter path up to that depth. At typical, where the flow synthesises, every path of the logic was relaxed to between 4 and 5 ns, the depth of the modulator's sums, and that is 11 to 13 ns at the slow corner. Comparators cost least as ripples of majority gates, so they became ripples. The delay target passed to ABC (ABC_CLOCK_PERIOD_IN_PS) did not change the netlist, because the flow's ABC script does not use it.

## Fix

flow/config.mk maps the design a module at a time (SYNTH_HIERARCHICAL = 1 with no minimum size), so each module is relaxed only to its own deepest path. The worst pre-placement slack went from -5.08 to -0.31 ns, and the worst was then in the modulator. The same change also set the slow corner's Liberty for synthesis, which never took effect (doc/failures/flow-typical-mapping.md), so the gain is the hierarchy's alone. The constraints name cells through the kept hierarchy (word_transfer/held*).
