* tristate PFD with a 200 ps reset path, its input capacitors standing for the gates
* enable is not modelled: with an enable-gated reset the behavioural loop stopped on a too small
* timestep at 2.2 us at the slow and fast corners, and without it the same runs complete
.subckt pfd_model ref div enable up upb dn dnb vdd vss
cref ref vss 5f
cdiv div vss 5f
ain [ref div] [dref ddiv] pfd_model_in
ahigh high pfd_model_high
aup high dref null reset dup dupb pfd_model_flop
adn high ddiv null reset ddn ddnb pfd_model_flop
areset [dup ddn] reset pfd_model_and
aout [dup dupb ddn ddnb] [up upb dn dnb] pfd_model_out
.model pfd_model_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model pfd_model_high d_pullup
.model pfd_model_flop d_dff(clk_delay=40p set_delay=40p reset_delay=40p ic=0 rise_delay=1p fall_delay=1p)
.model pfd_model_and d_and(rise_delay=200p fall_delay=1p)
.model pfd_model_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends pfd_model
