* txout stand-in, behavioural square-law followers

.subckt txout g_pu g_tu g_td pad vddq vss scale=1 rch=0
.func ov(x) {0.03*ln(1+exp((x-0.25)/0.03))}

* main and tap followers on the source node
Bmain vddq src I = {scale}*0.5*ov(V(g_pu,src))**2
Btap vddq src I = {scale}*0.02*ov(V(g_tu,src))**2
Chold g_pu src {scale*40f}
Cgate_pu g_pu vss {scale*100f}
Cgate_tu g_tu vss {scale*5f}

* tap pull-down, about 55 ohm when on
Btd src vss I = {scale}*V(src,vss)/55*0.5*(1+tanh(40*(V(g_td,vss)/vdd-0.5)))
Cgate_td g_td vss {scale*10f}

Rs src pad {(4+rch)*rscale/scale}
Csrc src vss {scale*100f}
Cw_src src vss {cwire}
Cw_pad pad vss {cwire}
.ends txout
