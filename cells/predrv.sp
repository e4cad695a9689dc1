* predrv: data predriver, gate drive for txout's pull-up and the pull-down legs
.subckt predrv d write pden0 pden1 pden2 pden3 pden4 pden5 pden6 vpu
+ g_pu g_pd0 g_pd1 g_pd2 g_pd3 g_pd4 g_pd5 g_pd6 vdd vss
.param fa=0.918e-15 fp=0.122e-6

* Data split. The legs need d inverted and the pull-up does not, so d goes
* through a NAND2 (dc, forced high outside write) and through a pass gate of
* about the same delay (dt). Every output then sees four more stages, which
* keeps the pull-up and pull-down delays within a few ps of each other.
Nsdtn d vdd dt vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ matches the dc NAND2 delay
Nsdtp d vss dt vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nsdcpa dc d vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp} $ drives seven leg chains
Nsdcpb dc write vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Nsdcna dc d sdc_x vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Nsdcnb sdc_x write vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}

* Pull-up: NAND2, two inverters and the vpu inverter, tapered by three.
* The last stage runs from vpu. Its input swings to vdd, above vpu, which
* holds the PMOS off, so no level shifter is needed while vpu stays below vdd.
Npu1pa pu_a dt vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Npu1pb pu_a write vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Npu1na pu_a dt pu1_x vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Npu1nb pu1_x write vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Npu2p pu_b pu_a vdd vdd pmos_lvt l=20n nfin=4 nf=6 asej={24*fa} adej={24*fa} psej={24*fp} pdej={24*fp}
Npu2n pu_b pu_a vss vss nmos_lvt l=20n nfin=4 nf=3 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp}
Npu3p pu_c pu_b vdd vdd pmos_lvt l=20n nfin=4 nf=16 asej={64*fa} adej={64*fa} psej={64*fp} pdej={64*fp}
Npu3n pu_c pu_b vss vss nmos_lvt l=20n nfin=4 nf=7 asej={28*fa} adej={28*fa} psej={28*fp} pdej={28*fp}
Npu4p g_pu pu_c vpu vpu pmos_lvt l=20n nfin=4 nf=48 asej={192*fa} adej={192*fa} psej={192*fp} pdej={192*fp} $ edge under 15 ps into the follower at ss, vpu 0.56 V
Npu4n g_pu pu_c vss vss nmos_lvt l=20n nfin=4 nf=20 asej={80*fa} adej={80*fa} psej={80*fp} pdej={80*fp} $ matched to the rise

* Pull-down k drives finger k of the 16 legs (16 x 2^k fins). The chains
* scale with the finger, with equal p and n in the last stage. They keep
* edges under 30 ps at ss even at 0.3 fF a fin (307 fF on g_pd6).
* pull-down 0
Npd01pa pd0_a dc vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npd01pb pd0_a pden0 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npd01na pd0_a dc pd01_x vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npd01nb pd01_x pden0 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npd02p pd0_b pd0_a vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npd02n pd0_b pd0_a vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npd03p pd0_c pd0_b vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Npd03n pd0_c pd0_b vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Npd04p g_pd0 pd0_c vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Npd04n g_pd0 pd0_c vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}

* pull-down 1
Npd11pa pd1_a dc vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npd11pb pd1_a pden1 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npd11na pd1_a dc pd11_x vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npd11nb pd11_x pden1 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npd12p pd1_b pd1_a vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npd12n pd1_b pd1_a vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npd13p pd1_c pd1_b vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Npd13n pd1_c pd1_b vss vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Npd14p g_pd1 pd1_c vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Npd14n g_pd1 pd1_c vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}

* pull-down 2
Npd21pa pd2_a dc vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npd21pb pd2_a pden2 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npd21na pd2_a dc pd21_x vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npd21nb pd21_x pden2 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npd22p pd2_b pd2_a vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Npd22n pd2_b pd2_a vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Npd23p pd2_c pd2_b vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Npd23n pd2_c pd2_b vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Npd24p g_pd2 pd2_c vdd vdd pmos_lvt l=20n nfin=4 nf=4 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp}
Npd24n g_pd2 pd2_c vss vss nmos_lvt l=20n nfin=4 nf=4 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp}

* pull-down 3
Npd31pa pd3_a dc vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npd31pb pd3_a pden3 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npd31na pd3_a dc pd31_x vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npd31nb pd31_x pden3 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Npd32p pd3_b pd3_a vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Npd32n pd3_b pd3_a vss vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Npd33p pd3_c pd3_b vdd vdd pmos_lvt l=20n nfin=4 nf=3 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp}
Npd33n pd3_c pd3_b vss vss nmos_lvt l=20n nfin=4 nf=3 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp}
Npd34p g_pd3 pd3_c vdd vdd pmos_lvt l=20n nfin=4 nf=8 asej={32*fa} adej={32*fa} psej={32*fp} pdej={32*fp}
Npd34n g_pd3 pd3_c vss vss nmos_lvt l=20n nfin=4 nf=7 asej={28*fa} adej={28*fa} psej={28*fp} pdej={28*fp}

* pull-down 4
Npd41pa pd4_a dc vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Npd41pb pd4_a pden4 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Npd41na pd4_a dc pd41_x vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Npd41nb pd41_x pden4 vss vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Npd42p pd4_b pd4_a vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Npd42n pd4_b pd4_a vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Npd43p pd4_c pd4_b vdd vdd pmos_lvt l=20n nfin=4 nf=6 asej={24*fa} adej={24*fa} psej={24*fp} pdej={24*fp}
Npd43n pd4_c pd4_b vss vss nmos_lvt l=20n nfin=4 nf=5 asej={20*fa} adej={20*fa} psej={20*fp} pdej={20*fp}
Npd44p g_pd4 pd4_c vdd vdd pmos_lvt l=20n nfin=4 nf=16 asej={64*fa} adej={64*fa} psej={64*fp} pdej={64*fp}
Npd44n g_pd4 pd4_c vss vss nmos_lvt l=20n nfin=4 nf=15 asej={60*fa} adej={60*fa} psej={60*fp} pdej={60*fp}

