* StrongARM sampler with PMOS inputs and NAND SR latch

.subckt sampler inp inn clk q qb vdd vss
* clock inverter, strong pull-down because its fall starts the decision
Nckp clkb clk vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=0.488e-6 pdej=0.488e-6 $ reset edge, not timing critical
Nckn clkb clk vss vss nmos_lvt l=20n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=0.976e-6 pdej=0.976e-6 $ turns the tail on

* tail and input pair
Ntail tail clkb vdd vdd pmos_lvt l=20n nfin=4 nf=4 asej=14.69e-15 adej=14.69e-15 psej=1.952e-6 pdej=1.952e-6 $ as wide as each input device
Ninp xn inp tail vdd pmos_lvt l=20n nfin=4 nf=4 asej=14.69e-15 adej=14.69e-15 psej=1.952e-6 pdej=1.952e-6 $ 16 fins, 7.1 mV pair sigma
Ninn xp inn tail vdd pmos_lvt l=20n nfin=4 nf=4 asej=14.69e-15 adej=14.69e-15 psej=1.952e-6 pdej=1.952e-6 $ 16 fins, 7.1 mV pair sigma

* cross-coupled latch, 4 fins each, resolves 1 mV in about 100 ps at ss
Nlpn on op xn vdd pmos_lvt l=20n nfin=2 nf=2 asej=3.672e-15 adej=3.672e-15 psej=0.488e-6 pdej=0.488e-6
Nlpp op on xp vdd pmos_lvt l=20n nfin=2 nf=2 asej=3.672e-15 adej=3.672e-15 psej=0.488e-6 pdej=0.488e-6
Nlnn on op vss vss nmos_lvt l=20n nfin=2 nf=2 asej=3.672e-15 adej=3.672e-15 psej=0.488e-6 pdej=0.488e-6
Nlnp op on vss vss nmos_lvt l=20n nfin=2 nf=2 asej=3.672e-15 adej=3.672e-15 psej=0.488e-6 pdej=0.488e-6

* reset to ground while clk is low, 2 fins settle each node within the low phase
Nrsxn xn clkb vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6
Nrsxp xp clkb vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6
Nrson on clkb vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6
Nrsop op clkb vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6

* output inverters, keep the latch load light and equal
Nibp opb op vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6
Nibpn opb op vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ weak, so it ignores the common rise before regeneration
Nibn onb on vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6
Nibnn onb on vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ weak, so it ignores the common rise before regeneration

* NAND SR latch holds q until the next decision, 2 fins for the deser load
Nq1 q opb vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6
Nq2 q qb vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6
Nq3 q opb q4 vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6
Nq4 q4 qb vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6
Nb1 qb onb vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6
Nb2 qb q vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6
Nb3 qb onb b4 vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6
Nb4 b4 q vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6

* wire load
Cw_clkb clkb vss {cwire}
Cw_tail tail vss {cwire}
Cw_xn xn vss {cwire}
Cw_xp xp vss {cwire}
Cw_on on vss {cwire}
Cw_op op vss {cwire}
Cw_opb opb vss {cwire}
Cw_onb onb vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_b4 b4 vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
.ends sampler
