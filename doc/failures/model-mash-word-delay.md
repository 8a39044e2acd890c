# Model: the MASH's noise reaches the div edge through the divider's word delay

## Symptom

With the divider's word-dependent delay in the loop model, the MASH 1-1-1's quantization share at tt rose from 1.18 to 4.08 ps rms and the bound of its fractional spur from -52.0 to -40.2 dBc, while the CIFB's figures moved by under 0.1 dB and 0.05 ps (model, plant file of `signoff sim signoff/lysynth.toml blocks --corner tt` at commit 5bf3450, with and without its divider_word_delay key). The project row mash_quantization, at most 1.5 ps, now misses at tt.

## Cause

The extracted divider's delay follows the pins p0 and p1 of the recent words, with a decay of 0.65 to 0.82 a cycle (doc/blocks.md, Word-dependent delay), not the ratio. The MASH's ratio is noise-shaped, but its eight levels from 21 to 30 move p0 and p1 in nearly every cycle in a pattern that is not shaped, so each div edge moves by several picoseconds of broadband noise, which the loop passes inside its band. The CIFB's two ratios in each mode (26 and 28, 23 and 25) differ in p1 alone and keep p0 still.

## Fix

None. The product ships the CIFB, and the MASH stays a comparison in the model. A MASH would need a divider whose delay does not depend on the recent words, or ratios whose low pins do not move, before any use.
