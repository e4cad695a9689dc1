* read deserialiser, four sampler outputs to eight bits on a 1 GHz clock

.subckt deser q0 q1 q2 q3 ph0 ph90 ph180 ph270 rst_n arm d0 d1 d2 d3 d4 d5 d6 d7 rclk vdd vss

* static latch, open while g is high
.subckt latch d g gb q vdd vss
Ntp d gb x vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum, x drives one inverter
Ntn d g x vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum, x drives one inverter
Nip y x vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum, y drives one inverter
Nin y x vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum, y drives one inverter
Nop q y vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum, the next latch and its own feedback
Non q y vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum, the next latch and its own feedback
Nfp q g x vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum, holds x while g is low
Nfn q gb x vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum, holds x while g is low
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_q q vss {cwire}
.ends latch

* the same with a 2-fin output for a logic input
.subckt latch_out d g gb q vdd vss
Ntp d gb x vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum, x drives one inverter
Ntn d g x vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum, x drives one inverter
Nip y x vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum, y drives one inverter
Nin y x vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum, y drives one inverter
Nop q y vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6 $ the logic's flop and its wire
Non q y vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6 $ the logic's flop and its wire
Nfp q g x vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum, holds x while g is low
Nfn q gb x vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum, holds x while g is low
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_q q vss {cwire}
.ends latch_out

* Phase buffers as they were. Their first stage is all that a phase drives, and the second
* stage loads it, so both stay to keep the phases' load (see blockruns.phase_load_lines).
Nb0p1 c0b ph0 vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=0.488e-6 pdej=0.488e-6 $ phase load, unchanged
Nb0n1 c0b ph0 vss vss nmos_lvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=0.366e-6 pdej=0.366e-6 $ phase load, unchanged
Nb0p2 c0 c0b vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=0.976e-6 pdej=0.976e-6 $ loads the first stage as before
Nb0n2 c0 c0b vss vss nmos_lvt l=20n nfin=3 nf=2 asej=5.508e-15 adej=5.508e-15 psej=0.732e-6 pdej=0.732e-6 $ loads the first stage as before
Nb90p1 c90b ph90 vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=0.488e-6 pdej=0.488e-6 $ phase load, unchanged
Nb90n1 c90b ph90 vss vss nmos_lvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=0.366e-6 pdej=0.366e-6 $ phase load, unchanged
Nb90p2 c90 c90b vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=0.976e-6 pdej=0.976e-6 $ loads the first stage as before
Nb90n2 c90 c90b vss vss nmos_lvt l=20n nfin=3 nf=2 asej=5.508e-15 adej=5.508e-15 psej=0.732e-6 pdej=0.732e-6 $ loads the first stage as before
Nb180p1 c180b ph180 vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=0.488e-6 pdej=0.488e-6 $ phase load, unchanged
Nb180n1 c180b ph180 vss vss nmos_lvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=0.366e-6 pdej=0.366e-6 $ phase load, unchanged
Nb180p2 c180 c180b vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=0.976e-6 pdej=0.976e-6 $ loads the first stage as before
Nb180n2 c180 c180b vss vss nmos_lvt l=20n nfin=3 nf=2 asej=5.508e-15 adej=5.508e-15 psej=0.732e-6 pdej=0.732e-6 $ loads the first stage as before
Nb270p1 c270b ph270 vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=0.488e-6 pdej=0.488e-6 $ phase load, unchanged
Nb270n1 c270b ph270 vss vss nmos_lvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=0.366e-6 pdej=0.366e-6 $ phase load, unchanged
Nb270p2 c270 c270b vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=0.976e-6 pdej=0.976e-6 $ loads the first stage as before
Nb270n2 c270 c270b vss vss nmos_lvt l=20n nfin=3 nf=2 asej=5.508e-15 adej=5.508e-15 psej=0.732e-6 pdej=0.732e-6 $ loads the first stage as before

* read clock divider, ph0 divided by two, held low until rst_n and arm are both high
Nrip rst rst_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum
Nripa rst arm vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum
Nrin rst rst_n rst_stack vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum
Nrina rst_stack arm vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum
Ndmtp divb c0 dm vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum
Ndmtn divb c0b dm vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum
Ndmip dmb dm vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum, also the quadrature clock
Ndmin dmb dm vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum, also the quadrature clock
Ndmfp1 dmf1 dmb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum
Ndmfp2 dm c0b dmf1 vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum
Ndmfn2 dm c0 dmf2 vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum
Ndmfn1 dmf2 dmb vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum
Ndstp dmb c0b ds vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum
Ndstn dmb c0 ds vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum
* NOR in place of the slave inverter, so reset holds rclk low
Ndnp1 dn1 ds vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6 $ stack of two, drives rd
Ndnp2 div rst dn1 vdd pmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6 $ stack of two, drives rd
Ndnn1 div ds vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ drives rd
Ndnn2 div rst vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ drives rd
Ndsfp1 dsf1 div vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum
Ndsfp2 ds c0 dsf1 vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum
Ndsfn2 ds c0b dsf2 vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum
Ndsfn1 dsf2 div vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ minimum

* rd is div, and dmb is a copy of rd 250 ps late, from the divider's master
Ndivbp divb div vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6 $ divider master, rclk and one window gate
Ndivbn divb div vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6 $ divider master, rclk and one window gate
Nrclkp rclk divb vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=0.366e-6 pdej=0.366e-6 $ the logic's clock input
Nrclkn rclk divb vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6 $ the logic's clock input
Nqyp qy dmb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ one window gate
Nqyn qy dmb vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ one window gate

