* ckbuf: two-inverter phase buffer
.subckt ckbuf in out vdd vss
.param fa=0.918e-15 fp=0.122e-6

* input inverter, small to keep the bench source load light
Npa mid in vdd vdd pmos_lvt l=20n nfin=3 nf=2 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp} $ fanout 3 to out
Nna mid in vss vss nmos_lvt l=20n nfin=3 nf=2 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp} $ p/n balanced

* output inverter for four mux4 and ser8to4
Npb out mid vdd vdd pmos_lvt l=20n nfin=4 nf=5 asej={20*fa} adej={20*fa} psej={20*fp} pdej={20*fp} $ 15 ps edge into 30 fF at ss
Nnb out mid vss vss nmos_lvt l=20n nfin=4 nf=5 asej={20*fa} adej={20*fa} psej={20*fp} pdej={20*fp} $ p/n balanced

Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
.ends ckbuf
