* mux4: quarter-rate 4:1, one NAND3 per window into a NAND4
.subckt mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 y vdd vss
.param fa=0.918e-15 fp=0.122e-6

* Window gates. The phase that opens the window sits at the top of the
* stack and the data at the bottom. The NMOS stack is strong and the PMOS
* weak on purpose, so the next window opens before the last one closes and
* two equal bits in a row leave no dip on merge.
* window 0
Np0s sel0 ck0 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ slow close, overlap
Np0e sel0 ck270 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Np0d sel0 d0 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nn0s sel0 ck0 s0a vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp} $ fast open
Nn0e s0a ck270 s0b vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Nn0d s0b d0 vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
* window 1
Np1s sel1 ck90 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Np1e sel1 ck0 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Np1d sel1 d1 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nn1s sel1 ck90 s1a vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Nn1e s1a ck0 s1b vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Nn1d s1b d1 vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
* window 2
Np2s sel2 ck180 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Np2e sel2 ck90 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Np2d sel2 d2 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nn2s sel2 ck180 s2a vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Nn2e s2a ck90 s2b vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Nn2d s2b d2 vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
* window 3
Np3s sel3 ck270 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Np3e sel3 ck180 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Np3d sel3 d3 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nn3s sel3 ck270 s3a vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Nn3e s3a ck180 s3b vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Nn3d s3b d3 vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}

* NAND4 as four parallel stacks in rotated input order, so every window
* meets the same stack position and the same delay. Two fins a device
* give each window 8 fins of pull-down.
Nq0p merge sel0 vdd vdd pmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ pull-up for a window start
Nq1p merge sel1 vdd vdd pmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nq2p merge sel2 vdd vdd pmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nq3p merge sel3 vdd vdd pmos_lvt l=20n nfin=2 nf=2 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
* stack 0
Nq00 merge sel0 r0a vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nq01 r0a sel1 r0b vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nq02 r0b sel2 r0c vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nq03 r0c sel3 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
* stack 1
Nq10 merge sel1 r1a vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nq11 r1a sel2 r1b vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nq12 r1b sel3 r1c vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nq13 r1c sel0 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
* stack 2
Nq20 merge sel2 r2a vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nq21 r2a sel3 r2b vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nq22 r2b sel0 r2c vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nq23 r2c sel1 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
* stack 3
Nq30 merge sel3 r3a vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nq31 r3a sel0 r3b vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nq32 r3b sel1 r3c vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nq33 r3c sel2 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}

* Output buffer. Both inverters are skewed toward the falling edge of y to
* cancel the slow window close above and keep the 4 GHz duty centred.
Nbp ymid merge vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp} $ strong, window close path
Nbn ymid merge vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ weak
Nop y ymid vdd vdd pmos_lvt l=20n nfin=3 nf=2 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp} $ y edge under 20 ps into predrv
Non y ymid vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp} $ strong, window close path

* wire load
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
