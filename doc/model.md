# Loop model

The loop model (model/ at the repository root) is a sampled loop in NumPy and SciPy that steps once per divider cycle. Its tristate PFD and charge pump act on edge times, its third-order filter with the varactor load is solved exactly between charge packets, and its oscillator phase is integrated exactly over each cycle. The divider ratios come from the project's bit-true triangle, modulator and divider word (lysynth/logic.py), imported and run as they stand, never copied. Every parameter comes from a plant file that the blocks bench measures at the corner being judged.

## Plant file

The plant file is JSON in SI units, read by `Plant.load(path)` or `Plant.from_dict(data)`. A missing file, text that is not JSON, a missing key, a value that is not a finite number, a grid that does not rise or a table of the wrong length raises `PlantError`.

| key | contents | use in the model |
|---|---|---|
| corner, vdd, temp | corner name, supply, temperature | temp sets the filter resistors' thermal noise |
| filter | r1, c1, c2, r3, c3 | node equations of the filter |
| pump | up, down and leakage current against the pump output voltage, up and down as the dc curves (dc_up, dc_down) times the measured charge ratio into the filter (charge_vctrl, charge_ratio) | charge packets, linearly interpolated at the in node's voltage |
| pulse | reset (PFD reset pulse), skew (UP minus DN turn-on delay) | width and timing of the current pulses |
| mismatch | benched, worst_sample, samples | fractional-spur runs |
| vco | frequency of each of the 32 bands and the load on vctrl, against vctrl | oscillator (cubic spline, straight at the end slopes beyond the grid) and C3 load |
| vhold, window | hold voltage and control-voltage window | band search, lock range and the band-step sweep |
| divider_delay | VCO edge to div edge | not used by the loop, because a constant delay only shifts the phase error |
| divider_word_delay (optional) | pins, their means and the coefficients of the divider's word-dependent delay | time of each div edge at the PFD |
| noise | VCO (with its tail part), pump, bias, divider and buffer noise densities against offset | jitter integral |
| reference | crystal phase noise at 10 kHz and its floor (optional) | jitter integral |

The noise section of `lysynth.noise.measure()` also holds vco_tail_dbc, the part of vco_dbc that comes through the tail-current pushing, and pushing, the VCO bench's pushing figures with K in Hz/A (hz_per_amp). The two keys come together. vco_tail_dbc must lie on the offsets and nowhere above vco_dbc, and pushing must hold supply_hz_per_v, tail_hz_per_pct, tail_amps, hertz and hz_per_amp, with a positive tail current and a pushing other than zero. A section with neither key, such as the hand-written plant below or model/typical.json, which was written before the tail path, is read as before, and its VCO noise counts whole under vco. The loop runs and the logic bench take no noise, so model/typical.json was not regenerated.

A plant refuses a pump whose up and down currents are not its dc curves times the charge ratio, because a loop run on the dc currents is 1.2 to 1.3 times too strong (doc/loop-filter.md, section "Charge into the filter"). `with_mismatch(m)` scales the up and down currents so that their mismatch at vhold becomes m, `scaled_pump(k)` scales the pump, `with_load(c)` adds capacitance on vctrl and `shifted_bands(f)` moves every band by f.

tests/cases/plant_typical.json is a design-value plant, hand-written from the figures of the Release 1 runs, and not measured. Icp is 99 uA, written as its charge into the filter (a charge ratio of 1), with a mismatch of -0.05 % at vhold (worst sample -2.16 %, and +1.05 %), R1 9.61 kOhm, C1 90.9 pF, C2 0.49 pF, R3 2.0 kOhm, C3 0.49 pF, the reset pulse 175 ps, the skew 0, and the divider delay 559 ps. The bands follow f = fb + 69.1 MHz (fb / 2.4 GHz)^3 tanh((vctrl - 0.85 V) / 0.427 V), with fb from a 1 nH coil on 3.656 pF plus 51.7 fF a band code. That puts band 14 at 2400 MHz at 0.82 V with 162 MHz/V, band 0 at 2699 MHz at 1.25 V and band 31 at 2156 MHz at 0.45 V. The load on vctrl falls from 2.92 pF at 0.45 V through 2.33 pF at 0.85 V to 1.74 pF at 1.25 V. No Release 1 run gave noise densities or leakage, so these are assumed: VCO -110 dBc/Hz at 1 MHz with a 200 kHz flicker corner and a -150 dBc/Hz floor, pump 7.7e-25 A^2/Hz with a 1 MHz flicker corner (30 % of it bias), divider 5e-35 s^2/Hz, buffer -158 dBc/Hz at 1.2 GHz, and a leakage of 20 pA at 0.45 V falling linearly through zero at vhold.

## Time-domain loop

`Loop(plant, reference_hz, band, state=None)` holds the filter nodes (in, C1, vctrl), the PFD flops, the oscillator's cycle count since the last div edge, and the reference edge times. `step(ratio)` runs one divider cycle of `ratio` oscillator cycles and returns its phase error, the div edge time minus the time of the ref edge paired with it (s, positive when div is late). The k-th div edge since the pump was enabled is paired with the k-th ref edge, so a cycle slip shows as an error beyond one reference period.

