# Flow: setup slack at the slow corner

## Symptom

OpenSTA on the design of run E (doc/logic.md) after clock tree synthesis and its repair (4_cts.odb), with placement parasitics and propagated clocks at ss_100C_1v60, gave worst setup slacks of -7.4 ns in the ref_clk domain and -7.1 ns in the div_clk domain, and the flow's repair reported 253 failing endpoints. After the repair that follows global routing, the worst was -7.65 ns with global-route parasitics (run E in doc/logic.md).

| path | arrival (ns) | required (ns) | slack (ns) |
|---|---|---|---|
| pwdata[0] to pslverr, through the word range comparison | 14.36 | 7.00 | -7.36 |
| word_transfer.target[78] (mode) through u, the coefficient products and the integrator sum to modulator.x2[29] | 17.09 | 9.96 | -7.13 |
| the offset sample's Gray decode and difference to prdata[27] | 12.18 | 7.00 | -5.18 |
| pwdata to registers.spread_bottom[6], through the refusal | 15.72 | 10.98 | -4.75 |

## Cause

The RTL does its arithmetic in single cycles that the kit's slow corner cannot reach. In the modulator one div_clk cycle holds the mode select of u, three constant products of the error and a three-input sum of up to 32 bits. On the APB side pslverr and the register writes wait for 18-bit range and order comparisons of pwdata, which ABC mapped as ripple chains of maj3 cells (0.65 ns a bit), and prdata carries the unregistered Gray decode and difference of the count sampler. A 30 % input and output budget leaves 4 ns for the combinational APB paths.

## Fix

The modulator's products of u are formed from u and 3u by shifts and adds and registered two cycles ahead of the integrators, once for each value of the fed-back bit (rtl/cifb_products.sv), so the integrators' cycle holds a select and a three-input sum. The triangle's turning points and folds are registered a cycle ahead. The APB block decides the refusal and the read data in the setup phase and holds them for the access phase, and the Gray decode is a balanced XOR tree. lysynth/logic.py follows the modulator bit for bit (doc/failures/logic-modulator-start.md). The flow then maps the design a module at a time (doc/failures/flow-flat-mapping.md). The slack of the routed design is in doc/logic.md. The constraints were not eased.
