# PFD: reset delay too long

## Symptom

With aligned inputs, the first PFD gave up and dn pulses of 470 to 490 ps at typical and 585 to 610 ps at the slow corner, against a reset delay of 150 to 250 ps.

## Cause

The reset inverter after the NAND used l = 0.5 um to add delay, and the nodes that disarm the flip-flops were driven by minimum devices. The path from the later rising output, through the NAND, the inverter, the disarming of the dynamic node and the output inverter, was already about 200 ps without the long inverter.

## Fix

The reset inverter was made a short-channel 1 um/2 um device, the NAND and the disarming NMOS were widened, and the output inverters of the up half were doubled to match its larger load (the wide PMOS steering switches). In the pump bench the up and down pulses are now 169 and 180 ps at typical, 218 and 241 ps at the slow corner, and 139 and 144 ps at the fast corner.
