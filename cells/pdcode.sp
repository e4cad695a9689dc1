* pdcode: mode and ZQ code decode, shared by the three predrivers
.subckt pdcode wr_en odt_en zq0 zq1 zq2 zq3 zq4 zq5 zq6 write pden0 pden1 pden2 pden3 pden4 pden5 pden6
+ vdd vss
.param fa=0.918e-15 fp=0.122e-6

* write
Nmwp wr_n wr_en vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp} $ into the 9 fins of the write NOR2
Nmwn wr_n wr_en vss vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nmwepa mwe_x wr_n vdd vdd pmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp} $ into 98 fins, three predrivers and tapdrv
Nmwepb write odt_en mwe_x vdd pmos_lvt l=20n nfin=2 nf=3 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}
Nmwena write wr_n vss vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nmwenb write odt_en vss vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}

* legs enabled in write and read, static, minimum devices
Nmpdpa mpd_x wr_en vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmpdpb nopd odt_en mpd_x vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmpdna nopd wr_en vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmpdnb nopd odt_en vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmpep pdmode nopd vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmpen pdmode nopd vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

* Code k enables pull-down k. Each pden stays at one level through a burst, so the
* minimum gates drive all three predrivers.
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

* wire load
Cw_wr_n wr_n vss {cwire}
Cw_write write vss {cwire}
Cw_mwe_x mwe_x vss {cwire}
Cw_nopd nopd vss {cwire}
Cw_mpd_x mpd_x vss {cwire}
Cw_pdmode pdmode vss {cwire}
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
.ends pdcode
