* mux4 stand-in, behavioural
* The windows are chosen by ck0 and ck90 alone, which is the same
* selection as the adjacent-phase overlaps and avoids a glitch between
* two windows carrying equal bits.
.subckt mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 y vdd vss
.func s(x) {0.5*(1+tanh(40*(x/V(vdd,vss)-0.5)))}
Bselect pick vss V = V(vdd,vss)*(s(V(ck0,vss))*(s(V(ck90,vss))*s(V(d1,vss)) + (1-s(V(ck90,vss)))*s(V(d0,vss)))
+ + (1-s(V(ck0,vss)))*(s(V(ck90,vss))*s(V(d2,vss)) + (1-s(V(ck90,vss)))*s(V(d3,vss))))
Rdelay pick slow 1k
Cdelay slow vss 60f
By y vss V = V(vdd,vss)*0.5*(1+tanh(12*(V(slow,vss)/V(vdd,vss)-0.5)))
Cck0 ck0 vss 5f
Cck90 ck90 vss 5f
Cck180 ck180 vss 5f
Cck270 ck270 vss 5f
Cd0 d0 vss 1f
Cd1 d1 vss 1f
Cd2 d2 vss 1f
Cd3 d3 vss 1f
.ends mux4
