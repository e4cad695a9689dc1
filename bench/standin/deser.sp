* deser stand-in, behavioural

.subckt deser q0 q1 q2 q3 ph0 ph90 ph180 ph270 rst_n arm d0 d1 d2 d3 d4 d5 d6 d7 rclk vdd vss
Bn0 n0 vss v = v(q0,vss)/v(vdd,vss)
Bn1 n1 vss v = v(q1,vss)/v(vdd,vss)
Bn2 n2 vss v = v(q2,vss)/v(vdd,vss)
Bn3 n3 vss v = v(q3,vss)/v(vdd,vss)
Bc0 c0 vss v = v(ph0,vss)/v(vdd,vss)
Bc90 c90 vss v = v(ph90,vss)/v(vdd,vss)
Bc180 c180 vss v = v(ph180,vss)/v(vdd,vss)
Bc270 c270 vss v = v(ph270,vss)/v(vdd,vss)
Brst rst vss v = v(rst_n,vss)/v(vdd,vss)
Barm armed vss v = v(arm,vss)/v(vdd,vss)
Ain [n0 n1 n2 n3 c0 c90 c180 c270 rst armed] [dn0 dn1 dn2 dn3 dc0 dc90 dc180 dc270 drst darm] bridge_in

* read clock, ph0 divided by two, held in reset while arm is low
Aclr [drst darm] dclrb and2
Ainv dclrb dclr inverter
Adiv dtog dc0 NULL dclr drclk dtog flop
Ainvr drclk drclkb inverter

* retime to ph180
Ar0 dn0 dc270 NULL NULL dr0 NULL flop
Ar1 dn1 dc0 NULL NULL dr1 NULL flop
Ar2 dn2 dc90 NULL NULL dr2 NULL flop
Aw0 dr0 dc180 NULL NULL dw0 NULL flop
Aw1 dr1 dc180 NULL NULL dw1 NULL flop
Aw2 dr2 dc180 NULL NULL dw2 NULL flop
Aw3 dn3 dc180 NULL NULL dw3 NULL flop

* older word on rclk rising, both words out on rclk falling
Ae0 dw0 drclk NULL NULL de0 NULL flop
Ae1 dw1 drclk NULL NULL de1 NULL flop
Ae2 dw2 drclk NULL NULL de2 NULL flop
Ae3 dw3 drclk NULL NULL de3 NULL flop
Ad0 de0 drclkb NULL NULL dd0 NULL flop
Ad1 de1 drclkb NULL NULL dd1 NULL flop
Ad2 de2 drclkb NULL NULL dd2 NULL flop
Ad3 de3 drclkb NULL NULL dd3 NULL flop
Ad4 dw0 drclkb NULL NULL dd4 NULL flop
Ad5 dw1 drclkb NULL NULL dd5 NULL flop
Ad6 dw2 drclkb NULL NULL dd6 NULL flop
Ad7 dw3 drclkb NULL NULL dd7 NULL flop

Aout [dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 drclk] [y0 y1 y2 y3 y4 y5 y6 y7 yrclk] bridge_out
Bd0 d0 vss v = v(y0)*v(vdd,vss)
Bd1 d1 vss v = v(y1)*v(vdd,vss)
Bd2 d2 vss v = v(y2)*v(vdd,vss)
Bd3 d3 vss v = v(y3)*v(vdd,vss)
Bd4 d4 vss v = v(y4)*v(vdd,vss)
Bd5 d5 vss v = v(y5)*v(vdd,vss)
Bd6 d6 vss v = v(y6)*v(vdd,vss)
Bd7 d7 vss v = v(y7)*v(vdd,vss)
Brclk rclk vss v = v(yrclk)*v(vdd,vss)

.model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=10p fall_delay=10p)
.model and2 d_and(rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=15p t_fall=15p)
.ends deser
