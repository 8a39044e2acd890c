# Flow: detailed routing slow to converge

## Symptom

In run E (doc/logic.md) the detailed router reported 3860 violations after its first pass, 2299 after its second, 2083 after its third and 262 after its fourth, at about 9.5 CPU minutes a pass on one thread, and none after its last, 39.3 CPU minutes in all. Its pin access, which global routing had already run once, took 11.9 of them. The antenna check then found 1 violation, and the flow's diode repair routes the whole design again, so no run reached the end of the routing step and route_violations has no figure.

## Cause

Not established. After the clock tree and its repair the cells fill 60 % of the core (70,748 um2 of 117,900 um2), against 45 % at the floorplan, because the timing repair at the slow corner upsizes and buffers every failing arithmetic path.

## Fix

Not built. Closing the slow corner in the RTL (flow-slow-corner-arithmetic.md) removes most of the repair, and a lower CORE_UTILIZATION leaves the router more room.
