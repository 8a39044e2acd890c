# Layout: decks with the extracted divider spent minutes before their first time step

## Symptom

With the extracted divider, the divider testbench at the fast corner never got past its operating point (gmin and source stepping both failed), and the VCO and output benches ran past their 15 minutes at tt. A VCO deck of four tanks took 3.3 minutes for 7.25 ns.

## Cause

Three things. At time zero the clock input is balanced, every CML and DCVSL latch sits at its metastable point, and Newton's method had no start near a solution, so ngspice fell back to source stepping, which took over a minute or failed, and on some mismatch samples to its default transient operating point (10 us in 100 ns steps), which took many minutes. ngspice's subcircuit expansion grows with the square of the deck here: 6 s for one extracted divider, 20 s for two and 70 s for four. And Magic lists every finger as a device of its own, 459 devices in all, of which 200 are the fingers of the eight CML tails.

## Fix

The benches solve the divider's operating point once per run folder, on the divider alone with a transient operating point of 200 ns in 1 ns steps (its clock is coupled through capacitors, so the point is the same in every deck, and the transient leaves every latch resolved). Every deck that starts the divider from an operating point holds it at that state with .ic, except the nodes that follow the word; as a .nodeset the same state still left one mismatch sample in stepping for over ten minutes. `make extract` merges the parallel fingers of Magic's netlist into one transistor each with m set (layout/merge.py, 215 devices; see the note on the kit resistor and m), and both configurations simulate that netlist through their extracted key, which signoff accepts only while it matches the schematic and keeps Magic's capacitance. The VCO bench and the blocks bench's bank runs now put one tank in a deck. A VCO point then takes about 11 s on a loaded machine, against 27 s unmerged.