A ref edge sets UP and a div edge sets DN. An edge that finds its flop already set is lost, which gives the PFD its frequency detection. Once both flops are set, they clear after the reset pulse. The UP current follows its flop by the skew (a negative skew delays DN instead). Between these events the pump current i into node in is constant, and the node voltages obey

    C2 dv_in/dt = i - (v_in - v_c1)/R1 - (v_in - vctrl)/R3
    C1 dv_c1/dt = (v_in - v_c1)/R1
    C3' dvctrl/dt = (v_in - vctrl)/R3,   C3' = C3 + Cv(vctrl)

The network has no path to ground, so one eigenvalue is zero. In the eigenbasis each mode z obeys z' = lambda z + b i, and a segment of length tau needs exp(lambda tau), (exp(lambda tau) - 1)/lambda and (exp(lambda tau) - 1 - lambda tau)/lambda^2, the last giving the exact integral of vctrl. The oscillator frequency is linearised about vctrl at the start of each cycle, f = f(v0) + Kvco(v0) (vctrl - v0), so the cycle count over a segment is exact for that line, and the div edge is found by Newton's method on it. Pump currents are taken at the in node's voltage at the start of each segment, and Cv at vctrl's voltage at the start of each cycle, rounded to 0.1 fF so that the eigenvectors can be reused.

| control | action |
|---|---|
| `state` | `State(phase_error, v_in, v_c1, vctrl, frequency_offset)` at the last div edge; the offset (Hz) is added to the band curve, to carry a fitted oscillator's drift |
| `hold(on)` | ties every filter node to vhold, as during band search |
| `pump(on)` | disables the PFD and pump, or enables them and restarts the edge pairing |
| `shift_reference(t)` | moves every later ref edge earlier by t, which raises the phase error |
| `set_reference(f)`, `set_band(b)` | change the reference frequency or the band from the next edge |
| `realign()` | pairs the last div edge with its nearest ref edge, as a lock detector that restarts its count after a slip does |
| `sample(interval)` | records the oscillator's cycle count at a fixed interval, for spectra |

`simulate(plant, reference_hz, band, ratios, state=None, phase_step=0.0, frequency_step=0.0)` returns the phase error, vctrl at each div edge and the mean oscillator frequency of each cycle. The phase step moves the ref edges after the start earlier, and the frequency step raises the reference frequency.

`agreement(model_errors, transistor_errors)` is the model_agreement figure. Both sequences start at the first cycle after the step and are referred to the same pre-step value. They are cut into 8-cycle means, and the figure is the rms difference of the means over the rms of the transistors' own means, in percent.

## Divider word delay

The extracted divider's delay to div moves with the words of the last cycles, by a few picoseconds at tt and up to tens at slow (doc/blocks.md, Word-dependent delay). The plant key divider_word_delay holds the blocks bench's fit of that movement as pins, their means and coefficients. With the key, each div edge reaches the PFD at

    t_div[n] = t_vco[n] + sum over k and b of c[k][b] (p_b(N[n - k]) - m_b) - least

where t_vco[n] is the VCO edge that ends the count of cycle n, p_b(N) is pin b of the word that sets ratio N (N = 16 + 8 p3 + 4 p2 + 2 p1 + p0), m_b is that pin's mean over the fitted words, and c[k][b] is the coefficient of pin b from k cycles back. The ratios are those that the modulator hands the loop, so the fractional spur, the spread runs, the peak reduction, cold start and the quantization share all see the words that the divider would be given. The least value of the sum over all pins is taken off, so that every div edge follows its own VCO edge, and the constant delay (divider_delay) is left out as before, since both only shift the phase error. Ratios before the first cycle and the ideal divider's 26.667 of the quantization share take the means. The loop schedules the div edge as one more event after the count ends, and the phase error that `step` returns is taken at that edge. A plant without the key, such as model/typical.json, runs exactly as before.

| key | contents |
|---|---|
| bits | the pins of the fit, distinct, from 0 to 3 (the blocks bench writes 0 and 1) |
| reference | each pin's mean over the fitted words, from 0 to 1 |
| coefficients | 1 to 64 rows, one a cycle back and the own cycle first, each holding one value a pin (s), every value under 1 ns |

The figures below are model figures on the plant file of the blocks bench at tt (`signoff sim signoff/lysynth.toml blocks --corner tt`, commit 5bf3450, every block on transistors and the divider from its extracted layout), printed by that run with the fit and by `python3 -m model PLANT` at the same commit on a copy of the file without the key.

