# Loop bench: the settling run's divider left the RTL's sequence

## Symptom

On the RTL with three product stages, the settling run at tt ended 15.3 ps apart between its last two 100-cycle windows and its corrected phase read +33.8 ps, against -50 to -65 ps before, and the transistor run resumed from it started 52.9 ps from that value. Within each 32-cycle window the phase error less the modulator's quantization phase spread by about 400 ps rms, more than the raw error's 260 ps.

## Cause

The settling run's divider model and logic were one Verilator model built by ngspice's vlnggen. Its ratios, read from the run's div edges, matched `logic.divider_sequence` for six cycles and then left it (236 of 500 cycles differ). The same sources run in Icarus in the same deck followed the sequence in every cycle, and so did Verilator's own `--binary` build under a plain testbench. The RTL before the change showed the same split (171 of 500 cycles in Verilator, none in Icarus), so every earlier settling run subtracted a quantization phase that its divider did not follow. Why vlnggen's model departs was not traced.

## Fix

The divider model and the logic are compiled for Icarus (lysynth/loop.py, compile_digital), the one Icarus simulation that the settling deck holds. At tt the run's 453 ratios then matched the bit-true sequence, the corrected error spread by 5 to 10 ps rms in each window, and the run settled within 5.1 ps at a corrected -49.8 ps. The transistor run resumed from it started 2.5 ps from that value (`signoff sim signoff/lysynth.toml loop --corner tt` on the working tree of the commit that made this change, schematic transistors and the extracted divider).
