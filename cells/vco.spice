.subckt vco vctrl b0 b1 b2 b3 b4 nbias quiet outp outn vdd vss

* negative resistance
xmp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 as=23.2 ad=23.2 ps=160.58 pd=160.58 $ low threshold and wide for headroom, both pairs and the tail must fit in 1.71 V
xmp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 as=23.2 ad=23.2 ps=160.58 pd=160.58 $ as xmp1
xmn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.15 as=16.24 ad=16.24 ps=112.58 pd=112.58 $ low threshold and wide, its low vgs leaves the tail 70 mV above vdsat at the slow corner
xmn2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.15 as=16.24 ad=16.24 ps=112.58 pd=112.58 $ as xmn1

* tail
xmt tail ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=900 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 3.3 uA a unit, a third of the nbias density, for 0.16 V of vdsat at the slow corner
ctail tail vss 30f $ estimated wiring across the tail array

* tail bias
* the tail has its own diode at its own density, fed from nbias through a pmos mirror
xmb pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 40 uA copy of the nbias diode
xpb pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 10 uA a unit, narrow so that 40 uA slews the mirror gate in 10 ns
xpm ndiode pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=25 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 250 uA, which brings the tail within 1 % of its current 240 to 321 ns after pd falls
xmd ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=75 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ xmt unit at xmt density, 1 to 12

* tail filter
* 150 kohm and 36 pF (10 pF of tail gate and the mim) put the pole near 30 kHz at typical. the tail's noise
* reaches the output flat from the loop's zero to its crossover, so the filter must cut it there
xrt ndiode ngate vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ about 150 kohm
xcg ngate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14 $ 25.5 pF, linear and silent, in the loop filter's C1 unit

* tail filter bypass
* quiet follows the pump's enable, so the filter is bypassed through power-up and band search
xqn quietb quiet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter
xqp quietb quiet vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ minimum inverter
xby ndiode quietb ngate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ about 500 ohm, 18 ns with the gate, and its channel charge, 0.2 mV on an 11 pF gate, moves it by under 0.1 mV at release

* varactor bias ladder
* the tank common mode rises by about 0.15 V as the oscillation builds and lifts every gate through its
* coupling capacitor, and that charge can only leave through the gate resistors and the ladder
xrl1 vdd tap4 vss sky130_fd_pr__res_high_po_2p85 l=2.53 $ 0.43 kohm, the ladder of 6 kohm draws 0.3 mA so that the taps settle in about 20 ns
xrl2 tap4 tap3 vss sky130_fd_pr__res_high_po_2p85 l=9.01 $ 1.17 kohm, 0.35 V between unit offsets
xrl3 tap3 tap2 vss sky130_fd_pr__res_high_po_2p85 l=9.01 $ as xrl2
xrl4 tap2 tap1 vss sky130_fd_pr__res_high_po_2p85 l=9.01 $ as xrl2
xrl5 tap1 base vss sky130_fd_pr__res_high_po_2p85 l=4.6 $ 0.67 kohm, with xrl6 sets the lowest offset
xrl6 base vss vss sky130_fd_pr__res_high_po_2p85 l=11 $ 1.4 kohm, base at 0.23 vdd
xct1 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, quiets the tap
xct2 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as xct1
xct3 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as xct1
xct4 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as xct1
xcb base vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, takes the varactor overlap current at twice the tank frequency

* varactors
* source and drain sit on base, not vctrl, so that no unit can invert and reverse its slope at the top of the window
* base is 0.4 V rather than vss because the top gate reaches tap4 plus the coupled swing, 2.2 V at the fast corner,
* and base stays below the bottom of the window so the well junction is never forward biased in lock
xvp1 base gp1 base vctrl sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=18 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 45 um2 unit, four offsets spread the gain over the window
xvp2 base gp2 base vctrl sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=18 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ as xvp1
xvp3 base gp3 base vctrl sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=18 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ as xvp1
xvp4 base gp4 base vctrl sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=18 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ as xvp1
xvn1 base gn1 base vctrl sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=18 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ as xvp1
xvn2 base gn2 base vctrl sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=18 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ as xvp1
xvn3 base gn3 base vctrl sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=18 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ as xvp1
xvn4 base gn4 base vctrl sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=18 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ as xvp1
xcp1 outp gp1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF coupling, four times the varactor so little swing is lost
xcp2 outp gp2 sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as xcp1
xcp3 outp gp3 sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as xcp1
xcp4 outp gp4 sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as xcp1
xcn1 outn gn1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as xcp1
xcn2 outn gn2 sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as xcp1
xcn3 outn gn3 sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as xcp1
xcn4 outn gn4 sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as xcp1
xrp1 gp1 tap1 vss sky130_fd_pr__res_high_po_0p35 l=3.05 $ 4 kohm, 8 ns with the gate node, the eight load the tank with about 3 kohm differential
xrp2 gp2 tap2 vss sky130_fd_pr__res_high_po_0p35 l=3.05 $ as xrp1
xrp3 gp3 tap3 vss sky130_fd_pr__res_high_po_0p35 l=3.05 $ as xrp1
xrp4 gp4 tap4 vss sky130_fd_pr__res_high_po_0p35 l=3.05 $ as xrp1
xrn1 gn1 tap1 vss sky130_fd_pr__res_high_po_0p35 l=3.05 $ as xrp1
xrn2 gn2 tap2 vss sky130_fd_pr__res_high_po_0p35 l=3.05 $ as xrp1
xrn3 gn3 tap3 vss sky130_fd_pr__res_high_po_0p35 l=3.05 $ as xrp1
xrn4 gn4 tap4 vss sky130_fd_pr__res_high_po_0p35 l=3.05 $ as xrp1
cvctrl vctrl vss 10f $ estimated wiring

