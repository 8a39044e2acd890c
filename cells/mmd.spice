* a division cycle starts at a rising edge of div, and the word on p0..p3 sets the length of that cycle
* the word may change from 0.1 ns to 2.6 ns after the edge (make divider-window) and must then hold until the next rising edge

.subckt cml2cmos inp inn clk clkb vdd vss

* true side
xca inp ta sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, twenty times the inverter gate so little swing is lost
xra tr ta vss sky130_fd_pr__res_high_po_0p35 l=200 $ about 200 kohm from the replica, so ta centres on the threshold whatever the duty of clk
xpa1 tb ta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ self-biased inverter, low threshold so that it still slews at ss and -40 c, 0.35 um being the lvt pmos's shortest
xna1 tb ta vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xpa1
xpa2 clk tb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ restores full swing for the clock feet of cell 3 and their 25 fF of wiring
xna2 clk tb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xpa2

* threshold replica
* a feedback resistor from tb would centre ta on the mean of tb instead, and every change of duty
* in a swallow cycle would then move the crossing along the slow top of the coupled swing
xpr tr tr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xpa1 with its input tied to its output
xnr tr tr vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ copy of xna1

* complement side
xcb inn tc sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as xca
xrb tr tc vss sky130_fd_pr__res_high_po_0p35 l=200 $ as xra
xpb1 td tc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xpa1
xnb1 td tc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xpa1
xpb2 clkb td vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xpa2
xnb2 clkb td vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xpa2

.ends cml2cmos

.subckt mmd inp inn p0 p1 p2 p3 div cbias vdd vss

* clock coupling
* the tank sits near vdd/2 and the cml outputs near vdd, which leave a clock pair either no room
* above its tail or none below its data pair, so both cml clocks are coupled in and re-centred at 1.3 V
xci1 inp clk1p sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, about fifteen times the clock gates so little swing is lost
xci2 inn clk1n sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ as xci1
xrc1 clk1p center vss sky130_fd_pr__res_high_po_0p35 l=20 $ about 21 kohm, 15 MHz high-pass corner with xci1
xrc2 clk1n center vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xrc1
xrd1 vdd center vss sky130_fd_pr__res_high_po_0p35 l=10 $ about 11 kohm, upper leg of the 1.3 V centre
xrd2 center vss vss sky130_fd_pr__res_high_po_0p35 l=27 $ about 28 kohm, lower leg, 46 uA in the divider
xcd center vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, quiets the centre

* cml cells
x1 clk1p clk1n mod2p mod2n p0 out1p out1n mod1p mod1n cbias vdd vss cml23
xci3 out1p clk2p sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ as xci1
xci4 out1n clk2n sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ as xci3
xrc3 clk2p center vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xrc1
xrc4 clk2n center vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xrc1
x2 clk2p clk2n mod3p mod3n p1 out2p out2n mod2p mod2n cbias vdd vss cml23second

* level shifter
x12 out2p out2n clk3 clk3b vdd vss cml2cmos

* dcvsl cells, the last mod input tied active
x3 clk3 clk3b mod4 p2 out3 out3b mod3p mod3n vdd vss dcvsl23
x4 out3 out3b vdd p3 out4 out4b mod4 mod4n vdd vss dcvsl23

* output
xpo div out4b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives the pfd and the word register clock
xno div out4b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xpo

.ends mmd
