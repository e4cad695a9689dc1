* ckbuf stand-in, behavioural
.subckt ckbuf in out vdd vss
Bsense sense vss V = V(vdd,vss)*0.5*(1+tanh(40*(V(in,vss)-0.5*V(vdd,vss))/V(vdd,vss)))
Rdelay sense slow 1k
Cdelay slow vss 16f
Bout out vss V = V(vdd,vss)*0.5*(1+tanh(12*(V(slow,vss)-0.5*V(vdd,vss))/V(vdd,vss)))
Cin in vss 3f
.ends ckbuf
