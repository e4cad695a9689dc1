* zqcmp: swap switches, PMOS preamp, PMOS StrongARM and NOR latch

.subckt zqcmp zqpad vref_zq swap clk cmp vdd vss

* swap and clock inverters
Npswap swapb swap vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*0.918e-15} adej={1*0.918e-15} psej={1*0.122e-6} pdej={1*0.122e-6} $ min inverter
Nnswap swapb swap vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*0.918e-15} adej={1*0.918e-15} psej={1*0.122e-6} pdej={1*0.122e-6} $ min inverter
Npclk clkb clk vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej={8*0.918e-15} adej={8*0.918e-15} psej={8*0.122e-6} pdej={8*0.122e-6} $ drives tail and reset
Nnclk clkb clk vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*0.918e-15} adej={4*0.918e-15} psej={4*0.122e-6} pdej={4*0.122e-6} $ drives tail and reset

* input swap, 4 fins (no DC current, only settling)
Nsw_pa ina swapb zqpad vss nmos_lvt l=20n nfin=4 nf=1 asej={4*0.918e-15} adej={4*0.918e-15} psej={4*0.122e-6} pdej={4*0.122e-6}
Nsw_rb inb swapb vref_zq vss nmos_lvt l=20n nfin=4 nf=1 asej={4*0.918e-15} adej={4*0.918e-15} psej={4*0.122e-6} pdej={4*0.122e-6}
Nsw_pb inb swap zqpad vss nmos_lvt l=20n nfin=4 nf=1 asej={4*0.918e-15} adej={4*0.918e-15} psej={4*0.122e-6} pdej={4*0.122e-6}
Nsw_ra ina swap vref_zq vss nmos_lvt l=20n nfin=4 nf=1 asej={4*0.918e-15} adej={4*0.918e-15} psej={4*0.122e-6} pdej={4*0.122e-6}

* preamp
* 200 fins a side give 1.4 mV sigma a device and 2.0 mV for the pair. The preamp
* also keeps the latch kickback off vref_zq, whose source impedance is 16 kohm.
Rptail vdd ptail {15k*rscale}
Npa pa ina ptail vdd pmos_lvt l=20n nfin=4 nf=50 asej={200*0.918e-15} adej={200*0.918e-15} psej={200*0.122e-6} pdej={200*0.122e-6}
Npb pb inb ptail vdd pmos_lvt l=20n nfin=4 nf=50 asej={200*0.918e-15} adej={200*0.918e-15} psej={200*0.122e-6} pdej={200*0.122e-6}
Rpa pa vss {15k*rscale}
Rpb pb vss {15k*rscale}

* StrongARM, evaluates while clk is high
Nsatail stail clkb vdd vdd pmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6} $ tail
* 32-fin inputs: 5 mV sigma, divided by the preamp gain
Nsaa xa pa stail vdd pmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Nsab xb pb stail vdd pmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Nxpa oa ob xa vdd pmos_lvt l=20n nfin=4 nf=2 asej={8*0.918e-15} adej={8*0.918e-15} psej={8*0.122e-6} pdej={8*0.122e-6} $ cross pair
Nxpb ob oa xb vdd pmos_lvt l=20n nfin=4 nf=2 asej={8*0.918e-15} adej={8*0.918e-15} psej={8*0.122e-6} pdej={8*0.122e-6} $ cross pair
Nxna oa ob vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*0.918e-15} adej={4*0.918e-15} psej={4*0.122e-6} pdej={4*0.122e-6} $ cross pair
Nxnb ob oa vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*0.918e-15} adej={4*0.918e-15} psej={4*0.122e-6} pdej={4*0.122e-6} $ cross pair
Nrsxa xa clkb vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*0.918e-15} adej={2*0.918e-15} psej={2*0.122e-6} pdej={2*0.122e-6} $ reset
Nrsxb xb clkb vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*0.918e-15} adej={2*0.918e-15} psej={2*0.122e-6} pdej={2*0.122e-6} $ reset
Nrsoa oa clkb vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*0.918e-15} adej={2*0.918e-15} psej={2*0.122e-6} pdej={2*0.122e-6} $ reset
Nrsob ob clkb vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*0.918e-15} adej={2*0.918e-15} psej={2*0.122e-6} pdej={2*0.122e-6} $ reset

* NOR latch holds the decision while the StrongARM resets
Npq1 mq ob vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*0.918e-15} adej={4*0.918e-15} psej={4*0.122e-6} pdej={4*0.122e-6} $ 2-input NOR
Npq2 q qb mq vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*0.918e-15} adej={4*0.918e-15} psej={4*0.122e-6} pdej={4*0.122e-6} $ 2-input NOR
Nnq1 q ob vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*0.918e-15} adej={2*0.918e-15} psej={2*0.122e-6} pdej={2*0.122e-6} $ 2-input NOR
* Nnq2 has one fin more than its twin Nnqb2, so the latch powers up with qb high (cmp low)
* instead of sitting at its balance point. Neither device loads oa or ob, so the compare
* sees no offset from it.
Nnq2 q qb vss vss nmos_lvt l=20n nfin=3 nf=1 asej={3*0.918e-15} adej={3*0.918e-15} psej={3*0.122e-6} pdej={3*0.122e-6} $ power-up preference
Npqb1 mqb oa vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*0.918e-15} adej={4*0.918e-15} psej={4*0.122e-6} pdej={4*0.122e-6} $ 2-input NOR
Npqb2 qb q mqb vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*0.918e-15} adej={4*0.918e-15} psej={4*0.122e-6} pdej={4*0.122e-6} $ 2-input NOR
Nnqb1 qb oa vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*0.918e-15} adej={2*0.918e-15} psej={2*0.122e-6} pdej={2*0.122e-6} $ 2-input NOR
Nnqb2 qb q vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*0.918e-15} adej={2*0.918e-15} psej={2*0.122e-6} pdej={2*0.122e-6} $ 2-input NOR

* output inverter
Npout cmp qb vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*0.918e-15} adej={4*0.918e-15} psej={4*0.122e-6} pdej={4*0.122e-6} $ drives logic input and wire
Nnout cmp qb vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*0.918e-15} adej={2*0.918e-15} psej={2*0.122e-6} pdej={2*0.122e-6} $ drives logic input and wire

* wire load
Cw_swapb swapb vss {cwire}
Cw_clkb clkb vss {cwire}
Cw_ina ina vss {cwire}
Cw_inb inb vss {cwire}
Cw_ptail ptail vss {cwire}
Cw_pa pa vss {cwire}
Cw_pb pb vss {cwire}
Cw_stail stail vss {cwire}
Cw_xa xa vss {cwire}
Cw_xb xb vss {cwire}
Cw_oa oa vss {cwire}
Cw_ob ob vss {cwire}
Cw_mq mq vss {cwire}
Cw_mqb mqb vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
Cw_cmp cmp vss {cwire}
.ends zqcmp
