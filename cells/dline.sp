* dline: 16 CML coarse taps, two tap multiplexers and an 8-step phase interpolator
.subckt dline inp inn code0 code1 code2 code3 code4 code5 code6 ibias outp outn vdd vss
.param fa=0.918e-15 fp=0.122e-6

* code complements, minimum size because the codes are static
Npinv0 code0b code0 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nninv0 code0b code0 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npinv1 code1b code1 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nninv1 code1b code1 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npinv2 code2b code2 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nninv2 code2b code2 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npinv3 code3b code3 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nninv3 code3b code3 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npinv4 code4b code4 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nninv4 code4b code4 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npinv5 code5b code5 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nninv5 code5b code5 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npinv6 code6b code6 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nninv6 code6b code6 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

* coarse select tree
* Each node passes its parent (ibias or 0 V) or is pulled to 0 V, so every tail gate is driven.
* No DC current flows in the tree, so one fin per switch is enough. Below the first level
* the passes are transmission gates, because an NMOS-only node can float during the DC
* solution and ngspice then reports a singular matrix (seen at ff, 105 C).
Npass1_0 pick1_0 code6b ibias vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr1_0 pick1_0 code6 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass1_1 pick1_1 code6 ibias vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr1_1 pick1_1 code6b vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass2_0 pick2_0 code5b pick1_0 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass2_0 pick2_0 code5 pick1_0 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr2_0 pick2_0 code5 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass2_1 pick2_1 code5 pick1_0 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass2_1 pick2_1 code5b pick1_0 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr2_1 pick2_1 code5b vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass2_2 pick2_2 code5b pick1_1 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass2_2 pick2_2 code5 pick1_1 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr2_2 pick2_2 code5 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass2_3 pick2_3 code5 pick1_1 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass2_3 pick2_3 code5b pick1_1 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr2_3 pick2_3 code5b vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass3_0 pick3_0 code4b pick2_0 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass3_0 pick3_0 code4 pick2_0 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr3_0 pick3_0 code4 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass3_1 pick3_1 code4 pick2_0 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass3_1 pick3_1 code4b pick2_0 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr3_1 pick3_1 code4b vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass3_2 pick3_2 code4b pick2_1 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass3_2 pick3_2 code4 pick2_1 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr3_2 pick3_2 code4 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass3_3 pick3_3 code4 pick2_1 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass3_3 pick3_3 code4b pick2_1 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr3_3 pick3_3 code4b vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass3_4 pick3_4 code4b pick2_2 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass3_4 pick3_4 code4 pick2_2 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr3_4 pick3_4 code4 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass3_5 pick3_5 code4 pick2_2 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass3_5 pick3_5 code4b pick2_2 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr3_5 pick3_5 code4b vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass3_6 pick3_6 code4b pick2_3 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass3_6 pick3_6 code4 pick2_3 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr3_6 pick3_6 code4 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass3_7 pick3_7 code4 pick2_3 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass3_7 pick3_7 code4b pick2_3 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr3_7 pick3_7 code4b vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass4_0 sel0 code3b pick3_0 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass4_0 sel0 code3 pick3_0 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr4_0 sel0 code3 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass4_1 sel1 code3 pick3_0 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass4_1 sel1 code3b pick3_0 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr4_1 sel1 code3b vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass4_2 sel2 code3b pick3_1 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass4_2 sel2 code3 pick3_1 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr4_2 sel2 code3 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass4_3 sel3 code3 pick3_1 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass4_3 sel3 code3b pick3_1 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr4_3 sel3 code3b vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass4_4 sel4 code3b pick3_2 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass4_4 sel4 code3 pick3_2 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr4_4 sel4 code3 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass4_5 sel5 code3 pick3_2 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass4_5 sel5 code3b pick3_2 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr4_5 sel5 code3b vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass4_6 sel6 code3b pick3_3 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass4_6 sel6 code3 pick3_3 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr4_6 sel6 code3 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass4_7 sel7 code3 pick3_3 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass4_7 sel7 code3b pick3_3 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr4_7 sel7 code3b vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass4_8 sel8 code3b pick3_4 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass4_8 sel8 code3 pick3_4 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr4_8 sel8 code3 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass4_9 sel9 code3 pick3_4 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass4_9 sel9 code3b pick3_4 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr4_9 sel9 code3b vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass4_10 sel10 code3b pick3_5 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass4_10 sel10 code3 pick3_5 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr4_10 sel10 code3 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass4_11 sel11 code3 pick3_5 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass4_11 sel11 code3b pick3_5 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr4_11 sel11 code3b vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass4_12 sel12 code3b pick3_6 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass4_12 sel12 code3 pick3_6 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr4_12 sel12 code3 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass4_13 sel13 code3 pick3_6 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass4_13 sel13 code3b pick3_6 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr4_13 sel13 code3b vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass4_14 sel14 code3b pick3_7 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass4_14 sel14 code3 pick3_7 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr4_14 sel14 code3 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npass4_15 sel15 code3 pick3_7 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nppass4_15 sel15 code3b pick3_7 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nclr4_15 sel15 code3b vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