| figure at tt (model) | without the fit | with the fit |
|---|---|---|
| frac_spur, worst of seven runs (dBc) | -48.82 | -48.75 |
| fractional spur, benched mismatch (dBc, at 29.998 MHz) | -50.71 | -50.65 |
| CIFB quantization share (ps rms, estimate) | 10.94 | 10.99 |
| spread (ppm) | 4520.7 | 4520.7 |
| peak reduction (dB) | 14.93 | 14.93 |
| cold start (us) | 24.53 | 24.53 |
| MASH fractional spur (dBc, bound of the highest floor, no tone) | -52.04 | -40.19 |
| MASH quantization share (ps rms, estimate) | 1.18 | 4.08 |

The CIFB's figures hardly move. Both of its ratios in a mode differ in p1 alone, so the div edge carries a pattern of a few picoseconds at the modulator's own tones, which the loop's attenuation at 30 MHz leaves 0.06 dB under the tone the modulator makes. The MASH's eight levels move p0 and p1 in nearly every cycle, and the delay follows the pins and not the ratio, so its noise shaping does not carry over to the div edge. The edge then carries a few picoseconds of broadband noise, which the loop passes in its band, and the MASH loses most of its margin on the CIFB (doc/failures/model-mash-word-delay.md). The model's runs took 36.8 CPU seconds with the fit in the blocks bench, and the fit's own runs are given in doc/blocks.md.

## Figures

| figure | function | how it is found |
|---|---|---|
| peaking | `linear.worst_peaking(plant, reference_hz, n)` | the largest of \|G/(1+G)\| at both ends of the reachable lock range |
| phase margin, crossover | `linear.phase_margin(...)` | at \|G\| = 1 |
| jitter | `noise.jitter(plant)` | integral of every source's phase noise at 1.2 GHz from 10 kHz to 20 MHz, integer mode |
| fractional spur | `spectrum.frac_spur_dbc(plant, mismatch)` | largest tone of a 90 MHz run at N = 26.667 |
| spread | `spectrum.spread_ppm(plant)` | depth of a spread-mode run over three triangle periods |
| peak reduction | `spectrum.peak_reduction_db(plant)` | peak power in 100 kHz, integer mode over spread mode |
| cold start | `search.cold_start_us(plant, mode)` | power-up to lock, band search included |
| band-step sweep | `search.r1_check(plant)` | cold start with the target at 10 places within one band step |
| MASH figures | `mash.figures(plant, runs)` | the MASH's fractional and spread runs in the same loop (MASH 1-1-1 below) |
| quantization share | `mash.quantization_ps(phase, ideal, rate)` | rms jitter from 10 kHz to 20 MHz of a modulator's run less an ideal divider's run |

The open-loop gain is

    G(s) = Icp Kvco Zv(s) exp(-s T/2) / (N s)

where Zv is the transimpedance from the pump's current into node in to vctrl, with C3 plus the varactor load, and exp(-sT/2) the PFD's sampling delay. Icp is the mean of the up and down currents and Kvco the band's slope at the lock voltage. The band search leaves the band nearest the target at vhold, to within half a band step plus one count of its 256-cycle count (the target over 256), so the lock voltage lies where the band's curve sits that far either side of its own vhold frequency. Peaking is judged at both ends with the load and gain of each end, for 100 MHz at N = 24 and 90 MHz at N = 26.667.

Jitter is an estimate from simulated sensitivities and device noise, because no noise enters a transient run. Each source's single-sided density reaches the oscillator through its own transfer. VCO noise is shaped by 1/(1+G), and its part through the tail-current pushing is reported as a source of its own (vco_tail). Pump and bias current noise and the thermal noise 4kTR of R1 and R3 reach vctrl through the filter and then the oscillator's 2 pi Kvco/s, closed by 1/(1+G). Divider timing noise and the reference, a 100 MHz crystal of -140 dBc/Hz at 10 kHz falling 10 dB a decade to -160 dBc/Hz from 1 MHz and multiplied by N^2, pass through G/(1+G). The buffer's noise adds at the output. The function returns the total and each source's share in ps rms.

The fractional spur comes from a 16,384-cycle run after 2000 settling cycles, with the oscillator's cycle count sampled four times a reference period. Sampled only at div edges, the pump's ripple at 60 MHz folds onto the 30 MHz tone and read 2.4 dB high (doc/failures/model-spur-folding.md). A flat-top spectrum of half the oscillator's phase gives the level of each bin, and a tone is a bin 15 dB above the median of the 129 bins around it, because the modulator's shaped noise fills every bin at offsets of 1 to 10 MHz. Where no bin qualifies, the highest median plus 15 dB is returned as a bound. `frac_spur_cases` runs the benched and the worst-sample mismatch, then five LFSR seeds and integrator start states with the worst-sample mismatch.

The spread comes from a spread-mode run of 9520 cycles, three whole triangle periods. The mean oscillator frequency over each run of 1024 cycles is exact, because it counts whole cycles between div edges, and its noise falls as 1/1024 because the loop holds the phase. The same average rounds the triangle's corners, and the loss that it gives on the mean ratios asked for is added back. Peak reduction compares the largest power that a Gaussian 100 kHz filter passes from exp(j phase) at 1.2 GHz in a spread-mode run with the same from an integer-mode run, both 9520 cycles.