* pull-down 5
Npd51pa pd5_a dc vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Npd51pb pd5_a pden5 vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Npd51na pd5_a dc pd51_x vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Npd51nb pd51_x pden5 vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Npd52p pd5_b pd5_a vdd vdd pmos_lvt l=20n nfin=4 nf=4 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp}
Npd52n pd5_b pd5_a vss vss nmos_lvt l=20n nfin=4 nf=4 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp}
Npd53p pd5_c pd5_b vdd vdd pmos_lvt l=20n nfin=4 nf=12 asej={48*fa} adej={48*fa} psej={48*fp} pdej={48*fp}
Npd53n pd5_c pd5_b vss vss nmos_lvt l=20n nfin=4 nf=10 asej={40*fa} adej={40*fa} psej={40*fp} pdej={40*fp}
Npd54p g_pd5 pd5_c vdd vdd pmos_lvt l=20n nfin=4 nf=34 asej={136*fa} adej={136*fa} psej={136*fp} pdej={136*fp}
Npd54n g_pd5 pd5_c vss vss nmos_lvt l=20n nfin=4 nf=30 asej={120*fa} adej={120*fa} psej={120*fp} pdej={120*fp}

* pull-down 6
Npd61pa pd6_a dc vdd vdd pmos_lvt l=20n nfin=4 nf=3 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp}
Npd61pb pd6_a pden6 vdd vdd pmos_lvt l=20n nfin=4 nf=3 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp}
Npd61na pd6_a dc pd61_x vss nmos_lvt l=20n nfin=4 nf=3 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp}
Npd61nb pd61_x pden6 vss vss nmos_lvt l=20n nfin=4 nf=3 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp}
Npd62p pd6_b pd6_a vdd vdd pmos_lvt l=20n nfin=4 nf=8 asej={32*fa} adej={32*fa} psej={32*fp} pdej={32*fp}
Npd62n pd6_b pd6_a vss vss nmos_lvt l=20n nfin=4 nf=7 asej={28*fa} adej={28*fa} psej={28*fp} pdej={28*fp}
Npd63p pd6_c pd6_b vdd vdd pmos_lvt l=20n nfin=4 nf=23 asej={92*fa} adej={92*fa} psej={92*fp} pdej={92*fp}
Npd63n pd6_c pd6_b vss vss nmos_lvt l=20n nfin=4 nf=20 asej={80*fa} adej={80*fa} psej={80*fp} pdej={80*fp}
Npd64p g_pd6 pd6_c vdd vdd pmos_lvt l=20n nfin=4 nf=68 asej={272*fa} adej={272*fa} psej={272*fp} pdej={272*fp} $ edge under 30 ps into 307 fF at ss
Npd64n g_pd6 pd6_c vss vss nmos_lvt l=20n nfin=4 nf=60 asej={240*fa} adej={240*fa} psej={240*fp} pdej={240*fp} $ fall edge sets this size

* wire load
Cw_dt dt vss {cwire}
Cw_dc dc vss {cwire}
Cw_sdc_x sdc_x vss {cwire}
Cw_pu_a pu_a vss {cwire}
Cw_pu1_x pu1_x vss {cwire}
Cw_pu_b pu_b vss {cwire}
Cw_pu_c pu_c vss {cwire}
Cw_g_pu g_pu vss {cwire}
Cw_pd0_a pd0_a vss {cwire}
Cw_pd01_x pd01_x vss {cwire}
Cw_pd0_b pd0_b vss {cwire}
Cw_pd0_c pd0_c vss {cwire}
Cw_g_pd0 g_pd0 vss {cwire}
Cw_pd1_a pd1_a vss {cwire}
Cw_pd11_x pd11_x vss {cwire}
Cw_pd1_b pd1_b vss {cwire}
Cw_pd1_c pd1_c vss {cwire}
Cw_g_pd1 g_pd1 vss {cwire}
Cw_pd2_a pd2_a vss {cwire}
Cw_pd21_x pd21_x vss {cwire}
Cw_pd2_b pd2_b vss {cwire}
Cw_pd2_c pd2_c vss {cwire}
Cw_g_pd2 g_pd2 vss {cwire}
Cw_pd3_a pd3_a vss {cwire}
Cw_pd31_x pd31_x vss {cwire}
Cw_pd3_b pd3_b vss {cwire}
Cw_pd3_c pd3_c vss {cwire}
Cw_g_pd3 g_pd3 vss {cwire}
Cw_pd4_a pd4_a vss {cwire}
Cw_pd41_x pd41_x vss {cwire}
Cw_pd4_b pd4_b vss {cwire}
Cw_pd4_c pd4_c vss {cwire}
Cw_g_pd4 g_pd4 vss {cwire}
Cw_pd5_a pd5_a vss {cwire}
Cw_pd51_x pd51_x vss {cwire}
Cw_pd5_b pd5_b vss {cwire}
Cw_pd5_c pd5_c vss {cwire}
Cw_g_pd5 g_pd5 vss {cwire}
Cw_pd6_a pd6_a vss {cwire}
Cw_pd61_x pd61_x vss {cwire}
Cw_pd6_b pd6_b vss {cwire}
Cw_pd6_c pd6_c vss {cwire}
Cw_g_pd6 g_pd6 vss {cwire}
.ends predrv
