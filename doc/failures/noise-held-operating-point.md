# Noise: the operating point of a held tank took seconds

## Symptom

The first `.noise` deck held only outp and outn at a bias point of the cycle and left the rest of the loaded tank free. Each operating point took 1,687 Newton iterations and 1.6 s at typical, and the 48 noise analyses that the VCO needs would have cost more than a minute, a fifth of the corner's budget. With the loads held (below), the fast corner still fell back to gmin stepping at every bias point, 1.4 s each and 72 s in all.

## Cause

With the divider's clocks at DC, its latches, the PFD's dynamic nodes and the TSPC flip-flop have no unique operating point, and several nodes float. ngspice's first Newton attempt failed at every point and fell back to gmin stepping. Without the PFD and the output buffer it still took 3,149 iterations, while the VCO, coil, bias cell and CML buffer alone took 14. At the fast corner the free nets of the VCO and the bias cell, started from ngspice's default guess, also missed on the first attempt.

## Fix

Every net of the loads (divider, PFD, CML buffer, TSPC, output buffer) is held at its value at the bias point along with the tank, and the free nets of the VCO and the bias cell get a `.nodeset` from the settled state. Each analysis then takes about 0.2 s at every corner. The loads' own noise no longer reaches the tank through their input capacitance, which is negligible beside the cross-coupled pairs, the tail and the coil.
