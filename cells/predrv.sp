* predrv: gate drive for txout and the pull-down legs
.subckt predrv d dprev wr_en odt_en tap_en zq0 zq1 zq2 zq3 zq4 zq5 zq6 vpu
+ g_pu g_tu g_td g_pd0 g_pd1 g_pd2 g_pd3 g_pd4 g_pd5 g_pd6 vdd vss
.param fa=0.918e-15 fp=0.122e-6

* mode decode, static, minimum devices
Nmwp wr_n wr_en vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmwn wr_n wr_en vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmwepa mwe_x wr_n vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmwepb write odt_en mwe_x vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmwena write wr_n vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmwenb write odt_en vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmpdpa mpd_x wr_en vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmpdpb nopd odt_en mpd_x vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmpdna nopd wr_en vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmpdnb nopd odt_en vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmpep pdmode nopd vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmpen pdmode nopd vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmtppa tap_n write vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmtppb tap_n tap_en vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmtpna tap_n write mtp_x vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmtpnb mtp_x tap_en vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmtpip tap tap_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmtpin tap tap_n vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz0pa zq0_n zq0 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz0pb zq0_n pdmode vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz0na zq0_n zq0 mz0_x vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz0nb mz0_x pdmode vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz0ip pden0 zq0_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz0in pden0 zq0_n vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz1pa zq1_n zq1 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz1pb zq1_n pdmode vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz1na zq1_n zq1 mz1_x vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz1nb mz1_x pdmode vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz1ip pden1 zq1_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz1in pden1 zq1_n vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz2pa zq2_n zq2 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz2pb zq2_n pdmode vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz2na zq2_n zq2 mz2_x vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz2nb mz2_x pdmode vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz2ip pden2 zq2_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz2in pden2 zq2_n vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz3pa zq3_n zq3 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz3pb zq3_n pdmode vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz3na zq3_n zq3 mz3_x vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz3nb mz3_x pdmode vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz3ip pden3 zq3_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz3in pden3 zq3_n vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz4pa zq4_n zq4 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz4pb zq4_n pdmode vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz4na zq4_n zq4 mz4_x vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz4nb mz4_x pdmode vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz4ip pden4 zq4_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz4in pden4 zq4_n vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz5pa zq5_n zq5 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz5pb zq5_n pdmode vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz5na zq5_n zq5 mz5_x vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz5nb mz5_x pdmode vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz5ip pden5 zq5_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz5in pden5 zq5_n vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz6pa zq6_n zq6 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz6pb zq6_n pdmode vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz6na zq6_n zq6 mz6_x vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz6nb mz6_x pdmode vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz6ip pden6 zq6_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmz6in pden6 zq6_n vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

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
Nsptn dprev vdd pt vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nsptp dprev vss pt vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nspcpa pc dprev vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Nspcpb pc tap vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Nspcna pc dprev spc_x vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Nspcnb spc_x tap vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}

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

* tap pair, g_tu from vpu into the 64-fin tap follower, g_td into 112 fins
Ntu1pa tu_a pc vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ntu1pb tu_a tap vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ntu1na tu_a pc tu1_x vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ntu1nb tu1_x tap vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ntu2p tu_b tu_a vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Ntu2n tu_b tu_a vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ntu3p tu_c tu_b vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Ntu3n tu_c tu_b vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Ntu4p g_tu tu_c vpu vpu pmos_lvt l=20n nfin=4 nf=6 asej={24*fa} adej={24*fa} psej={24*fp} pdej={24*fp} $ edge under 10 ps at ss
Ntu4n g_tu tu_c vss vss nmos_lvt l=20n nfin=4 nf=3 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp}
Ntd1pa td_a pt vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ntd1pb td_a tap vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ntd1na td_a pt td1_x vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ntd1nb td1_x tap vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ntd2p td_b td_a vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ntd2n td_b td_a vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ntd3p td_c td_b vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Ntd3n td_c td_b vss vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Ntd4p g_td td_c vdd vdd pmos_lvt l=20n nfin=4 nf=3 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp} $ edge under 15 ps at ss
Ntd4n g_td td_c vss vss nmos_lvt l=20n nfin=4 nf=3 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp}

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
Cw_wr_n wr_n vss {cwire}
Cw_write write vss {cwire}
Cw_mwe_x mwe_x vss {cwire}
Cw_nopd nopd vss {cwire}
Cw_mpd_x mpd_x vss {cwire}
Cw_pdmode pdmode vss {cwire}
Cw_tap_n tap_n vss {cwire}
Cw_mtp_x mtp_x vss {cwire}
Cw_tap tap vss {cwire}
Cw_zq0_n zq0_n vss {cwire}
Cw_mz0_x mz0_x vss {cwire}
Cw_pden0 pden0 vss {cwire}
Cw_zq1_n zq1_n vss {cwire}
Cw_mz1_x mz1_x vss {cwire}
Cw_pden1 pden1 vss {cwire}
Cw_zq2_n zq2_n vss {cwire}
Cw_mz2_x mz2_x vss {cwire}
Cw_pden2 pden2 vss {cwire}
Cw_zq3_n zq3_n vss {cwire}
Cw_mz3_x mz3_x vss {cwire}
Cw_pden3 pden3 vss {cwire}
Cw_zq4_n zq4_n vss {cwire}
Cw_mz4_x mz4_x vss {cwire}
Cw_pden4 pden4 vss {cwire}
Cw_zq5_n zq5_n vss {cwire}
Cw_mz5_x mz5_x vss {cwire}
Cw_pden5 pden5 vss {cwire}
Cw_zq6_n zq6_n vss {cwire}
Cw_mz6_x mz6_x vss {cwire}
Cw_pden6 pden6 vss {cwire}
Cw_dt dt vss {cwire}
Cw_dc dc vss {cwire}
Cw_sdc_x sdc_x vss {cwire}
Cw_pt pt vss {cwire}
Cw_pc pc vss {cwire}
Cw_spc_x spc_x vss {cwire}
Cw_pu_a pu_a vss {cwire}
Cw_pu1_x pu1_x vss {cwire}
Cw_pu_b pu_b vss {cwire}
Cw_pu_c pu_c vss {cwire}
Cw_g_pu g_pu vss {cwire}
Cw_tu_a tu_a vss {cwire}
Cw_tu1_x tu1_x vss {cwire}
Cw_tu_b tu_b vss {cwire}
Cw_tu_c tu_c vss {cwire}
Cw_g_tu g_tu vss {cwire}
Cw_td_a td_a vss {cwire}
Cw_td1_x td1_x vss {cwire}
Cw_td_b td_b vss {cwire}
Cw_td_c td_c vss {cwire}
Cw_g_td g_td vss {cwire}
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
