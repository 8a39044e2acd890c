# Noise estimates

The loop model takes the noise of each block from the plant file. `lysynth.noise.measure()` produces that entry inside the blocks bench at the bench's corner, from transistor-level runs of the blocks in ngspice. No run adds noise to a transient. Every figure is an estimate built from simulated sensitivities (the VCO's impulse sensitivity function, the slew of each switching edge) and the kit's device noise models, evaluated by `.noise` at bias points of the cycle, and the log of every run says so.

`measure(band, vctrl)` takes the lock band and its control voltage. When they are not given, it runs the VCO bench's own band search (`lock_point()`) first.

## Returned entry

| key | unit | meaning |
|---|---|---|
| offset | Hz | log grid, 5 points a decade from 1 kHz to 100 MHz |
| vco_dbc | dBc/Hz | single-sideband phase noise of the free-running VCO at 2.4 GHz |
| pump_a2 | A^2/Hz | pump output current noise in lock, duty-weighted, the bias cell's share included |
| bias_a2 | A^2/Hz | the part of pump_a2 that comes from devices of the bias cell |
| divider_s2 | s^2/Hz | timing noise of the div edge from the divider and the PFD's div input |
| buffer_dbc | dBc/Hz | phase noise that the CML buffer, the TSPC divide-by-two and the output buffer add at 1.2 GHz |
| isf | | Gamma_rms, Gamma_dc, q_max, the kick charge, the Fourier coefficients, the fit residual, the tank's frequency and amplitude, and the slow frequency change per coulomb of kick |
| vco | | the effective Gamma values, the 1/f^2 part at 1 MHz, the flicker and 1/f^3 corners and the bias cell's share |
| reset | s | reset pulse width of the PFD used for the pump's duty |
| dominant | | the devices (VCO, pump) or stages (divider, buffers) with their shares at 1 MHz |

All densities are one-sided. A single-sideband figure in dBc/Hz is half the one-sided phase density, which is how the model reads it.

## VCO

### Loaded tank

The tank is the one that the loop bench fits: the bias cell, the VCO at the lock band with its control voltage held through 100 ohm, the coil, the whole divider at N = 24 with the PFD as its load, the CML buffer, the TSPC divide-by-two and the output buffer into 200 fF. It first runs for 100 ns at a 16 ps step limit (about 26 steps a cycle) from a 0.2 V differential start, which takes the slow bias nodes of the varactors and the divider's coupling network close to their final values. The last 2.5 cycles are saved with every net.

The kick run starts from that state with `uic`. Every net gets its final voltage by `.ic`, the supply and the source nets included, and the two coil inductors get their final currents by `alter`. It then runs at 200 trap steps a cycle. At typical the first periods after the start lie within 0.01 % of the settled period, so no time at the fine step is spent on settling.

### Impulse sensitivity function

After 5 kick-free cycles, 20 current pulses go into outp, one every 6 cycles. Each pulse is a 10 ps triangle of 1 % of q_max. Their phases are spread evenly over the cycle and visited in steps of 7/20, so that neighbours in phase are far apart in time.

The phase shift of a kick compares two straight lines through the rising zero crossings of v(outp) - v(outn), both evaluated at the kick. The first line runs through the crossings since the previous kick settled that come before the pulse starts, which is the run's own kick-free reference. The second runs through the crossings from the third after the kick up to the next kick, by which time the amplitude has recovered. A later crossing is a phase lag and counts as a negative shift. The phase of the kick is its centre's position in the cycle after the last undisturbed rising crossing.

The shifts, scaled by q_max over the kick charge, are fitted with a Fourier series of 5 harmonics by least squares. Gamma_rms and Gamma_dc are the root mean square and the mean of that series over a cycle.

q_max is the charge swing of one tank node. The coil (2 nH differential) sets the differential tank capacitance C = 1/(L w^2) at the run's frequency, and q_max = C V, with V the peak differential voltage. A charge into one node splits evenly between the differential and the common mode, so an ideal tank gives a sensitivity of half a cosine on this scale (Gamma_rms about 0.35). The ISF of outn is taken to be that of outp half a cycle later.

