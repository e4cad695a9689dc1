* predrv stand-in, behavioural
* Each output is a switched conductance to its own rail, so the gate
* charge of g_pu and g_tu is drawn from vpu as it is in the real cell.
.subckt predrv d dprev wr_en odt_en tap_en zq0 zq1 zq2 zq3 zq4 zq5 zq6 vpu
+ g_pu g_tu g_td g_pd0 g_pd1 g_pd2 g_pd3 g_pd4 g_pd5 g_pd6 vdd vss
.func s(x) {0.5*(1+tanh(40*(x/V(vdd,vss)-0.5)))}
.param gon=5m

* mode and data decode
Bwrite write vss V = s(V(wr_en,vss))*(1-s(V(odt_en,vss)))
Bpu pu_ctl vss V = V(write,vss)*s(V(d,vss))
Bpd pd_ctl vss V = 1-(1-s(V(odt_en,vss)))*(1-V(write,vss)*(1-s(V(d,vss))))
Btu tu_ctl vss V = V(write,vss)*s(V(tap_en,vss))*(1-s(V(dprev,vss)))
Btd td_ctl vss V = V(write,vss)*s(V(tap_en,vss))*s(V(dprev,vss))

* delay
Rpu pu_ctl pu_on 1k
Cpu pu_on vss 25f
Rpd pd_ctl pd_on 1k
Cpd pd_on vss 25f
Rtu tu_ctl tu_on 1k
Ctu tu_on vss 25f
Rtd td_ctl td_on 1k
Ctd td_on vss 25f

* switched outputs
.func on(x) {0.5*(1+tanh(12*(x-0.5)))}
Bpu_up vpu g_pu I = gon*on(V(pu_on,vss))*V(vpu,g_pu)
Bpu_dn g_pu vss I = gon*(1-on(V(pu_on,vss)))*V(g_pu,vss)
Btu_up vpu g_tu I = gon*on(V(tu_on,vss))*V(vpu,g_tu)
Btu_dn g_tu vss I = gon*(1-on(V(tu_on,vss)))*V(g_tu,vss)
Btd_up vdd g_td I = gon*on(V(td_on,vss))*V(vdd,g_td)
Btd_dn g_td vss I = gon*(1-on(V(td_on,vss)))*V(g_td,vss)
Bpd0_up vdd g_pd0 I = gon*on(V(pd_on,vss)*s(V(zq0,vss)))*V(vdd,g_pd0)
Bpd0_dn g_pd0 vss I = gon*(1-on(V(pd_on,vss)*s(V(zq0,vss))))*V(g_pd0,vss)
Bpd1_up vdd g_pd1 I = gon*on(V(pd_on,vss)*s(V(zq1,vss)))*V(vdd,g_pd1)
Bpd1_dn g_pd1 vss I = gon*(1-on(V(pd_on,vss)*s(V(zq1,vss))))*V(g_pd1,vss)
Bpd2_up vdd g_pd2 I = gon*on(V(pd_on,vss)*s(V(zq2,vss)))*V(vdd,g_pd2)
Bpd2_dn g_pd2 vss I = gon*(1-on(V(pd_on,vss)*s(V(zq2,vss))))*V(g_pd2,vss)
Bpd3_up vdd g_pd3 I = gon*on(V(pd_on,vss)*s(V(zq3,vss)))*V(vdd,g_pd3)
Bpd3_dn g_pd3 vss I = gon*(1-on(V(pd_on,vss)*s(V(zq3,vss))))*V(g_pd3,vss)
Bpd4_up vdd g_pd4 I = gon*on(V(pd_on,vss)*s(V(zq4,vss)))*V(vdd,g_pd4)
Bpd4_dn g_pd4 vss I = gon*(1-on(V(pd_on,vss)*s(V(zq4,vss))))*V(g_pd4,vss)
Bpd5_up vdd g_pd5 I = 2*gon*on(V(pd_on,vss)*s(V(zq5,vss)))*V(vdd,g_pd5)
Bpd5_dn g_pd5 vss I = 2*gon*(1-on(V(pd_on,vss)*s(V(zq5,vss))))*V(g_pd5,vss)
Bpd6_up vdd g_pd6 I = 4*gon*on(V(pd_on,vss)*s(V(zq6,vss)))*V(vdd,g_pd6)
Bpd6_dn g_pd6 vss I = 4*gon*(1-on(V(pd_on,vss)*s(V(zq6,vss))))*V(g_pd6,vss)

* input load
Cd d vss 2f
Cdprev dprev vss 2f
.ends predrv
