# Flow: hand-written adder for the integrators

## Symptom

The integrators' three-input sums, written as a module of their own with one carry-save row and Kogge-Stone carries (three_input_adder), gave a worse synthesised netlist than the plain expressions. OpenSTA at ss_100C_1v60 before placement put the integrators at -1.14 ns (x2), -1.05 ns (x1) and -0.55 ns (x3), against -0.60 ns (x1) with x2 and x3 met for the plain expressions in the same flow configuration.

## Cause

ABC mapped the kept adder module against its own deepest path and recovered area inside it, building the prefix tree from or3 and or4 cells of 1 to 1.3 ns each at the slow corner. The hand-written structure did not survive mapping.

## Fix

Not kept. The commit was reverted, and the integrators keep the plain three-input expressions, which the flow's repair takes to the figures of doc/logic.md.
