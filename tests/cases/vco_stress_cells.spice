* tank cells for the stress tests

.subckt vco vctrl nbias quiet outp outn vdd vss
xmp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 $ pair
xmn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=40
+ l=0.15
xmt tail ngate vss vss sky130_fd_pr__nfet_01v8 w = 2 l = 1 m=300
xrt nbias ngate vss sky130_fd_pr__res_high_po_0p35 l=1
xby nbias quiet ngate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xcf outp outn sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8
ctail tail vss 10f
.ends vco

.subckt cmlbuf inp inn outp outn nbias vdd vss
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15
xm3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=150
xr1 vdd outn vss sky130_fd_pr__res_high_po_5p73 l=6
xr2 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=6
.ends cmlbuf

.subckt latch clkp clkn outp outn nbias vdd vss
xc1 outn clkp s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
xc2 outp clkn s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
xt s nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=25
xr1 vdd outp vss sky130_fd_pr__res_high_po_0p35 l=1
xr2 vdd outn vss sky130_fd_pr__res_high_po_0p35 l=1
.ends latch

.subckt mmd inp inn div nbias vdd vss
xci1 inp clk1p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xci2 inn clk1n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
cw1 inp out1p 2f
x1 clk1p clk1n out1p out1n nbias vdd vss latch
xci3 out1p clk2p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xci4 out1n clk2n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
x2 clk2p clk2n out2p out2n nbias vdd vss latch
xpo div out2p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xno div out2p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends mmd
