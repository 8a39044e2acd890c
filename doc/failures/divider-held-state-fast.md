# Divider: a held state that its operating point could not reach at the fast corner

## Symptom

The blocks bench cost 2,614 CPU seconds at the fast corner against 856 at typical (`signoff sim signoff/lysynth.toml blocks --corner tt` and `--corner fast`, commit 308d0e3, extracted divider). One transient of its early readings took 14.2 s at fast, of which 12.8 s went into the operating point, against 1.8 s and about 0.3 s at typical. Every deck that holds the divider paid the same at fast, so the VCO, pump, output and loop benches did too.

## Cause

Every deck starts the divider from the state that spice.divider_state() solves once a run folder (200 ns of transient operating point on the divider alone), held with .ic. That state held every divider node, the latches and also the series nodes of the DCVSL stacks and the AC-coupled shifter's nodes, which come out of the 200 ns short of their dc values: at fast a stack node sat at -0.24 V and the shifter's output clk3 at 1.86 V, where its dc solution is near mid-rail. Held there, the operating point took 10 s of gmin stepping. Holding nothing took 3 s, and holding the latches' storage nodes and the cells' outputs alone took 4 s at fast and 0.6 s at typical (one early-reading transient, fast header and state, decks outside the benches).

## Fix

spice.divider_ic() holds only the latches' storage nodes (q1p, q1n, q3n, q4p, q4n, mo, o, ob) and the cells' outputs (out, mod). The latches still start resolved, which is what the held state is for, and the series and shifter nodes find their dc values. A VCO bench deck at fast then took 8.5 s against 17.7 s with every node held.
