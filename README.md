# lysynth

lysynth is a fractional-N clock synthesizer for the main clock of a system on chip, in SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 C). A banked complementary LC VCO at 2.4 GHz drives a four-cell Vaucher multi-modulus divider directly. A tristate PFD and a charge pump, whose off-state node is held by a unity-gain buffer, feed a third-order passive filter. A single-bit third-order CIFB sigma-delta modulator, fed by an 18-bit triangle generator in spread mode, sets the divider ratio once per reference cycle. A CML buffer and a TSPC divide-by-two give the 1.2 GHz CMOS clock.

```
ref 100 MHz --> PFD --> charge pump --> loop filter --vctrl--> LC VCO (5-bit bank) --+--> CML buffer --> TSPC /2 --> output buffer --> clk_out
                 ^                                                  2.4 GHz         |                                                1.2 GHz, 200 fF
                 |                                                                  |
                 +---- div <-- Vaucher divider 16 to 31 (CML, CML, DCVSL, DCVSL) <--+
                        |                ^ p[3:0]
                        +--> triangle --> CIFB modulator --> word register   (SystemVerilog, clocked by div)
```

| mode (code) | reference | N | VCO | output |
|---|---|---|---|---|
| integer (1x) | 100 MHz | 24 | 2400 MHz | 1200 MHz |
| fractional (01) | 90 MHz | 26.667, toggling 26 and 28 | 2400 MHz | 1200 MHz |
| spread (00) | 100 MHz | 24.000 to 23.892, toggling 23 and 25 | 2400 to 2389.2 MHz | 1200 to 1194.6 MHz |

This release closes the whole loop on first-cut transistors. Every analog block is a hand-written SPICE subcircuit in cells/ on the kit's devices, and the logic that acts during the run (triangle, modulator and divider word register) is synthesisable SystemVerilog in rtl/, co-simulated in ngspice through d_cosim and Icarus. Nothing is drawn yet.

## Results

Every figure below comes from transistor-level schematics (no layout is drawn yet), simulated by `signoff` in run D: `bash .ci/run` in a clean clone with an empty HOME at commit 7848ff7. The loop rows come from the specification's two-run form at every corner: lock_us and hold_us from the settling run (PFD, pump, filter and bias on transistors, the oscillator and dividers as a phase model fitted at the corner), and the others from the transistor run started in lock (doc/loop-run.md). Random jitter and phase noise are not estimated yet.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| bank_low (GHz) | at most 2.35 | 2.156 | 2.071 | 2.251 |
| bank_high (GHz) | at least 2.45 | 2.699 | 2.628 | 2.781 |
| band_overlap (MHz) | at least 0 | 90.4 | 86.2 | 89.5 |
| band_drift (MHz, project row) | at least 0 | 33.4 | 46.1 | 23.3 |
| divider_count (ratios 16 to 31 at 2.7 GHz) | 0 misses | 0 | 0 | 0 |
| divider_count_mismatch (5 samples at tt) | 0 misses | 0 in every sample | | |
| ref_spur (dBc) | at most -40 | -77.7 | -76.9 | -79.2 |
| ref_spur_mismatch (10 samples at tt, worst) | at most -40 | -76.4 | | |
| clock_out_count (project row) | 0 | 0 | 0 | 0 |
| clock_out_swing (%, project row) | at least 90 | 103.2 | 103.0 | 102.7 |
| lock_typical, lock (us, settling run) | at most 2.5 | 1.595 | 1.595 | 1.595 |
| hold_typical, hold (us, settling run) | at least 1.0 | 1.95 | 1.95 | 1.95 |
| power (mW, transistor run; the row holds at tt) | at most 36 | 14.35 | 13.30 | 15.30 |
| loop_count (project row) | 0 | 0 | 0 | 0 |
| loop_in_lock (ps, project row) | at most 100 | 3.0 | 5.5 | 10.3 |
| loop_resumed_words (project row) | 0 | 0 | 0 | 0 |
| loop_correction (project row) | at least 1 | 1 | 1 | 1 |

The peaking, jitter, fractional-spur, spread, model-agreement, logic and flow rows are not built yet and stand in signoff/pending with their reasons, as do the divider's layout and the four faults.

| block figure | tt | slow | fast |
|---|---|---|---|
| VCO gain at the lock voltage, settled (MHz/V, loop bench fit) | 162.0 | 176.4 | 143.8 |
| capacitance on vctrl, oscillating tank (pF, loop bench fit) | 2.52 | 2.28 | 2.76 |
| VCO current (mA, vco bench) | 3.39 | 3.20 | 3.44 |
| Icp R1 (V, pump bench) | 0.952 | 0.903 | 1.000 |
| up/down mismatch at vhold (%, pump bench) | -0.05 | -0.06 | -0.04 |
| up/down mismatch, 10 samples at tt (%, pump bench) | -2.16 to +1.05 | | |
| divider delay to div (ps, divider bench) | 559 | 740 | 426 |
| divider current (mA, divider bench) | 2.14 | 2.20 | 2.13 |
| output path current (mA, output bench) | 2.31 | 2.23 | 2.35 |

Run D took 35 minutes of wall time on 8 cores, while the make target lock-whole ran at low priority on three more processes.

The whole transistor lock from the preset (run W, `make lock-whole` at commit e421324, 350 reference cycles, every block on transistors) confirms the two-run form at each corner:

| corner | lock_us | hold_us | power_mw | count_errors | final phase error (ps) | accepted points | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 1.481 | 2.06 | 14.37 | 0 | -106.1 | 456,199 | 3,209 |
| slow | 1.081 | 2.46 | 13.33 | 0 | -133.9 | 450,063 | 3,102 |
| fast | 1.500 | 2.04 | 15.32 | 0 | -84.2 | 473,331 | 3,616 |

![Typical lock transient of run W: vctrl and the 32-cycle mean phase error](doc/lock_transient.png)

The plot (doc/lock_transient.png, written by `make lock-plot` from run W's typical folder, schematic transistors) shows the control voltage and the 32-cycle mean phase error from the 1 ns start step. The dotted line is lock_us.


## Use

The project needs the sign-off command `signoff` on the PATH, with ngspice 45 (XSPICE and its ivlng library), Icarus Verilog, Verilator, Yosys and the SKY130 PDK in `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on rows listed in signoff/pending, which is the one list of what is not met yet.

Run the whole transistor lock from the preset at tt, slow and fast side by side (about an hour of CPU a corner, three cores), then draw its typical run into doc/lock_transient.png. `make lock-whole LOCK_CORNERS=tt` runs the typical lock alone.

    make lock-whole
    make lock-plot

Pass the tests (the unit tests, then `signoff run signoff/lysynth.toml` whole, which fails on SIGNOFF FAIL):

    make test

`.ci/run` installs the pinned Python packages of requirements.txt into .venv and runs `make test`.

## Contents

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block (ports in doc/blocks.md) |
| rtl/ | the divider-word logic (doc/logic.md) |
| lysynth/ | the benches, `python3 -m lysynth vco`, `divider`, `pump`, `output`, `loop` and `plot`, and their measurement code |
| behavioural/ | the divider model that the settling run's phase model drives, compiled with the logic for Verilator; never part of a transistor deck |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the RTL, the co-simulation harness and every measurement |
| doc/ | ports, logic, loop filter, loop runs, the design review and the design failures |
