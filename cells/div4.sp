* div4: CML divide-by-two to four CMOS phases

.subckt div4 inp inn arm ibias ph0 ph90 ph180 ph270 vdd vss
.param fa=0.918e-15 fp=0.122e-6

* clock buffer, 0.3 V swing
Nck_tail ck_tail ibias vss vss nmos_lvt l=20n nfin=4 nf=4 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp} $ 200 uA
Nck_p ckn inp ck_tail vss nmos_lvt l=20n nfin=4 nf=4 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp} $ full switching at 0.2 V
Nck_n ckp inn ck_tail vss nmos_lvt l=20n nfin=4 nf=4 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp} $ full switching at 0.2 V
Rck_p vdd ckp {2k*rscale}
Rck_n vdd ckn {2k*rscale}
Cw_ck_tail ck_tail vss {cwire}
Cw_ckp ckp vss {cwire}
Cw_ckn ckn vss {cwire}

* Each latch pair has its own tail, and the clock steals the current of the idle pair
* through a wide device from vdd. This keeps two devices in the stack at 0.665 V.

* latch a, transparent while the clock is high, input from latch b inverted
Na_track_tail a_track ibias vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 50 uA
Na_track_p an bn a_track vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ quarter of the steal device
Na_track_n ap bp a_track vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ quarter of the steal device
Na_track_steal vdd ckn a_track vss nmos_lvt l=20n nfin=4 nf=4 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp} $ takes 80% of the tail
Na_hold_tail a_hold ibias vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 50 uA
Na_hold_p an ap a_hold vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ quarter of the steal device
Na_hold_n ap an a_hold vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ quarter of the steal device
Na_hold_steal vdd ckp a_hold vss nmos_lvt l=20n nfin=4 nf=4 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp} $ takes 80% of the tail
* 7.5 kohm loads give 0.37 V of swing. With 6 kohm the latches lost their gain at ss and 105 C
* with the resistors 15% low and stopped dividing.
Ra_p vdd ap {7.5k*rscale}
Ra_n vdd an {7.5k*rscale}
Cw_a_track a_track vss {cwire}
Cw_a_hold a_hold vss {cwire}
Cw_ap ap vss {cwire}
Cw_an an vss {cwire}

* latch b, transparent while the clock is low, input from latch a
Nb_track_tail b_track ibias vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 50 uA
Nb_track_p bn ap b_track vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ quarter of the steal device
Nb_track_n bp an b_track vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ quarter of the steal device
Nb_track_steal vdd ckp b_track vss nmos_lvt l=20n nfin=4 nf=4 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp} $ takes 80% of the tail
Nb_hold_tail b_hold ibias vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 50 uA
Nb_hold_p bn bp b_hold vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ quarter of the steal device
Nb_hold_n bp bn b_hold vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ quarter of the steal device
Nb_hold_steal vdd ckn b_hold vss nmos_lvt l=20n nfin=4 nf=4 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp} $ takes 80% of the tail
Rb_p vdd bp {7.5k*rscale}
Rb_n vdd bn {7.5k*rscale}
Cw_b_track b_track vss {cwire}
Cw_b_hold b_hold vss {cwire}
Cw_bp bp vss {cwire}
Cw_bn bn vss {cwire}

* hold until armed
* While armed_b is high, ap is pulled far below the CML low level, so latch a reads 0 and
* latch b copies it on every low clock phase whatever the clock does.
Na_reset ap armed_b vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ overrides either pair

* arm retimed to the delayed strobe
* The detector sets arm from the undelayed pair, up to 250 ps before the line brings the
* static preamble's edge, and a parked pair can leave the clock high until then. A release
* while the clock is high lets latch a track at once and starts div4 in the wrong state, so
* arm's rise is passed only while the clock is low. arm's fall clears at once, because no
* delayed edge follows the DRAM's last.
Nk_tail k_tail ibias vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 50 uA, as a phase converter
Nk_plus k_m ckn k_tail vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ full switching at 0.3 V
Nk_minus k_x ckp k_tail vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ full switching at 0.3 V
Nk_diode k_m k_m vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ mirror load
Nk_mirror k_x k_m vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ mirror load
Nk_inv_n k_y k_x vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum inverter
Nk_inv_p k_y k_x vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum inverter
Nlow_n ck_low k_y vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum inverter, high while the clock is low
Nlow_p ck_low k_y vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum inverter, high while the clock is low
Cw_k_tail k_tail vss {cwire}
Cw_k_m k_m vss {cwire}
Cw_k_x k_x vss {cwire}
Cw_k_y k_y vss {cwire}
Cw_ck_low ck_low vss {cwire}

