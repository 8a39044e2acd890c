# Noise estimates

The loop model takes the noise of each block from the plant file. `lysynth.noise.measure()` produces that entry inside the blocks bench at the bench's corner, from transistor-level runs of the blocks in ngspice. No run adds noise to a transient. Every figure is an estimate built from simulated sensitivities (the VCO's impulse sensitivity function, the slew of each switching edge) and the kit's device noise models, evaluated by `.noise` at bias points of the cycle, and the log of every run says so.

`measure(band, vctrl)` takes the lock band and its control voltage. When they are not given, it runs the VCO bench's own band search (`lock_point()`) first. It also runs the VCO bench's `pushing(band, vctrl)` at the same point and corner, because benches share no results.

The band search can leave the loop anywhere between the two ends of the lock range, where the lock band lies half its larger step to a neighbour plus one count of the 256-cycle count from its own vhold frequency (`model.linear.lock_range()`). The blocks bench therefore runs `measure(band, end, nominal=entry)` at each end as well, with the lock point's entry as nominal, and the model integrates each end's entry at its own control voltage (row jitter_lock_range, the larger of the two). At an end the tank is settled afresh, and its bias points, their `.noise`, the pushing and the pump's noise are taken there. The ISF's shape, the reset pulse and the divider's, PFD's and buffers' edge noise come from the lock point, which may lie in the neighbouring band, because a band step or a move of vctrl across the lock range changes the tank's frequency by under 2 % (Results, Lock range, compares the two).

## Returned entry

| key | unit | meaning |
|---|---|---|
| offset | Hz | log grid, 5 points a decade from 1 kHz to 100 MHz |
| vco_dbc | dBc/Hz | single-sideband phase noise of the free-running VCO at 2.4 GHz |
| vco_tail_dbc | dBc/Hz | the part of vco_dbc that the tail and the bias cell give through the tail-current pushing |
| pump_a2 | A^2/Hz | pump output current noise in lock, passed by the reset pulse's window, the bias cell's share included |
| bias_a2 | A^2/Hz | the part of pump_a2 that comes from devices of the bias cell |
| divider_s2 | s^2/Hz | timing noise of the div edge from the divider and the PFD's div input |
| buffer_dbc | dBc/Hz | phase noise that the CML buffer, the TSPC divide-by-two and the output buffer add at 1.2 GHz |
| isf | | Gamma_rms, Gamma_dc, q_max, the kick charge, the Fourier coefficients, the fit residual, the tank's frequency and amplitude, and the slow frequency change per coulomb of kick; at an end of the lock range the band and vctrl that its shape comes from |
| vco | | the effective Gamma values, the 1/f^2 part at 1 MHz, the flicker and 1/f^3 corners, the bias cell's and the filter resistor's shares, and the tail path's density, phase noise and share at 1 MHz |
| filter_ohms | ohm | resistance of the tail-filter resistor xrt at the corner |
| reset | s | reset pulse width of the PFD used for the pump's duty |
| pushing | | the VCO bench's figures at the entry's point (supply_hz_per_v, tail_hz_per_pct, tail_amps, hertz) and the tail pushing K in Hz/A |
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

