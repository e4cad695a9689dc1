dqsrx unit testbench: DQS pair from the DRAM, undriven, static and toggling preamble

* supplies and bias
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Iref vdd ibias {100u*vddq/0.5/rscale}
Nref ibias ibias vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*0.918e-15} adej={8*0.918e-15} psej={8*0.122e-6} pdej={8*0.122e-6}

* enable from the logic, low again at 7.2 ns
Ven en_src 0 PWL(0 0 100p 0 120p {vdd} 7.2n {vdd} 7.22n 0)
Ren en_src en 200

* arm_en from the logic, high before the pair is driven, low again at 6.5 ns while DQS still toggles
Varm_en arm_en_src 0 PWL(0 0 500p 0 520p {vdd} 6.5n {vdd} 6.52n 0)
Rarm_en arm_en_src arm_en 200

* DRAM side: undriven to 3 ns, static preamble (dqs_c high) to 4 ns, then 4 GHz toggling
Vt_src t_src 0 PULSE(0 {0.8*vddq} 3.985n 30p 30p 95p 250p)
Vc_static c_mid 0 PWL(0 0 2.985n 0 3.015n {0.8*vddq})
Vc_src c_src c_mid PULSE(0 {-0.8*vddq} 3.985n 30p 30p 95p 250p)
Rt_drv t_src dqs_t 40
Rc_drv c_src dqs_c 40

* controller pads: termination legs and pad capacitance
Rt_term dqs_t 0 40
Rc_term dqs_c 0 40
Ct_pad dqs_t 0 200f
Cc_pad dqs_c 0 200f

X1 dqs_t dqs_c en arm_en ibias arm outp outn vdd vss dqsrx

* loads: dline input pair about 4 fF a side, div4 arm input about 1 fF
Cl_p outp 0 4f
Cl_n outn 0 4f
Cl_arm arm 0 1f

.control
* uic: the latches have no operating point that ngspice finds without gmin stepping
tran 0.5p 8n uic
let vin = v(dqs_t) - v(dqs_c)
let vout = v(outp) - v(outn)

* duty and delay over the ninth DQS period of the burst (6.0 to 6.25 ns)
meas tran in_rise when vin=0 rise=1 from=5.9n
meas tran in_fall when vin=0 fall=1 from=5.9n
meas tran out_rise when vout=0 rise=1 from=in_rise
meas tran out_fall when vout=0 fall=1 from=in_fall
meas tran out_next when vout=0 rise=1 from=out_fall
let dqsrx_delay_rise_ps = (out_rise - in_rise)*1e12
let dqsrx_delay_fall_ps = (out_fall - in_fall)*1e12
let dqsrx_high_ps = (out_fall - out_rise)*1e12
let dqsrx_low_ps = (out_next - out_fall)*1e12
let dqsrx_duty_error_ps = (dqsrx_high_ps - dqsrx_low_ps)/2
print dqsrx_delay_rise_ps dqsrx_delay_fall_ps dqsrx_high_ps dqsrx_low_ps dqsrx_duty_error_ps

* output levels while armed and toggling, before arm_en falls and the output hold returns
meas tran outp_max max v(outp) from=5n to=6.4n
meas tran outp_min min v(outp) from=5n to=6.4n
meas tran outn_max max v(outn) from=5n to=6.4n
meas tran outn_min min v(outn) from=5n to=6.4n
let dqsrx_swing_p_mv = (outp_max - outp_min)*1e3
let dqsrx_swing_n_mv = (outn_max - outn_min)*1e3
meas tran vdd_avg avg v(vdd) from=5n to=6.4n
let dqsrx_high_below_vdd_mv = (vdd_avg - outp_max)*1e3
print dqsrx_swing_p_mv dqsrx_swing_n_mv dqsrx_high_below_vdd_mv

* preamble detector: never set while undriven with arm_en high, set in the static preamble,
* cleared by arm_en
meas tran arm_undriven_max_v max v(arm) from=0.55n to=3n
meas tran pre_start when v(dqs_c)=30m rise=1 from=2.9n
meas tran arm_set when v(arm)=0.35 rise=1 from=2.9n
let arm_delay_ps = (arm_set - pre_start)*1e12
let arm_settled = arm_set + 100e-12
meas tran arm_burst_min_v min v(arm) from=arm_settled to=6.5n
meas tran arm_cleared_max_v max v(arm) from=6.6n to=7.2n
meas tran arm_after_en_max_v max v(arm) from=7.4n to=8n
print arm_undriven_max_v arm_delay_ps arm_burst_min_v arm_cleared_max_v arm_after_en_max_v

* supply current while armed and toggling
meas tran idd avg i(Vvdd) from=5n to=6.4n
let dqsrx_idd_ua = -idd*1e6
print dqsrx_idd_ua
.endc
.end
