* dqsrx stand-in, behavioural

.subckt dqsrx dqs_t dqs_c en arm_en ibias arm outp outn vdd vss
.param rload={3k*rscale} iload={0.3/3k}

* receiver with no offset, about 20 ps to the output crossing
Bon on vss V = v(en,vss) > v(vdd,vss)/2 ? 1 : 0
Bx vss x I = tanh((v(dqs_t)-v(dqs_c))/0.03)
Rx x vss 1
Cx x vss 12p
Bp outp vss I = v(on)*iload*(1-v(x))/2
Bn outn vss I = v(on)*iload*(1+v(x))/2
Rp vdd outp {rload}
Rn vdd outn {rload}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}

* preamble detector, set once dqs_c is 30 mV above dqs_t while arm_en is high, cleared while en or arm_en is low
Barmen armon vss V = v(arm_en,vss) > v(vdd,vss)/2 ? 1 : 0
Bset target vss V = v(on)*v(armon)*((v(dqs_c)-v(dqs_t) > 0.03) || (v(state) > 0.5))
Rstate target state 10k
Cstate state vss 5f
Barm arm vss V = v(vdd,vss)*(v(state) > 0.5 ? 1 : 0)
Cw_arm arm vss {cwire}
Cibias ibias vss 1f
.ends dqsrx
