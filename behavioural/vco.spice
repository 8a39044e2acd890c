* oscillator fitted to the VCO bench: f = f0 + kvco (vctrl - v0) + k2 (vctrl - v0)^2 in the preset band.
* The phase node carries only the offset from fnom, to keep it small against the solver's tolerances.
.subckt vco_model vctrl b0 b1 b2 b3 b4 nbias outp outn vdd vss
+ params: f0=2.4e9 v0=0.85 kvco=110e6 k2=0 fnom=2.4e9 cvar=0.8p centre=0.5 swing=0.6 start=2n
bfreq vss phase i=1e-12*(f0 + kvco*(v(vctrl, vss) - v0) + k2*(v(vctrl, vss) - v0)**2 - fnom)
cphase phase vss 1p ic=0
rphase phase vss 1e15
cvar vctrl vss {cvar}
bp outp vss v=centre*v(vdd, vss) + swing*min(time/start, 1)*sin(6.283185307179586*(fnom*time + v(phase, vss)))
bn outn vss v=centre*v(vdd, vss) - swing*min(time/start, 1)*sin(6.283185307179586*(fnom*time + v(phase, vss)))
.ends vco_model
