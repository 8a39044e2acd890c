* a MOSFET line cut short
.subckt vco vctrl nbias quiet outp outn vdd vss
xmp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35
m2 outn outp
.ends vco
