* pump fitted to the pump bench: up and down currents, a soft edge on each switch and compliance near the rails
.subckt chargepump_model up upb dn dnb enable hold vhold nbias pbias out vdd vss
+ params: iup=100u idn=100u edge=0.1 margin=0.15
cenable enable vss 5f
bup vdd out i=iup*(0.5 + 0.5*tanh((v(up, vss) - v(vdd, vss)/2)/edge))*(0.5 + 0.5*tanh((v(enable, vss) - v(vdd, vss)/2)/edge))
+ *max(min((v(vdd, out) - 0.05)/margin, 1), 0)
bdn out vss i=idn*(0.5 + 0.5*tanh((v(dn, vss) - v(vdd, vss)/2)/edge))*(0.5 + 0.5*tanh((v(enable, vss) - v(vdd, vss)/2)/edge))
+ *max(min((v(out, vss) - 0.05)/margin, 1), 0)
bhold out vhold i=(0.5 + 0.5*tanh((v(hold, vss) - v(vdd, vss)/2)/edge))*v(out, vhold)/1k
.ends chargepump_model
