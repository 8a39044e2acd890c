vdd vdd 0 1.8
xbias pd nbias pbias vhold vdd 0 bias
vctrl0 source0 0 0.85
xvco0 vctrl0 nbias vdd outp0 outn0 supply0 0 vco
xcoil0 outp0 outn0 centre0 vdd 0 coil
xdiv0 outp0 outn0 div0 nbias vdd 0 mmd
xbuf0 outp0 outn0 bufp0 bufn0 nbias vdd 0 cmlbuf
ikick0 outn0 outp0 pulse(0 10m 20p 50p 50p 150p 1)
.ic v(xdiv0.x1.outp)=1.8
