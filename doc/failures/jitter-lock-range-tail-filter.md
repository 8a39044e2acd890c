# Jitter at the ends of the lock range, with the tail filter's pole above the loop's zero

## Symptom

The jitter row took the lock band's nominal point alone, and its estimate left out the thermal noise of the tail-filter resistor xrt, because `.noise` gives the behavioural body of res_xhigh_po almost none of its 4kTR. With C1 raised from 50 to 70 units for the hold (doc/failures/loop-hold-undershoot.md), signoff/pending at commit 5d6a125 scaled the Release 4 review's estimate at the low end of the lock range at fast to about 1.69 ps, over the jitter limit of 1.5 ps. The row jitter_lock_range, which counts xrt by a plain resistor and takes both ends of the lock range on the blocks bench's plant, read 0.975, 0.716 and 1.357 ps at tt, slow and fast on the circuit of 5d6a125 with the row's bench (`signoff sim signoff/lysynth.toml blocks --corner tt,slow,fast`, model, estimate). Its worst point was the low end of band 20 at fast (0.789 V, 142 MHz/V), 10 % under the limit.

## Cause

C1 of 70 units moved the loop's zero from 182 to 130 kHz at tt, so the loop suppresses less of the VCO's low-offset noise, and the VCO's noise there is the tail current's. The tail filter, 150 kohm and 11 pF, had its pole near 100 kHz, so the bias chain's noise and xrt's own noise passed from the zero up to the crossover, where the tail's noise reaches the output almost flat. At fast, 1 MHz, xrt gave 40 % of the VCO's noise, the bias cell 49 % through the filter and the tail array itself 4 %. The low end of the lock range is the worse one at fast, where the VCO gain and so the crossover are lowest.

## Fix

The tail gate's MIM xcg grows from 0.8 pF to 14 units of the loop filter's C1 unit (30 um by 30 um, 25.5 pF), so 150 kohm and about 36 pF put the pole near 30 kHz. Above the pole the bias chain's noise and xrt's noise both fall with the square of the capacitance, and the resistor and the dc path are unchanged. In CI run AO (commit 7abfe27) jitter_lock_range read 0.494, 0.453 and 0.659 ps at tt, slow and fast, at the high end at tt and slow and the low end at fast (doc/noise.md, Lock range).

A MOS capacitor of the same size (nfet_01v8, 10 um by 2 um, 180 units, about 26 pF in inversion at the tail's gate voltage, under a third of the MIM's area) read 0.495 and 0.463 ps at tt and slow, but the blocks bench's staircase of the lock band at fast stopped with a time step too small as vctrl stepped at 70 ns, and the MIM was kept.

## Cost

The MIM takes 12,600 um2. After pd falls the tail current comes within 1 % of its final value in 300, 321 and 240 ns at tt, slow and fast (VCO bench power-up run, CI run AO), well inside the 2 us before the band search's first count. At fast it overshoots by 34 % at 90 ns, where the same power-up deck with the 0.8 pF MIM overshot by 129 % at 53 ns and settled within 1 % in 210 ns. The blocks bench runs the noise estimate at both ends of the lock range as well, 260 to 310 CPU s a corner more in run AO, most of it in the two pushing runs.
