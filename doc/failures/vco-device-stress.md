# VCO bank switches and varactors over the device rating

## Symptom

The kit's 1.8 V devices are valid to 1.95 V across any pair of terminals. In settled oscillation (the VCO bench's tank, maximum over the last 3 ns of a 40 ns run) the off bank switches and the top varactors exceeded that at every corner:

| corner | bank switch, drain to gate | varactor xvp4, gate to drain |
|---|---|---|
| tt | 2.33 V (xs4, code 0, 1.25 V) | 2.15 V (code 0, 1.25 V) |
| slow | 2.18 V (xs1, code 0, 1.25 V) | 2.03 V (code 0, 1.25 V) |
| fast | 2.44 V (xs4, code 0, 1.25 V) | 2.23 V (code 0, 1.25 V) |

These were read on commit b5a460c, schematic with the extracted divider, at codes 0, 31 and the lock band, at 0.45 and 1.25 V.

## Cause

The bank inverter held an off switch's nodes at vdd through 40 kohm, and the bank MIM coupled most of the tank swing (about 0.55 V at the fast corner) onto them while the switch gate sat at 0 V. The top varactor's gate rested on tap4 (0.93 vdd) and carried the same coupled swing, while its source and drain were on vss.

## Fix

The bank inverters' pull-ups now take their supply from tap2 of the varactor ladder (0.54 vdd), so an off switch's nodes swing about 1 V instead of about vdd. The varactors' source and drain moved from vss to a new ladder node, base, at 0.23 vdd (0.42 V at typical). That takes the same amount off every gate-to-source voltage and leaves the capacitance against vctrl unchanged, because the gate and the well set it. base stays at or below the bottom of the window, so the p+ to well junctions are reverse biased in lock. After the fix the worst switch is an on switch at the fast corner (1.92 V, its gate at vdd and its nodes 26 mV below vss), and the worst varactor is xvp4 at 1.79 V (fast). The off switches' nodes stay above 0.36 V.
