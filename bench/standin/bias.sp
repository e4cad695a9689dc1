* bias stand-in: ideal vddq/R current into the real 8-fin reference diode

.subckt bias en ibias vddq vdd vss
* 100 uA at tt, tracking vddq and rscale like the real reference
Bref vdd ibias I = {100e-6/(0.5*rscale)} * v(vddq,vss) * (v(en,vss) > {vdd/2} ? 1 : 0)
Rleak ibias vss 10meg
Cdec ibias vss {1p*cscale}
Nref ibias ibias vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*0.918e-15} adej={8*0.918e-15} psej={8*0.122e-6} pdej={8*0.122e-6}
.ends bias