* fixed tank capacitance
xcf outp outn sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8 $ 1.13 pF differential, sets the top of the bank
cwp outp vss 20f $ estimated wiring to the coil and the loads
cwn outn vss 20f $ estimated wiring to the coil and the loads

* bank bit 0
xi0n bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter
xi0p bb0 b0 tap2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ minimum inverter on tap2, so that an off switch swings about 1 V rather than vdd
xc0p outp s0p sky130_fd_pr__cap_mim_m3_1 w=5.07 l=5.07 $ 51 fF, a step of about 14 MHz at 2.4 GHz
xc0n outn s0n sky130_fd_pr__cap_mim_m3_1 w=5.07 l=5.07 $ as xc0p
xs0 s0p b0 s0n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 60 ohm on, bank Q above 30
xr0p s0p bb0 vss sky130_fd_pr__res_high_po_0p35 l=42 $ 40 kohm, holds the off switch at tap2 with little tank loss
xr0n s0n bb0 vss sky130_fd_pr__res_high_po_0p35 l=42 $ as xr0p

* bank bit 1
xi1n bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter
xi1p bb1 b1 tap2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as xi0p
xc1p outp s1p sky130_fd_pr__cap_mim_m3_1 w=5.07 l=10.14 $ twice bit 0
xc1n outn s1n sky130_fd_pr__cap_mim_m3_1 w=5.07 l=10.14 $ as xc1p
xs1 s1p b1 s1n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=2 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ scaled with its capacitor
xr1p s1p bb1 vss sky130_fd_pr__res_high_po_0p35 l=42 $ as xr0p
xr1n s1n bb1 vss sky130_fd_pr__res_high_po_0p35 l=42 $ as xr0p

* bank bit 2
xi2n bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter
xi2p bb2 b2 tap2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as xi0p
xc2p outp s2p sky130_fd_pr__cap_mim_m3_1 w=5.07 l=20.28 $ four times bit 0
xc2n outn s2n sky130_fd_pr__cap_mim_m3_1 w=5.07 l=20.28 $ as xc2p
xs2 s2p b2 s2n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ scaled with its capacitor
xr2p s2p bb2 vss sky130_fd_pr__res_high_po_0p35 l=42 $ as xr0p
xr2n s2n bb2 vss sky130_fd_pr__res_high_po_0p35 l=42 $ as xr0p

* bank bit 3
xi3n bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter
xi3p bb3 b3 tap2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as xi0p
xc3p outp s3p sky130_fd_pr__cap_mim_m3_1 w=10.14 l=20.28 $ eight times bit 0
xc3n outn s3n sky130_fd_pr__cap_mim_m3_1 w=10.14 l=20.28 $ as xc3p
xs3 s3p b3 s3n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=8 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ scaled with its capacitor
xr3p s3p bb3 vss sky130_fd_pr__res_high_po_0p35 l=42 $ as xr0p
xr3n s3n bb3 vss sky130_fd_pr__res_high_po_0p35 l=42 $ as xr0p

* bank bit 4
xi4n bb4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter
xi4p bb4 b4 tap2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as xi0p
xc4p outp s4p sky130_fd_pr__cap_mim_m3_1 w=20.28 l=20.28 $ sixteen times bit 0
xc4n outn s4n sky130_fd_pr__cap_mim_m3_1 w=20.28 l=20.28 $ as xc4p
xs4 s4p b4 s4n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=16 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ scaled with its capacitor
xr4p s4p bb4 vss sky130_fd_pr__res_high_po_0p35 l=42 $ as xr0p
xr4n s4n bb4 vss sky130_fd_pr__res_high_po_0p35 l=42 $ as xr0p

.ends vco