### Device noise at the bias points

Sixteen bias points are taken evenly over the last cycle of the settling run. At each, a `.noise` analysis holds outp and outn with voltage sources at their values there and reads the noise current through each source, and through both together, from 1 kHz to 3 GHz with five points a decade, per device and per noise source. Every net of the loads (divider, PFD, CML buffer, TSPC, output buffer) is held at its value at that point as well, and the nets of the VCO and the bias cell find their operating point from a `.nodeset` at the settled state. The solver is ngspice's default sparse solver, because KLU breaks `.noise`.

Holding the loads makes each operating point converge in a few iterations and sets every load device at its value in the cycle. Their own noise then no longer reaches the tank through their input capacitance, which is small beside the pairs, the tail and the coil.

### Phase noise

For each device, the white noise near the carrier (read at 2.4 GHz) is weighted at every bias point by the ISF of the two nodes, and its mean over the cycle is taken:

    W = mean over the cycle of ( Gp^2 Sp + Gn^2 Sn + Gp Gn (Sboth - Sp - Sn) )

where Sp, Sn and Sboth are the device's noise currents into outp, outn and both, and Gp and Gn the ISF values. The last term carries the correlation between the nodes, for example the tail current that flows into one node or the other.

The flicker noise of each device (ngspice's 1overf source) enters through the signed mean of the ISF over the cycle,

    F(f) = ( mean over the cycle of ( Gp sqrt(Fp) + s Gn sqrt(Fn) ) )^2

with s = +1 where the device's flicker into both nodes exceeds the sum of its parts and -1 otherwise. A common-mode source such as the tail thus sees the dc of both nodes together, and a source that moves charge from one node to the other sees almost none.

The sums over devices give the Hajimiri-Lee phase noise

    L(f) = ( Grms^2 Sw + Gdc^2 Sf(f) ) / ( 2 q_max^2 (2 pi f)^2 )

where Sw and Sf(f) are the cycle's mean white and flicker noise currents into outp, and the effective Grms and Gdc make the two products equal to the sums of W and F. The first term is the 1/f^2 region, the second the 1/f^3 region, and the 1/f^3 corner is the offset where they are equal. With a sinusoidal ISF and only the tank resistor's noise, the formula gives kT / (R C^2 V^2 w^2), Leeson's result for a noiseless amplifier.

## Pump and bias

The pump and the bias cell run with the pump output held at the lock voltage by a source. A `.noise` analysis reads the output current noise with both switches on (up and down, as during the reset pulse) and with both off (the current steered into the dump node). A transient of the PFD, pump, filter and varactors with aligned reference and div edges (21.5 ns, three edges, at a 4 ps step limit) gives the reset pulse as the mean of the up and down pulse widths after the first edge. The output noise in lock is

    S = d Son + (1 - d) Soff,   d = reset pulse x 100 MHz

bias_a2 is the same sum over the devices of the bias cell. The output is held, so the filter's resistors add nothing here, and the model adds them from the filter values.

## Divider and buffers

The kick run carries the whole divider and output path, and its waveforms give each switching edge. One edge of every stage is taken on the path to a rising edge of div and to a rising edge of clk_out, walking back from that edge to the latest crossing of each stage before the edge that it drives. The PFD's div side (its db node and dn) comes the same way from the PFD transient.

| path | stages |
|---|---|
| divider | cell 1 (out1, differential), cell 2 (out2, differential), the CML-to-CMOS shifter's first inverter and its output (clk3), cell 3 (out3), cell 4 (out4b), the output inverter (div), the PFD's db and dn |
| buffers | CML buffer (differential), the TSPC's input inverter, its clock driver, its flip-flop (qb) and its output, the output buffer's gate and its three inverters (clk_out) |

At each edge every net is held at its value at that instant, and `.noise` reads the noise current into the switching node (the difference of the two for a differential stage) while an operating point gives the current that charges it. The node's capacitance is C = I / SR, with SR the slew at the crossing. White noise (read at 1 GHz) accumulates over the window t from the start of the edge to the threshold, taken as half the swing over SR, and slow noise shifts the charging current:

    sigma_v^2 = Sw t / (2 C^2),   Sv,slow(f) = Sf(f) (t / C)^2

The timing noise of one edge is the noise voltage at the threshold over the slew squared. Edges sample white noise once each, so

    S_t(f) = ( Sv,slow(f) + 2 sigma_v^2 / f_edge ) / SR^2

summed over the stages of a path, with f_edge = 100 MHz for div and 1.2 GHz for clk_out. The buffers' phase noise is (2 pi 1.2 GHz)^2 S_t / 2, whose white part is (2 pi)^2 f_edge sigma_t^2, the timing variance times the edge rate. The log lists the capacitance found at each node, which checks the method against the loads: 220 fF at clk_out, which drives 200 fF, and 48 fF at cell 1's output at typical.

## Results

Schematic transistors, one run a corner through a configuration with the blocks bench's cells and a bench that calls `measure()` alone, the lock band and voltage from the VCO's own search. Offsets are from the 2.4 GHz carrier for the VCO and from 1.2 GHz for the buffers.

| figure | tt | slow | fast |
|---|---|---|---|
| lock band, vctrl | 14, 0.831 V | 9, 0.832 V | 21, 0.814 V |
| tank frequency, peak differential swing | 2404.6 MHz, 0.933 V | 2398.8 MHz, 0.836 V | 2406.6 MHz, 0.961 V |
| q_max, kick charge | 2.064 pC, 20.6 fC | 1.858 pC, 18.6 fC | 2.121 pC, 21.2 fC |
| Gamma_rms, Gamma_dc | 0.370, -0.063 | 0.375, -0.083 | 0.369, -0.038 |
| fit residual | 0.0032 | 0.0044 | 0.0060 |
| slow frequency change per fC | +0.61 kHz | +1.07 kHz | +0.47 kHz |
| VCO at 100 kHz | -82.2 dBc/Hz | -77.6 dBc/Hz | -93.4 dBc/Hz |
| VCO at 1 MHz | -111.0 dBc/Hz | -106.8 dBc/Hz | -120.4 dBc/Hz |
| VCO at 10 MHz | -143.0 dBc/Hz | -141.6 dBc/Hz | -144.3 dBc/Hz |
| 1/f^2 part at 1 MHz | -123.8 dBc/Hz | -122.5 dBc/Hz | -124.5 dBc/Hz |
| 1/f^3 corner | 5.38 MHz | 6.02 MHz | 1.50 MHz |
| bias cell's share of the VCO at 1 MHz | 95% | 97% | 60% |
| reset pulse | 179 ps | 222 ps | 143 ps |
| pump at 10 kHz, 1 MHz | 9.37e-23, 7.21e-24 A^2/Hz | 6.39e-23, 7.44e-24 A^2/Hz | 1.27e-22, 6.91e-24 A^2/Hz |
| bias part at 1 MHz | 8.4e-31 A^2/Hz | 3.6e-30 A^2/Hz | 4.4e-31 A^2/Hz |
| divider at 10 kHz, 1 MHz, 100 MHz | 1.21e-31, 7.18e-33, 4.87e-33 s^2/Hz | 2.56e-31, 1.55e-32, 1.06e-32 s^2/Hz | 7.35e-32, 5.73e-33, 4.35e-33 s^2/Hz |
| buffers at 10 kHz, 1 MHz, 100 MHz | -121.8, -137.4, -143.2 dBc/Hz | -120.0, -135.6, -141.1 dBc/Hz | -122.7, -138.2, -143.6 dBc/Hz |
| dominant in the VCO at 1 MHz | xbias.xmn1 70%, xbias.xmn2 15%, xbias.xmp4 4% | xbias.xmn1 71%, xbias.xmn2 16%, xbias.xmp4 5% | xbias.xmn1 44%, xvco.xmt 18%, xbias.xmn2 10% |
| dominant in the pump | xcp.xnr 62%, xcp.xpn 18%, xcp.xds 15% | xcp.xnr 59%, xcp.xpn 20%, xcp.xds 15% | xcp.xnr 64%, xcp.xpn 16%, xcp.xds 16% |
| dominant divider stages | shifter 50%, cell4 20%, cell2 10% | cell4 45%, shifter 31%, cell2 8% | shifter 43%, cell3 23%, cell2 10% |
| dominant buffer stages | tspc_input 74%, cmlbuf 8%, tspc_flop 6% | tspc_input 64%, tspc_flop 12%, outbuf_gate 10% | tspc_input 76%, cmlbuf 8%, tspc_out 5% |

The flicker noise of the bias cell's core (the beta multiplier's diode xmn1 and its K = 4 device xmn2, 10 uA each) dominates the VCO below the 1/f^3 corner at every corner. It reaches the tank through nbias, which the VCO tail mirrors 30 times from the nbias diode, and that diode's current is itself a tenfold copy of the core's. The 1/f^2 region comes from the tail (36 % at typical), the cross-coupled pairs and the coil's series resistance. In the pump, the nmos reference xnr (25 uA, mirrored 4 times into the down source) leads, and the bias cell adds almost nothing because the pump's current is set by its own V-to-I converter. The divider's largest stage is the CML-to-CMOS shifter's self-biased first inverter, driven by the 0.5 V swing of cell 2 (cell 4 at the slow corner), and the buffers' is the TSPC's self-biased input inverter.

