# Jitter at the ends of the lock range, with the tail filter's pole above the loop's zero

## Symptom

The jitter row took the lock band's nominal point alone, and its estimate left out the thermal noise of the tail-filter resistor xrt, because `.noise` gives the behavioural body of res_xhigh_po almost none of its 4kTR. With C1 raised from 50 to 70 units for the hold (doc/failures/loop-hold-undershoot.md), an estimate made before the row, at fast on the loop-gain bench's lock band (band 19, the low end of its lock range at 0.786 V, 138 MHz/V) with xrt counted by a plain resistor, read 1.52 ps against the jitter limit of 1.5 ps. It was not rerun here. The row jitter_lock_range, built on the blocks bench's plant with the same count of xrt, read 0.975, 0.716 and 1.357 ps at tt, slow and fast on the circuit of commit 5d6a125 (`signoff sim signoff/lysynth.toml blocks --corner tt,slow,fast`, model, estimate). Its worst point was the low end of band 20 at fast (0.789 V, 142 MHz/V), 10 % under the limit.

## Cause

C1 of 70 units moved the loop's zero from 182 to 130 kHz at tt, so the loop suppresses less of the VCO's low-offset noise, and the VCO's noise there is the tail current's. The tail filter, 150 kohm and 11 pF, had its pole near 100 kHz, so the bias chain's noise and xrt's own noise passed from the zero up to the crossover, where the loop suppresses the VCO least. At fast, 1 MHz, xrt gave 40 % of the VCO's noise, the bias cell 43 % through the filter and the tail array itself 4 %. The low end of the lock range is the worse one at fast, where the VCO gain and so the crossover are lowest.

## Fix

The tail gate's MIM xcg grows from 0.8 pF to 14 units of the loop filter's C1 unit (30 um by 30 um, 25.5 pF), so 150 kohm and about 36 pF put the pole near 30 kHz. Above the pole the bias chain's noise falls by the square of the capacitance and xrt's by the same, and the resistor and the dc path are unchanged. On the same benches jitter_lock_range read 0.494, 0.453 and 0.659 ps, at the high end at tt and slow and the low end at fast.

A MOS capacitor of the same size (nfet_01v8, 10 um by 2 um, 180 units, about 26 pF in inversion at the tail's gate voltage, under a third of the MIM's area) read 0.495 and 0.463 ps at tt and slow, but the blocks bench's staircase of the lock band at fast stopped with a time step too small as vctrl stepped at 70 ns, and the MIM was kept.

## Cost

The MIM takes 12,600 um2. The tail gate charges in about 100 ns at power-up instead of 30 ns and the bypass settles it in about 20 ns, both well inside the 2 us before the band search's first count. The blocks bench runs the noise estimate at both ends of the lock range as well, 320 to 450 CPU s a corner more, most of it in the two pushing runs.
