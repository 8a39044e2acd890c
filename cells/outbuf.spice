.subckt outbuf in enable clk_out vdd vss

* falling-edge clock for the synchroniser
xm1 inb in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ light load on in, drives two flip-flops
xm2 inb in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ twice xm1

* enable synchroniser, first flip-flop, sa = not enable
xm3 s1 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 $ small, 1.2 GHz clock only
xm4 sx inb s1 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 $ as xm3
xm5 sx enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xm3
xm6 sy inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 $ as xm3
xm7 sy sx s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xm3
xm8 s2 inb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xm3
xm9 sa sy vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 $ as xm3
xm10 sa inb s3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xm3
xm11 s3 sy vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xm3

* second flip-flop, gate = enable one cycle later
xm12 t1 sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 $ as xm3, resolves a metastable first stage for a whole cycle
xm13 tx inb t1 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 $ as xm3
xm14 tx sa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xm3
xm15 ty inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 $ as xm3
xm16 ty tx t2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xm3
xm17 t2 inb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xm3
xm18 gate ty vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 $ as xm3
xm19 gate inb t3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xm3
xm20 t3 ty vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xm3

* clock gate, nand of in and gate
xm21 nd in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ equal to the stacked pull-down in strength
xm22 nd gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xm21
xm23 nd in ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clock input on top, next to the output
xm24 ns gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xm23

* driver, fan-out about 3.3 a stage into 200 fF
xm25 g1 nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ first taper stage
xm26 g1 nd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice xm25
xm27 g2 g1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ second taper stage
xm28 g2 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ twice xm27
xm29 clk_out g2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 20 to 80 % edges of 60 to 115 ps into 200 fF over the corners
xm30 clk_out g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ twice xm29

* wiring
cw1 inb vss 2f $ estimated wiring to both flip-flops
cw2 clk_out vss 5f $ estimated wiring to the pin

.ends outbuf
