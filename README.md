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

Every figure below comes from transistor-level schematics (no layout is drawn yet), simulated by `signoff` in the runs named under the table. Random jitter and phase noise are not estimated yet.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| bank_low (GHz) | at most 2.35 | 2.156 | 2.073 | 2.249 | A, vco bench |
| bank_high (GHz) | at least 2.45 | 2.694 | 2.625 | 2.775 | A, vco bench |
| band_overlap (MHz) | at least 0 | 89.4 | 85.4 | 88.2 | A, vco bench |
| band_drift (MHz, project row) | at least 0 | 34.1 | 43.1 | 24.7 | A, vco bench |
| divider_count (ratios 16 to 31 at 2.7 GHz) | 0 misses | 0 | 0 | 0 | A, divider bench |
| divider_count_mismatch (5 samples at tt) | 0 misses | 0 in every sample | | | A, divider bench |
| ref_spur (dBc) | at most -40 | -76.3 | -76.2 | -77.0 | A, pump bench |
| ref_spur_mismatch (10 samples at tt, worst) | at most -40 | -73.8 | | | A, pump bench |
| clock_out_count (project row) | 0 | 0 | 0 | 0 | A, output bench |
| clock_out_swing (%, project row) | at least 90 | 103.2 | 103.0 | 102.7 | A, output bench |
| lock_typical, lock at tt (us) | at most 2.5 | 2.211 | 1.094 | 1.374 | B at tt, A at slow and fast |
| hold_typical, hold at tt (us) | at least 1.0 | 0.83, not met | 1.95 | 1.67 | B at tt, A at slow and fast |
| power at tt (mW) | at most 36 | 13.72 | | | B |
| loop_count (project row) | 0 | 0 | 0 | 0 | B at tt, A at slow and fast |
| loop_correction (project row) | at least 1 | | 1 | 1 | A |

Runs: A is a CI run of `bash .ci/run` in a clean clone with an empty HOME, whose typical loop run was stopped by hand. B is the whole transistor loop at typical in the CI run before it (300 reference cycles, 391,910 accepted points, 3,490 CPU seconds), whose commit differed only in the behavioural PFD, which the typical run does not use. Both are described in doc/loop-run.md. At slow and fast the loop figures come from the specification's two-run form: lock_us and hold_us from the behavioural settling run fitted at that corner, and the count and the direction of the correction from 12 reference cycles on transistors alone.

The peaking, jitter, fractional-spur, spread, model-agreement, logic and flow rows are not built yet and stand in signoff/pending with their reasons, as do the divider's layout and the four faults.

| block figure | tt | slow | fast | run |
|---|---|---|---|---|
| VCO gain at the lock band (MHz/V) | 160.5 | 176.1 | 147.8 | A, vco bench |
| VCO current (mA) | 3.10 | 2.98 | 3.07 | A, vco bench |
| Icp R1 (V) | 0.952 | 0.903 | 1.000 | A, pump bench |
| up/down mismatch at vhold (%) | -0.05 | -0.06 | -0.04 | A, pump bench |
| up/down mismatch, 10 samples at tt (%) | -2.44 to +2.26 | | | A, pump bench |
| divider delay to div (ps) | 559 | 741 | 422 | A, divider bench |
| divider current (mA) | 2.15 | 2.21 | 2.13 | A, divider bench |
| output path current (mA) | 2.47 | 2.36 | 2.48 | A, output bench |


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
