* VPU regulator closing the replica loop

.subckt repamp vrep vref_oh en vpu vdd vss
.param aj=0.918e-15 pj=0.122e-6

* bias, about 10 uA from vdd over a resistor
Rbias vdd rtop {35k*rscale}

Nen rtop en nb vss nmos_lvt l=20n nfin=4 nf=2 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} $ switch, en low stops every current
Nb nb nb vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} $ reference diode
Nm pbias nb vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} $ 1:1 to the PMOS diode
Npb pbias pbias vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} $ PMOS reference diode

* PMOS input pair, inputs near 0.2 V
Nptail tail pbias vdd vdd pmos_lvt l=20n nfin=4 nf=32 asej={128*aj} adej={128*aj} psej={128*pj} pdej={128*pj} $ 160 uA tail
Np1 d1 vref_oh tail tail pmos_lvt l=20n nfin=4 nf=32 asej={128*aj} adej={128*aj} psej={128*pj} pdej={128*pj} $ 128 fins, 2.5 mV pair sigma
Np2 d2 vrep tail tail pmos_lvt l=20n nfin=4 nf=32 asej={128*aj} adej={128*aj} psej={128*pj} pdej={128*pj} $ 128 fins, 2.5 mV pair sigma

* The pair's currents are folded through three mirrors onto ctl, so that ctl
* can reach the pass gate's whole range. Every mirror device is a stack of
* three, which triples its length and gives the integrator its gain.
Nd1a d1 d1 nd11 vss nmos_lvt l=20n nfin=4 nf=64 asej={256*aj} adej={256*aj} psej={256*pj} pdej={256*pj} $ input side diode
Nd1b nd11 d1 nd12 vss nmos_lvt l=20n nfin=4 nf=64 asej={256*aj} adej={256*aj} psej={256*pj} pdej={256*pj}
Nd1c nd12 d1 vss vss nmos_lvt l=20n nfin=4 nf=64 asej={256*aj} adej={256*aj} psej={256*pj} pdej={256*pj}
Nd2a d2 d2 nd21 vss nmos_lvt l=20n nfin=4 nf=64 asej={256*aj} adej={256*aj} psej={256*pj} pdej={256*pj} $ input side diode
Nd2b nd21 d2 nd22 vss nmos_lvt l=20n nfin=4 nf=64 asej={256*aj} adej={256*aj} psej={256*pj} pdej={256*pj}
Nd2c nd22 d2 vss vss nmos_lvt l=20n nfin=4 nf=64 asej={256*aj} adej={256*aj} psej={256*pj} pdej={256*pj}
Nm1a up d1 nm11 vss nmos_lvt l=20n nfin=4 nf=64 asej={256*aj} adej={256*aj} psej={256*pj} pdej={256*pj} $ 1:1
Nm1b nm11 d1 nm12 vss nmos_lvt l=20n nfin=4 nf=64 asej={256*aj} adej={256*aj} psej={256*pj} pdej={256*pj}
Nm1c nm12 d1 vss vss nmos_lvt l=20n nfin=4 nf=64 asej={256*aj} adej={256*aj} psej={256*pj} pdej={256*pj}
Npua up up npu1 vdd pmos_lvt l=20n nfin=4 nf=64 asej={256*aj} adej={256*aj} psej={256*pj} pdej={256*pj} $ PMOS diode
Npub npu1 up npu2 vdd pmos_lvt l=20n nfin=4 nf=64 asej={256*aj} adej={256*aj} psej={256*pj} pdej={256*pj}
Npuc npu2 up vdd vdd pmos_lvt l=20n nfin=4 nf=64 asej={256*aj} adej={256*aj} psej={256*pj} pdej={256*pj}
Npoa ctl up npo1 vdd pmos_lvt l=20n nfin=4 nf=64 asej={256*aj} adej={256*aj} psej={256*pj} pdej={256*pj} $ sources the vref_oh side
Npob npo1 up npo2 vdd pmos_lvt l=20n nfin=4 nf=64 asej={256*aj} adej={256*aj} psej={256*pj} pdej={256*pj}
Npoc npo2 up vdd vdd pmos_lvt l=20n nfin=4 nf=64 asej={256*aj} adej={256*aj} psej={256*pj} pdej={256*pj}
Nnoa ctl d2 nno1 vss nmos_lvt l=20n nfin=4 nf=64 asej={256*aj} adej={256*aj} psej={256*pj} pdej={256*pj} $ sinks the vrep side
Nnob nno1 d2 nno2 vss nmos_lvt l=20n nfin=4 nf=64 asej={256*aj} adej={256*aj} psej={256*pj} pdej={256*pj}
Nnoc nno2 d2 vss vss nmos_lvt l=20n nfin=4 nf=64 asej={256*aj} adej={256*aj} psej={256*pj} pdej={256*pj}

* integrator with a stabilising zero
Rz ctl zc {200k*rscale}
Cint zc vdd {500f*cscale}

* pass device, bleed and reservoir
Npass vpu ctl vdd vdd pmos_lvt l=20n nfin=4 nf=128 asej={512*aj} adej={512*aj} psej={512*pj} pdej={512*pj} $ 16 ohm at ss -40 C, wide for gm at low dropout
Nbleed vpu nb vss vss nmos_lvt l=20n nfin=4 nf=150 asej={600*aj} adej={600*aj} psej={600*pj} pdej={600*pj} $ 0.75 mA keeps the pass gm up in idle
Cres vpu vss {750p*cscale}

* park, pass device off and VPU held on the reservoir
Npark ctl en vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} $ pull-up on ctl when en is low

Cw_rtop rtop vss {cwire}
Cw_nb nb vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_tail tail vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_up up vss {cwire}
Cw_ctl ctl vss {cwire}
Cw_zc zc vss {cwire}
Cw_vpu vpu vss {cwire}
Cw_nd11 nd11 vss {cwire}
Cw_nd12 nd12 vss {cwire}
Cw_nd21 nd21 vss {cwire}
Cw_nd22 nd22 vss {cwire}
Cw_nm11 nm11 vss {cwire}
Cw_nm12 nm12 vss {cwire}
Cw_npu1 npu1 vss {cwire}
Cw_npu2 npu2 vss {cwire}
Cw_npo1 npo1 vss {cwire}
Cw_npo2 npo2 vss {cwire}
Cw_nno1 nno1 vss {cwire}
Cw_nno2 nno2 vss {cwire}
.ends repamp
