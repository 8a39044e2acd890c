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

Every analog block is a hand-written SPICE subcircuit in cells/ on the kit's devices. The control logic (start-up sequencer, band search, lock and loss-of-lock detection, APB3 register block, mode select, triangle, modulator and divider word) is synthesisable SystemVerilog in rtl/ (doc/logic.md, register map in doc/registers.md). The loop model in model/ is a sampled z-domain loop in NumPy and SciPy, fitted at each corner to the blocks bench (doc/model.md, doc/blocks.md, doc/noise.md). The divider's first drawing (layout/mmd.py, doc/layout.md) is DRC and LVS clean but is in no bench yet, because its extracted netlist miscounts at the slow corner.

## Results

Every figure below comes from CI run F: `bash .ci/run` in a clean clone with an empty HOME at commit baf27d3, all benches at tt, slow and fast. Bench figures come from transistor-level schematics (no bench holds a drawn layout yet), and the model rows from the z-domain model fitted at the same corner to the blocks bench's schematic runs. The loop rows come from the specification's two-run form: lock_us and hold_us from the settling run (PFD, pump, filter and bias on transistors, the oscillator and dividers as a phase model fitted at the corner), and the others from the transistor run started in lock (doc/loop-run.md). Jitter and phase noise are estimates from simulated sensitivities and device noise (impulse sensitivity function and .noise), never from a noisy transient.

| row | limit | tt | slow | fast | from |
|---|---|---|---|---|---|
| bank_low (GHz) | at most 2.35 | 2.156 | 2.071 | 2.251 | vco bench |
| bank_high (GHz) | at least 2.45 | 2.699 | 2.628 | 2.781 | vco bench |
| band_overlap (MHz) | at least 0 | 90.4 | 86.2 | 89.5 | vco bench |
| band_drift (MHz, project row) | at least 0 | 33.4 | 46.1 | 23.3 | vco bench |
| divider_count (ratios 16 to 31 at 2.7 GHz) | 0 misses | 0 | 0 | 0 | divider bench |
| divider_count_mismatch (5 samples at tt) | 0 misses | 0 in every sample | | | divider bench |
| ref_spur (dBc) | at most -40 | -95.6 | -97.3 | -108.6 | pump bench |
| ref_spur_mismatch (10 samples at tt, worst) | at most -40 | -79.5 | | | pump bench |
| peaking_integer (dB) | at most 2.5 | 1.24 | 0.99 | 1.58 | model |
| peaking_fractional (dB) | at most 2.5 | 1.33 | 1.06 | 1.70 | model |
| jitter (ps rms, estimate) | at most 1.5 | 0.660 | 0.928 | 0.437 | model |
| frac_spur (dBc) | at most -40 | -48.7 | -49.1 | -47.7 | model |
| spread (ppm) | 4300 to 4700 | 4521 | 4524 | 4518 | model |
| peak_reduction (dB, stretch) | at least 15 | 14.93 | 14.95 | 14.90 | model |
| cold_start (us, stretch) | at most 40 | 24.55 | 24.60 | 24.51 | model |
| clock_out_count (project row) | 0 | 0 | 0 | 0 | output bench |
| clock_out_swing (%, project row) | at least 90 | 103.2 | 103.0 | 102.7 | output bench |
| lock_typical, lock (us) | at most 2.5 | 1.565 | 1.535 | 1.575 | loop, settling run |
| hold_typical, hold (us) | at least 1.0 | 1.98 | 2.01 | 1.97 | loop, settling run |
| power (mW; the row holds at tt) | at most 36 | 14.37 | 13.32 | 15.32 | loop, transistor run |
| loop_count (project row) | 0 | 0 | 0 | 0 | loop, transistor run |
| loop_in_lock (ps, project row) | at most 100 | 3.5 | 3.5 | 7.6 | loop, transistor run |
| loop_resumed_words (project row) | 0 | 0 | 0 | 0 | loop, transistor run |
| loop_correction (project row) | at least 1 | 1 | 1 | 1 | loop, transistor run |
| model_agreement (%) | at most 20 | 6.9 | 12.9 | 18.2 | loop, transistor run against the model |
| logic_bench, logic_cases, logic_reset | 0, at least 8, 0 | 0, 15, 0 | | | logic bench (Icarus around the model fitted at tt) |
The flow rows (setup_slack, hold_slack, route_violations, logic_power) and the goal total_power_mw are not built yet and stand in signoff/pending with their reasons, as do the divider's layout and its two faults. The stretch row peak_reduction misses by 0.05 to 0.11 dB at every corner, as a plain triangle was expected to.