* interpolator weight select
* The weight bits go to the odd multiplexer when code3 is low and to the even one when it is high,
* so the weight always moves toward tap coarse+1. The fixed unit keeps the total at eight.
Nonpass0 on0 code0 ibias vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nonclr0 on0 code0b vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Noffpass0 off0 code0b ibias vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Noffclr0 off0 code0 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nonpass1 on1 code1 ibias vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nonclr1 on1 code1b vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Noffpass1 off1 code1b ibias vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Noffclr1 off1 code1 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nonpass2 on2 code2 ibias vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nonclr2 on2 code2b vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Noffpass2 off2 code2b ibias vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Noffclr2 off2 code2 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nonpass3 on3 code3 ibias vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nonclr3 on3 code3b vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Noffpass3 off3 code3b ibias vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Noffclr3 off3 code3 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwoddn0 wodd0 code3b on0 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwoddp0 wodd0 code3 on0 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwoddswn0 wodd0 code3 off0 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwoddswp0 wodd0 code3b off0 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwevenn0 weven0 code3b off0 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwevenp0 weven0 code3 off0 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwevenswn0 weven0 code3 on0 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwevenswp0 weven0 code3b on0 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwoddn1 wodd1 code3b on1 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwoddp1 wodd1 code3 on1 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwoddswn1 wodd1 code3 off1 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwoddswp1 wodd1 code3b off1 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwevenn1 weven1 code3b off1 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwevenp1 weven1 code3 off1 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwevenswn1 weven1 code3 on1 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwevenswp1 weven1 code3b on1 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwoddn2 wodd2 code3b on2 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwoddp2 wodd2 code3 on2 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwoddswn2 wodd2 code3 off2 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwoddswp2 wodd2 code3b off2 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwevenn2 weven2 code3b off2 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwevenp2 weven2 code3 off2 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwevenswn2 weven2 code3 on2 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nwevenswp2 weven2 code3b on2 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

* coarse chain, 12.5 uA a stage
* The 6-fin pairs and 24k loads set about 14 ps a tap at tt. Pair offset is 12 mV sigma.
.subckt stage inp inn outp outn ibias vdd vss
.param fa=0.918e-15 fp=0.122e-6
Rp vdd outp {24k*rscale}
Rn vdd outn {24k*rscale}
Na outn inp tail vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp} $ 12 mV offset sigma
Nb outp inn tail vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp} $ 12 mV offset sigma
Nt tail ibias vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ 1/8 of the reference
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_tail tail vss {cwire}
.ends stage

xtap0 inp inn tap0p tap0n ibias vdd vss stage
xtap1 tap0p tap0n tap1p tap1n ibias vdd vss stage
xtap2 tap1p tap1n tap2p tap2n ibias vdd vss stage
xtap3 tap2p tap2n tap3p tap3n ibias vdd vss stage
xtap4 tap3p tap3n tap4p tap4n ibias vdd vss stage
xtap5 tap4p tap4n tap5p tap5n ibias vdd vss stage
xtap6 tap5p tap5n tap6p tap6n ibias vdd vss stage
xtap7 tap6p tap6n tap7p tap7n ibias vdd vss stage
xtap8 tap7p tap7n tap8p tap8n ibias vdd vss stage
xtap9 tap8p tap8n tap9p tap9n ibias vdd vss stage
xtap10 tap9p tap9n tap10p tap10n ibias vdd vss stage
xtap11 tap10p tap10n tap11p tap11n ibias vdd vss stage
xtap12 tap11p tap11n tap12p tap12n ibias vdd vss stage
xtap13 tap12p tap12n tap13p tap13n ibias vdd vss stage
xtap14 tap13p tap13n tap14p tap14n ibias vdd vss stage
xtap15 tap14p tap14n tap15p tap15n ibias vdd vss stage
xtap16 tap15p tap15n tap16p tap16n ibias vdd vss stage

