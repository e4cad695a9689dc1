* pumdq slice: one DQ bit and its DQS pair
.subckt slice d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 rst_n wr_en odt_en tap_en rd_en pwr_en arm_en
+ zq0 zq1 zq2 zq3 zq4 zq5 zq6 vc0 vc1 vc2 vc3 vc4 vc5 sc0 sc1 sc2 sc3 sc4 sc5 sc6
+ zq_swap zq_clk zq_cmp zqpad dq dqs_t dqs_c rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rclk clk1g clkw
+ vdd vddq vss

* clock phases
xck0 ck0 c0 vdd vss ckbuf
xck90 ck90 c90 vdd vss ckbuf
xck180 ck180 c180 vdd vss ckbuf
xck270 ck270 c270 vdd vss ckbuf

* write serialiser
xser d0 d1 d2 d3 d4 d5 d6 d7 c0 c90 c180 c270 rst_n q0 q1 q2 q3 clk1g clkw vdd vss ser8to4
xmain q0 q1 q2 q3 c0 c90 c180 c270 dmain vdd vss mux4
xtap q3 q0 q1 q2 c0 c90 c180 c270 dprev vdd vss mux4
xstrt vdd vss vdd vss c0 c90 c180 c270 st vdd vss mux4
xstrc vss vdd vss vdd c0 c90 c180 c270 sc vdd vss mux4

* drivers
xcode wr_en odt_en zq0 zq1 zq2 zq3 zq4 zq5 zq6 write pden0 pden1 pden2 pden3 pden4 pden5 pden6 vdd vss pdcode

xpdq dmain write pden0 pden1 pden2 pden3 pden4 pden5 pden6 vpu
+ gpu_dq gpd0_dq gpd1_dq gpd2_dq gpd3_dq gpd4_dq gpd5_dq gpd6_dq vdd vss predrv
xkdq dprev write tap_en vpu gtu_dq gtd_dq vdd vss tapdrv
xtdq gpu_dq gtu_dq gtd_dq gpd0_dq gpd1_dq gpd2_dq gpd3_dq gpd4_dq gpd5_dq gpd6_dq dq vddq vss txdrv
xedq dq vddq vss esd

* The strobe carries no de-emphasis. Its drivers keep the tap devices, gates at vss,
* so that the DQS pads match DQ's.
xpst st write pden0 pden1 pden2 pden3 pden4 pden5 pden6 vpu
+ gpu_st gpd0_st gpd1_st gpd2_st gpd3_st gpd4_st gpd5_st gpd6_st vdd vss predrv
xtst gpu_st vss vss gpd0_st gpd1_st gpd2_st gpd3_st gpd4_st gpd5_st gpd6_st dqs_t vddq vss txdrv
xest dqs_t vddq vss esd

xpsc sc write pden0 pden1 pden2 pden3 pden4 pden5 pden6 vpu
+ gpu_sc gpd0_sc gpd1_sc gpd2_sc gpd3_sc gpd4_sc gpd5_sc gpd6_sc vdd vss predrv
xtsc gpu_sc vss vss gpd0_sc gpd1_sc gpd2_sc gpd3_sc gpd4_sc gpd5_sc gpd6_sc dqs_c vddq vss txdrv
xesc dqs_c vddq vss esd

* levels and calibration
xrep vref_oh tap_en pwr_en zq0 zq1 zq2 zq3 zq4 zq5 zq6 vpu vdd vddq vss replica
xvref vc0 vc1 vc2 vc3 vc4 vc5 vref vref_oh vref_zq vddq vss vref
xzq zq0 zq1 zq2 zq3 zq4 zq5 zq6 zqpad vref_zq zq_swap zq_clk zq_cmp vdd vss zqcal

* read data
xrx dq vref rd_en rxp rxn vdd vss rxamp
xsa0 rxp rxn ph0 s0 sb0 vdd vss sampler
xsa1 rxp rxn ph90 s1 sb1 vdd vss sampler
xsa2 rxp rxn ph180 s2 sb2 vdd vss sampler
xsa3 rxp rxn ph270 s3 sb3 vdd vss sampler
xdes s0 s1 s2 s3 ph0 ph90 ph180 ph270 rst_n arm rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rclk vdd vss deser

* strobe path
xbias rd_en ibias vddq vdd vss bias
xdqs dqs_t dqs_c rd_en arm_en ibias arm stp stn vdd vss dqsrx
xdl stp stn sc0 sc1 sc2 sc3 sc4 sc5 sc6 ibias dlp dln vdd vss dline
xdiv dlp dln arm ibias ph0 ph90 ph180 ph270 vdd vss div4
.ends slice