| block figure | tt | slow | fast |
|---|---|---|---|
| VCO gain at the lock voltage, settled (MHz/V, loop bench fit) | 162.0 | 176.4 | 143.8 |
| capacitance on vctrl, oscillating tank (pF, loop bench fit) | 2.52 | 2.28 | 2.76 |
| Icp (uA) and Icp R1 (V, pump bench) | 99.1, 0.952 | 81.5, 0.903 | 120.3, 1.000 |
| up/down mismatch at vhold (%, pump bench) | -0.05 | -0.06 | -0.04 |
| worst up/down mismatch of 10 samples (%, blocks bench) | -2.16 | -1.80 | -2.42 |
| UP minus DN switch-gate skew, on and off (ps, pump bench) | 0.1, 7.8 | -2.6, 5.9 | -3.2, 10.0 |
| PFD reset pulse (ps, blocks bench) | 190 | 240 | 151 |
| divider delay to div (ps, divider bench) | 563 | 746 | 430 |
| divider current (mA, divider bench) | 2.14 | 2.20 | 2.13 |
| output path current (mA, output bench) | 2.31 | 2.23 | 2.35 |
| jitter shares: VCO, pump, R1, divider (ps, model, estimate) | 0.43, 0.43, 0.17, 0.14 | 0.69, 0.51, 0.23, 0.20 | 0.10, 0.37, 0.13, 0.12 |
| settling run's final phase error less quantization (ps) | -48.7 | -70.4 | -35.5 |

The VCO's share of the jitter includes the bias cell's flicker noise, which reaches the tank through its tail current and sets the VCO's phase noise below about 5 MHz at typical (doc/noise.md).

Run F took 58 minutes of wall time on 8 cores, while the make target lock-whole ran at low priority on three more processes, against the plan's aim of 30 minutes. CI run G, the same at commit c1d8c38 (which adds the plot entry), gave every figure of run F and SIGNOFF OPEN in 47 minutes, with lock-whole beside it for its first half hour. The loop bench is its longest path (about 27 CPU minutes a corner, 21 of them in the transistor run).

The whole transistor lock from the preset (run W2, `make lock-whole` at commit a25eaa3, 350 reference cycles, every block on transistors, the three corners side by side at low priority beside CI runs F and G) confirms the two-run form at each corner. The model, started from the same preset with the plant of run F's blocks bench at each corner, is set beside it. It was computed by a short script outside the project's benches (doc/loop-run.md).

| corner | lock_us | hold_us | power_mw | count_errors | final phase error (ps) | accepted points | CPU s | model lock_us, final phase error (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.491 | 2.05 | 14.40 | 0 | -52.3 | 456,847 | 3,454 | 1.250, -54.5 |
| slow | 0.951 | 2.59 | 13.35 | 0 | -69.3 | 450,231 | 3,224 | 0.970, -67.8 |
| fast | 1.510 | 2.03 | 15.34 | 0 | -39.8 | 474,594 | 3,815 | 1.440, -44.6 |

![Typical lock transient of run W2: vctrl and the 32-cycle mean phase error](doc/lock_transient.png)

The plot (doc/lock_transient.png, written by `make lock-plot` from run W2's typical folder, schematic transistors) shows the control voltage and the 32-cycle mean phase error from the 1 ns start step. The dotted line is lock_us.

![Bank at typical: 32 bands against vctrl](doc/tuning_curves.png)

![Closed-loop phase noise at 1.2 GHz by source, typical, integer mode](doc/phase_noise.png)

The tuning curves and the phase noise by source (doc/tuning_curves.png and doc/phase_noise.png, written by `python3 -m lysynth plot-blocks` from run F's typical blocks folder) show the bank as the blocks bench measured it and each source's closed-loop share of the estimated phase noise.

## Use

The project needs the sign-off command `signoff` on the PATH, with ngspice 45 (XSPICE and its ivlng library), Icarus Verilog, Verilator, Yosys and the SKY130 PDK in `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on rows listed in signoff/pending, which is the one list of what is not met yet.

Run the whole transistor lock from the preset at tt, slow and fast side by side (about an hour of CPU a corner, three cores), then draw its typical run into doc/lock_transient.png. `make lock-whole LOCK_CORNERS=tt` runs the typical lock alone.

    make lock-whole
    make lock-plot

Run the short block benches once at the crossings of the locked corners (doc/crossings.md), write the typical plant file that the logic bench uses, and draw the tuning curves and phase noise from that run:

    make crossings
    make model-typical
    make blocks-plot

Pass the tests (the unit tests, then `signoff run signoff/lysynth.toml` whole, which fails on SIGNOFF FAIL):

    make test

`.ci/run` installs the pinned Python packages of requirements.txt into .venv and runs `make test`.

## Contents

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block (ports in doc/blocks.md) |
| rtl/ | the control logic, one module a file (doc/logic.md, doc/registers.md) |
| model/ | the z-domain loop model and its typical plant file (doc/model.md) |
| lysynth/ | the benches, `python3 -m lysynth vco`, `divider`, `pump`, `output`, `blocks`, `logic`, `loop`, `plot` and `plot-blocks`, and their measurement code |
| behavioural/ | the divider model that the settling run's phase model drives, compiled with the logic for Verilator; never part of a transistor deck |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the divider's layout script and its configuration, kept out of CI until the extracted divider counts (doc/layout.md) |
| tests/ | unit tests of the RTL, the model, the co-simulation harness and every measurement, the cocotb logic bench, and the faults |
| doc/ | ports, logic, registers, model, noise, loop filter, loop runs, crossings, the design review and the design failures |
