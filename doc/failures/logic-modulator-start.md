# Logic: modulator start after the products were registered

## Symptom

With the coefficient products registered two cycles ahead of the integrators, the bit-true reference showed the first integrator reaching 74,712,322 from reset at u = 0.2, over half of its 28 bits (67,108,864), and tests/test_rtl.py failed. With that fixed, the logic bench's mode_write_locked case failed its range rule after the switch from integer back to spread mode, at 1201.56 MHz for the 64-cycle mean.

## Cause

For the first two cycles after reset or enable the product registers still held the terms of u = 0, so the integrators ran on an error of -v alone. After the first fix the integrators stayed cleared for those two cycles, but the word register then took base + 2 v with v = 1 from a cleared third integrator, so three cycles in a row asked for 25 where 24 had been running.

## Fix

The enable goes through the same two registers as the products, so the integrators start on the terms of the new word, and the word register keeps the integer ratio 24 until the integrators run (cifb_modulator's running output). lysynth/logic.py follows both, and the mean that the model subtracts as quantization is taken from the word in the integrators, two cycles behind u.