Cold start follows the logic's band search and lock detector (rtl/band_search.sv, rtl/lock_detect.sv). It waits 2 us for the bias and then searches with the pump off, vctrl held at vhold and the triangle parked at its middle. The search starts at code 16 and decides each bit, MSB first, by counting div edges over 256 reference cycles after 24 cycles for the tank to settle, and moves the band one cycle after each count, as the logic does when it judges the registered count. A count of 256 or more keeps the bit, because the frequency falls as the code rises. The chosen code is counted again, then its neighbour across the target, and the neighbour is kept only when its count is strictly nearer 256. A search that ends at code 0 or 31 more than 2 counts from 256 raises `CalibrationFailure`. After release the detector restarts whenever the sampled difference of div and ref edges moves, which the model sees as the phase error leaving half a reference period about its pairing (doc/failures/model-lock-after-slip.md). Its windows start at a zero crossing of the phase error, or after 512 cycles on one side, and lock follows 4 windows of 64 cycles with no move. A loop that does not lock within 20 us is searched again, and a second failure raises `CalibrationFailure`.

`python -m model PLANT [--r1]` prints every figure of a plant file as "name = value" lines with the CPU time of each.

## MASH 1-1-1

A MASH 1-1-1 (model/mash.py) is run in the same loop as the CIFB, on the same plant, pump, filter and oscillator, as a comparison. The product ships the CIFB, so the MASH exists in the model alone and has no RTL. Three 18-bit accumulators are cascaded, each taking the residue of the one before, and the cancellation network forms

    y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3

from their carries, so that the quantization error of the third stage leaves through (1 - z^-1)^3 and y takes the eight values -3 to +4. The ratio that the mode's word asks for, 26 + 2 (87381) / 2^18 in fractional mode and 23 + 2u / 2^18 from the triangle of lysynth/logic.py in spread mode, is split into an integer part and an 18-bit fraction, and the divider ratio is the integer part plus y. At the triangle's top (u = 131072) the fraction is 0 and the integer part 24. `MashRatios(mode, seed, states)` hands these ratios to the loop as `Ratios` does for the CIFB.

The first stage takes the same dither as the CIFB, one input LSB (+1 or -1 on the 18-bit word) from an LFSR of the CIFB's polynomial and seed (x^23 + x^18 + 1, 0x2AAAAA). The dithered word is saturated to 0 to 2^18 - 1, so that every carry stays 0 or 1, and words 0 and 2^18 - 1 keep a bias of half an LSB. The dither enters with the word and is passed unshaped, as the CIFB's is.

| figure | name | how it is found |
|---|---|---|
| fractional spur | mash_frac_spur_dbc | as frac_spur, over the benched and worst-sample mismatch only, with the bins within five bins (the flat-top window's main lobe) of every multiple of 90 MHz left out |
| spread | mash_spread_ppm | as spread, from a 9520-cycle spread-mode run |
| divider range | mash_divider_low, mash_divider_high | lowest and highest ratio of the two fractional runs and the spread run |
| quantization share | mash_quantization_ps, cifb_quantization_ps | from the benched-mismatch fractional run of each modulator (below) |

With the MASH the only tone above the floor is the pump's ripple at 90 MHz, which is not a fractional spur, so its harmonics are left out (doc/failures/model-mash-reference-tone.md). Where no tone is left, the figure is the highest floor plus 15 dB, a bound. The five seeds and start states of frac_spur are not run for the MASH, to keep its runs under 30 CPU seconds a corner. The CIFB's divider range comes from its benched fractional run and its spread run.

The quantization share is an estimate from the model. No device noise enters a transient run of the model, so the phase of a fractional-mode run holds only the modulator's quantization noise as the loop leaves it, shaped by the loop's own nonlinearity (the pump's mismatch and the varactor load), and the pump's periodic ripple. The share is the 1.2 GHz phase of the benched-mismatch run of frac_spur, sampled four times a reference period, less the phase of the same loop with an ideal divider that counts exactly 26 + 2 (87381) / 2^18 every cycle. Once settled, the ideal run repeats every reference period, so it records only 64 cycles after the same 2000 settling cycles, fails unless the periods of its second half agree within 1e-4 rad, and its last period is repeated under the modulator's run. The difference, less its straight line, gives a one-sided Hann periodogram, which is summed from 10 kHz to 20 MHz and divided by 2 pi 1.2 GHz, the band and scale of the jitter row. The ideal run repeats at the reference rate, so it removes only the static phase and the pump's ripple at 90 MHz and its harmonics, and its share in the band is nil. The share adds in power to the device noise of the jitter row, which is judged in integer mode, where no modulator runs.

The blocks bench prints the MASH's figures, both quantization shares and mash_cpu_seconds after the model's own figures, and `python3 -m model PLANT` prints them too. The project rows mash_frac_spur, mash_spread, mash_divider_low, mash_divider_high, mash_quantization and cifb_quantization in signoff/lysynth.toml hold them to the limits of the CIFB's rows for the same figure (frac_spur, spread, the divider's 16 to 31 and jitter).

## Results

The model's rows on the plant files that the blocks bench of CI run AO wrote at each corner (commit 7abfe27, C1 of 70 units, the VCO's tail filter at 150 kohm and 36 pF, every block on transistors and the divider from its extracted layout, the pump scaled by its measured charge ratio), and the peaking rows on the loop-gain bench's plant of the same run. Jitter and the quantization shares are estimates.