The flicker noise of each device off the tail path (below, ngspice's 1overf source) enters through the signed mean of the ISF over the cycle,

    F(f) = ( mean over the cycle of ( Gp sqrt(Fp) + s Gn sqrt(Fn) ) )^2

with s = +1 where the device's flicker into both nodes exceeds the sum of its parts and -1 otherwise. A common-mode source thus sees the dc of both nodes together, and a source that moves charge from one node to the other sees almost none.

The sums over devices give the Hajimiri-Lee phase noise

    L(f) = ( Grms^2 Sw + Gdc^2 Sf(f) ) / ( 2 q_max^2 (2 pi f)^2 )

where Sw and Sf(f) are the cycle's mean white and flicker noise currents into outp, and the effective Grms and Gdc make the two products equal to the sums of W and F. The first term is the 1/f^2 region and the second the 1/f^3 region. With a sinusoidal ISF and only the tank resistor's noise, the formula gives kT / (R C^2 V^2 w^2), Leeson's result for a noiseless amplifier.

### Tail path

A change of the tail current moves the tank's common mode and amplitude, and with them the slow bias nodes of the varactors, so the frequency shifts over tens of nanoseconds. The ISF is fitted from the cycles soon after each kick and leaves that shift out. Every device that reaches the tank through the tail current therefore takes the measured tail-current pushing instead of Gamma_dc. These are the tail array xvco.xmt, its diode xvco.xmd and the mirror that feeds the diode (xvco.xmb, xvco.xpb, xvco.xpm), the tail-gate filter resistor xvco.xrt, the bypass xvco.xby with its inverter (xvco.xqn, xvco.xqp) and every device of the bias cell.

The body of xrt is a behavioural resistor in the kit's res_xhigh_po model, to which `.noise` gives almost none of its 4kTR (res_high_po gets its full 4kTR). The held runs therefore add its thermal noise by hand. A copy of xrt with 1 mV across it at the diode's voltage gives its resistance at the corner and temperature (147.3, 169.3 and 125.2 kohm at tt, slow and fast in CI run AO), a plain resistor of that value shorted by a zero-volt source carries its noise current, and a current-controlled source of gain 1 drives that current across xrt's two nets. The circuit's dc state is unchanged, and the log and the shares list the plain resistor as xvco.xrt.

The tail current noise S_I(f) is the sum over these devices of their noise into both tank nodes together (the held runs' sum), averaged over the 16 bias points, at each offset. The held runs already give it at every point of the cycle with the tank at its own swing, whereas a `.noise` of its own would need a single operating point of a tank that has none. The VCO bench's pushing gives K = tail_hz_per_pct x 100 / tail_amps in Hz/A, and

    L_tail(f) = K^2 S_I(f) / ( 2 f^2 )

S_I is read at the offset for the whole spectrum, so the bias chain's thermal noise counts at low offsets as well as its flicker noise. Near the carrier the same devices keep the ISF path for their white noise, weighted by the ISF less its mean. Their flicker noise no longer enters F, and the ISF's mean no longer weights their white noise, so no low-frequency noise is counted twice. vco_dbc is the sum of L(f) and L_tail(f), and the 1/f^3 corner is the offset where everything but the 1/f^2 term of L(f) equals that term.

## Pump and bias

The pump and the bias cell run with the pump output held at the lock voltage by a source. A `.noise` analysis reads the output current noise with both switches on (up and down, as during the reset pulse) and with both off (the current steered into the dump node). A transient of the PFD, pump, filter and varactors with aligned reference and div edges (21.5 ns, three edges, at a 4 ps step limit) gives the reset pulse as the mean of the up and down pulse widths after the first edge.

In lock the on-state noise reaches the output only during the reset pulse, a window of duty d = reset pulse x 100 MHz, and the off-state noise during the rest of the cycle. Noise that passes a rectangular window repeated at f_ref = 100 MHz has the density

    S(f) = sum over k of |c_k|^2 Sstate(|f - k f_ref|),   |c_k|^2 = d^2 sinc^2(k d)

at the offset f, with sinc x = sin(pi x) / (pi x). Noise much wider than 1 / (reset pulse) thus passes as d, the window's mean square, and noise that stays constant over a pulse passes as d^2. The sum is taken for each device and for each kind of noise (ngspice's 1overf part and the rest, its thermal noise) on that device's own output spectrum. The bandwidth of the nodes through which a device reaches the output thus decides between d and d^2, without a list of devices.

Every flicker noise passes as d^2, and so does the thermal noise of a device behind a mirror node (nb or pb, with several pF of source gates on it). A cascode or a switch reaches the output only through the capacitance at its source node, so its noise rises up to the GHz range, and the window folds it down from the reference's harmonics at more than d times its low-frequency density. The pump's `.noise` sweeps to 100 GHz, the 999th harmonic, and beyond it the density at the sweep's top stands in. The off state takes the complementary window, whose c_0 is 1 - d and whose other coefficients have the same size. The log gives each main device's thermal weight in the on state at 1 MHz over d, which is 1 for flat noise, d for slow noise and above 1 for noise that rises with frequency.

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

Schematic transistors, from `signoff sim signoff/lysynth.toml blocks --corner CORNER --out /tmp/hn_CORNER_a37f9a3` at commit a37f9a3, one run a corner, with the lock band and voltage from the blocks bench. Offsets are from the 2.4 GHz carrier for the VCO and from 1.2 GHz for the buffers. Every figure is an estimate from simulated sensitivities and device noise.

| figure | tt | slow | fast |
|---|---|---|---|
| lock band, vctrl | 13, 0.856 V | 8, 0.879 V | 20, 0.834 V |
| tank frequency, peak differential swing | 2401.7 MHz, 0.936 V | 2401.9 MHz, 0.847 V | 2401.6 MHz, 0.959 V |
| q_max, kick charge | 2.075 pC, 20.7 fC | 1.877 pC, 18.8 fC | 2.126 pC, 21.3 fC |
| Gamma_rms, Gamma_dc | 0.372, -0.063 | 0.373, -0.083 | 0.367, -0.038 |
| fit residual | 0.0055 | 0.0045 | 0.0050 |
| slow frequency change per fC | +0.61 kHz | +1.11 kHz | +0.31 kHz |
| tail current, tail pushing | 2.879 mA, -338 kHz per % | 2.806 mA, -235 kHz per % | 2.856 mA, -425 kHz per % |
| tail pushing K | -11.75 MHz/mA | -8.37 MHz/mA | -14.88 MHz/mA |
| supply pushing | -95.0 MHz/V | -120.9 MHz/V | -76.9 MHz/V |
| tail current noise at 1 MHz | 4.42e-18 A^2/Hz | 2.36e-18 A^2/Hz | 5.01e-18 A^2/Hz |
| VCO at 100 kHz | -68.0 dBc/Hz | -74.0 dBc/Hz | -65.2 dBc/Hz |
| VCO at 1 MHz | -95.2 dBc/Hz | -100.8 dBc/Hz | -92.6 dBc/Hz |
| VCO at 10 MHz | -130.0 dBc/Hz | -136.3 dBc/Hz | -126.0 dBc/Hz |
| tail path at 100 kHz | -68.0 dBc/Hz | -74.0 dBc/Hz | -65.2 dBc/Hz |
| tail path at 1 MHz | -95.2 dBc/Hz | -100.8 dBc/Hz | -92.6 dBc/Hz |
| tail path at 10 MHz | -130.1 dBc/Hz | -137.5 dBc/Hz | -126.1 dBc/Hz |
| 1/f^2 part at 1 MHz | -123.8 dBc/Hz | -122.7 dBc/Hz | -124.4 dBc/Hz |
| 1/f^3 corner | 41.9 MHz | 16.5 MHz | 73.3 MHz |
| tail path's share of the VCO at 1 MHz | 100% | 99% | 100% |
| bias cell's share of the VCO at 1 MHz | 99% | 99% | 99% |
| reset pulse | 179 ps | 221 ps | 143 ps |
| pump at 10 kHz, 1 MHz | 2.84e-24, 1.30e-24 A^2/Hz | 2.72e-24, 1.48e-24 A^2/Hz | 2.82e-24, 1.10e-24 A^2/Hz |
| bias part at 1 MHz | 1.0e-27 A^2/Hz | 1.2e-27 A^2/Hz | 8.9e-28 A^2/Hz |
| divider at 10 kHz, 1 MHz, 100 MHz | 3.59e-31, 1.30e-32, 5.91e-33 s^2/Hz | 3.46e-31, 1.52e-32, 8.48e-33 s^2/Hz | 3.19e-31, 1.13e-32, 4.89e-33 s^2/Hz |
| buffers at 10 kHz, 1 MHz, 100 MHz | -121.7, -137.4, -143.2 dBc/Hz | -120.1, -135.6, -141.1 dBc/Hz | -122.6, -138.1, -143.5 dBc/Hz |
| dominant in the VCO at 1 MHz | xbias.xmn1 55%, xbias.xmn2 16%, xbias.xmp4 14% | xbias.xmn1 50%, xbias.xmp4 16%, xbias.xmn2 16% | xbias.xmn1 57%, xbias.xmn2 16%, xbias.xmp4 12% |
| dominant in the pump | xcp.xdc 41%, xcp.xds 15%, xcp.xusw 8% | xcp.xdc 39%, xcp.xds 11%, xcp.xdsw 11% | xcp.xdc 41%, xcp.xds 17%, xcp.xuc 8% |
| dominant divider stages | shifter 81%, cell2 7%, cell3 3% | shifter 72%, cell2 10%, cell4 4% | shifter 81%, cell3 6%, cell2 5% |
| dominant buffer stages | tspc_input 75%, cmlbuf 8%, tspc_flop 6% | tspc_input 64%, tspc_flop 12%, outbuf_gate 10% | tspc_input 76%, cmlbuf 8%, tspc_out 5% |

The tail path sets the VCO's noise up to some tens of MHz at every corner, and 99 % of it at 1 MHz comes from the bias cell. The noise of the beta multiplier's core (the diode xmn1, the K = 4 device xmn2 and the pbias diode xmp4, 10 uA each) reaches the tail through nbias, which the tail mirrors 30 times from the nbias diode, itself a tenfold copy of the core's current. The tail-gate filter (xrt) lets the tail gate follow nbias within about 10 ns, so it removes nothing at the offsets that count. At typical the thermal part is 41 % of the tail current noise at 1 MHz. The measured pushing is 2.4 times the shift per ampere that Gamma_dc gives a current into the tank (Gamma_dc / (2 pi q_max), 4.8 MHz/mA at typical), because the ISF leaves the slow change out. The 1/f^3 corner, as defined above, lies far out because the tail path's own 1/f^2 part, from the bias chain's thermal noise, exceeds the ISF's.

In the pump, every flicker noise and the thermal noise of the references xnr and xpn pass as d^2. Their output noise falls to half near 40 MHz at typical, behind the mirror nodes nb and pb, and their weight over d is 0.025 and 0.028. The sources xds and xus fall to half at 0.52 and 0.26 GHz and pass at 0.25 and 0.12 of d. The largest part is now the down cascode xdc, whose noise reaches the output above the pole of its source node and is folded down from the reference's harmonics. The bias cell adds almost nothing to the pump, because the pump's current is set by its own V-to-I converter. The divider's largest stage is the CML-to-CMOS shifter's self-biased first inverter, and the buffers' is the TSPC's self-biased input inverter.

### Jitter by source

The model's integrated jitter at 1.2 GHz from 10 kHz to 20 MHz in integer mode (ps rms), from the same runs. The column "tt, before" is the same command at commit b5a460c, where the tail and the bias cell entered through Gamma_dc and every pump source was weighted by d.

| source | tt, before | tt | slow | fast |
|---|---|---|---|---|
| VCO, ISF path (vco) | 0.399 | 0.087 | 0.099 | 0.082 |
| VCO, tail path (vco_tail) | in the VCO | 2.398 | 1.229 | 3.257 |
| pump | 0.434 | 0.165 | 0.212 | 0.127 |
| bias | 0.000 | 0.005 | 0.006 | 0.004 |
| filter R1 | 0.174 | 0.174 | 0.230 | 0.133 |
| filter R3 | 0.080 | 0.080 | 0.105 | 0.061 |
| divider | 0.206 | 0.206 | 0.213 | 0.194 |
| buffer | 0.081 | 0.081 | 0.101 | 0.076 |
| reference | 0.055 | 0.055 | 0.055 | 0.055 |
| total | 0.660 | 2.423 | 1.299 | 3.271 |

With the tail path, the estimate misses the 1.5 ps limit of the jitter row at tt and fast, and the tail path alone exceeds it. The worst corner is fast, which has the largest pushing. The pump's share falls to 0.13 to 0.21 ps with its duty window.

These runs were made on the VCO whose tail gate followed nbias within about 10 ns. In CI run Z (`bash .ci/run` at commit 9fc56ba, schematic transistors with the extracted divider) the VCO filtered its tail gate with 150 kohm and 11 pF (pole near 100 kHz, bypassed while quiet is low), the tail path took the tail's own diode and its feeding mirror as well, and the blocks bench read:

| source | tt | slow | fast |
|---|---|---|---|
| VCO, ISF path (vco) | 0.089 | 0.102 | 0.083 |
| VCO, tail path (vco_tail) | 0.686 | 0.431 | 1.031 |
| pump | 0.165 | 0.211 | 0.126 |
| filter R1, R3 | 0.173, 0.079 | 0.228, 0.104 | 0.132, 0.061 |
| divider | 0.206 | 0.214 | 0.194 |
| buffer, reference | 0.082, 0.055 | 0.100, 0.055 | 0.078, 0.055 |
| total | 0.771 | 0.602 | 1.074 |

The tail path is still the largest share at every corner, and fast, with the largest pushing and the largest bias current, is the worst corner at 1.074 ps against the row's 1.5 ps.

### Lock range

The row jitter_lock_range estimates the jitter at both ends of the lock range. Its figures come from the blocks bench of CI run AO (`bash .ci/run` at commit 7abfe27, schematic transistors with the extracted divider), on the tail filter of 150 kohm and 36 pF (pole near 30 kHz) and with xrt's body counted. Each end's entry takes the lock point's ISF, reset pulse and edge noise. The jitter is the model's estimate, and the VCO shares are those at 1 MHz.

| figure | tt | slow | fast |
|---|---|---|---|
| lock point: band, vctrl | 12, 0.817 V | 7, 0.861 V | 20, 0.874 V |
| lock range: band, low and high end | 12, 0.750 and 0.947 V | 6, 0.710 and 0.903 V | 20, 0.789 and 0.993 V |
| xrt's resistance | 147.3 kohm | 169.3 kohm | 125.2 kohm |
| tail pushing K at the lock point, low and high end (MHz/mA) | -11.88, -11.53, -13.02 | -8.56, -8.39, -9.39 | -16.37, -16.28, -16.89 |
| tail current noise at 1 MHz | 1.09e-20 A^2/Hz | 7.05e-21 A^2/Hz | 1.63e-20 A^2/Hz |
| VCO at 100 kHz and 1 MHz, lock point | -78.1, -119.2 dBc/Hz | -83.9, -120.9 dBc/Hz | -72.9, -116.0 dBc/Hz |
| tail path's share of the VCO, lock point | 74 % | 43 % | 91 % |
| largest VCO devices, lock point | xmt 31 %, xrt 21 %, xbias.xmn1 11 % | xmt 24 %, xmn1 and xmn2 14 % each, xrt 10 % | xrt 28 %, xmt 26 %, xbias.xmn1 20 % |
| jitter at the lock point (row jitter) | 0.476 ps | 0.445 ps | 0.642 ps |
| jitter at the low and high end | 0.475, 0.494 ps | 0.445, 0.453 ps | 0.659, 0.643 ps |
| tail path's share at the worse end | 0.393 ps | 0.230 ps | 0.617 ps |
| jitter_lock_range | 0.494 ps | 0.453 ps | 0.659 ps |

The worse end is the high one at tt and slow, where the pushing is largest, and the low one at fast, where the VCO gain and with it the crossover are lowest (142 against 154 MHz/V on the plant's curve of band 20). At 1 MHz the bias cell gives 21, 8 and 34 % of the VCO's noise at tt, slow and fast, xrt 21, 10 and 28 % and the tail array xmt 31, 24 and 26 %. At slow the pairs xmn1 and xmn2 give 14 % each and the tail path is 43 % of the whole. Before the filter grew (11 pF, pole near 100 kHz), the same bench code read 0.975, 0.716 and 1.357 ps, with xrt at 40 % and the bias cell at 49 % of the VCO's noise at fast (doc/failures/jitter-lock-range-tail-filter.md).

At slow the lock range lies in band 6 and the lock point in band 7, so each end takes the neighbouring band's ISF and edge noise. A run that took the whole noise estimate at each end in another band (blocks bench at slow on the circuit of 7abfe27, with an earlier form of the bench) read Gamma_rms 0.375 and 0.377 and Gamma_dc -0.078 and -0.085 at the two ends against 0.374 and -0.077 at the lock point, reset pulses within 2.3 ps of the lock point's 221 ps, divider timing noise within 0.5 % and buffer noise within 0.07 dB, and jitter of 0.446 and 0.453 ps against 0.445 and 0.453 ps here.

## Run time

Every run is one ngspice process at a time, each in its own folder with one thread: noise/ for the lock point, noise_low/ and noise_high/ for the ends, and noise_low_pushing/ and noise_high_pushing/ for the ends' pushing runs. In CI run AO the lock point took 203, 201 and 217 CPU s (noise_cpu_seconds) at tt, slow and fast, and the two ends 267, 260 and 310 s (noise_ends_cpu_seconds), most of it in their pushing runs, so the estimate takes 8 to 9 CPU minutes a corner. The kick run, about 25,000 points at 200 steps a cycle, runs at the lock point alone. The whole blocks bench read cpu_seconds 1106, 987 and 1240. In the runs of commit a37f9a3 above, noise_cpu_seconds read 175, 189 and 209 with two benches side by side on a shared machine.

## Not included

- The tail path takes the static pushing at every offset. After a tail step the frequency settles with a time constant of about 23 ns in the VCO bench's pushing run, so the pushing falls above about 7 MHz, and the tail path is overstated there.
- The ISF is the phase shift that a kick leaves once the amplitude has recovered. Devices off the tail path, such as the pairs, the coil and the varactors, also move the common mode, and the slow frequency change that follows (the log gives its size per coulomb) is still left out for them.
- The kicks all have 1 % of q_max, and the linearity of the response was not checked with a second size.
- The white noise is read at the carrier for every harmonic of the ISF. Noise near twice the carrier (the tail's) is filtered differently by the tail node.
- The ISF of outn is taken as that of outp half a cycle later. The loads are close to symmetric but not exactly.
- The sign of a device's flicker noise into each node is taken to hold over the whole cycle, as it does for a device's channel noise.
- A divider or buffer stage counts only the devices on its own switching node, each stage independently, with the nets around it held.
- One lock band a corner was run, with no mismatch samples and the divider at N = 24.
- The pump's window is a rectangle of the reset pulse's width, so noise above the bandwidth of the switching edges passes in full.
- A pump device's noise in the on and in the off state is taken as uncorrelated. The off state's output noise is seven decades below the on state's at typical, so their cross term is negligible.
- The loop filter's resistors and the reference are left to the model.
- The tables of the Results section before its Lock range come from runs before xrt's body was counted, so their tail path is low. The Lock range runs count it.
- At an end of the lock range the ISF's shape, the reset pulse and the edge noise are the lock point's, and xrt's resistance is read at a single voltage with 1 mV across it.

## Transient check of the tail path

The tail current's noise reaches the phase through the tank's tail pushing K (Hz/A), as a phase density of K^2 S_I(f) / f^2 with S_I the tail current's noise density. `make vco-noise` checks that path against the transistors in one free-running transient, at tt unless CORNER is given. It runs `python3 -m lysynth.tail_noise` as the bench tail_noise of a scratch configuration (build/vco-noise.toml), so the corner's header and the extracted divider come from signoff.

The tank is the VCO bench's: the bias cell, the VCO at the lock band with its control voltage held through 100 ohm, the coil, the divider at N = 24 and the CML buffer. The run takes these steps.

1. `lock_point()` gives the lock band and its control voltage, and `pushing()` the tail pushing on the same tank, from which K = tail_hz_per_pct x 100 / tail_amps.
2. A settling run of 100 ns at a 16 ps step gives the mean of every net over the last cycle.
3. `.noise` holds the tail node, outp, outn and every net of the divider and the buffer at those means, and reads the noise current into the tail's holding source from 10 kHz to 300 MHz with 10 points a decade (default sparse solver). S_I is the sum over the tail path's devices (Tail path, above). The gate resistor xrt is among them, but `.noise` gives its res_xhigh_po body almost no noise.
4. A series with that density is drawn from numpy's default_rng with seed 24, one sample a nanosecond over the whole run. Every bin from 1/6.2 us to 100 MHz gets the amplitude of its density and a random phase. The series drives a PWL current source from xvco0.tail to ground, in parallel with the tail device and where `pushing()` places its own step.
5. Two transients run side by side at 100 trap steps a cycle for 6.2 us, of which the first 200 ns are not read. The floor run keeps the source with every value zero, so that its breakpoints and steps are those of the noise run.
6. The phase of each rising zero crossing of v(outp0) - v(outn0) is taken against a straight line through all of them. Its density comes from Welch's method with exactly 5 Hann segments of 2 us, half overlapped, each with its own straight line removed, which gives bins of 0.5 MHz. Each figure is the mean of the bins from f / 1.41 to 1.41 f, in dBc/Hz.
7. The estimate is K^2 S_I(f) / (2 f^2) at the offset. The same series, integrated through K at the noise run's crossings and read by the same Welch steps, is printed beside it. It shares the transient's realisation and window, so the estimate less this figure is the reader's own error at that offset, and the transient less it is the circuit's.

The run fails when the floor lies within 10 dB of the noise run at an offset, when a run ends early or gives fewer than 1000 crossings, when the density is not finite and positive, when the tail device or the bias cell is missing from `.noise`, or when the source exceeds 1 % of the tail current (rms).

### Results

`make vco-noise` at commit ffc5793, typical corner, schematic transistors with the extracted divider, on the VCO with its tail filter of that commit (150 kohm and 11 pF) engaged in the .noise run and bypassed in the transients. In that run S_I summed the tail array (xmt), the filter resistor (xrt, almost silent in `.noise`) and the bias cell, and left out the tail's own diode and its feeding mirror (xmd, xpm, xpb, xmb), which the check and the estimate have taken since. The figures check the estimate's path from the tail current to the phase. They are not a measurement of the product's noise, because a seeded stationary current from one bias point stands in for the device noise.

| figure | before the tail filter (99a4cd6) | with the tail filter (ffc5793) |
|---|---|---|
| lock band, vctrl | 13, 0.874 V | 12, 0.862 V |
| tail current, tail pushing, K | 2.879 mA, -0.343 MHz per %, -1.19e10 Hz/A | 2.802 mA, -0.351 MHz per %, -1.25e10 Hz/A |
| S_I at 10 kHz, 1 MHz, 10 MHz, 100 MHz | 1.61e-16, 4.68e-18, 1.54e-19, 2.18e-21 A^2/Hz | 1.39e-16, 4.47e-20, 1.76e-21, 1.44e-21 A^2/Hz |
| bias cell's share of S_I at 1 MHz, 10 MHz | 99 %, 89 % | 91 %, 1 % |
| source | 4.31 uA rms, 51 kHz rms through K | 1.02 uA rms, 12.8 kHz rms through K |
| crossings, tank frequency | 14,425, 2404.08 MHz | 14,428, 2404.65 MHz |
| CPU | 4,625 s | 4,471 s |

| offset (MHz) | estimate (dBc/Hz) | same series (dBc/Hz) | transient (dBc/Hz) | transient less estimate (dB) | floor (dBc/Hz) |
|---|---|---|---|---|---|
| 1 | -114.5 | -111.5 | -111.6 | +2.9 | -152.9 |
| 2 | -127.7 | -122.4 | -122.6 | +5.1 | -161.1 |
| 5 | -141.4 | -140.1 | -141.8 | -0.3 | -163.3 |
| 10 | -148.6 | -147.6 | -151.8 | -3.2 | -181.4 |

The filter takes 20 dB off the tail current's noise at 1 MHz, as `.noise` reads it without xrt's own noise, and 19 dB off the transient's phase noise there. The transient follows the same series within 0.2 dB at 1 and 2 MHz, so the circuit carries the tail current to the phase as the estimate's K does. The estimate differs from the transient by more than 3 dB at 2 and 10 MHz, for two causes (doc/failures/noise-transient-check.md). At 2 MHz the same series reads 5.3 dB over the estimate, which is the reader's error on a density that falls by about 40 dB a decade behind the filter, not the circuit's. At 10 MHz the transient reads 4.2 dB under the same series, because the frequency settles after a change of tail current with a time constant of about 23 ns, so the static K overstates the tail path there and the estimate errs high. The floor lies 21 dB or more below the noise run, so the source was not scaled.

The run before the filter (commit 99a4cd6, same command) met the estimate within 3 dB at every offset (+0.2, +1.9, -0.8 and -2.9 dB at 1, 2, 5 and 10 MHz).

### Not included

- One seed, one corner and one lock band were run, with no mismatch samples.
- The series stops at 100 MHz, so the tail's noise near twice the carrier, which reaches the phase through the ISF, is not in the check.
- S_I comes from one bias point, the cycle's mean, so the cyclostationary part of the tail's own noise is left out.
- At 1 MHz the band holds a single bin, the second of a 2 us segment, where each segment's straight line takes part of the density. The same-series column carries that error as well.
