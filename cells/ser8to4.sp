* ser8to4: 8:4 serialiser with the 1 GHz divider
.subckt ser8to4 d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 rst_n
+ q0 q1 q2 q3 clk1g clkw vdd vss
.param fa=0.918e-15 fp=0.122e-6

* phase buffers
Nph0ap ph0_n ck0 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nph0an ph0_n ck0 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nph0bp ph0 ph0_n vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nph0bn ph0 ph0_n vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nph90ap ph90_n ck90 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nph90an ph90_n ck90 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nph90bp ph90 ph90_n vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nph90bn ph90 ph90_n vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nph180ap ph180_n ck180 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nph180an ph180_n ck180 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nph180bp ph180 ph180_n vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nph180bn ph180 ph180_n vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nph270ap ph270_n ck270 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nph270an ph270_n ck270 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nph270bp ph270 ph270_n vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nph270bn ph270 ph270_n vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}

* divider
Nrstp rst rst_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nrstn rst rst_n vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ndv0pa dv0_x b0 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Ndv0pb b0_next rst dv0_x vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Ndv0na b0_next b0 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ndv0nb b0_next rst vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb0cp fb0_nck ph0 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb0cn fb0_nck ph0 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb0tmn b0_next fb0_nck fb0_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb0tmp b0_next ph0 fb0_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb0imp fb0_mb fb0_m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb0imn fb0_mb fb0_m vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb0fmp fb0_mf fb0_mb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb0fmn fb0_mf fb0_mb vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb0tfn fb0_mf ph0 fb0_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb0tfp fb0_mf fb0_nck fb0_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb0tsn fb0_mb ph0 fb0_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb0tsp fb0_mb fb0_nck fb0_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb0isp b0 fb0_s vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb0isn b0 fb0_s vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb0fsp fb0_sf b0 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb0fsn fb0_sf b0 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb0trn fb0_sf fb0_nck fb0_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb0trp fb0_sf ph0 fb0_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ndvxpa dvx_x b0 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Ndvxpb b01_nor b1 dvx_x vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Ndvxna b01_nor b0 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ndvxnb b01_nor b1 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ndvypa dvy_x b0 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Ndvypb dvy_x b1 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Ndvypc b01_xor b01_nor dvy_x vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Ndvyna b01_xor b0 dvy_z vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Ndvynb dvy_z b1 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Ndvync b01_xor b01_nor vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ndv1pa dv1_x b01_xor vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Ndv1pb b1_next rst dv1_x vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Ndv1na b1_next b01_xor vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ndv1nb b1_next rst vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb1cp fb1_nck ph0 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb1cn fb1_nck ph0 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb1tmn b1_next fb1_nck fb1_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb1tmp b1_next ph0 fb1_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb1imp fb1_mb fb1_m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb1imn fb1_mb fb1_m vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb1fmp fb1_mf fb1_mb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb1fmn fb1_mf fb1_mb vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb1tfn fb1_mf ph0 fb1_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb1tfp fb1_mf fb1_nck fb1_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb1tsn fb1_mb ph0 fb1_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb1tsp fb1_mb fb1_nck fb1_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb1isp b1 fb1_s vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb1isn b1 fb1_s vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb1fsp fb1_sf b1 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb1fsn fb1_sf b1 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb1trn fb1_sf fb1_nck fb1_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfb1trp fb1_sf ph0 fb1_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nok1ap clk1g_n b0 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nok1an clk1g_n b0 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nok1bp clk1g clk1g_n vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nok1bn clk1g clk1g_n vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nokwap clkw_n b1 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nokwan clkw_n b1 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nokwbp clkw clkw_n vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nokwbn clkw clkw_n vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}

