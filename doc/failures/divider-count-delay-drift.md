# Divider bench: cycles miscounted and word changes outside their window as the delay to div moved

## Symptom

At the slow corner the divider bench on the extracted divider printed ratio_errors = 1 and then refused its own run, because a word change reached the pins 2.02 ns after div, outside the allowed 0.5 to 2 ns. At commit f309d8d the first cycle of ratio 16 counted 15, and with every ratio asked once (commit e32bdcb) ratio 29 counted 28 (`signoff sim signoff/lysynth.toml divider --corner slow`). The same run with the early change asked 0.9 ns after the predicted edge instead of 0.47 ns, or with the late one asked 1.3 ns after it instead of 1.5 ns, still counted 28 for ratio 29. At typical, mismatch samples 1, 3 and 5 of commit f309d8d refused their runs too, with changes 2.03 ns (sample 1) and 0.47 ns (samples 3 and 5) after div (`--samples 5 --corner tt`).

## Cause

Neither miscount was the divider's. The check counted the input edges of one polarity between div edges, the polarity that stayed farther from every div edge over the whole run. At the slow corner the divider's delay to div moves with the word by up to 0.34 ns (0.9 input periods) over a run, so some div edge came within 12 ps of a rising crossing and another within 1 ps of a falling one. Where the delay shortened by 28 ps over the cycle of 29, that cycle lost a rising crossing at its end, while the falling crossings lay at least 169 ps from both of its div edges and counted 29.

The word changes follow the div edges that the schedule predicts from the first edge, with no word change before it. Div came up to 0.34 ns ahead of those predictions at the slow corner and up to 0.1 ns behind them in the mismatch samples, so a change asked 1.5 ns after a predicted edge reached the pins 2.03 ns after the real one, and one asked 0.47 ns after it reached them 0.46 ns after the real one.

## Fix

Each cycle is counted on the polarity that stays farther from both of its own div edges (`divider.cycle_counts`), since the delay moves by tens of picoseconds within one cycle. The early change is asked 0.55 ns after the predicted edge and the late one 1.4 ns after it. The bench then counts every ratio at the slow corner and in the five mismatch samples at typical, with the changes from 0.54 to 1.88 ns after div in the samples (commit e0dcf04). A unit test moves div by 25 ps a cycle across edges of both polarities, in both directions, and must count every cycle right where one polarity for the whole run does not, and must still find one cycle made a period too long.