| figure | tt | slow | fast |
|---|---|---|---|
| peaking, integer and fractional (dB) | 0.93, 1.01 | 0.73, 0.79 | 1.20, 1.29 |
| crossover (MHz) and margin (deg) at the nominal lock voltage | 0.992, 67.0 | 1.043, 66.9 | 0.957, 66.8 |
| jitter, integer mode (ps rms) | 0.476 | 0.445 | 0.642 |
| its shares: VCO tail and bias, VCO ISF path, pump, R1, R3, divider (ps rms) | 0.371, 0.089, 0.174, 0.171, 0.078, 0.087 | 0.216, 0.099, 0.222, 0.225, 0.102, 0.133 | 0.597, 0.080, 0.132, 0.131, 0.060, 0.071 |
| jitter at the worse end of the lock range (ps rms) | 0.494 | 0.453 | 0.659 |
| fractional spur, seven runs (dBc) | -49.04 | -49.67 | -48.08 |
| spread (ppm) | 4526.7 | 4530.7 | 4523.0 |
| peak reduction (dB) | 14.96 | 14.96 | 14.96 |
| cold start (us) | 24.59 | 24.62 | 24.28 |
| CIFB and MASH quantization shares (ps rms) | 11.00, 3.12 | 10.86, 3.42 | 11.33, 2.17 |

In CI run AM, against run AI with C1 of 50 units, the jitter rose by 13 to 15 % and the peaking fell by 0.27 to 0.46 dB, because the larger C1 lowers the loop's integral gain (doc/failures/loop-hold-undershoot.md). The tail filter's pole was then moved from about 100 kHz to 30 kHz, and the jitter now counts the filter resistor's thermal noise and is taken at both ends of the lock range as well (doc/noise.md, Lock range).

Model, hand-written design-value plant (tests/cases/plant_typical.json), from `python -m model tests/cases/plant_typical.json --r1` with lysynth/logic.py as it stood with the dither at one LSB of the 18-bit input word. CPU times are single-thread on this machine.

| figure | value | CPU |
|---|---|---|
| peaking, 100 MHz, N = 24 (worst end, 0.746 V) | 1.26 dB, crossover 0.93 MHz, margin 64.6 deg | under 0.1 s |
| peaking, 90 MHz, N = 26.667 (worst end, 0.746 V) | 1.35 dB, crossover 0.84 MHz, margin 64.7 deg | under 0.1 s |
| jitter, integer mode | 0.574 ps | under 0.1 s |
| fractional spur, benched and worst-sample mismatch | -50.3 dBc at 30.0 MHz | about 6 s a run |
| fractional spur, five seeds and start states | -48.3 to -50.9 dBc at 30.0 MHz | 42 s for all seven runs |
| spread | 4521 ppm, top +9.8 ppm from 2400 MHz | 3 s |
| peak reduction | 14.9 dB | 6 s |
| cold start, spread mode | 24.6 us (search done at 21.6 us, band 15) | 0.1 s |
| band-step sweep, 10 places, one triangle period each | vctrl 0.782 to 0.960 V, spread 4514 to 4519 ppm, cold start 24.2 to 24.7 us | 13 s |

| jitter source | share (ps rms) |
|---|---|
| VCO | 0.480 |
| pump | 0.204 |
| bias | 0.134 |
| filter R1 | 0.172 |
| filter R3 | 0.079 |
| divider | 0.010 |
| buffer | 0.011 |
| reference | 0.055 |

The jitter figures rest on the assumed noise densities above and show only that the integral works. The hand-written plant has no tail split, so its vco_tail share is nil. A 1 ns phase step from lock crosses zero after 31 cycles (0.31 us) and undershoots to -131 ps. In fractional mode the modulator's shaped noise, left by the loop, is about -91 dBc/Hz at 1.2 GHz near 7 MHz, and the phase of the noise-free model integrates to 11.2 ps rms from 10 kHz to 20 MHz. The jitter row is judged in integer mode only.

## Modulator comparison

The figures below are model figures on the plant files that the blocks bench of CI run N wrote at each corner (commit 2681a75, every block on transistors and the divider from its extracted layout, build/signoff/lysynth/spec/blocks/CORNER/plant.json of that run), printed by `python3 -m model PLANT` at commit 005913a. Both modulators run in the same loop on the same plant. The CIFB's fractional spur is given both as the frac_spur row takes it, over seven runs, and over the two runs that the MASH's figure takes.