* capture
Ncapp capture clk1g vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Ncapn capture clk1g vss vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nfr0cp fr0_nck capture vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr0cn fr0_nck capture vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr0tmn d0 fr0_nck fr0_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr0tmp d0 capture fr0_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr0imp fr0_mb fr0_m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr0imn fr0_mb fr0_m vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr0fmp fr0_mf fr0_mb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr0fmn fr0_mf fr0_mb vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr0tfn fr0_mf capture fr0_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr0tfp fr0_mf fr0_nck fr0_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr0tsn fr0_mb capture fr0_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr0tsp fr0_mb fr0_nck fr0_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr0isp r0 fr0_s vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr0isn r0 fr0_s vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr0fsp fr0_sf r0 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr0fsn fr0_sf r0 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr0trn fr0_sf fr0_nck fr0_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr0trp fr0_sf capture fr0_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr1cp fr1_nck capture vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr1cn fr1_nck capture vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr1tmn d1 fr1_nck fr1_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr1tmp d1 capture fr1_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr1imp fr1_mb fr1_m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr1imn fr1_mb fr1_m vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr1fmp fr1_mf fr1_mb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr1fmn fr1_mf fr1_mb vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr1tfn fr1_mf capture fr1_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr1tfp fr1_mf fr1_nck fr1_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr1tsn fr1_mb capture fr1_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr1tsp fr1_mb fr1_nck fr1_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr1isp r1 fr1_s vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr1isn r1 fr1_s vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr1fsp fr1_sf r1 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr1fsn fr1_sf r1 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr1trn fr1_sf fr1_nck fr1_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr1trp fr1_sf capture fr1_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr2cp fr2_nck capture vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr2cn fr2_nck capture vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr2tmn d2 fr2_nck fr2_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr2tmp d2 capture fr2_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr2imp fr2_mb fr2_m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr2imn fr2_mb fr2_m vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr2fmp fr2_mf fr2_mb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr2fmn fr2_mf fr2_mb vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr2tfn fr2_mf capture fr2_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr2tfp fr2_mf fr2_nck fr2_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr2tsn fr2_mb capture fr2_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr2tsp fr2_mb fr2_nck fr2_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr2isp r2 fr2_s vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr2isn r2 fr2_s vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr2fsp fr2_sf r2 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr2fsn fr2_sf r2 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr2trn fr2_sf fr2_nck fr2_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr2trp fr2_sf capture fr2_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr3cp fr3_nck capture vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr3cn fr3_nck capture vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr3tmn d3 fr3_nck fr3_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr3tmp d3 capture fr3_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr3imp fr3_mb fr3_m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr3imn fr3_mb fr3_m vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr3fmp fr3_mf fr3_mb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr3fmn fr3_mf fr3_mb vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr3tfn fr3_mf capture fr3_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr3tfp fr3_mf fr3_nck fr3_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr3tsn fr3_mb capture fr3_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr3tsp fr3_mb fr3_nck fr3_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr3isp r3 fr3_s vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr3isn r3 fr3_s vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr3fsp fr3_sf r3 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr3fsn fr3_sf r3 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr3trn fr3_sf fr3_nck fr3_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr3trp fr3_sf capture fr3_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr4cp fr4_nck capture vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr4cn fr4_nck capture vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr4tmn d4 fr4_nck fr4_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr4tmp d4 capture fr4_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr4imp fr4_mb fr4_m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr4imn fr4_mb fr4_m vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr4fmp fr4_mf fr4_mb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr4fmn fr4_mf fr4_mb vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr4tfn fr4_mf capture fr4_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr4tfp fr4_mf fr4_nck fr4_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr4tsn fr4_mb capture fr4_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr4tsp fr4_mb fr4_nck fr4_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr4isp r4 fr4_s vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr4isn r4 fr4_s vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr4fsp fr4_sf r4 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr4fsn fr4_sf r4 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr4trn fr4_sf fr4_nck fr4_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr4trp fr4_sf capture fr4_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr5cp fr5_nck capture vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr5cn fr5_nck capture vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr5tmn d5 fr5_nck fr5_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr5tmp d5 capture fr5_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr5imp fr5_mb fr5_m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr5imn fr5_mb fr5_m vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr5fmp fr5_mf fr5_mb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr5fmn fr5_mf fr5_mb vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr5tfn fr5_mf capture fr5_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr5tfp fr5_mf fr5_nck fr5_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr5tsn fr5_mb capture fr5_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr5tsp fr5_mb fr5_nck fr5_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr5isp r5 fr5_s vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr5isn r5 fr5_s vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr5fsp fr5_sf r5 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr5fsn fr5_sf r5 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr5trn fr5_sf fr5_nck fr5_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr5trp fr5_sf capture fr5_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr6cp fr6_nck capture vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr6cn fr6_nck capture vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr6tmn d6 fr6_nck fr6_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr6tmp d6 capture fr6_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr6imp fr6_mb fr6_m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr6imn fr6_mb fr6_m vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr6fmp fr6_mf fr6_mb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr6fmn fr6_mf fr6_mb vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr6tfn fr6_mf capture fr6_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr6tfp fr6_mf fr6_nck fr6_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr6tsn fr6_mb capture fr6_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr6tsp fr6_mb fr6_nck fr6_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr6isp r6 fr6_s vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr6isn r6 fr6_s vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr6fsp fr6_sf r6 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr6fsn fr6_sf r6 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr6trn fr6_sf fr6_nck fr6_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr6trp fr6_sf capture fr6_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr7cp fr7_nck capture vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr7cn fr7_nck capture vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr7tmn d7 fr7_nck fr7_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr7tmp d7 capture fr7_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr7imp fr7_mb fr7_m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr7imn fr7_mb fr7_m vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr7fmp fr7_mf fr7_mb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr7fmn fr7_mf fr7_mb vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr7tfn fr7_mf capture fr7_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr7tfp fr7_mf fr7_nck fr7_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr7tsn fr7_mb capture fr7_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr7tsp fr7_mb fr7_nck fr7_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr7isp r7 fr7_s vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr7isn r7 fr7_s vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr7fsp fr7_sf r7 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr7fsn fr7_sf r7 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr7trn fr7_sf fr7_nck fr7_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfr7trp fr7_sf capture fr7_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu4cp fu4_nck clk1g vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu4cn fu4_nck clk1g vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu4tmn r4 fu4_nck fu4_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu4tmp r4 clk1g fu4_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu4imp fu4_mb fu4_m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu4imn fu4_mb fu4_m vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu4fmp fu4_mf fu4_mb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu4fmn fu4_mf fu4_mb vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu4tfn fu4_mf clk1g fu4_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu4tfp fu4_mf fu4_nck fu4_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu4tsn fu4_mb clk1g fu4_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu4tsp fu4_mb fu4_nck fu4_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu4isp u4 fu4_s vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu4isn u4 fu4_s vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu4fsp fu4_sf u4 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu4fsn fu4_sf u4 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu4trn fu4_sf fu4_nck fu4_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu4trp fu4_sf clk1g fu4_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu5cp fu5_nck clk1g vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu5cn fu5_nck clk1g vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu5tmn r5 fu5_nck fu5_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu5tmp r5 clk1g fu5_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu5imp fu5_mb fu5_m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu5imn fu5_mb fu5_m vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu5fmp fu5_mf fu5_mb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu5fmn fu5_mf fu5_mb vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu5tfn fu5_mf clk1g fu5_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu5tfp fu5_mf fu5_nck fu5_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu5tsn fu5_mb clk1g fu5_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu5tsp fu5_mb fu5_nck fu5_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu5isp u5 fu5_s vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu5isn u5 fu5_s vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu5fsp fu5_sf u5 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu5fsn fu5_sf u5 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu5trn fu5_sf fu5_nck fu5_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu5trp fu5_sf clk1g fu5_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu6cp fu6_nck clk1g vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu6cn fu6_nck clk1g vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu6tmn r6 fu6_nck fu6_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu6tmp r6 clk1g fu6_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu6imp fu6_mb fu6_m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu6imn fu6_mb fu6_m vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu6fmp fu6_mf fu6_mb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu6fmn fu6_mf fu6_mb vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu6tfn fu6_mf clk1g fu6_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu6tfp fu6_mf fu6_nck fu6_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu6tsn fu6_mb clk1g fu6_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu6tsp fu6_mb fu6_nck fu6_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu6isp u6 fu6_s vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu6isn u6 fu6_s vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu6fsp fu6_sf u6 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu6fsn fu6_sf u6 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu6trn fu6_sf fu6_nck fu6_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu6trp fu6_sf clk1g fu6_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu7cp fu7_nck clk1g vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu7cn fu7_nck clk1g vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu7tmn r7 fu7_nck fu7_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu7tmp r7 clk1g fu7_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu7imp fu7_mb fu7_m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu7imn fu7_mb fu7_m vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu7fmp fu7_mf fu7_mb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu7fmn fu7_mf fu7_mb vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu7tfn fu7_mf clk1g fu7_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu7tfp fu7_mf fu7_nck fu7_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu7tsn fu7_mb clk1g fu7_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu7tsp fu7_mb fu7_nck fu7_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu7isp u7 fu7_s vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu7isn u7 fu7_s vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu7fsp fu7_sf u7 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu7fsn fu7_sf u7 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu7trn fu7_sf fu7_nck fu7_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfu7trp fu7_sf clk1g fu7_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

