# Divider: the modulus from cell 3 raced the second cell's capture edge at the slow corner

## Symptom

With the kit's mismatch switched on at the slow corner (ss, 1.71 V, 125 C, 2.7 GHz input), the extracted divider miscounted: `signoff sim signoff/mmd.toml divider --corner slow --samples 5` at commit 1d17143 with the row divider_count_mismatch_slow added counted every ratio without mismatch and in samples 3 to 5, while samples 1 and 2 miscounted 8 and 10 ratios (11 and 15 cycles) and stopped on the word window, because the word schedule no longer followed div. The same drawing counted every ratio at typical with mismatch. The measured mod margin (the least time between a modulus edge of a cell and a rising clock edge of that cell at which its output is high) read 200.4, 7.6 and 174.8 ps at tt, slow and fast on that drawing, the 7.6 ps on cell 2.

## Cause

Cell 2's mod latch takes the modulus of cell 3 on the rising edge of clk2. The modulus went through cell 3's mod latch, its output inverter on q3n and the two inverters of the CMOS-to-CML shifter. At the slow corner a set reached cell 2 1.13 ns and a clear 1.46 ns after the clk2 edge that launched it, and the clear landed 8 to 27 ps before the clk2 edge, one output period later, at which cell 2 takes it. The clear was the slower edge because q3n rises through the latch's 1.5 um PMOS load after mo has fallen, and then drives the 1 um NMOS of its inverter. Mismatch moved that edge to either side of the capture edge, so cell 2 swallowed in the wrong period.

## Fix

The shifter is gone. Cell 3 drives cell 2's mod pair directly: modoutn is an inverter on mo, whose pull-down clears the latch a gate delay after the clock, and modoutp an inverter on modoutn. The set then waits on mo's rise through its PMOS load, so that load (xp3a) is 3 um, and the clear pair of the mod latch (xn3c and its foot xf3) is 6 um so that it still overpowers it. The second cell's master takes its swallow with five times the weight of out (xd1d 30 um), because in a cycle whose clk2 period the first cell stretched, the swallow latch let the swallow go at the rising edge on which the master closed, from a vote of 3 to 1 that left the master near balance. At the slow corner a clear now reaches cell 2 0.81 to 0.87 ns and a set 1.04 to 1.10 ns after the launching edge, at least 0.38 ns before the next edge that takes them without mismatch and 0.34 ns in the samples, and the divider counts every ratio at tt, slow and fast with five mismatch samples each (run K of doc/layout.md, commit fdd9e4f).

## Attempts

| attempt | change | result |
|---|---|---|
| 1 | shifter removed, modoutn from mo and modoutp from modoutn | slow: sample 1 lost div edges and sample 5 left 28 ps on cell 2, because the set waited on mo's 1.5 um load |
| 2 | as 1, xp3a at 3 um | every run counted but slow sample 5, whose start run saw no div edge; cell 2 kept at least 213 ps, cell 1 78 ps in one tt sample |
| 3 | as 2, the second cell's xd3a at 2 um and cell 3's clear pair at 6 um | cell 1 kept about 200 ps at tt, but slow sample 2 swallowed twice or never in cell 2 (31 counted 33, 30 counted 28), as did the slow corner with xd3a at 1 um and no mismatch |
| 4 | as 3 with xd3a back at 4 um, the bench's settling before its first div edge 60 ns | every run counted but slow sample 2 (31 counted 33, 19 counted 21, 23 and 27 two short) |
| 5 | as 4, the second cell's xd1d at 30 um | the drawing kept |

The stop of attempt 2 was not a miscount. From the operating point the coupled CML-to-CMOS shifter starts off centre, and its complement side did not switch clk3b until its input had centred, so cell 3 stood still for 25 to 30 ns and the start run, which looked for div 20 ns after the start, saw none. In attempt 4 a scratch run of sample 2 showed the second cell's master near balance (-0.15 V of differential) through the rising clk2 edge after a stretched period, while its swallow latch let the swallow go on that edge, and the master then flipped. Attempt 3 miscounted in the same pattern, and its 1 um case did so without mismatch.

In slow sample 2 of the drawing kept mod2 still stays near zero for about 450 ps around some of cell 1's capture edges, because the second cell's mod latch does not clear within a shallow clk2 low phase, and the margin reads 56.8 ps on cell 1, although the sample counts (signoff/pending, divider-mod-margin-mismatch).

The runs are `signoff sim signoff/mmd.toml divider --corner tt,slow,fast --samples 5` on each drawing, and scratch copies of the slow decks with probes on clk2, out2, clk3, mo, q3n, the mod pairs and the second cell's master and swallow latch.
