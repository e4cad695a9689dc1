.subckt mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 y vdd vss
.param fa=0.918e-15 fp=0.122e-6
Np0s sel0 ck0 vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Np0e sel0 ck270 vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Np0d sel0 d0 vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nn0s sel0 ck0 s0a vss nmos_lvt l=20n nfin=3 nf=2 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nn0e s0a ck270 s0b vss nmos_lvt l=20n nfin=3 nf=2 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nn0d s0b d0 vss vss nmos_lvt l=20n nfin=3 nf=2 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Np1s sel1 ck90 vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Np1e sel1 ck0 vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Np1d sel1 d1 vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nn1s sel1 ck90 s1a vss nmos_lvt l=20n nfin=3 nf=2 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nn1e s1a ck0 s1b vss nmos_lvt l=20n nfin=3 nf=2 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nn1d s1b d1 vss vss nmos_lvt l=20n nfin=3 nf=2 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Np2s sel2 ck180 vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Np2e sel2 ck90 vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Np2d sel2 d2 vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nn2s sel2 ck180 s2a vss nmos_lvt l=20n nfin=3 nf=2 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nn2e s2a ck90 s2b vss nmos_lvt l=20n nfin=3 nf=2 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nn2d s2b d2 vss vss nmos_lvt l=20n nfin=3 nf=2 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Np3s sel3 ck270 vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Np3e sel3 ck180 vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Np3d sel3 d3 vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nn3s sel3 ck270 s3a vss nmos_lvt l=20n nfin=3 nf=2 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nn3e s3a ck180 s3b vss nmos_lvt l=20n nfin=3 nf=2 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nn3d s3b d3 vss vss nmos_lvt l=20n nfin=3 nf=2 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nq0p merge sel0 vdd vdd pmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nq1p merge sel1 vdd vdd pmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nq2p merge sel2 vdd vdd pmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nq3p merge sel3 vdd vdd pmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nq00 merge sel0 r0a vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nq01 r0a sel1 r0b vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nq02 r0b sel2 r0c vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nq03 r0c sel3 vss vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nq10 merge sel1 r1a vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nq11 r1a sel2 r1b vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nq12 r1b sel3 r1c vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nq13 r1c sel0 vss vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nq20 merge sel2 r2a vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nq21 r2a sel3 r2b vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nq22 r2b sel0 r2c vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nq23 r2c sel1 vss vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nq30 merge sel3 r3a vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nq31 r3a sel0 r3b vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nq32 r3b sel1 r3c vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nq33 r3c sel2 vss vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nbp ymid merge vdd vdd pmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nbn ymid merge vss vss nmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nop y ymid vdd vdd pmos_lvt l=20n nfin=3 nf=2 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Non y ymid vss vss nmos_lvt l=20n nfin=3 nf=2 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Cw_sel0 sel0 vss {cwire}
Cw_sel1 sel1 vss {cwire}
Cw_sel2 sel2 vss {cwire}
Cw_sel3 sel3 vss {cwire}
Cw_s0a s0a vss {cwire}
Cw_s0b s0b vss {cwire}
Cw_s1a s1a vss {cwire}
Cw_s1b s1b vss {cwire}
Cw_s2a s2a vss {cwire}
Cw_s2b s2b vss {cwire}
Cw_s3a s3a vss {cwire}
Cw_s3b s3b vss {cwire}
Cw_merge merge vss {cwire}
Cw_r0a r0a vss {cwire}
Cw_r0b r0b vss {cwire}
Cw_r0c r0c vss {cwire}
Cw_r1a r1a vss {cwire}
Cw_r1b r1b vss {cwire}
Cw_r1c r1c vss {cwire}
Cw_r2a r2a vss {cwire}
Cw_r2b r2b vss {cwire}
Cw_r2c r2c vss {cwire}
Cw_r3a r3a vss {cwire}
Cw_r3b r3b vss {cwire}
Cw_r3c r3c vss {cwire}
Cw_ymid ymid vss {cwire}
Cw_y y vss {cwire}
.ends mux4
