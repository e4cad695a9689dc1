* pdleg stand-in, behavioural

.subckt pdleg g0 g1 g2 g3 g4 g5 g6 out vss legs=1
.func on(x) {0.5*(1+tanh(40*(x/vdd-0.5)))}

* fixed series part and coded conductance, 640 ohm per leg near code 63 at tt
Rseries out mid {240*rscale/legs}
Bcode mid vss I = {legs}*V(mid,vss)/(19900*{rscale}+5300)
+ *(on(V(g0,vss))+2*on(V(g1,vss))+4*on(V(g2,vss))+8*on(V(g3,vss))
+ +16*on(V(g4,vss))+32*on(V(g5,vss))+64*on(V(g6,vss)))
Cmid mid vss {legs*8f}
Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
.ends pdleg