* half select
Nfselcp fsel_nck ph180 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfselcn fsel_nck ph180 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfseltmn clk1g fsel_nck fsel_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfseltmp clk1g ph180 fsel_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfselimp fsel_mb fsel_m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfselimn fsel_mb fsel_m vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfselfmp fsel_mf fsel_mb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfselfmn fsel_mf fsel_mb vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfseltfn fsel_mf ph180 fsel_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfseltfp fsel_mf fsel_nck fsel_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfseltsn fsel_mb ph180 fsel_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfseltsp fsel_mb fsel_nck fsel_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfselisp upper fsel_s vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfselisn upper fsel_s vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfselfsp fsel_sf upper vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfselfsn fsel_sf upper vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfseltrn fsel_sf fsel_nck fsel_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfseltrp fsel_sf ph180 fsel_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nselnp lower upper vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nselnn lower upper vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx0pa mx0_x upper vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx0pb mx0_x u4 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx0pc m0_n lower mx0_x vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx0pe m0_n r0 mx0_x vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx0na m0_n upper mx0_z vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx0nb mx0_z u4 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx0nc m0_n lower mx0_w vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx0ne mx0_w r0 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmi0p m0 m0_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmi0n m0 m0_n vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq0cp fq0_nck ph270 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq0cn fq0_nck ph270 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq0tmn m0 fq0_nck fq0_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq0tmp m0 ph270 fq0_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq0imp fq0_mb fq0_m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq0imn fq0_mb fq0_m vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq0fmp fq0_mf fq0_mb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq0fmn fq0_mf fq0_mb vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq0tfn fq0_mf ph270 fq0_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq0tfp fq0_mf fq0_nck fq0_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq0tsn fq0_mb ph270 fq0_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq0tsp fq0_mb fq0_nck fq0_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq0isp q0 fq0_s vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nfq0isn q0 fq0_s vss vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nfq0fsp fq0_sf q0 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq0fsn fq0_sf q0 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq0trn fq0_sf fq0_nck fq0_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq0trp fq0_sf ph270 fq0_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmx1pa mx1_x upper vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx1pb mx1_x u5 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx1pc m1_n lower mx1_x vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx1pe m1_n r1 mx1_x vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx1na m1_n upper mx1_z vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx1nb mx1_z u5 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx1nc m1_n lower mx1_w vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx1ne mx1_w r1 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmi1p m1 m1_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmi1n m1 m1_n vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq1cp fq1_nck ph0 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq1cn fq1_nck ph0 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq1tmn m1 fq1_nck fq1_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq1tmp m1 ph0 fq1_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq1imp fq1_mb fq1_m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq1imn fq1_mb fq1_m vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq1fmp fq1_mf fq1_mb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq1fmn fq1_mf fq1_mb vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq1tfn fq1_mf ph0 fq1_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq1tfp fq1_mf fq1_nck fq1_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq1tsn fq1_mb ph0 fq1_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq1tsp fq1_mb fq1_nck fq1_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq1isp q1 fq1_s vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nfq1isn q1 fq1_s vss vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nfq1fsp fq1_sf q1 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq1fsn fq1_sf q1 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq1trn fq1_sf fq1_nck fq1_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq1trp fq1_sf ph0 fq1_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmx2pa mx2_x upper vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx2pb mx2_x u6 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx2pc m2_n lower mx2_x vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx2pe m2_n r2 mx2_x vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx2na m2_n upper mx2_z vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx2nb mx2_z u6 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx2nc m2_n lower mx2_w vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx2ne mx2_w r2 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmi2p m2 m2_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmi2n m2 m2_n vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq2cp fq2_nck ph90 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq2cn fq2_nck ph90 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq2tmn m2 fq2_nck fq2_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq2tmp m2 ph90 fq2_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq2imp fq2_mb fq2_m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq2imn fq2_mb fq2_m vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq2fmp fq2_mf fq2_mb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq2fmn fq2_mf fq2_mb vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq2tfn fq2_mf ph90 fq2_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq2tfp fq2_mf fq2_nck fq2_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq2tsn fq2_mb ph90 fq2_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq2tsp fq2_mb fq2_nck fq2_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq2isp q2 fq2_s vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nfq2isn q2 fq2_s vss vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nfq2fsp fq2_sf q2 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq2fsn fq2_sf q2 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq2trn fq2_sf fq2_nck fq2_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq2trp fq2_sf ph90 fq2_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmx3pa mx3_x upper vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx3pb mx3_x u7 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx3pc m3_n lower mx3_x vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx3pe m3_n r3 mx3_x vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx3na m3_n upper mx3_z vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx3nb mx3_z u7 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx3nc m3_n lower mx3_w vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmx3ne mx3_w r3 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nmi3p m3 m3_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nmi3n m3 m3_n vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq3cp fq3_nck ph180 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq3cn fq3_nck ph180 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq3tmn m3 fq3_nck fq3_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq3tmp m3 ph180 fq3_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq3imp fq3_mb fq3_m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq3imn fq3_mb fq3_m vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq3fmp fq3_mf fq3_mb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq3fmn fq3_mf fq3_mb vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq3tfn fq3_mf ph180 fq3_m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq3tfp fq3_mf fq3_nck fq3_m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq3tsn fq3_mb ph180 fq3_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq3tsp fq3_mb fq3_nck fq3_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq3isp q3 fq3_s vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nfq3isn q3 fq3_s vss vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nfq3fsp fq3_sf q3 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq3fsn fq3_sf q3 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq3trn fq3_sf fq3_nck fq3_s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nfq3trp fq3_sf ph180 fq3_s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}

