# PFD: up switch gate late and net up charge at aligned inputs

## Symptom

With ref and div aligned, the gate of the up output switch (upb) crossed mid-supply 41 ps after the gate of the down output switch (dn) at typical, 59 ps at the slow corner and 28 ps at the fast corner. The pump left 3.5 fC of net up charge a cycle at typical, a static phase offset of +35 ps (+45 ps slow, +27 ps fast).

## Cause

upb was two inverters from its flip-flop and dn one. The dump switch of each pair was also one stage away from its output switch. The PMOS pair therefore let its source charge the ut node for 26 ps at each turn-on with both switches open, and that charge then went to out. The NMOS pair had both switches closed for 36 ps at turn-on, which sent part of the down current to the dump node.

Most of the net charge came from these hand-overs and from slow gate edges, not from the skew itself. In the pump bench's lock deck, run on its own, a first mend with equal depth, which reached dn through an always-on transmission gate from the first inverter, brought the skew within 5 ps at the three corners but still left 2.8 to 4.9 fC. The dn edge then took about 100 ps from 20 to 80 % against 27 ps for upb, and the NMOS switch conducts only above about 1.2 V.

## Fix

Every switch gate is now two stages from its flip-flop and ends in an inverter. upb and dnb come through two inverters, up and dn through an always-on transmission gate and an inverter. Both flip-flops drive the same first stages, and the reset NAND takes those first stages. Each flip-flop's pull-down pair was widened from 1 to 2 um and its restoring PMOS from 2 to 4 um, so that the pulses stay as long as before (187 ps against 182 ps at typical, 237 ps against 243 ps slow).

| corner | gate skew on, before / after (ps) | gate skew off, before / after (ps) | static phase offset, before / after (ps) | ref_spur, before / after (dBc) |
|---|---|---|---|---|
| tt | 40.9 / 0.1 | 39.8 / 7.8 | 35.5 / -4.6 | -77.7 / -95.6 |
| slow | 59.2 / -2.6 | 47.6 / 5.9 | 44.9 / -4.3 | -76.9 / -97.3 |
| fast | 28.0 / -3.2 | 31.5 / 10.0 | 26.5 / 1.2 | -79.2 / -108.6 |

The sizes trade a turn-off skew of up to 10 ps for a small net charge. Sizes that brought both skews within 1 ps at typical left 1.25 fC of net down charge, because the two switch types conduct at different points of their gate swings.
