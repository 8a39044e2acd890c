# Divider word delay: a straight fit on the word values explains little

## Symptom

The first fit of the divider's word-dependent delay took the div edge's delay as a straight function of the values of the last one to six words, by least squares over 40 cycles at 2.4 GHz (the divider bench on the extracted divider at tt and slow, a version of lysynth/divider.py that was not committed). Its rms residual fell only from 8.2 to 6.9 ps of an 8.75 ps spread at tt and from 13.7 to 13.3 ps of 13.8 ps at slow, and on the modulator's own words it missed by 6.7 and 12.7 ps rms. The first cycles of the run came up to 110 ps late at slow (1563 ps against about 1450 ps later on).

## Cause

The coupled shifters centre on the duty of the two CML cells' outputs, and only the swallows of those two cells, set by p0 and p1, change that duty. The word value mixes these pins with p2 and p3, which act after the shifters, so the fractional mode's 26 and 28 (p0 low) and the spread mode's 23 and 25 (p0 high) pull the delay apart although their values interleave. The centring settles with a time constant of four to five reference cycles (a decay of 0.78 to 0.83 a cycle), so four to six words hold only part of it. A free coefficient for each pin and each of about 14 cycles would need more cycles than the CPU limit of the benches allows. The run starts from the divider's operating point, where the coupling capacitors hold no duty, and leaves it with the same time constant.

## Fix

The fit takes p0 and p1 of each word through a geometric history, a gain for each pin times decay^k for the k-th cycle back. The decay is chosen from 0 to 0.95 by the least rms residual, and the history ends where decay^k falls to 5 %. The start from the operating point enters as one more term that decays the same way. At tt this leaves 2.26 ps rms where a straight fit on the values of the last four words leaves 6.18 ps over the same cycles (`signoff sim signoff/lysynth.toml divider --corner tt`, commit 5bf3450, extracted layout).
