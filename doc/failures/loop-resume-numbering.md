# Resumed logic lost its place in the divider sequence

## Symptom

The first transistor run resumed from a settling run at typical stopped with "div rose before 3e-09 s, while the logic was resuming". Its start run showed div high from 2.03 ns to 5.5 ns.

## Cause

The bench wrapper clocks the logic once for each div edge of the settling run, 4 ps apart after its reset, and then hands the clock to div. The transistor divider starts from its operating point and gives a stray edge in its first nanoseconds, which fell inside the fast clocks and was dropped. A div still high when the wrapper handed over gave a further edge. Counting div edges from the end of the fast clocks therefore could not number the aligned edge, and a number off by one misplaces the quantization phase by a whole VCO period.

## Fix

The aligned edge is numbered by matching the words given after each div edge from 40 ns on against the bit-true sequence, taking the match nearest the count of resumed cycles and div edges. Near u = 0.5 the sequence is almost periodic and matches at several places, so a match equally near on both sides is refused. The transistor run then prints word_errors, the words that differ from the bit-true sequence at that number, and row loop_resumed_words holds it to 0.
