* DQ pad capacitance and NMOS clamps

.subckt esd pad vddq vss
.param aj=0.918e-15 pj=0.122e-6

* gate-grounded clamps, to vss and to vddq
Nclamp pad vss vss vss nmos_lvt l=20n nfin=4 nf=48 asej={192*aj} adej={192*aj} psej={192*pj} pdej={192*pj} $ 192 fins, ESD width
Nrail vddq vss pad vss nmos_lvt l=20n nfin=4 nf=16 asej={64*aj} adej={64*aj} psej={64*pj} pdej={64*pj} $ 64 fins, pad below ground

* pad and bump, trimmed so the cell totals 200 fF at 100 mV
Cpad pad vss {182f*cscale}

Cw_pad pad vss {cwire}
.ends esd
