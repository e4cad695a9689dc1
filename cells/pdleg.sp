* ZQ-coded pull-down leg, 640 ohm at 100 mV near code 63

.subckt pdleg g0 g1 g2 g3 g4 g5 g6 out vss legs=1
.param rb={19.9k*rscale/legs} aj=0.918e-15 pj=0.122e-6

* A single fin is about 5 kohm in triode, so each binary segment is a fin
* group behind its own ballast resistor. The ballast carries the segment, keeps the
* NMOS share near 13% for linearity and lets the code absorb the +-15% spread of R.
Rseries out mid {240*rscale/legs}

Rb0 mid d0 {rb}
Rb1 mid d1 {rb/2}
Rb2 mid d2 {rb/4}
Rb3 mid d3 {rb/8}
Rb4 mid d4 {rb/16}
Rb5 mid d5 {rb/32}
Rb6 mid d6 {rb/64}

* segment switches, 2^k fins a leg
N0 d0 g0 vss vss nmos_lvt l=20n nfin=1 nf={legs} asej={legs*aj} adej={legs*aj} psej={legs*pj} pdej={legs*pj} $ 1 fin LSB
N1 d1 g1 vss vss nmos_lvt l=20n nfin=2 nf={legs} asej={2*legs*aj} adej={2*legs*aj} psej={2*legs*pj} pdej={2*legs*pj} $ 2 fins
N2 d2 g2 vss vss nmos_lvt l=20n nfin=4 nf={legs} asej={4*legs*aj} adej={4*legs*aj} psej={4*legs*pj} pdej={4*legs*pj} $ 4 fins
N3 d3 g3 vss vss nmos_lvt l=20n nfin=4 nf={2*legs} asej={8*legs*aj} adej={8*legs*aj} psej={8*legs*pj} pdej={8*legs*pj} $ 8 fins
N4 d4 g4 vss vss nmos_lvt l=20n nfin=4 nf={4*legs} asej={16*legs*aj} adej={16*legs*aj} psej={16*legs*pj} pdej={16*legs*pj} $ 16 fins
N5 d5 g5 vss vss nmos_lvt l=20n nfin=4 nf={8*legs} asej={32*legs*aj} adej={32*legs*aj} psej={32*legs*pj} pdej={32*legs*pj} $ 32 fins
N6 d6 g6 vss vss nmos_lvt l=20n nfin=4 nf={16*legs} asej={64*legs*aj} adej={64*legs*aj} psej={64*legs*pj} pdej={64*legs*pj} $ 64 fins MSB

Cw_out out vss {cwire}
Cw_mid mid vss {cwire}
Cw_d0 d0 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_d4 d4 vss {cwire}
Cw_d5 d5 vss {cwire}
Cw_d6 d6 vss {cwire}
.ends pdleg