| row | limit | tt CIFB | tt MASH | slow CIFB | slow MASH | fast CIFB | fast MASH |
|---|---|---|---|---|---|---|---|
| fractional spur, seven runs (dBc) | at most -40 | -48.52 | | -49.17 | | -47.42 | |
| fractional spur, benched and worst-sample mismatch (dBc) | at most -40 | -50.5 | -51.99 (bound) | -51.1 | -53.22 (bound) | -49.4 | -51.38 (bound) |
| MASH fractional spur, benched mismatch alone (dBc) | | | -57.6 (bound) | | -58.0 (bound) | | -56.7 (bound) |
| quantization share (ps rms, estimate) | at most 1.5 | 11.198 | 1.220 | 10.936 | 1.162 | 11.748 | 1.334 |
| divider range | 16 to 31 | 23 to 28 | 21 to 30 | 23 to 28 | 21 to 30 | 23 to 28 | 21 to 30 |
| spread (ppm) | 4300 to 4700 | 4520.9 | 4516.2 | 4524.3 | 4519.8 | 4518.4 | 4513.3 |

The MASH is better for the fractional spur. The CIFB's single-bit output repeats a period-3 pattern at 2/3, and its fref/3 tone at 30 MHz stands more than 15 dB over the floor around it. The MASH's eight levels and its dither leave no tone over its floor, so its figure is the bound of its highest floor, 1.5 to 2.1 dB under the CIFB's tone over the same two runs. That bound rises by 4.7 to 5.6 dB from the benched to the worst-sample mismatch, while the CIFB's tone moves by under 0.1 dB. The pump's up/down mismatch makes its charge a nonlinear function of the phase error and folds the MASH's large noise near half the reference rate down to low offsets (its highest floor at tt rises from -72.6 to -67.0 dBc a bin), so the MASH's margin depends on the pump's match and the CIFB's does not.

The MASH is better for the quantization share, by 19 dB. To keep a single-bit loop stable, the CIFB's noise transfer has its poles at 0.669 and 0.766 +- 0.277j (lysynth/logic.py), which by the transfers' own arithmetic give it 25 to 27 dB more gain than (1 - z^-1)^3 up to 5 MHz and 13 dB more at 10 MHz. Its two-level quantizer also steps by 2 in the ratio where the MASH steps by 1. Above 17.5 MHz the MASH's noise transfer is the larger (by 14.5 dB at 45 MHz), and the loop filter removes most of it. The CIFB's share is 7 to 8 times the 1.5 ps that the jitter row allows in integer mode, so in fractional mode the product's jitter is set by its modulator (signoff/pending, cifb_quantization).

The CIFB is better for the divider range. It asks for two ratios in each mode (23 and 25, 26 and 28), while the MASH spans eight about the integer part and its runs reached 24 to 30 in fractional mode and 21 to 27 in spread mode. Both stay inside 16 to 31, the MASH with one count to spare at the top in fractional mode. The MASH's step between successive ratios can reach 7. The plant files of run N hold no fit of the divider's word-dependent delay, and with the blocks bench's fit the MASH's share at tt reads 4.08 ps (Divider word delay).

Neither is better for the spread. Both run the same triangle through the same loop and read within 5.1 ppm of each other, at least 175 ppm inside either limit. The CIFB reads 4.5 to 5.1 ppm more, which its larger noise on the 1024-cycle means (about 1.5 ppm rms from 11 ps over 10.24 us) can give by moving their extremes outward.

The MASH's runs added 21.9 to 23.3 CPU seconds a corner (the "MASH" line of the same runs, single thread on this machine with the other cores loaded), against 67 to 69 CPU seconds for the CIFB's seven fractional-spur runs. The blocks bench at tt, `signoff sim signoff/lysynth.toml blocks --corner tt` at commit f7562a3 (every block on transistors, the divider extracted), wrote a plant file equal to run N's but for its CPU field and printed the same figures as the table's tt columns, with mash_cpu_seconds 22.0 and model_cpu_seconds 97.9 against run N's 76.1.

### Quantization share at narrower loop bandwidths

`python3 -m model.bandwidth PLANT [--scales K ...] [--records R]` narrows the loop of a plant k times by impedance scaling. The pump's currents (up, down, their dc curves and the leakage) are multiplied by k, and C1, C2, C3 and the varactors' load on vctrl are divided by k, while R1 and R3 are kept. The filter's transimpedance at k f is then exactly the plant's own at f and the R3 pole moves with the crossover, so the loop keeps its shape and only the PFD's sampling delay does not scale. Where a scaled loop keeps under 60 degrees at either lock point, C1 is raised by the least factor, to three decimals, that restores 60 degrees, and the output gives that factor. For each k the program prints the crossover and margin at 90 MHz (N = 26.667) and at 100 MHz (N = 24), both at the control voltage where the lock band gives 2400 MHz, the worst peaking of each mode and the quantization share of both modulators.

