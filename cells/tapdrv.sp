* tapdrv: gate drive for the de-emphasis tap pair
.subckt tapdrv dprev write tap_en vpu g_tu g_td vdd vss
.param fa=0.918e-15 fp=0.122e-6

* tap enable in write, static, minimum devices
Nmtppa tap_n write vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmtppb tap_n tap_en vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmtpna tap_n write mtp_x vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmtpnb mtp_x tap_en vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmtpip tap tap_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmtpin tap tap_n vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

* The previous bit splits as d does in predrv, through a pass gate (pt) and a NAND2
* (pc) of the same sizes, so the tap pair switches with the data edges.
Nsptn dprev vdd pt vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nsptp dprev vss pt vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nspcpa pc dprev vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Nspcpb pc tap vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Nspcna pc dprev spc_x vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Nspcnb spc_x tap vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}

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

* wire load
Cw_tap_n tap_n vss {cwire}
Cw_mtp_x mtp_x vss {cwire}
Cw_tap tap vss {cwire}
Cw_pt pt vss {cwire}
Cw_pc pc vss {cwire}
Cw_spc_x spc_x vss {cwire}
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
.ends tapdrv
