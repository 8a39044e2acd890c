# Loop count check miscounted at the fast corner

## Symptom

The loop bench at the fast corner (`signoff sim` at commit 8b1dd76) printed count_errors = 48 over the 70 cycles of its transistor run, while the run stayed in lock (in_lock_error_ps = 10.3) and every divider word matched the bit-true sequence.

## Cause

The check counted rising zero crossings of the tank between div edges. At the fast corner the divider's delay (436 ps) is close to one tank period (416 ps), so every div edge fell within 5 ps of a rising crossing, on either side from cycle to cycle. Each such edge moved one tank cycle from one divider cycle to the next, a pair of errors in a divider that counted right.

## Fix

The check takes whichever polarity of the tank's crossings lies farther from every div edge, as the divider bench already did (`divider.counting_edges`). On the same waveforms the falling crossings lay at least 197 ps from every div edge and gave 0 errors. A unit test places div edges 2 ps either side of a rising crossing and must count 0 errors, and 1 with one wrong cycle.