* wire load
Cw_ph0_n ph0_n vss {cwire}
Cw_ph0 ph0 vss {cwire}
Cw_ph90_n ph90_n vss {cwire}
Cw_ph90 ph90 vss {cwire}
Cw_ph180_n ph180_n vss {cwire}
Cw_ph180 ph180 vss {cwire}
Cw_ph270_n ph270_n vss {cwire}
Cw_ph270 ph270 vss {cwire}
Cw_rst rst vss {cwire}
Cw_dv0_x dv0_x vss {cwire}
Cw_b0_next b0_next vss {cwire}
Cw_fb0_nck fb0_nck vss {cwire}
Cw_fb0_mb fb0_mb vss {cwire}
Cw_fb0_mf fb0_mf vss {cwire}
Cw_fb0_m fb0_m vss {cwire}
Cw_fb0_s fb0_s vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_fb0_sf fb0_sf vss {cwire}
Cw_dvx_x dvx_x vss {cwire}
Cw_b01_nor b01_nor vss {cwire}
Cw_dvy_x dvy_x vss {cwire}
Cw_dvy_z dvy_z vss {cwire}
Cw_b01_xor b01_xor vss {cwire}
Cw_dv1_x dv1_x vss {cwire}
Cw_b1_next b1_next vss {cwire}
Cw_fb1_nck fb1_nck vss {cwire}
Cw_fb1_mb fb1_mb vss {cwire}
Cw_fb1_mf fb1_mf vss {cwire}
Cw_fb1_m fb1_m vss {cwire}
Cw_fb1_s fb1_s vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_fb1_sf fb1_sf vss {cwire}
Cw_clk1g_n clk1g_n vss {cwire}
Cw_clk1g clk1g vss {cwire}
Cw_clkw_n clkw_n vss {cwire}
Cw_clkw clkw vss {cwire}
Cw_capture capture vss {cwire}
Cw_fr0_nck fr0_nck vss {cwire}
Cw_fr0_mb fr0_mb vss {cwire}
Cw_fr0_mf fr0_mf vss {cwire}
Cw_fr0_m fr0_m vss {cwire}
Cw_fr0_s fr0_s vss {cwire}
Cw_r0 r0 vss {cwire}
Cw_fr0_sf fr0_sf vss {cwire}
Cw_fr1_nck fr1_nck vss {cwire}
Cw_fr1_mb fr1_mb vss {cwire}
Cw_fr1_mf fr1_mf vss {cwire}
Cw_fr1_m fr1_m vss {cwire}
Cw_fr1_s fr1_s vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_fr1_sf fr1_sf vss {cwire}
Cw_fr2_nck fr2_nck vss {cwire}
Cw_fr2_mb fr2_mb vss {cwire}
Cw_fr2_mf fr2_mf vss {cwire}
Cw_fr2_m fr2_m vss {cwire}
Cw_fr2_s fr2_s vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_fr2_sf fr2_sf vss {cwire}
Cw_fr3_nck fr3_nck vss {cwire}
Cw_fr3_mb fr3_mb vss {cwire}
Cw_fr3_mf fr3_mf vss {cwire}
Cw_fr3_m fr3_m vss {cwire}
Cw_fr3_s fr3_s vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_fr3_sf fr3_sf vss {cwire}
Cw_fr4_nck fr4_nck vss {cwire}
Cw_fr4_mb fr4_mb vss {cwire}
Cw_fr4_mf fr4_mf vss {cwire}
Cw_fr4_m fr4_m vss {cwire}
Cw_fr4_s fr4_s vss {cwire}
Cw_r4 r4 vss {cwire}
Cw_fr4_sf fr4_sf vss {cwire}
Cw_fr5_nck fr5_nck vss {cwire}
Cw_fr5_mb fr5_mb vss {cwire}
Cw_fr5_mf fr5_mf vss {cwire}
Cw_fr5_m fr5_m vss {cwire}
Cw_fr5_s fr5_s vss {cwire}
Cw_r5 r5 vss {cwire}
Cw_fr5_sf fr5_sf vss {cwire}
Cw_fr6_nck fr6_nck vss {cwire}
Cw_fr6_mb fr6_mb vss {cwire}
Cw_fr6_mf fr6_mf vss {cwire}
Cw_fr6_m fr6_m vss {cwire}
Cw_fr6_s fr6_s vss {cwire}
Cw_r6 r6 vss {cwire}
Cw_fr6_sf fr6_sf vss {cwire}
Cw_fr7_nck fr7_nck vss {cwire}
Cw_fr7_mb fr7_mb vss {cwire}
Cw_fr7_mf fr7_mf vss {cwire}
Cw_fr7_m fr7_m vss {cwire}
Cw_fr7_s fr7_s vss {cwire}
Cw_r7 r7 vss {cwire}
Cw_fr7_sf fr7_sf vss {cwire}
Cw_fu4_nck fu4_nck vss {cwire}
Cw_fu4_mb fu4_mb vss {cwire}
Cw_fu4_mf fu4_mf vss {cwire}
Cw_fu4_m fu4_m vss {cwire}
Cw_fu4_s fu4_s vss {cwire}
Cw_u4 u4 vss {cwire}
Cw_fu4_sf fu4_sf vss {cwire}
Cw_fu5_nck fu5_nck vss {cwire}
Cw_fu5_mb fu5_mb vss {cwire}
Cw_fu5_mf fu5_mf vss {cwire}
Cw_fu5_m fu5_m vss {cwire}
Cw_fu5_s fu5_s vss {cwire}
Cw_u5 u5 vss {cwire}
Cw_fu5_sf fu5_sf vss {cwire}
Cw_fu6_nck fu6_nck vss {cwire}
Cw_fu6_mb fu6_mb vss {cwire}
Cw_fu6_mf fu6_mf vss {cwire}
Cw_fu6_m fu6_m vss {cwire}
Cw_fu6_s fu6_s vss {cwire}
Cw_u6 u6 vss {cwire}
Cw_fu6_sf fu6_sf vss {cwire}
Cw_fu7_nck fu7_nck vss {cwire}
Cw_fu7_mb fu7_mb vss {cwire}
Cw_fu7_mf fu7_mf vss {cwire}
Cw_fu7_m fu7_m vss {cwire}
Cw_fu7_s fu7_s vss {cwire}
Cw_u7 u7 vss {cwire}
Cw_fu7_sf fu7_sf vss {cwire}
Cw_fsel_nck fsel_nck vss {cwire}
Cw_fsel_mb fsel_mb vss {cwire}
Cw_fsel_mf fsel_mf vss {cwire}
Cw_fsel_m fsel_m vss {cwire}
Cw_fsel_s fsel_s vss {cwire}
Cw_upper upper vss {cwire}
Cw_fsel_sf fsel_sf vss {cwire}
Cw_lower lower vss {cwire}
Cw_mx0_x mx0_x vss {cwire}
Cw_mx0_z mx0_z vss {cwire}
Cw_mx0_w mx0_w vss {cwire}
Cw_m0_n m0_n vss {cwire}
Cw_m0 m0 vss {cwire}
Cw_fq0_nck fq0_nck vss {cwire}
Cw_fq0_mb fq0_mb vss {cwire}
Cw_fq0_mf fq0_mf vss {cwire}
Cw_fq0_m fq0_m vss {cwire}
Cw_fq0_s fq0_s vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_fq0_sf fq0_sf vss {cwire}
Cw_mx1_x mx1_x vss {cwire}
Cw_mx1_z mx1_z vss {cwire}
Cw_mx1_w mx1_w vss {cwire}
Cw_m1_n m1_n vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_fq1_nck fq1_nck vss {cwire}
Cw_fq1_mb fq1_mb vss {cwire}
Cw_fq1_mf fq1_mf vss {cwire}
Cw_fq1_m fq1_m vss {cwire}
Cw_fq1_s fq1_s vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_fq1_sf fq1_sf vss {cwire}
Cw_mx2_x mx2_x vss {cwire}
Cw_mx2_z mx2_z vss {cwire}
Cw_mx2_w mx2_w vss {cwire}
Cw_m2_n m2_n vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_fq2_nck fq2_nck vss {cwire}
Cw_fq2_mb fq2_mb vss {cwire}
Cw_fq2_mf fq2_mf vss {cwire}
Cw_fq2_m fq2_m vss {cwire}
Cw_fq2_s fq2_s vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_fq2_sf fq2_sf vss {cwire}
Cw_mx3_x mx3_x vss {cwire}
Cw_mx3_z mx3_z vss {cwire}
Cw_mx3_w mx3_w vss {cwire}
Cw_m3_n m3_n vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_fq3_nck fq3_nck vss {cwire}
Cw_fq3_mb fq3_mb vss {cwire}
Cw_fq3_mf fq3_mf vss {cwire}
Cw_fq3_m fq3_m vss {cwire}
Cw_fq3_s fq3_s vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_fq3_sf fq3_sf vss {cwire}
.ends ser8to4
