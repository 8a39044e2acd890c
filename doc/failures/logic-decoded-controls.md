# Logic: controls decoded from the sequencer's state

## Symptom

cp_enable, hold and park were decoded from the sequencer's three state bits, and the output gate and lock were the AND of two flops. ACQUIRE (011) to LOCKED (100) changes all three bits, so for the skew between them cp_enable could pulse low and hold could pulse high at every lock, on the pump's reference enable, the hold switch and the tail filter's bypass. No timing row and no zero-delay bench could see it. Traced in the flow's netlist at the clock tree (lysynth/controls.py), cp_enable, hold, out_enable, lock and irq were driven by gates.

## Cause

The sequencer's outputs were written as functions of its state, the way its table reads, and no check asked what drove the ports.

## Fix

hold, cp_enable, out_enable and lock are flops loaded from the sequencer's next state and the lock detector's next value of locked, so they change on the same edges as before. irq is registered a cycle after its cause. The flow bench traces every analog and status port of the routed netlist to a flip-flop, and the project row logic_controls_registered holds the count that are not to 0. tests/test_controls.py checks the RTL's synthesised netlist and a stand-in whose decoded ports must be found.
