* DQ receive amplifier, PMOS pair into resistor loads

.subckt rxamp dq vref en outp outn vdd vss
* bias reference, off while en is low
Nbias pbias pbias vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=0.976e-6 pdej=0.976e-6 $ tail mirror reference
Rbias pbias biasr {12000*rscale}
Nbiasen biasr en vss vss nmos_lvt l=20n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=0.976e-6 pdej=0.976e-6 $ switch, small drop
Nbiasoff pbias en vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ parks the tail off

* tail and input pair
Ntail tail pbias vdd vdd pmos_lvt l=20n nfin=4 nf=32 asej=117.5e-15 adej=117.5e-15 psej=15.62e-6 pdej=15.62e-6 $ wide for headroom at ss
Ndq outn dq tail vdd pmos_lvt l=20n nfin=4 nf=32 asej=117.5e-15 adej=117.5e-15 psej=15.62e-6 pdej=15.62e-6 $ 128 fins
Nvref outp vref tail vdd pmos_lvt l=20n nfin=4 nf=32 asej=117.5e-15 adej=117.5e-15 psej=15.62e-6 pdej=15.62e-6 $ 128 fins

* loads
Rloadp outp vss {870*rscale}
Rloadn outn vss {870*rscale}

Cw_pbias pbias vss {cwire}
Cw_biasr biasr vss {cwire}
Cw_tail tail vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
.ends rxamp