* even tap multiplexer, 50 uA
Revenp vdd evenp {6k*rscale}
Revenn vdd evenn {6k*rscale}
Neven0a evenn tap0p mtail0 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ light tap load, 14 mV offset sigma
Neven0b evenp tap0n mtail0 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven0hi mtail0 sel0 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ on for coarse = tap
Neven2a evenn tap2p mtail2 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven2b evenp tap2n mtail2 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven2lo mtail2 sel1 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven2hi mtail2 sel2 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven4a evenn tap4p mtail4 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven4b evenp tap4n mtail4 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven4lo mtail4 sel3 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven4hi mtail4 sel4 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven6a evenn tap6p mtail6 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven6b evenp tap6n mtail6 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven6lo mtail6 sel5 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven6hi mtail6 sel6 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven8a evenn tap8p mtail8 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven8b evenp tap8n mtail8 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven8lo mtail8 sel7 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven8hi mtail8 sel8 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven10a evenn tap10p mtail10 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven10b evenp tap10n mtail10 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven10lo mtail10 sel9 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven10hi mtail10 sel10 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven12a evenn tap12p mtail12 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven12b evenp tap12n mtail12 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven12lo mtail12 sel11 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven12hi mtail12 sel12 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven14a evenn tap14p mtail14 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven14b evenp tap14n mtail14 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven14lo mtail14 sel13 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven14hi mtail14 sel14 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven16a evenn tap16p mtail16 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven16b evenp tap16n mtail16 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Neven16lo mtail16 sel15 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}

* odd tap multiplexer, 50 uA
Roddp vdd oddp {6k*rscale}
Roddn vdd oddn {6k*rscale}
Nodd1a oddn tap1p mtail1 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ light tap load, 14 mV offset sigma
Nodd1b oddp tap1n mtail1 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd1lo mtail1 sel0 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ half the reference, on for coarse = tap - 1
Nodd1hi mtail1 sel1 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ on for coarse = tap
Nodd3a oddn tap3p mtail3 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd3b oddp tap3n mtail3 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd3lo mtail3 sel2 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd3hi mtail3 sel3 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd5a oddn tap5p mtail5 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd5b oddp tap5n mtail5 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd5lo mtail5 sel4 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd5hi mtail5 sel5 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd7a oddn tap7p mtail7 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd7b oddp tap7n mtail7 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd7lo mtail7 sel6 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd7hi mtail7 sel7 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd9a oddn tap9p mtail9 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd9b oddp tap9n mtail9 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd9lo mtail9 sel8 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd9hi mtail9 sel9 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd11a oddn tap11p mtail11 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd11b oddp tap11n mtail11 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd11lo mtail11 sel10 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd11hi mtail11 sel11 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd13a oddn tap13p mtail13 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd13b oddp tap13n mtail13 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd13lo mtail13 sel12 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd13hi mtail13 sel13 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd15a oddn tap15p mtail15 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd15b oddp tap15n mtail15 vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd15lo mtail15 sel14 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodd15hi mtail15 sel15 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
* Dummy pair on tap16 with its tail off. It gives the odd multiplexer the even one's
* nine drains and tap16 the load of the other taps, to avoid an even/odd step pattern.
Nodddummya oddn tap16p mtaildummy vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodddummyb oddp tap16n mtaildummy vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nodddummyt mtaildummy vss vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ always off

* phase interpolator, eight units of 12.5 uA
* The interpolator loads each multiplexer by an amount that follows its weight, so the
* multiplexers run at 50 uA into 6k to keep that from moving their edges. At 25 uA into
* 12k the largest step at tt was 2.4 ps against 1.9 ps here.
Rmixp vdd mixp {3k*rscale}
Rmixn vdd mixn {3k*rscale}
Nmixevena mixn evenp etail vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp} $ up to 100 uA, 12 mV offset sigma
Nmixevenb mixp evenn etail vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nmixodda mixn oddp otail vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nmixoddb mixp oddn otail vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nweven0 etail weven0 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ weight 1
Nwodd0 otail wodd0 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ weight 1
Nweven1 etail weven1 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ weight 2
Nwodd1 otail wodd1 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ weight 2
Nweven2 etail weven2 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ weight 4
Nwodd2 otail wodd2 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ weight 4
Nwevenfix etail off3 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ fixed unit
Nwoddfix otail on3 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ fixed unit