The shares are taken as the MASH figures take them, from the ideal divider's period, the benched-mismatch fractional run and `mash.quantization_ps`. Each modulator's run holds 8 records of 16,384 cycles after the 2000 settling cycles, with the LFSR's reset seed. The first record is the run that the blocks bench takes. The whole run, its least and largest record and the whole run's share from 10 to 100 kHz are printed beside it, because in a narrow loop the CIFB's share moves by up to four times from one record to the next. `make quantization-bandwidth` runs the program on model/typical.json at k = 1, 0.5, 0.3, 0.25 and 0.125 and writes build/quantization-bandwidth.txt. It is not run in CI.

The figures below are model estimates at 1.2 GHz over 10 kHz to 20 MHz, from `make quantization-bandwidth` on the typical plant of the blocks bench at tt, commit 69770d4. That plant takes its pump at 0.80, 0.81 and 0.76 of the dc current at 0.45, 0.85 and 1.25 V and holds the divider's word-delay fit. The run took 257 CPU seconds, about 50 a scale, on one thread.

| k | crossover, margin at 90 MHz | crossover, margin at 100 MHz | peaking, fractional and integer (dB) | CIFB share, first record (ps rms) | CIFB share, whole run (least to largest record) | CIFB share of the whole run, 10 to 100 kHz | MASH share, first record | MASH share, whole run |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.896 MHz, 64.1 deg | 0.987 MHz, 63.9 deg | 1.34, 1.24 | 10.98 | 9.50 (8.80 to 10.98) | 1.27 | 3.51 | 3.42 |
| 0.5 | 0.448 MHz, 65.0 deg | 0.494 MHz, 64.8 deg | 1.32, 1.23 | 3.64 | 3.23 (3.05 to 4.44) | 1.29 | 2.04 | 2.36 |
| 0.3 | 0.269 MHz, 65.3 deg | 0.296 MHz, 65.1 deg | 1.31, 1.22 | 1.95 | 1.80 (1.50 to 3.81) | 1.32 | 1.45 | 1.83 |
| 0.25 | 0.224 MHz, 65.4 deg | 0.247 MHz, 65.2 deg | 1.31, 1.22 | 1.71 | 1.62 (1.27 to 3.76) | 1.33 | 1.30 | 1.67 |
| 0.125 | 0.112 MHz, 65.7 deg | 0.123 MHz, 65.5 deg | 1.30, 1.21 | 1.46 | 1.42 (0.95 to 3.78) | 1.37 | 0.96 | 1.17 |

No scale needed a change of C1. The scaled loops keep 63.9 to 65.7 degrees, a little more as k falls because the PFD's delay costs less at a lower crossover. At k = 1 the first records give the shares that the blocks bench printed in the run that wrote the plant, 10.98 and 3.51 ps.

The CIFB's share falls faster than the bandwidth down to 0.3 of it, because the filter's poles now move down with the crossover and cut the modulator's noise above it. Below 0.3 it levels off. The part from 10 to 100 kHz, 1.27 to 1.37 ps rms of the whole run, lies inside every loop tried, where the loop passes the divider's phase with little change, so it does not fall with the bandwidth, and at 0.125 it is nearly all of the share. The MASH's whole run falls about as the square root of the bandwidth, as broadband timing noise on the div edge does (Divider word delay).

The CIFB does not reach 1.5 ps at 0.5, 0.3 or 0.25 of the bandwidth. At 0.125 (crossover 0.112 MHz) the first record reads 1.46 ps and the whole run 1.42 ps, under the limit by far less than the spread of its records, 0.95 to 3.78 ps. The specification sets the loop at 1 MHz (loop_crossover, 0.9 to 1.1 MHz at tt with at least 60 degrees) and the modulator as single-bit, and every scale under 1 leaves that crossover. The cifb_quantization row therefore stays printed as unmet with its best figure at the specified loop.

Three earlier runs narrowed the loop by the pump current alone, with the loop filter unchanged, on the design-value test plant, from a script that called the same three functions at commit 50ace40. They are kept here as a record. Their margin fell with the gain, and their share fell about in proportion to the pump current, which was extrapolated to 1.5 ps near an eighth of the pump current, with a crossover of 0.165 MHz and a margin of 39.7 degrees. The runs above, with the filter scaled too, keep the margin and leave that extrapolation without support below 0.3 of the bandwidth.

| attempt | pump current | crossover, margin (model.linear, fractional lock) | CIFB share (ps rms) | MASH share (ps rms) |
|---|---|---|---|---|
| 1, as built | 1.0 times | 0.888 MHz, 65.0 degrees | 11.26 | 1.24 |
| 2 | 0.5 times | 0.473 MHz, 61.7 degrees | 5.58 | 0.61 |
| 3 | 0.25 times | 0.268 MHz, 51.7 degrees | 3.01 | 0.30 |

## Tests

