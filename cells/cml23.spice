.subckt cml23 clkp clkn modinp modinn p outp outn modoutp modoutn cbias vdd vss

* prescaler master, transparent while clk is low, d = not (out or swallow)
xt1 s1 cbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=25 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 50 units of the cbias diode, 535 to 790 uA over the corners, twice the first estimate because the drawn wiring of 30 to 70 fF a node must settle within half a 2.7 GHz period
xc1a d1 clkn s1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ low threshold and wide, so a 0.25 V differential clock steers the whole tail
xc1b h1 clkp s1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xc1a
xd1a q1n outn d1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ plain pair with xd1c, so out toggles the master cleanly
xd1c q1p outp d1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ as xd1a
xd1d q1p q4p d1 vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 as=5.22 ad=5.22 ps=36.58 pd=36.58 $ three times xd1a, a swallow outvotes out 3 to 1, and its low level leaves it off
xh1a q1n q1p h1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ regeneration, wide so the hold loop resolves within half a period at the slow corner
xh1b q1p q1n h1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xh1a
xr1a common1 q1p vss sky130_fd_pr__res_high_po_0p35 l=1 $ two 2 kohm bars in parallel, a swing of 0.36 vdd on the cbias current; drawn and listed apart, because the kit resistor ignores m
xr1b common1 q1p vss sky130_fd_pr__res_high_po_0p35 l=1 $ second bar of xr1a
xr1c common1 q1n vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1a
xr1d common1 q1n vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1b
xrt1 vdd common1 vss sky130_fd_pr__res_high_po_5p73 l=1 $ 110 to 150 ohm, drops the loads' top 85 mV so that coupled overshoot stays under 1.95 V at the fast corner; the loads' material, so the drop tracks cbias

* prescaler slave, transparent while clk is high, gives out
xt2 s2 cbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=25 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xt1
xc2a d2 clkp s2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xc1a
xc2b h2 clkn s2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xc1a
xd2a outn q1p d2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ plain data pair, wide so the load swing steers it fully at the slow corner
xd2b outp q1n d2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xd2a
xh2a outn outp h2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xh1a
xh2b outp outn h2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xh1a
xr2a common2 outp vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1a
xr2b common2 outp vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1b
xr2c common2 outn vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1a
xr2d common2 outn vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1b
xrt2 vdd common2 vss sky130_fd_pr__res_high_po_5p73 l=1 $ as xrt1

* mod latch, transparent while clk is low, d = modin and out
xt3 s3 cbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=25 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xt1
xc3a d3 clkn s3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xc1a
xc3b h3 clkp s3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xc1a
xd3a modoutn modinp d3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit weight, true side of the and
xd3b modoutn outp d3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit weight, true side of the and
xd3c modoutp modinn d3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ triple weight, one low input outvotes the other side 3 to 1
xd3d modoutp outn d3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ as xd3c
xh3a modoutn modoutp h3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xh1a
xh3b modoutp modoutn h3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xh1a
xr3a common3 modoutp vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1a
xr3b common3 modoutp vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1b
xr3c common3 modoutn vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1a
xr3d common3 modoutn vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1b
xrt3 vdd common3 vss sky130_fd_pr__res_high_po_5p73 l=1 $ as xrt1

* swallow latch, transparent while clk is high, d = mod and p
xt4 s4 cbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=25 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xt1
xc4a d4 clkp s4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xc1a
xc4b h4 clkn s4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xc1a
xd4a q4n modoutp d4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit weight, true side
xd4b q4p modoutn d4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit weight, false side
xd4c q4p pb d4 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ triple weight, p low outvotes the mod 3 to 1
xh4a q4n q4p h4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xh1a
xh4b q4p q4n h4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xh1a
xr4a common4 q4p vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1a
xr4b common4 q4p vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1b
xr4c common4 q4n vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1a
xr4d common4 q4n vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1b
xrt4 vdd common4 vss sky130_fd_pr__res_high_po_5p73 l=1 $ as xrt1

* p inverter
xpi pb p common4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ minimum inverter, p changes once a cycle; fed from the swallow latch's drop, because the weak pb rose 70 mV above vdd when d4 kicked it at the fast corner
xni pb p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter

.ends cml23

.subckt cml23second clkp clkn modinp modinn p outp outn modoutp modoutn cbias vdd vss

* prescaler master, transparent while clk is low, d = not (out or swallow)
xt1 s1 cbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=25 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as cml23, because its mod outputs must reach the first cell's mod latch within its window
xc1a d1 clkn s1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ low threshold and wide, so a 0.25 V differential clock steers the whole tail
xc1b h1 clkp s1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xc1a
xd1a q1n outn d1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ plain pair with xd1c, so out toggles the master cleanly
xd1c q1p outp d1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ as xd1a
xd1d q1p q4p d1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ five times xd1a, so that a swallow holds the master through the rising edge on which the swallow latch lets it go after a clk2 period that the first cell stretched, and its low level leaves it off
xh1a q1n q1p h1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ regeneration, wide so the hold loop resolves within half a period at the slow corner
xh1b q1p q1n h1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xh1a
xr1a vdd q1p vss sky130_fd_pr__res_high_po_0p35 l=1 $ as cml23 but tied to vdd, because a drop here left the chain miscounting at the slow corner
xr1b vdd q1p vss sky130_fd_pr__res_high_po_0p35 l=1 $ second bar of xr1a
xr1c vdd q1n vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1a
xr1d vdd q1n vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1b

* prescaler slave, transparent while clk is high, gives out
xt2 s2 cbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=25 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xt1
xc2a d2 clkp s2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xc1a
xc2b h2 clkn s2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xc1a
xd2a outn q1p d2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ plain data pair, wide so the load swing steers it fully at the slow corner
xd2b outp q1n d2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xd2a
xh2a outn outp h2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xh1a
xh2b outp outn h2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xh1a
xr2a vdd outp vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1a
xr2b vdd outp vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1b
xr2c vdd outn vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1a
xr2d vdd outn vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1b

* mod latch, transparent while clk is low, d = modin and out
xt3 s3 cbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=25 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xt1
xc3a d3 clkn s3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xc1a
xc3b h3 clkp s3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xc1a
xd3a modoutn modinp d3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit weight, true side of the and
xd3b modoutn outp d3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit weight, true side of the and
xd3c modoutp modinn d3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ triple weight, one low input outvotes the other side 3 to 1
xd3d modoutp outn d3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ as xd3c
xh3a modoutn modoutp h3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xh1a
xh3b modoutp modoutn h3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xh1a
xr3a vdd modoutp vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1a
xr3b vdd modoutp vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1b
xr3c vdd modoutn vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1a
xr3d vdd modoutn vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1b

* swallow latch, transparent while clk is high, d = mod and p
xt4 s4 cbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=25 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xt1
xc4a d4 clkp s4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xc1a
xc4b h4 clkn s4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xc1a
xd4a q4n modoutp d4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit weight, true side
xd4b q4p modoutn d4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit weight, false side
xd4c q4p pb d4 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ triple weight, p low outvotes the mod 3 to 1
xh4a q4n q4p h4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xh1a
xh4b q4p q4n h4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xh1a
xr4a vdd q4p vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1a
xr4b vdd q4p vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1b
xr4c vdd q4n vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1a
xr4d vdd q4n vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1b

* p inverter
xpi pb p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ minimum inverter, p changes once a cycle
xni pb p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter

.ends cml23second
