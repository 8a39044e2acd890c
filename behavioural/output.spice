* output path: limiting buffer, toggle flop and gated driver
.subckt cmlbuf_model inp inn outp outn nbias vdd vss
bp outp vss v=1.4 + 0.2*tanh(5*v(inp, inn))
bn outn vss v=1.4 - 0.2*tanh(5*v(inp, inn))
.ends cmlbuf_model

.subckt tspc2_model inp inn out vdd vss
bsense sense vss v=v(vdd, vss)/2 + 20*v(inp, inn)
rsense sense vss 1meg
ain [sense] [clock] tspc2_model_in
aflop toggle clock null null half toggle tspc2_model_flop
aout [half] [out] tspc2_model_out
.model tspc2_model_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model tspc2_model_flop d_dff(clk_delay=30p ic=0 rise_delay=1p fall_delay=1p)
.model tspc2_model_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends tspc2_model

.subckt outbuf_model in enable clk_out vdd vss
ain [in enable] [din denable] outbuf_model_in
agate [din denable] gated outbuf_model_and
aout [gated] [clk_out] outbuf_model_out
.model outbuf_model_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model outbuf_model_and d_and(rise_delay=50p fall_delay=50p)
.model outbuf_model_out dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.ends outbuf_model
