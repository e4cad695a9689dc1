* dqsrx: DQS receiver and preamble detector

.subckt dqsrx dqs_t dqs_c en arm_en ibias arm outp outn vdd vss
.param fa=0.918e-15 fp=0.122e-6

* enable and local NMOS bias
Nenb enb en vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum inverter
Npenb enb en vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum inverter
Nnb_pass ibias en nb vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ gate charge only
Npnb_pass ibias enb nb vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ gate charge only
Nnb_off nb enb vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ gate charge only

* PMOS bias, 100 uA through one ibias unit
Npb_mirror pb nb vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp} $ copy of the 8-fin reference
Nppb_diode pb pb vdd vdd pmos_lvt l=20n nfin=4 nf=4 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp} $ reference for every PMOS tail
Nppb_off pb en vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ tails off while en is low

* cascode gate, one diode drop plus 150 mV for the sinks
Npcas_source vcas pb vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 25 uA
Ncas_diode vcas vcas vcas_low vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ density of the cascodes
Rcas vcas_low vss {6k*rscale}
Cw_enb enb vss {cwire}
Cw_nb nb vss {cwire}
Cw_pb pb vss {cwire}
Cw_vcas vcas vss {cwire}
Cw_vcas_low vcas_low vss {cwire}

* PMOS input pair, folded onto NMOS cascodes with resistor loads at vdd
* With the pads near 30 mV the pair's sources sit only about 0.24 V up, so the fold node leaves
* the pair little Vds and the stage gains only about 1.5 at ss. dline's first stages restore the swing.
Nptail tail pb vdd vdd pmos_lvt l=20n nfin=2 nf=5 asej={10*fa} adej={10*fa} psej={10*fp} pdej={10*fp} $ 62 uA at tt, 0.37 V swing into 6k
Npin_t fold_t dqs_t tail vdd pmos_lvt l=20n nfin=4 nf=16 asej={64*fa} adej={64*fa} psej={64*fp} pdej={64*fp} $ 64 fins a side, 3.5 mV offset sigma
Npin_c fold_c dqs_c tail vdd pmos_lvt l=20n nfin=4 nf=16 asej={64*fa} adej={64*fa} psej={64*fp} pdej={64*fp} $ 64 fins a side, 3.5 mV offset sigma
Nsink_t fold_t nb vss vss nmos_lvt l=20n nfin=3 nf=2 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp} $ 75 uA, a little above the tail
Nsink_c fold_c nb vss vss nmos_lvt l=20n nfin=3 nf=2 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp} $ 75 uA, a little above the tail
Ncas_t outn vcas fold_t vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp} $ 12 to 75 uA
Ncas_c outp vcas fold_c vss nmos_lvt l=20n nfin=4 nf=2 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp} $ 12 to 75 uA
Rload_n vdd outn {6k*rscale}
Rload_p vdd outp {6k*rscale}

* output held in the static preamble's state while disarmed
* A parked pair leaves dline's first stages in their linear range, where the multiplexers'
* gate-drain capacitance closes a loop around the chain and the line rings or oscillates
* (ss, high codes). Until arm sets, a sink pulls outp 150 mV below outn, far beyond the
* receiver's offset, so the line rests with div4's clock low. arm sets only once the static
* preamble has taken the output the same way, so the release makes no edge.
Nhold_src outp nb hold_x vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 25 uA, 150 mV into 6k
Nhold_sw hold_x arm_b vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ on while arm is low
Nhold_match outn vss vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ off, gives outn the sink's drain load
Cw_hold_x hold_x vss {cwire}
Cw_tail tail vss {cwire}
Cw_fold_t fold_t vss {cwire}
Cw_fold_c fold_c vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}

* preamble detector, first stage
* The 20:12 mirror sets the built-in offset: det_x falls only once dqs_c is about 30 mV above dqs_t.
Npdet_tail det_tail pb vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 25 uA
Npdet_c det_x dqs_c det_tail vdd pmos_lvt l=20n nfin=4 nf=8 asej={32*fa} adej={32*fa} psej={32*fp} pdej={32*fp} $ 5 mV offset sigma for the pair
Npdet_t det_m dqs_t det_tail vdd pmos_lvt l=20n nfin=4 nf=8 asej={32*fa} adej={32*fa} psej={32*fp} pdej={32*fp} $ 5 mV offset sigma for the pair
Ndet_diode det_m det_m vss vss nmos_lvt l=20n nfin=4 nf=5 asej={20*fa} adej={20*fa} psej={20*fp} pdej={20*fp} $ offset ratio
Ndet_mirror det_x det_m vss vss nmos_lvt l=20n nfin=4 nf=3 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp} $ offset ratio
Npdet_x_off det_x en vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ starts det_x high at power-up

* second stage to a full swing, high to set
Ndet_gain det_y det_x vss vss nmos_lvt l=20n nfin=2 nf=5 asej={10*fa} adej={10*fa} psej={10*fp} pdej={10*fp} $ load current at balance
Npdet_load det_y pb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ 6 uA
Ndet_off det_y enb vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ no set while en is low
Nset_b set_b det_y set_stack vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Nset_en set_stack arm_en vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Npset_b set_b det_y vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Npset_en set_b arm_en vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Cw_det_tail det_tail vss {cwire}
Cw_det_x det_x vss {cwire}
Cw_det_m det_m vss {cwire}
Cw_det_y det_y vss {cwire}
Cw_set_b set_b vss {cwire}
Cw_set_stack set_stack vss {cwire}

* arm latch, set by set_b low while arm_en is high, cleared when arm_en or en falls
Nparm_set arm set_b vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Nparm_hold arm arm_b vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Narm_set arm set_b arm_stack vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Narm_hold arm_stack arm_b vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Nparmb_en arm_b en vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Nparmb_arm_en arm_b arm_en vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Nparmb_hold arm_b arm vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Narmb_en arm_b en armb_stack vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Narmb_arm_en armb_stack arm_en armb_stack2 vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Narmb_hold armb_stack2 arm vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ minimum NAND
Cw_arm arm vss {cwire}
Cw_arm_b arm_b vss {cwire}
Cw_arm_stack arm_stack vss {cwire}
Cw_armb_stack armb_stack vss {cwire}
Cw_armb_stack2 armb_stack2 vss {cwire}
.ends dqsrx