* Latch windows, each open once a read clock cycle, with times after the ph0 rise on which
* rclk falls. Each window is a phase gated by a slow clock (rd or dmb) that stays put while
* the phase is high, so no window can open for a sliver at a slow clock edge. The gates take
* the second buffer stage, which leaves the first stage's load as it was.
* 0 to 125 ps: ph0, ph270 and dmb high
Nwsn1 wsb c0 ws_1 vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6 $ stack of 3, eight latches
Nwsn2 ws_1 c270 ws_2 vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6 $ stack of 3, eight latches
Nwsn3 ws_2 dmb vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6 $ stack of 3, eight latches
Nwsp1 wsb c0 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ eight latches
Nwsp2 wsb c270 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ eight latches
Nwsp3 wsb dmb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ eight latches
Nwsp ws wsb vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6 $ eight latches
Nwsn ws wsb vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6 $ eight latches
* 250 to 500 ps: ph180 high, rd low
Nwcn1 wcb c180 wc_1 vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6 $ stack of 2, six latches
Nwcn2 wc_1 divb vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6 $ stack of 2, six latches
Nwcp1 wcb c180 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ six latches
Nwcp2 wcb divb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ six latches
Nwcp wc wcb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ six latches
Nwcn wc wcb vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ six latches
* 500 to 750 ps: ph0 high, dmb low
Nwfn1 wfb c0 wf_1 vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6 $ stack of 2, two latches
Nwfn2 wf_1 qy vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6 $ stack of 2, two latches
Nwfp1 wfb c0 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ two latches
Nwfp2 wfb qy vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ two latches
Nwfp wf wfb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ two latches
Nwfn wf wfb vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ two latches
* 750 to 1000 ps: ph180 high, rd high
Nwdn1 wdb c180 wd_1 vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6 $ stack of 2, two latches
Nwdn2 wd_1 div vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6 $ stack of 2, two latches
Nwdp1 wdb c180 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ two latches
Nwdp2 wdb div vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ two latches
Nwdp wd wdb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ two latches
Nwdn wd wdb vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ two latches
* 0 to 250 ps: ph0 high, dmb high
Nwen1 web c0 we_1 vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6 $ stack of 2, two latches
Nwen2 we_1 dmb vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=0.244e-6 pdej=0.244e-6 $ stack of 2, two latches
Nwep1 web c0 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ two latches
Nwep2 web dmb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ two latches
Nwep we web vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ two latches
Nwen we web vss vss nmos_lvt l=20n nfin=1 nf=1 asej=0.918e-15 adej=0.918e-15 psej=0.122e-6 pdej=0.122e-6 $ two latches

* The ph0 and ph180 samples are first held by a latch on the phase 125 ps later, so that
* they can be taken in the same windows as the ph90 and ph270 samples.
Xa0 q0 c90 c90b a0 vdd vss latch
Xa2 q2 c270 c270b a2 vdd vss latch

* newer word, sampled 1000 to 625 ps before rclk falls and held to 250 ps after
Xl4 a0 wc wcb l4 vdd vss latch
Xl5 q1 wc wcb l5 vdd vss latch
Xl6 a2 wf wfb l6 vdd vss latch
Xl7 q3 wf wfb l7 vdd vss latch

* older word, sampled 500 ps earlier, taken into k and held in e to 250 ps after rclk falls
Xk0 a0 wd wdb k0 vdd vss latch
Xk1 q1 wd wdb k1 vdd vss latch
Xk2 a2 we web k2 vdd vss latch
Xk3 q3 we web k3 vdd vss latch
Xe0 k0 wc wcb e0 vdd vss latch
Xe1 k1 wc wcb e1 vdd vss latch
Xe2 k2 wc wcb e2 vdd vss latch
Xe3 k3 wc wcb e3 vdd vss latch

* both words out together on the ph0 rise on which rclk falls
Xs0 e0 ws wsb d0 vdd vss latch_out
Xs1 e1 ws wsb d1 vdd vss latch_out
Xs2 e2 ws wsb d2 vdd vss latch_out
Xs3 e3 ws wsb d3 vdd vss latch_out
Xs4 l4 ws wsb d4 vdd vss latch_out
Xs5 l5 ws wsb d5 vdd vss latch_out
Xs6 l6 ws wsb d6 vdd vss latch_out
Xs7 l7 ws wsb d7 vdd vss latch_out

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
Cw_rclk rclk vss {cwire}
Cw_qy qy vss {cwire}
Cw_ws_1 ws_1 vss {cwire}
Cw_ws_2 ws_2 vss {cwire}
Cw_wc_1 wc_1 vss {cwire}
Cw_wf_1 wf_1 vss {cwire}
Cw_wd_1 wd_1 vss {cwire}
Cw_we_1 we_1 vss {cwire}
Cw_ws ws vss {cwire}
Cw_wsb wsb vss {cwire}
Cw_wc wc vss {cwire}
Cw_wcb wcb vss {cwire}
Cw_wf wf vss {cwire}
Cw_wfb wfb vss {cwire}
Cw_wd wd vss {cwire}
Cw_wdb wdb vss {cwire}
Cw_we we vss {cwire}
Cw_web web vss {cwire}
Cw_a0 a0 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_l4 l4 vss {cwire}
Cw_l5 l5 vss {cwire}
Cw_l6 l6 vss {cwire}
Cw_l7 l7 vss {cwire}
Cw_k0 k0 vss {cwire}
Cw_k1 k1 vss {cwire}
Cw_k2 k2 vss {cwire}
Cw_k3 k3 vss {cwire}
Cw_e0 e0 vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_e2 e2 vss {cwire}
Cw_e3 e3 vss {cwire}
.ends deser
