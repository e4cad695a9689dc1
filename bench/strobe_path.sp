strobe path testbench: DRAM DQS pair through the channel and pads to the four div4 phases
* bench/strobe_path.py writes sources.sp (vdd, en, arm_en, DRAM sources, codes) and the run
* options, and includes the cells, the channel and the DRAM models ahead of this body.

* supplies
Vvddq vddq 0 {vddq}
Vvss vss 0 0

* DRAM read drivers on the DQS pair
xdram_t src_dqst far_dqst vss dram_drive
xdram_c src_dqsc far_dqsc vss dram_drive

* DQ and aggressors quiet, 40 ohm at both ends
Rfar_dq far_dq vss 40
Rfar_a1 far_a1 vss 40
Rfar_a2 far_a2 vss 40
Cfar_dq far_dq vss 250f
Cfar_a1 far_a1 vss 250f
Cfar_a2 far_a2 vss 250f
Rnear_dq dq vss 40
Rnear_a1 near_a1 vss 40
Rnear_a2 near_a2 vss 40
Cnear_dq dq vss 200f
Cnear_a1 near_a1 vss 200f
Cnear_a2 near_a2 vss 200f

xchan near_a1 dq near_a2 dqs_t dqs_c far_a1 far_dq far_a2 far_dqst far_dqsc vss channel

* controller pads, ESD and 16 termination legs at the corner's ZQ code
xesd_t dqs_t vddq vss esd
xesd_c dqs_c vddq vss esd
xodt_t zq0 zq1 zq2 zq3 zq4 zq5 zq6 dqs_t vss pdleg legs=16
xodt_c zq0 zq1 zq2 zq3 zq4 zq5 zq6 dqs_c vss pdleg legs=16

* strobe path
xbias en ibias vddq vdd vss bias
xdqs dqs_t dqs_c en arm_en ibias arm stp stn vdd vss dqsrx
xdl stp stn sc0 sc1 sc2 sc3 sc4 sc5 sc6 ibias dlp dln vdd vss dline
xdiv dlp dln arm ibias ph0 ph90 ph180 ph270 vdd vss div4

* sampler clock and deser input on every phase
Cph0 ph0 vss 5f
Cph90 ph90 vss 5f
Cph180 ph180 vss 5f
Cph270 ph270 vss 5f
.end
