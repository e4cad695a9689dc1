* read deserialiser, four sampler outputs to eight bits on a 1 GHz clock

.subckt deser q0 q1 q2 q3 ph0 ph90 ph180 ph270 rst_n arm d0 d1 d2 d3 d4 d5 d6 d7 rclk vdd vss

* rising-edge flop, master open while ck is low
.subckt flop d ck ckb q vdd vss
* master, one fin each, every node drives a single gate
Nmtp d ck m vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Nmtn d ckb m vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Nmip mb m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Nmin mb m vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Nmfp1 mf1 mb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Nmfp2 m ckb mf1 vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Nmfn2 m ck mf2 vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Nmfn1 mf2 mb vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
* slave, 2-fin output for the next flop or a logic input
Nstp mb ckb s vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Nstn mb ck s vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Nsip q s vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6
Nsin q s vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6
Nsfp1 sf1 q vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Nsfp2 s ck sf1 vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Nsfn2 s ckb sf2 vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Nsfn1 sf2 q vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Cw_m m vss {cwire}
Cw_mb mb vss {cwire}
Cw_mf1 mf1 vss {cwire}
Cw_mf2 mf2 vss {cwire}
Cw_s s vss {cwire}
Cw_sf1 sf1 vss {cwire}
Cw_sf2 sf2 vss {cwire}
Cw_q q vss {cwire}
.ends flop

* phase buffers, the same on every phase to keep the div4 loads equal,
* sized for the four ph180 flops
Nb0p1 c0b ph0 vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=0.488e-6 pdej=0.488e-6
Nb0n1 c0b ph0 vss vss nmos_lvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=0.366e-6 pdej=0.366e-6
Nb0p2 c0 c0b vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=0.976e-6 pdej=0.976e-6
Nb0n2 c0 c0b vss vss nmos_lvt l=20n nfin=3 nf=2 asej=5.508e-15 adej=5.508e-15 psej=0.732e-6 pdej=0.732e-6
Nb90p1 c90b ph90 vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=0.488e-6 pdej=0.488e-6
Nb90n1 c90b ph90 vss vss nmos_lvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=0.366e-6 pdej=0.366e-6
Nb90p2 c90 c90b vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=0.976e-6 pdej=0.976e-6
Nb90n2 c90 c90b vss vss nmos_lvt l=20n nfin=3 nf=2 asej=5.508e-15 adej=5.508e-15 psej=0.732e-6 pdej=0.732e-6
Nb180p1 c180b ph180 vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=0.488e-6 pdej=0.488e-6
Nb180n1 c180b ph180 vss vss nmos_lvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=0.366e-6 pdej=0.366e-6
Nb180p2 c180 c180b vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=0.976e-6 pdej=0.976e-6
Nb180n2 c180 c180b vss vss nmos_lvt l=20n nfin=3 nf=2 asej=5.508e-15 adej=5.508e-15 psej=0.732e-6 pdej=0.732e-6
Nb270p1 c270b ph270 vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=0.488e-6 pdej=0.488e-6
Nb270n1 c270b ph270 vss vss nmos_lvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=0.366e-6 pdej=0.366e-6
Nb270p2 c270 c270b vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=0.976e-6 pdej=0.976e-6
Nb270n2 c270 c270b vss vss nmos_lvt l=20n nfin=3 nf=2 asej=5.508e-15 adej=5.508e-15 psej=0.732e-6 pdej=0.732e-6

* read clock, ph0 divided by two, held low until rst_n and arm are both high, minimum devices
Nrip rst rst_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Nripa rst arm vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Nrin rst rst_n rst_stack vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Nrina rst_stack arm vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Ndmtp divb c0 dm vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Ndmtn divb c0b dm vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Ndmip dmb dm vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Ndmin dmb dm vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Ndmfp1 dmf1 dmb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Ndmfp2 dm c0b dmf1 vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Ndmfn2 dm c0 dmf2 vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Ndmfn1 dmf2 dmb vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Ndstp dmb c0b ds vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Ndstn dmb c0 ds vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
* NOR in place of the slave inverter, so reset holds rclk low
Ndnp1 dn1 ds vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6
Ndnp2 div rst dn1 vdd pmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6
Ndnn1 div ds vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Ndnn2 div rst vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Ndsfp1 dsf1 div vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Ndsfp2 ds c0 dsf1 vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Ndsfn2 ds c0b dsf2 vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6
Ndsfn1 dsf2 div vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6

* read clock buffers, rd and rdb carry twelve flops each, rclk drives the logic
Ndivbp divb div vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6
Ndivbn divb div vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6
Nrdp rd divb vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=0.976e-6 pdej=0.976e-6
Nrdn rd divb vss vss nmos_lvt l=20n nfin=3 nf=2 asej=5.508e-15 adej=5.508e-15 psej=0.732e-6 pdej=0.732e-6
Nrdbp rdb rd vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=0.976e-6 pdej=0.976e-6
Nrdbn rdb rd vss vss nmos_lvt l=20n nfin=3 nf=2 asej=5.508e-15 adej=5.508e-15 psej=0.732e-6 pdej=0.732e-6
Nrclkp rclk rdb vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=0.366e-6 pdej=0.366e-6
Nrclkn rclk rdb vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6

* each sampler three UI after its own phase, then all four at ph180
Xr0 q0 c270 c270b r0 vdd vss flop
Xr1 q1 c0 c0b r1 vdd vss flop
Xr2 q2 c90 c90b r2 vdd vss flop
Xw0 r0 c180 c180b w0 vdd vss flop
Xw1 r1 c180 c180b w1 vdd vss flop
Xw2 r2 c180 c180b w2 vdd vss flop
Xw3 q3 c180 c180b w3 vdd vss flop

* older word on rd rising, both words out on rd falling
Xe0 w0 rd rdb e0 vdd vss flop
Xe1 w1 rd rdb e1 vdd vss flop
Xe2 w2 rd rdb e2 vdd vss flop
Xe3 w3 rd rdb e3 vdd vss flop
Xd0 e0 rdb rd d0 vdd vss flop
Xd1 e1 rdb rd d1 vdd vss flop
Xd2 e2 rdb rd d2 vdd vss flop
Xd3 e3 rdb rd d3 vdd vss flop
Xd4 w0 rdb rd d4 vdd vss flop
Xd5 w1 rdb rd d5 vdd vss flop
Xd6 w2 rdb rd d6 vdd vss flop
Xd7 w3 rdb rd d7 vdd vss flop

* wire load
Cw_c0b c0b vss {cwire}
Cw_c0 c0 vss {cwire}
Cw_c90b c90b vss {cwire}
Cw_c90 c90 vss {cwire}
Cw_c180b c180b vss {cwire}
Cw_c180 c180 vss {cwire}
Cw_c270b c270b vss {cwire}
Cw_c270 c270 vss {cwire}
Cw_rst rst vss {cwire}
Cw_rst_stack rst_stack vss {cwire}
Cw_dm dm vss {cwire}
Cw_dmb dmb vss {cwire}
Cw_dmf1 dmf1 vss {cwire}
Cw_dmf2 dmf2 vss {cwire}
Cw_ds ds vss {cwire}
Cw_dn1 dn1 vss {cwire}
Cw_div div vss {cwire}
Cw_dsf1 dsf1 vss {cwire}
Cw_dsf2 dsf2 vss {cwire}
Cw_divb divb vss {cwire}
Cw_rd rd vss {cwire}
Cw_rdb rdb vss {cwire}
Cw_rclk rclk vss {cwire}
.ends deser
