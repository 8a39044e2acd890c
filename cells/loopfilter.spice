.subckt loopfilter in vctrl vdd vss

* zero
xr1a in r1a vss sky130_fd_pr__res_high_po_0p35 l=2.25 $ R1 unit 1 of 3, 3.2 kohm, matched to the pump replica
xr1b r1a r1b vss sky130_fd_pr__res_high_po_0p35 l=2.25 $ R1 unit 2 of 3
xr1c r1b zero vss sky130_fd_pr__res_high_po_0p35 l=2.25 $ R1 unit 3 of 3
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=70 $ C1 127 pF, zero near 130 kHz, low enough that the step's undershoot stays clear of the hold's 100 ps

* ripple
xc2 in vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ C2 0.5 pF, the varactors behind R3 carry most of the ripple charge

* third pole
xr3 in vctrl vss sky130_fd_pr__res_high_po_0p35 l=1.03 $ R3 2 kohm, pole near 28 MHz with C3 and the varactors
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ C3 0.5 pF, the varactors add about 2.3 pF

cw1 in vss 10f $ estimated wiring from the pump
cw2 vctrl vss 10f $ estimated wiring to the vco

.ends loopfilter
