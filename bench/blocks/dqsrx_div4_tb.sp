dqsrx into div4 testbench: DQS pair from the DRAM to the four phases, no delay line

* supplies and bias
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Iref vdd ibias {100u*vddq/0.5/rscale}
Nref ibias ibias vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*0.918e-15} adej={8*0.918e-15} psej={8*0.122e-6} pdej={8*0.122e-6}

* enable from the logic
Ven en_src 0 PWL(0 0 100p 0 120p {vdd})
Ren en_src en 200
Varm_en arm_en_src 0 PWL(0 0 500p 0 520p {vdd})
Rarm_en arm_en_src arm_en 200

* DRAM side: undriven to 3 ns, static preamble (dqs_c high) to 4 ns, then 4 GHz toggling
Vt_src t_src 0 PULSE(0 {0.8*vddq} 3.985n 30p 30p 95p 250p)
Vc_static c_mid 0 PWL(0 0 2.985n 0 3.015n {0.8*vddq})
Vc_src c_src c_mid PULSE(0 {-0.8*vddq} 3.985n 30p 30p 95p 250p)
Rt_drv t_src dqs_t 40
Rc_drv c_src dqs_c 40
Rt_term dqs_t 0 40
Rc_term dqs_c 0 40
Ct_pad dqs_t 0 200f
Cc_pad dqs_c 0 200f

X1 dqs_t dqs_c en arm_en ibias arm outp outn vdd vss dqsrx
X2 outp outn arm ibias ph0 ph90 ph180 ph270 vdd vss div4

* loads: sampler clock 3 fF plus deser input 2 fF on every phase
C0 ph0 0 5f
C90 ph90 0 5f
C180 ph180 0 5f
C270 ph270 0 5f

.control
* uic: the latches have no operating point that ngspice finds without gmin stepping
tran 0.5p 7n uic
let vin = v(dqs_t) - v(dqs_c)
meas tran vdd_avg avg v(vdd) from=0 to=7n
let half = vdd_avg/2

* nothing moves before the first DQS rising edge at 4 ns
meas tran ph0_before_max_v max v(ph0) from=0.3n to=3.99n
meas tran ph90_before_max_v max v(ph90) from=0.3n to=3.99n
print ph0_before_max_v ph90_before_max_v

* ph0 starts on the first rising DQS edge
meas tran first_edge when vin=0 rise=1 from=3.9n
meas tran first_ph0 when v(ph0)=half rise=1 from=3.9n
let strobe_start_delay_ps = (first_ph0 - first_edge)*1e12
print strobe_start_delay_ps

* four phase spacings and the delay from the pads, late in the burst
meas tran t0 when v(ph0)=half rise=1 from=6n
meas tran t90 when v(ph90)=half rise=1 from=t0
meas tran t180 when v(ph180)=half rise=1 from=t90
meas tran t270 when v(ph270)=half rise=1 from=t180
meas tran t360 when v(ph0)=half rise=1 from=t270
meas tran in_rise when vin=0 rise=last from=5.7n to=t0
let strobe_delay_ps = (t0 - in_rise)*1e12
let strobe_space_0_90_ps = (t90 - t0)*1e12
let strobe_space_90_180_ps = (t180 - t90)*1e12
let strobe_space_180_270_ps = (t270 - t180)*1e12
let strobe_space_270_360_ps = (t360 - t270)*1e12
print strobe_delay_ps strobe_space_0_90_ps strobe_space_90_180_ps strobe_space_180_270_ps strobe_space_270_360_ps
.endc
.end