* output stage into div4, 100 uA into 5k for 0.5 V a side at full switching
* The 16-fin pair runs near weak inversion, so the mixer's partial swing at the slow corner
* still switches it fully and the stage restores the amplitude that div4's latches need.
Routp vdd outp {5k*rscale}
Routn vdd outn {5k*rscale}
Nouta outn mixp outtail vss nmos_lvt l=20n nfin=4 nf=4 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp} $ full switching from 0.15 V
Noutb outp mixn outtail vss nmos_lvt l=20n nfin=4 nf=4 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp} $ full switching from 0.15 V
Nouttail outtail ibias vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp} $ copy of the reference

* wire load
Cw_code0b code0b vss {cwire}
Cw_code1b code1b vss {cwire}
Cw_code2b code2b vss {cwire}
Cw_code3b code3b vss {cwire}
Cw_code4b code4b vss {cwire}
Cw_code5b code5b vss {cwire}
Cw_code6b code6b vss {cwire}
Cw_pick1_0 pick1_0 vss {cwire}
Cw_pick1_1 pick1_1 vss {cwire}
Cw_pick2_0 pick2_0 vss {cwire}
Cw_pick2_1 pick2_1 vss {cwire}
Cw_pick2_2 pick2_2 vss {cwire}
Cw_pick2_3 pick2_3 vss {cwire}
Cw_pick3_0 pick3_0 vss {cwire}
Cw_pick3_1 pick3_1 vss {cwire}
Cw_pick3_2 pick3_2 vss {cwire}
Cw_pick3_3 pick3_3 vss {cwire}
Cw_pick3_4 pick3_4 vss {cwire}
Cw_pick3_5 pick3_5 vss {cwire}
Cw_pick3_6 pick3_6 vss {cwire}
Cw_pick3_7 pick3_7 vss {cwire}
Cw_sel0 sel0 vss {cwire}
Cw_sel1 sel1 vss {cwire}
Cw_sel2 sel2 vss {cwire}
Cw_sel3 sel3 vss {cwire}
Cw_sel4 sel4 vss {cwire}
Cw_sel5 sel5 vss {cwire}
Cw_sel6 sel6 vss {cwire}
Cw_sel7 sel7 vss {cwire}
Cw_sel8 sel8 vss {cwire}
Cw_sel9 sel9 vss {cwire}
Cw_sel10 sel10 vss {cwire}
Cw_sel11 sel11 vss {cwire}
Cw_sel12 sel12 vss {cwire}
Cw_sel13 sel13 vss {cwire}
Cw_sel14 sel14 vss {cwire}
Cw_sel15 sel15 vss {cwire}
Cw_on0 on0 vss {cwire}
Cw_off0 off0 vss {cwire}
Cw_on1 on1 vss {cwire}
Cw_off1 off1 vss {cwire}
Cw_on2 on2 vss {cwire}
Cw_off2 off2 vss {cwire}
Cw_on3 on3 vss {cwire}
Cw_off3 off3 vss {cwire}
Cw_wodd0 wodd0 vss {cwire}
Cw_weven0 weven0 vss {cwire}
Cw_wodd1 wodd1 vss {cwire}
Cw_weven1 weven1 vss {cwire}
Cw_wodd2 wodd2 vss {cwire}
Cw_weven2 weven2 vss {cwire}
Cw_evenp evenp vss {cwire}
Cw_evenn evenn vss {cwire}
Cw_mtail0 mtail0 vss {cwire}
Cw_mtail2 mtail2 vss {cwire}
Cw_mtail4 mtail4 vss {cwire}
Cw_mtail6 mtail6 vss {cwire}
Cw_mtail8 mtail8 vss {cwire}
Cw_mtail10 mtail10 vss {cwire}
Cw_mtail12 mtail12 vss {cwire}
Cw_mtail14 mtail14 vss {cwire}
Cw_mtail16 mtail16 vss {cwire}
Cw_oddp oddp vss {cwire}
Cw_oddn oddn vss {cwire}
Cw_mtail1 mtail1 vss {cwire}
Cw_mtail3 mtail3 vss {cwire}
Cw_mtail5 mtail5 vss {cwire}
Cw_mtail7 mtail7 vss {cwire}
Cw_mtail9 mtail9 vss {cwire}
Cw_mtail11 mtail11 vss {cwire}
Cw_mtail13 mtail13 vss {cwire}
Cw_mtail15 mtail15 vss {cwire}
Cw_mtaildummy mtaildummy vss {cwire}
Cw_mixp mixp vss {cwire}
Cw_mixn mixn vss {cwire}
Cw_etail etail vss {cwire}
Cw_otail otail vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_outtail outtail vss {cwire}
.ends dline
