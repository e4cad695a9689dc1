* N-over-N output stage, source-follower pull-up with held Vgs

.subckt txout g_pu g_tu g_td pad vddq vss scale=1 rch=0
.param aj=0.918e-15 pj=0.122e-6
.param fmain={1536*scale} ftu={64*scale} ftd={112*scale}

* main pull-up follower
Nmain vddq g_pu src vss nmos_lvt l=20n nfin=4 nf={384*scale} asej={fmain*aj} adej={fmain*aj} psej={fmain*pj} pdej={fmain*pj} $ 5 mA plus tap at ss -40 C, VPU 65 mV under VDD

* The hold capacitor is about the follower's own Cgs. A larger one slows the
* gate and draws more charge from VPU on every rising bit.
Chold g_pu src {40f*scale*cscale}

* Both tap devices sit on the follower source ahead of Rs, so the 1/16 replica
* with rch copies the tap pull-down current exactly. The sizes are multiples of
* 16 fins so that scale=0.0625 stays whole.
Ntu vddq g_tu src vss nmos_lvt l=20n nfin=4 nf={16*scale} asej={ftu*aj} adej={ftu*aj} psej={ftu*pj} pdej={ftu*pj} $ lifts repeated zeros, 2 to 3 dB with the pull-down
Ntd src g_td vss vss nmos_lvt l=20n nfin=7 nf={16*scale} asej={ftd*aj} adej={ftd*aj} psej={ftd*pj} pdej={ftd*pj} $ pulls repeated ones down

* series resistor, also the channel copy in the replica
Rs src pad {(4+rch)*rscale/scale}

Cw_src src vss {cwire}
Cw_pad pad vss {cwire}
.ends txout
