# PFD paired the wrong edges at loop start

## Symptom

In the short transistor run of the two-run form at the fast corner, the divider edge came 1.0 to 1.9 ns after the reference edge, yet the down output stayed high for 8 to 9 ns of every cycle and vctrl fell by 290 mV in 12 cycles. The same run at the slow corner moved vctrl the right way.

## Cause

The PFD ran while the pump was still disabled. At the fast corner the first divider edge (1.1 ns) came before the first reference edge (10.3 ns), so it set the down flop, and from then on each divider edge was paired with the following reference edge. The PFD saw the divider 8.7 ns early instead of 1.3 ns late. Whether this happened depended only on where the first edges of the start-up fell, so it changed from corner to corner.

## Fix

The PFD has an enable input that holds both flops cleared while it is low, and the loop drives it from the pump's enable. The first edge after enable is the reference edge, so the pairing no longer depends on the start-up.
