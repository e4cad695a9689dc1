* ser8to4 stand-in, XSPICE digital with bridges
.subckt ser8to4 d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 rst_n
+ q0 q1 q2 q3 clk1g clkw vdd vss

* inputs normalised to the supply, then to digital
Bn_ck0 n_ck0 0 V = V(ck0,vss)/V(vdd,vss)
Bn_ck90 n_ck90 0 V = V(ck90,vss)/V(vdd,vss)
Bn_ck180 n_ck180 0 V = V(ck180,vss)/V(vdd,vss)
Bn_ck270 n_ck270 0 V = V(ck270,vss)/V(vdd,vss)
Bn_rst n_rst 0 V = V(rst_n,vss)/V(vdd,vss)
Bn_d0 n_d0 0 V = V(d0,vss)/V(vdd,vss)
Bn_d1 n_d1 0 V = V(d1,vss)/V(vdd,vss)
Bn_d2 n_d2 0 V = V(d2,vss)/V(vdd,vss)
Bn_d3 n_d3 0 V = V(d3,vss)/V(vdd,vss)
Bn_d4 n_d4 0 V = V(d4,vss)/V(vdd,vss)
Bn_d5 n_d5 0 V = V(d5,vss)/V(vdd,vss)
Bn_d6 n_d6 0 V = V(d6,vss)/V(vdd,vss)
Bn_d7 n_d7 0 V = V(d7,vss)/V(vdd,vss)
Ain [n_ck0 n_ck90 n_ck180 n_ck270 n_rst n_d0 n_d1 n_d2 n_d3 n_d4 n_d5 n_d6 n_d7]
+ [k0 k90 k180 k270 rst dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7] sense
.model sense adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* divider: clk1g toggles on ck0, clkw toggles when clk1g rises
Ab0n b0 b0b inv
Ab0d [b0b rst] b0_next and2
Ab0 b0_next k0 NULL NULL b0 NULL divflop
Ab1x [b1 b0] b1_same xnor2
Ab1d [b1_same rst] b1_next and2
Ab1 b1_next k0 NULL NULL b1 NULL divflop

* capture on clk1g falling, upper half again on clk1g rising
Ak1n b0 b0_fall inv
Ar0 dd0 b0_fall NULL NULL r0 NULL flop
Ar1 dd1 b0_fall NULL NULL r1 NULL flop
Ar2 dd2 b0_fall NULL NULL r2 NULL flop
Ar3 dd3 b0_fall NULL NULL r3 NULL flop
Ar4 dd4 b0_fall NULL NULL r4 NULL flop
Ar5 dd5 b0_fall NULL NULL r5 NULL flop
Ar6 dd6 b0_fall NULL NULL r6 NULL flop
Ar7 dd7 b0_fall NULL NULL r7 NULL flop
Au4 r4 b0 NULL NULL u4 NULL flop
Au5 r5 b0 NULL NULL u5 NULL flop
Au6 r6 b0 NULL NULL u6 NULL flop
Au7 r7 b0 NULL NULL u7 NULL flop

* half select, then one flop per output on its own phase
Asel b0 k180 NULL NULL upper lower flop
Am0a [r0 lower] m0a and2
Am0b [u4 upper] m0b and2
Am0 [m0a m0b] m0 or2
Am1a [r1 lower] m1a and2
Am1b [u5 upper] m1b and2
Am1 [m1a m1b] m1 or2
Am2a [r2 lower] m2a and2
Am2b [u6 upper] m2b and2
Am2 [m2a m2b] m2 or2
Am3a [r3 lower] m3a and2
Am3b [u7 upper] m3b and2
Am3 [m3a m3b] m3 or2
Aq0 m0 k270 NULL NULL dq0 NULL flop
Aq1 m1 k0 NULL NULL dq1 NULL flop
Aq2 m2 k90 NULL NULL dq2 NULL flop
Aq3 m3 k180 NULL NULL dq3 NULL flop

.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=35p fall_delay=35p ic=0)
* the divider flops carry the delay of the clk1g buffer as well
.model divflop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=65p fall_delay=65p ic=0)
.model inv d_inverter(rise_delay=5p fall_delay=5p)
.model and2 d_and(rise_delay=5p fall_delay=5p)
.model or2 d_or(rise_delay=5p fall_delay=5p)
.model xnor2 d_xnor(rise_delay=5p fall_delay=5p)

* outputs at the supply level
Aout [dq0 dq1 dq2 dq3 b0 b1] [a_q0 a_q1 a_q2 a_q3 a_clk1g a_clkw] level
.model level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=12p t_fall=12p)
Bq0 q0 vss V = V(vdd,vss)*V(a_q0)
Bq1 q1 vss V = V(vdd,vss)*V(a_q1)
Bq2 q2 vss V = V(vdd,vss)*V(a_q2)
Bq3 q3 vss V = V(vdd,vss)*V(a_q3)
Bclk1g clk1g vss V = V(vdd,vss)*V(a_clk1g)
Bclkw clkw vss V = V(vdd,vss)*V(a_clkw)
.ends ser8to4
