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
Rtap0p vdd tap0p {24k*rscale}
Rtap0n vdd tap0n {24k*rscale}
Nchain0a tap0n inp ctail0 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain0b tap0p inn ctail0 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain0t ctail0 ibias vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ 1/8 of the reference

Rtap1p vdd tap1p {24k*rscale}
Rtap1n vdd tap1n {24k*rscale}
Nchain1a tap1n tap0p ctail1 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain1b tap1p tap0n ctail1 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain1t ctail1 ibias vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

Rtap2p vdd tap2p {24k*rscale}
Rtap2n vdd tap2n {24k*rscale}
Nchain2a tap2n tap1p ctail2 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain2b tap2p tap1n ctail2 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain2t ctail2 ibias vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

Rtap3p vdd tap3p {24k*rscale}
Rtap3n vdd tap3n {24k*rscale}
Nchain3a tap3n tap2p ctail3 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain3b tap3p tap2n ctail3 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain3t ctail3 ibias vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

Rtap4p vdd tap4p {24k*rscale}
Rtap4n vdd tap4n {24k*rscale}
Nchain4a tap4n tap3p ctail4 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain4b tap4p tap3n ctail4 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain4t ctail4 ibias vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

Rtap5p vdd tap5p {24k*rscale}
Rtap5n vdd tap5n {24k*rscale}
Nchain5a tap5n tap4p ctail5 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain5b tap5p tap4n ctail5 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain5t ctail5 ibias vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

Rtap6p vdd tap6p {24k*rscale}
Rtap6n vdd tap6n {24k*rscale}
Nchain6a tap6n tap5p ctail6 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain6b tap6p tap5n ctail6 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain6t ctail6 ibias vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

Rtap7p vdd tap7p {24k*rscale}
Rtap7n vdd tap7n {24k*rscale}
Nchain7a tap7n tap6p ctail7 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain7b tap7p tap6n ctail7 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain7t ctail7 ibias vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

Rtap8p vdd tap8p {24k*rscale}
Rtap8n vdd tap8n {24k*rscale}
Nchain8a tap8n tap7p ctail8 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain8b tap8p tap7n ctail8 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain8t ctail8 ibias vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

Rtap9p vdd tap9p {24k*rscale}
Rtap9n vdd tap9n {24k*rscale}
Nchain9a tap9n tap8p ctail9 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain9b tap9p tap8n ctail9 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain9t ctail9 ibias vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

Rtap10p vdd tap10p {24k*rscale}
Rtap10n vdd tap10n {24k*rscale}
Nchain10a tap10n tap9p ctail10 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain10b tap10p tap9n ctail10 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain10t ctail10 ibias vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

Rtap11p vdd tap11p {24k*rscale}
Rtap11n vdd tap11n {24k*rscale}
Nchain11a tap11n tap10p ctail11 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain11b tap11p tap10n ctail11 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain11t ctail11 ibias vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

Rtap12p vdd tap12p {24k*rscale}
Rtap12n vdd tap12n {24k*rscale}
Nchain12a tap12n tap11p ctail12 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain12b tap12p tap11n ctail12 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain12t ctail12 ibias vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

Rtap13p vdd tap13p {24k*rscale}
Rtap13n vdd tap13n {24k*rscale}
Nchain13a tap13n tap12p ctail13 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain13b tap13p tap12n ctail13 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain13t ctail13 ibias vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

Rtap14p vdd tap14p {24k*rscale}
Rtap14n vdd tap14n {24k*rscale}
Nchain14a tap14n tap13p ctail14 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain14b tap14p tap13n ctail14 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain14t ctail14 ibias vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

Rtap15p vdd tap15p {24k*rscale}
Rtap15n vdd tap15n {24k*rscale}
Nchain15a tap15n tap14p ctail15 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain15b tap15p tap14n ctail15 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain15t ctail15 ibias vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

Rtap16p vdd tap16p {24k*rscale}
Rtap16n vdd tap16n {24k*rscale}
Nchain16a tap16n tap15p ctail16 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain16b tap16p tap15n ctail16 vss nmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nchain16t ctail16 ibias vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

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

* output stage into div4, 100 uA
Routp vdd outp {3k*rscale}
Routn vdd outn {3k*rscale}
Nouta outn mixp outtail vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 4 fF a side of div4
Noutb outp mixn outtail vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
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
Cw_tap0p tap0p vss {cwire}
Cw_tap0n tap0n vss {cwire}
Cw_ctail0 ctail0 vss {cwire}
Cw_tap1p tap1p vss {cwire}
Cw_tap1n tap1n vss {cwire}
Cw_ctail1 ctail1 vss {cwire}
Cw_tap2p tap2p vss {cwire}
Cw_tap2n tap2n vss {cwire}
Cw_ctail2 ctail2 vss {cwire}
Cw_tap3p tap3p vss {cwire}
Cw_tap3n tap3n vss {cwire}
Cw_ctail3 ctail3 vss {cwire}
Cw_tap4p tap4p vss {cwire}
Cw_tap4n tap4n vss {cwire}
Cw_ctail4 ctail4 vss {cwire}
Cw_tap5p tap5p vss {cwire}
Cw_tap5n tap5n vss {cwire}
Cw_ctail5 ctail5 vss {cwire}
Cw_tap6p tap6p vss {cwire}
Cw_tap6n tap6n vss {cwire}
Cw_ctail6 ctail6 vss {cwire}
Cw_tap7p tap7p vss {cwire}
Cw_tap7n tap7n vss {cwire}
Cw_ctail7 ctail7 vss {cwire}
Cw_tap8p tap8p vss {cwire}
Cw_tap8n tap8n vss {cwire}
Cw_ctail8 ctail8 vss {cwire}
Cw_tap9p tap9p vss {cwire}
Cw_tap9n tap9n vss {cwire}
Cw_ctail9 ctail9 vss {cwire}
Cw_tap10p tap10p vss {cwire}
Cw_tap10n tap10n vss {cwire}
Cw_ctail10 ctail10 vss {cwire}
Cw_tap11p tap11p vss {cwire}
Cw_tap11n tap11n vss {cwire}
Cw_ctail11 ctail11 vss {cwire}
Cw_tap12p tap12p vss {cwire}
Cw_tap12n tap12n vss {cwire}
Cw_ctail12 ctail12 vss {cwire}
Cw_tap13p tap13p vss {cwire}
Cw_tap13n tap13n vss {cwire}
Cw_ctail13 ctail13 vss {cwire}
Cw_tap14p tap14p vss {cwire}
Cw_tap14n tap14n vss {cwire}
Cw_ctail14 ctail14 vss {cwire}
Cw_tap15p tap15p vss {cwire}
Cw_tap15n tap15n vss {cwire}
Cw_ctail15 ctail15 vss {cwire}
Cw_tap16p tap16p vss {cwire}
Cw_tap16n tap16n vss {cwire}
Cw_ctail16 ctail16 vss {cwire}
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
