# Hold at typical missed by half a picosecond after the step's undershoot

## Symptom

CI at commit 2ca41be, the first on the divider whose cell 3 drives cell 2's mod pair without a shifter, failed the rows hold_typical and hold at tt. settling1 read hold_us = 0.02 with hold_margin_ps = -0.48. The same run had kept its hold by 0.26 ps in CI run AI at 69770d4. The trace was the same to within a picosecond, with lock at 0.460 us and a corrected final value of -39.2 ps. From cycle 33 to cycle 47 the corrected error lay 83 to 100.5 ps below that value, and lock was stamped at cycle 42, two cycles before its deepest point.

## Cause

The loop's undershoot after the 1 ns step left no margin against the hold's 100 ps on single cycles. With the zero of R1 C1 at 182 kHz, 5.4 times below the 0.99 MHz crossover, the loop had 64.2 degrees at tt, and its corrected phase error swung about 100 ps past the final value, some 15 % of the corrected error at the step's first cycles. Lock is judged on 32-cycle means of the raw error and hold on single cycles of the corrected error, so a loop whose undershoot is as deep as the tolerance holds or fails by the few picoseconds that the modulator's filtered quantization phase adds to one cycle. The divider's change of delay moved that cycle by 0.74 ps. The divider was not the cause.

## Fix

C1 is built from 70 units instead of 50 (127 pF at tt), which moves the zero to 130 kHz, 7.6 times below crossover at tt. The crossover stays at 0.989 MHz, because Icp R1 and the VCO gain set it, and the margin rises to 67.0 degrees at tt. The z-domain model at the typical plant gave 14 % less undershoot with 1.2 times C1 and 25 % less with 1.4 times before the change was made. CI run AM at a999d74 read hold margins of 29 to 41 ps at tt, 26 to 72 ps at slow and 28 to 44 ps at fast over the three settling runs. The fault filter_c1_units still builds C1 from 5 units.

## Cost

The lower integral gain suppresses the VCO tail's noise below the zero less, so the jitter estimate rose from 0.739, 0.582 and 1.029 ps to 0.835, 0.630 and 1.185 ps at tt, slow and fast (model), under the row's 1.5 ps. At the low end of the lock range at fast the model reads 1.230 ps against 1.068 ps, and the review's estimate there with the tail filter's noise, 1.47 ps before, scaled to about 1.69 ps, over the 1.5 ps limit, which the larger tail filter repaired (doc/failures/jitter-lock-range-tail-filter.md). The static error on the spread ramp grew by 10 to 20 ps, so settling3, which rises towards its final value to the end of the run, holds by 26 to 36 ps instead of 34 to 50 ps, its end drift at slow reads 12.5 ps against the 15 ps within which lock and hold are printed, and lock at fast moved from 1.400 to 1.660 us.

At a fixed crossover, damping and integral gain trade against each other, and only a higher crossover raises both. A pump 10 % stronger (up and down sources of 88 and 22 um against the references' 80 and 20 um) with C1 of 60 units kept the model's jitter at or under its former figures and put the crossover at 1.08 MHz at tt, but settling2 at slow then missed its hold by 0.77 ps (loop bench at tt, slow and fast on a copy of a999d74 with that change), so it was not kept.
