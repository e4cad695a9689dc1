* div4 stand-in, behavioural

.subckt div4 inp inn arm ibias ph0 ph90 ph180 ph270 vdd vss

* input and arm to digital
Bck ck vss V = v(inp,inn) > 0 ? 1 : 0
Brst rst vss V = v(arm,vss) > v(vdd,vss)/2 ? 0 : 1
Ack [ck] [dck] bridge_in
Arst [rst] [drst] bridge_in
Abuf dck dckd buffer
Ainv dck dckb inverter

* two flops in a Johnson loop, held at 00 until armed
Afirst dsecondb dckd NULL drst dfirst dfirstb flop
Asecond dfirst dckb NULL drst dsecond dsecondb flop

* outputs at vdd, about 40 ps after the input edge
Aout [dfirst dsecond dfirstb dsecondb] [y0 y90 y180 y270] bridge_out
B0 x0 vss V = v(y0)*v(vdd,vss)
B90 x90 vss V = v(y90)*v(vdd,vss)
B180 x180 vss V = v(y180)*v(vdd,vss)
B270 x270 vss V = v(y270)*v(vdd,vss)
R0 x0 ph0 1k
R90 x90 ph90 1k
R180 x180 ph180 1k
R270 x270 ph270 1k
C0 ph0 vss 4f
C90 ph90 vss 4f
C180 ph180 vss 4f
C270 ph270 vss 4f
Cibias ibias vss 1f

.model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model buffer d_buffer(rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
.ends div4
