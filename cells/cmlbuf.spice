.subckt cmlbuf inp inn outp outn cbias vdd vss

* input pair
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ low threshold for the vdd/2 input level, about 20 fF on each tank node
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ as xm1

* tail
xm3 tail cbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=150 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 150 units of the cbias diode, 1.6 mA at the slow corner

* loads
xr1 vdd outn vss sky130_fd_pr__res_high_po_5p73 l=6 $ about 410 ohm, outputs swing from about 0.9 V to vdd
xr2 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=6 $ as xr1

* wiring
cw1 outp vss 4f $ estimated wiring to the divide-by-two
cw2 outn vss 4f $ estimated wiring to the divide-by-two
cw3 tail vss 2f $ estimated wiring

.ends cmlbuf