* set by arm while the clock is low, held until arm falls
Nset_arm set_b arm set_stack vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Nset_low set_stack ck_low vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Npset_arm set_b arm vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Npset_low set_b ck_low vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Narmed_set armed set_b armed_stack vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Narmed_hold armed_stack armed_b vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Nparmed_set armed set_b vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Nparmed_hold armed armed_b vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Narmedb_arm armed_b arm armedb_stack vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Narmedb_hold armedb_stack armed vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Nparmedb_arm armed_b arm vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Nparmedb_hold armed_b armed vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Cw_set_b set_b vss {cwire}
Cw_set_stack set_stack vss {cwire}
Cw_armed armed vss {cwire}
Cw_armed_b armed_b vss {cwire}
Cw_armed_stack armed_stack vss {cwire}
Cw_armedb_stack armedb_stack vss {cwire}

* CML to CMOS, one converter a phase, each output high when its + input is above its - input
Nc0_tail c0_tail ibias vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 50 uA
Nc0_plus c0_m ap c0_tail vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ full switching at 0.3 V
Nc0_minus c0_x an c0_tail vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ full switching at 0.3 V
Nc0_diode c0_m c0_m vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ mirror load
Nc0_mirror c0_x c0_m vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ mirror load
Nc0_inv_n c0_y c0_x vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ light load on the converter
Nc0_inv_p c0_y c0_x vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ light load on the converter
Nc0_out_n ph0 c0_y vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ sampler clock and deser, about 5 fF
Nc0_out_p ph0 c0_y vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ sampler clock and deser, about 5 fF
Cw_c0_tail c0_tail vss {cwire}
Cw_c0_m c0_m vss {cwire}
Cw_c0_x c0_x vss {cwire}
Cw_c0_y c0_y vss {cwire}
Cw_ph0 ph0 vss {cwire}

Nc90_tail c90_tail ibias vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 50 uA
Nc90_plus c90_m bp c90_tail vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ full switching at 0.3 V
Nc90_minus c90_x bn c90_tail vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ full switching at 0.3 V
Nc90_diode c90_m c90_m vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ mirror load
Nc90_mirror c90_x c90_m vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ mirror load
Nc90_inv_n c90_y c90_x vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ light load on the converter
Nc90_inv_p c90_y c90_x vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ light load on the converter
Nc90_out_n ph90 c90_y vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ sampler clock and deser, about 5 fF
Nc90_out_p ph90 c90_y vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ sampler clock and deser, about 5 fF
Cw_c90_tail c90_tail vss {cwire}
Cw_c90_m c90_m vss {cwire}
Cw_c90_x c90_x vss {cwire}
Cw_c90_y c90_y vss {cwire}
Cw_ph90 ph90 vss {cwire}

Nc180_tail c180_tail ibias vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 50 uA
Nc180_plus c180_m an c180_tail vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ full switching at 0.3 V
Nc180_minus c180_x ap c180_tail vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ full switching at 0.3 V
Nc180_diode c180_m c180_m vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ mirror load
Nc180_mirror c180_x c180_m vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ mirror load
Nc180_inv_n c180_y c180_x vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ light load on the converter
Nc180_inv_p c180_y c180_x vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ light load on the converter
Nc180_out_n ph180 c180_y vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ sampler clock and deser, about 5 fF
Nc180_out_p ph180 c180_y vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ sampler clock and deser, about 5 fF
Cw_c180_tail c180_tail vss {cwire}
Cw_c180_m c180_m vss {cwire}
Cw_c180_x c180_x vss {cwire}
Cw_c180_y c180_y vss {cwire}
Cw_ph180 ph180 vss {cwire}

Nc270_tail c270_tail ibias vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 50 uA
Nc270_plus c270_m bn c270_tail vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ full switching at 0.3 V
Nc270_minus c270_x bp c270_tail vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ full switching at 0.3 V
Nc270_diode c270_m c270_m vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ mirror load
Nc270_mirror c270_x c270_m vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ mirror load
Nc270_inv_n c270_y c270_x vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ light load on the converter
Nc270_inv_p c270_y c270_x vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ light load on the converter
Nc270_out_n ph270 c270_y vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ sampler clock and deser, about 5 fF
Nc270_out_p ph270 c270_y vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ sampler clock and deser, about 5 fF
Cw_c270_tail c270_tail vss {cwire}
Cw_c270_m c270_m vss {cwire}
Cw_c270_x c270_x vss {cwire}
Cw_c270_y c270_y vss {cwire}
Cw_ph270 ph270 vss {cwire}
.ends div4