## Run time

The budget is 5 CPU minutes a corner. The kick run is the longest (about 25,000 points at 200 steps a cycle). Every run is one ngspice process at a time, each in its own folder under noise/ with one thread. In CI run N (commit 2681a75) noise_cpu_seconds read 280, 265 and 286 at tt, slow and fast, of which the kick run took 167 s and the tank's settling run 66 s at typical.

## Not included

- The ISF is the phase shift that a kick leaves once the amplitude has recovered. A charge into one node also moves the common mode, and that leaves a slow frequency change which settles over tens of nanoseconds (the slow nodes of the varactor bias). The log gives its size per coulomb, but its phase is left out of the ISF, which may understate the 1/f^3 region below about 10 MHz.
- The kicks all have 1 % of q_max, and the linearity of the response was not checked with a second size.
- The white noise is read at the carrier for every harmonic of the ISF. Noise near twice the carrier (the tail's) is filtered differently by the tail node.
- The ISF of outn is taken as that of outp half a cycle later. The loads are close to symmetric but not exactly.
- The sign of a device's flicker noise into each node is taken to hold over the whole cycle, as it does for a device's channel noise.
- A divider or buffer stage counts only the devices on its own switching node, each stage independently, with the nets around it held.
- One lock band a corner was run, with no mismatch samples and the divider at N = 24.
- The loop filter's resistors and the reference are left to the model.

## Transient check of the tail path

The tail current's noise reaches the phase through the tank's tail pushing K (Hz/A), as a phase density of K^2 S_I(f) / f^2 with S_I the tail current's noise density. `make vco-noise` checks that path against the transistors in one free-running transient, at tt unless CORNER is given. It runs `python3 -m lysynth.tail_noise` as the bench tail_noise of a scratch configuration (build/vco-noise.toml), so the corner's header and the extracted divider come from signoff.

The tank is the VCO bench's: the bias cell, the VCO at the lock band with its control voltage held through 100 ohm, the coil, the divider at N = 24 and the CML buffer. The run takes these steps.

1. `lock_point()` gives the lock band and its control voltage, and `pushing()` the tail pushing on the same tank, from which K = tail_hz_per_pct x 100 / tail_amps.
2. A settling run of 100 ns at a 16 ps step gives the mean of every net over the last cycle.
3. `.noise` holds the tail node, outp, outn and every net of the divider and the buffer at those means, and reads the noise current into the tail's holding source from 10 kHz to 300 MHz with 10 points a decade (default sparse solver). S_I is the sum over the tail device (xmt), its gate resistor (xrt) and every device of the bias cell.
4. A series with that density is drawn from numpy's default_rng with seed 24, one sample a nanosecond over the whole run. Every bin from 1/6.2 us to 100 MHz gets the amplitude of its density and a random phase. The series drives a PWL current source from xvco0.tail to ground, in parallel with the tail device and where `pushing()` places its own step.
5. Two transients run side by side at 100 trap steps a cycle for 6.2 us, of which the first 200 ns are not read. The floor run keeps the source with every value zero, so that its breakpoints and steps are those of the noise run.
6. The phase of each rising zero crossing of v(outp0) - v(outn0) is taken against a straight line through all of them. Its density comes from Welch's method with exactly 5 Hann segments of 2 us, half overlapped, each with its own straight line removed, which gives bins of 0.5 MHz. Each figure is the mean of the bins from f / 1.41 to 1.41 f, in dBc/Hz.
7. The estimate is K^2 S_I(f) / (2 f^2) at the offset. The same series, integrated through K at the noise run's crossings and read by the same Welch steps, is printed beside it. It shares the transient's realisation and window, so the estimate less this figure is the reader's own error at that offset, and the transient less it is the circuit's.

The run fails when the floor lies within 10 dB of the noise run at an offset, when a run ends early or gives fewer than 1000 crossings, when the density is not finite and positive, when the tail device or the bias cell is missing from `.noise`, or when the source exceeds 1 % of the tail current (rms).

### Results

`make vco-noise` at commit 99a4cd6, typical corner, schematic transistors with the extracted divider. It ran on the VCO circuit of that commit, and the target will be rerun on the final VCO circuit. The figures check the estimate's path from the tail current to the phase. They are not a measurement of the product's noise, because a seeded stationary current from one bias point stands in for the device noise.

| figure | value |
|---|---|
| lock band, vctrl | 13, 0.874 V |
| tail current, tail pushing, K | 2.879 mA, -0.343 MHz per %, -1.19e10 Hz/A |
| S_I at 10 kHz, 1 MHz, 10 MHz, 100 MHz | 1.61e-16, 4.68e-18, 1.54e-19, 2.18e-21 A^2/Hz |
| bias cell's share of S_I at 1 MHz, 10 MHz | 99 %, 89 % |
| source | 4.31 uA rms (0.15 % of the tail), 51 kHz rms through K |
| crossings, tank frequency | 14,425, 2404.08 MHz |
| CPU | 4,625 s, of which each transient about 2,250 s (1,458,001 points) |

| offset (MHz) | estimate (dBc/Hz) | same series (dBc/Hz) | transient (dBc/Hz) | transient less estimate (dB) | floor (dBc/Hz) |
|---|---|---|---|---|---|
| 1 | -94.8 | -94.1 | -94.6 | +0.2 | -159.5 |
| 2 | -103.3 | -101.0 | -101.4 | +1.9 | -165.1 |
| 5 | -117.1 | -116.2 | -117.9 | -0.8 | -170.5 |
| 10 | -129.6 | -128.4 | -132.5 | -2.9 | -181.8 |

The transient meets the estimate within 3 dB at every offset, and the floor lies 49 dB or more below it, so the source was not scaled. Against the same series the transient reads 0.5 dB low at 1 MHz and 4.1 dB low at 10 MHz. That trend fits the frequency's settling after a tail step (about 23 ns at typical, the reason `pushing()` reads 50 ns after its step), which the estimate's static K does not carry.

### Not included

- One seed, one corner and one lock band were run, with no mismatch samples.
- The series stops at 100 MHz, so the tail's noise near twice the carrier, which reaches the phase through the ISF, is not in the check.
- S_I comes from one bias point, the cycle's mean, so the cyclostationary part of the tail's own noise is left out.
- At 1 MHz the band holds a single bin, the second of a 2 us segment, where each segment's straight line takes part of the density. The same-series column carries that error as well.
