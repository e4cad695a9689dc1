* bias: 0.84 vddq over Rset, mirrored x4 into the 8-fin ibias diode

.subckt bias en ibias vddq vdd vss

* enable
Npinv enb en vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*0.918e-15} adej={1*0.918e-15} psej={1*0.122e-6} pdej={1*0.122e-6} $ min inverter
Nninv enb en vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*0.918e-15} adej={1*0.918e-15} psej={1*0.122e-6} pdej={1*0.122e-6} $ min inverter

* reference divider
* 0.84 vddq puts sense close to ibias, so the two PMOS see almost the same Vds and the
* mirror ratio holds when vdd moves.
Rtop vddq ref {8k*rscale}
Rbot ref vss {42k*rscale}
Cref ref vss {100f*cscale}

* error amplifier
* The loads run at the density of Nsense, so oa and pgate sit together and the
* systematic offset stays small.
* 32 fins a side keep the pair offset near 5 mV sigma, 1.2% of the current
Ninsense oa sense tail vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ninref pgate ref tail vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Nlddiode oa oa vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*0.918e-15} adej={2*0.918e-15} psej={2*0.122e-6} pdej={2*0.122e-6}
Nldout pgate oa vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*0.918e-15} adej={2*0.918e-15} psej={2*0.122e-6} pdej={2*0.122e-6}
* Rtail and Ccomp set how fast pgate falls when en rises, which sets the start time
* (4.4 ns to 1% at ss and -40 C). A smaller Rtail speeds it further but the mirror then
* moves more with vdd at 105 C.
Rtail tail tailsw {10k*rscale}
Ntail tailsw en vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*0.918e-15} adej={4*0.918e-15} psej={4*0.122e-6} pdej={4*0.122e-6} $ enable switch
Ccomp pgate vdd {50f*cscale}

* sense branch and output mirror
Nsense sense pgate vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej={8*0.918e-15} adej={8*0.918e-15} psej={8*0.122e-6} pdej={8*0.122e-6} $ quarter of the output
Rset sense vss {16.8k*rscale}
Nmirror ibias pgate vdd vdd pmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6} $ 100 uA at tt
Nref ibias ibias vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*0.918e-15} adej={8*0.918e-15} psej={8*0.122e-6} pdej={8*0.122e-6} $ reference diode
Cdec ibias vss {150f*cscale} $ charged by the mirror in about 1 ns

* power-down
Noff pgate en vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*0.918e-15} adej={2*0.918e-15} psej={2*0.122e-6} pdej={2*0.122e-6} $ mirror off
Nclamp ibias enb vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*0.918e-15} adej={2*0.918e-15} psej={2*0.122e-6} pdej={2*0.122e-6} $ ibias to 0

* wire load
Cw_enb enb vss {cwire}
Cw_ref ref vss {cwire}
Cw_oa oa vss {cwire}
Cw_pgate pgate vss {cwire}
Cw_tail tail vss {cwire}
Cw_tailsw tailsw vss {cwire}
Cw_sense sense vss {cwire}
Cw_ibias ibias vss {cwire}
.ends bias
