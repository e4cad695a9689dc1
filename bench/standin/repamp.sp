* repamp stand-in, behavioural integrator onto a reservoir

.subckt repamp vrep vref_oh en vpu vdd vss
.func on(x) {0.5*(1+tanh(40*(x/vdd-0.5)))}

* integrator, parked when en is low
Bint vss vpu I = 5m*on(V(en,vss))*tanh((V(vref_oh,vss)-V(vrep,vss))/0.05)
+ *(V(vpu,vss) < V(vdd,vss)-0.01 ? 1 : 0.01)
Cres vpu vss 750p
Cw_vpu vpu vss {cwire}
.ends repamp
