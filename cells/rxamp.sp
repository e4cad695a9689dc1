* DQ receive amplifier, PMOS pair into resistor loads

.subckt rxamp dq vref en outp outn vdd vss
* bias, off while en is low
Nbias pbias pbias vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=0.976e-6 pdej=0.976e-6 $ tail mirror reference, 1:15
* scales with the loads, so the output common mode holds over the resistor spread
Rbias pbias biasr {11000*rscale}
Nbiasen biasr en vss vss nmos_lvt l=20n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=0.976e-6 pdej=0.976e-6 $ switch, small drop
Nbiasoff pbias en vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ parks the tail off

* tail and input pair
Ntail tail pbias vdd vdd pmos_lvt l=20n nfin=4 nf=30 asej=110.2e-15 adej=110.2e-15 psej=14.64e-6 pdej=14.64e-6 $ 120 fins keep it near saturation at ss
Ndq outn dq tail vdd pmos_lvt l=20n nfin=4 nf=44 asej=161.6e-15 adej=161.6e-15 psej=21.47e-6 pdej=21.47e-6 $ weak inversion for gm/Id, 2.1 mV pair sigma
Nvref outp vref tail vdd pmos_lvt l=20n nfin=4 nf=44 asej=161.6e-15 adej=161.6e-15 psej=21.47e-6 pdej=21.47e-6 $ weak inversion for gm/Id, 2.1 mV pair sigma

* loads, output common mode near 0.2 V
Rloadp outp vss {760*rscale}
Rloadn outn vss {760*rscale}

* wire load
Cw_pbias pbias vss {cwire}
Cw_biasr biasr vss {cwire}
Cw_tail tail vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
.ends rxamp
