.subckt cml23 clkp clkn modinp modinn p outp outn modoutp modoutn nbias vdd vss

* prescaler master, transparent while clk is low, d = not (out or swallow)
xt1 s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=25 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 25 x the nbias diode, 250 uA
xc1a d1 clkn s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ low threshold and wide, so a 0.25 V differential clock steers the whole tail
xc1b h1 clkp s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xc1a
xd1a q1n outn d1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ plain pair with xd1c, so out toggles the master cleanly
xd1c q1p outp d1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ as xd1a
xd1d q1p q4p d1 vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 as=2.61 ad=2.61 ps=18.58 pd=18.58 $ three times xd1a, a swallow outvotes out 3 to 1, and its low level leaves it off
xh1a q1n q1p h1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ regeneration, wide so the hold loop resolves within half a period at the slow corner
xh1b q1p q1n h1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xh1a
xr1a vdd q1p vss sky130_fd_pr__res_high_po_0p35 l=1 $ about 2 kohm, 0.5 V swing at 250 uA
xr1b vdd q1n vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1a

* prescaler slave, transparent while clk is high, gives out
xt2 s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=25 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 25 x the nbias diode, 250 uA
xc2a d2 clkp s2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xc1a
xc2b h2 clkn s2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xc1a
xd2a outn q1p d2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ plain data pair, wide so the 0.5 V swing steers it fully at the slow corner
xd2b outp q1n d2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xd2a
xh2a outn outp h2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xh1a
xh2b outp outn h2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xh1a
xr2a vdd outp vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1a
xr2b vdd outn vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1a

* mod latch, transparent while clk is low, d = modin and out
xt3 s3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=25 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 25 x the nbias diode, 250 uA
xc3a d3 clkn s3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xc1a
xc3b h3 clkp s3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xc1a
xd3a modoutn modinp d3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit weight, true side of the and
xd3b modoutn outp d3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit weight, true side of the and
xd3c modoutp modinn d3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ triple weight, one low input outvotes the other side 3 to 1
xd3d modoutp outn d3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ as xd3c
xh3a modoutn modoutp h3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xh1a
xh3b modoutp modoutn h3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xh1a
xr3a vdd modoutp vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1a
xr3b vdd modoutn vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1a

* swallow latch, transparent while clk is high, d = mod and p
xt4 s4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=25 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 25 x the nbias diode, 250 uA
xc4a d4 clkp s4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xc1a
xc4b h4 clkn s4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xc1a
xd4a q4n modoutp d4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit weight, true side
xd4b q4p modoutn d4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit weight, false side
xd4c q4p pb d4 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ triple weight, p low outvotes the mod 3 to 1
xh4a q4n q4p h4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xh1a
xh4b q4p q4n h4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xh1a
xr4a vdd q4p vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1a
xr4b vdd q4n vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1a

* p inverter
xpi pb p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ minimum inverter, p changes once a cycle
xni pb p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter

* wiring
cw1 outp vss 3f $ estimated wiring
cw2 outn vss 3f $ estimated wiring
cw3 q1p vss 1f $ estimated wiring
cw4 q1n vss 1f $ estimated wiring

.ends cml23