tests/test_model.py and tests/test_model_spectrum.py run with `.venv/bin/python -m pytest -q tests/test_model*.py` in about 100 s. The known answers are the peaking and margin of a second-order type-II loop, the margin that the PFD's delay costs, the jitter of flat buffer noise and of flat VCO noise outside a slow loop, the charge that a frequency step needs and a phase step returns, a phase step against G(s) in the time domain (agreement under 8 %), the level of a sinusoidal phase modulation and of div edges moved in time, the 100 kHz peak of one tone and of two, and the spread of an ideal triangle track. The design-review checks are the change in peaking from 1 pF more on vctrl against the loop filter's own equations, a half-gain loop that fails the 20 % agreement limit while the same loop reads under 0.1 %, the fractional spur with both mismatches and over five seeds, cold start, a bank out of reach that must raise `CalibrationFailure`, and the band-step sweep. Missing, garbled and damaged plant files must fail.

tests/test_model_word_delay.py (about 1 s) tests the divider word delay. With the loop held, so that the VCO edges of two loops agree, every div edge of a plant with a three-cycle fit on p0 and p1 lies exactly the hand-computed delay after the same edge without it, over 60 random ratios, and its phase error moves by the same amount. A locked loop with a steady 80 ps word delay moves its VCO edges 80 ps earlier and keeps its phase error. A plant without the key reproduces to the last bit the phase errors and control voltages of 400 fractional-mode cycles that the model gave before the key existed (tests/cases/loop_fractional_before_word_delay.txt), model/typical.json and the design-value plant read without it, a fit reads back through a copy, and a fit with missing keys, repeated or unknown pins, means outside 0 to 1, rows of the wrong length, too many rows, NaN or a coefficient of 1 ns must fail, as must a delay that outlasts a whole cycle. tests/test_word_delay.py tests the measurement. Synthetic edges at 2.4 GHz with gains of -8 and -5 ps, a decay of 0.8 and a 150 ps start give back each delay by the count, the decay, a history of 14 and both gains within 0.15 ps under 0.1 ps of noise, and predict the modulator's words within 0.5 ps. Without noise the gains come back exactly for the pins in both orders, with the sign swapped and at decays of 0.5 and 0, while a history one cycle early or late misses them by over 1 ps. A div edge moved a whole input period, either way, is found as a miscount in its own cycle, and missing, reversed or NaN edges, a word outside 16 to 31 or not whole, an edge or chain delay too few, input edges that end early and words that leave a pin still must fail.

tests/test_mash.py (`.venv/bin/python -m pytest -q tests/test_mash.py`, about 55 s) tests the MASH and the quantization share. The mean output equals the input word within 1e-4 over 65,536 cycles for six words from 1 to 2^18 - 2, and the output stays within -3 to +4 for words 0 to 2^18 - 1 and takes all eight values at the fractional word. The output less the dithered word has a density that rises 60 dB a decade within 3 dB a decade from 0.1 % to 3 % of the clock rate, at the level of a uniform one-LSB error through (1 - z^-1)^3 within 1 dB. Four faults must fail that check: the second and third carries exchanged in the cancellation, the third stage fed by the first stage's residue, the c3[n-2] term dropped and the third stage dropped. A word, start state, mode, seed or triangle word that is out of range or not an integer must raise. The quantization share reads a 1.3 MHz tone of 0.01 rad within 1 %, leaves out a tone at 45 MHz and a repeating ideal period, and subtracts an ideal period that holds an in-band tone. A phase with NaN, too few samples, the wrong shape, an ideal period longer than the phase or a sample rate below 40 MHz must raise, as must an ideal run that has not settled. The divider range and the worst spur are checked with unequal values in both orders, and the whole comparison runs once on the design-value plant.

tests/test_bandwidth.py (`.venv/bin/python -m pytest -q tests/test_bandwidth.py`, about 3 s) tests the narrowed loop. On the design-value plant, Icp Kvco Zv(s) / s of the loop narrowed k times, taken at k f, equals the plant's own at f within 1e-9 from 10 kHz to 100 MHz for k from 2 to 0.125, with C1, C2, C3 and the varactor load over k, R1 and R3 kept and the pump times k. An unscaled varactor load, the load doubled, C1, C2 or C3 off by 2, or the pump off by 2 or by k must move it by over 5 %. On a synthetic plant the crossover at both lock points moves by k within 3 % and the margin rises by under 2 degrees. k = 1 returns the plant and its figures unchanged, and a k of 0, below 0, NaN, infinite or not a number must fail. A synthetic loop with C1 at 20 pF gets C1 raised until its margin lies from 60 to 60.2 degrees, while 0.001 less on the factor leaves it under 60, and loops that C1 cannot bring to 60 degrees (C2 at half of C1, or the R3 pole under the crossover, where the phase passes -180 degrees) must fail. One short run of two records of 4096 cycles at half bandwidth reads the CIFB's share from 2.8 to 5 ps. The full first record gives 3.76 ps there and 11.24 ps at the plant's own bandwidth (model estimates, `python3 -m model.bandwidth tests/cases/plant_typical.json` on the commit 69770d4). A missing, garbled or dc-only plant, a bad scale and a record count that is not a positive integer must fail.

Two test cases fail and stay in as listed misses. The fractional spur under -50 dBc for each of five seeds and start states reads -49.5 dBc with seed 1 and -48.3 dBc with seed 2 (doc/failures/model-frac-spur-seeds.md).
