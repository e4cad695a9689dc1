div4 unit testbench: CML clock in, held until armed, four phases out

* supplies and bias
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Iref vdd ibias {100u*vddq/0.5/rscale}
Nref ibias ibias vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*0.918e-15} adej={8*0.918e-15} psej={8*0.122e-6} pdej={8*0.122e-6}

* 4 GHz CML clock at 0.3 V swing below vdd, rising crossings at 0.1 ns + k 250 ps
Vp_src p_src vdd PULSE(-0.3 0 0.09n 20p 20p 105p 250p)
Vn_src n_src vdd PULSE(0 -0.3 0.09n 20p 20p 105p 250p)
Rp_drv p_src inp 150
Rn_drv n_src inn 150

* arm from dqsrx, set at 2.26 ns while the clock is low
Varm arm_src 0 PWL(0 0 2.25n 0 2.27n {vdd})
Rarm arm_src arm 200

X1 inp inn arm ibias ph0 ph90 ph180 ph270 vdd vss div4

* a second divider on the same clock, armed at 2.40 ns while the clock is high: it must hold
* until the clock falls and then start on the rising edge at 2.60 ns
Varm2 arm2_src 0 PWL(0 0 2.39n 0 2.41n {vdd})
Rarm2 arm2_src arm2 200
Vvdd2 vdd2 0 {vdd}
X2 inp inn arm2 ibias qh0 qh90 qh180 qh270 vdd2 vss div4

* loads: sampler clock 3 fF plus deser input 2 fF on every phase
C0 ph0 0 5f
C90 ph90 0 5f
C180 ph180 0 5f
C270 ph270 0 5f
Cq0 qh0 0 5f
Cq90 qh90 0 5f
Cq180 qh180 0 5f
Cq270 qh270 0 5f

.control
* uic: the latches have no operating point that ngspice finds without gmin stepping
tran 0.5p 6n uic
let vin = v(inp) - v(inn)
meas tran vdd_avg avg v(vdd) from=0 to=6n
let half = vdd_avg/2

* hold while arm is low
meas tran ph0_hold_max_v max v(ph0) from=0.3n to=2.2n
meas tran ph90_hold_max_v max v(ph90) from=0.3n to=2.2n
meas tran ph180_hold_min_v min v(ph180) from=0.3n to=2.2n
meas tran ph270_hold_min_v min v(ph270) from=0.3n to=2.2n
print ph0_hold_max_v ph90_hold_max_v ph180_hold_min_v ph270_hold_min_v

* start: ph0 must rise on the first rising input edge after arm (2.35 ns)
meas tran first_edge when vin=0 rise=1 from=2.27n
meas tran first_ph0 when v(ph0)=half rise=1 from=2.27n
let div4_start_delay_ps = (first_ph0 - first_edge)*1e12
print div4_start_delay_ps

* armed while the clock is high: no phase edge before the next rising input edge, then qh0 first
meas tran late_edge when vin=0 rise=1 from=2.41n
meas tran qh0_held_max_v max v(qh0) from=0.3n to=late_edge
meas tran qh90_held_max_v max v(qh90) from=0.3n to=late_edge
meas tran qh180_held_min_v min v(qh180) from=0.3n to=late_edge
meas tran qh270_held_min_v min v(qh270) from=0.3n to=late_edge
meas tran first_qh0 when v(qh0)=half rise=1 from=2.41n
meas tran first_qh180 when v(qh180)=half rise=1 from=2.41n
let div4_late_arm_delay_ps = (first_qh0 - late_edge)*1e12
let div4_late_arm_qh180_after_qh0_ps = (first_qh180 - first_qh0)*1e12
print qh0_held_max_v qh90_held_max_v qh180_held_min_v qh270_held_min_v
print div4_late_arm_delay_ps div4_late_arm_qh180_after_qh0_ps

* steady state: the ph0 rise after 4 ns and the input edges that made each phase
meas tran t0 when v(ph0)=half rise=1 from=4n
meas tran in_rise when vin=0 rise=last from=3.7n to=t0
meas tran t90 when v(ph90)=half rise=1 from=t0
meas tran t180 when v(ph180)=half rise=1 from=t90
meas tran t270 when v(ph270)=half rise=1 from=t180
meas tran t360 when v(ph0)=half rise=1 from=t270
meas tran ph0_fall when v(ph0)=half fall=1 from=t0
meas tran in_fall when vin=0 fall=1 from=in_rise
meas tran in_rise2 when vin=0 rise=1 from=in_fall
meas tran in_fall2 when vin=0 fall=1 from=in_rise2
let div4_delay_ph0_ps = (t0 - in_rise)*1e12
let div4_delay_ph90_ps = (t90 - in_fall)*1e12
let div4_delay_ph180_ps = (t180 - in_rise2)*1e12
let div4_delay_ph270_ps = (t270 - in_fall2)*1e12
let div4_space_0_90_ps = (t90 - t0)*1e12
let div4_space_90_180_ps = (t180 - t90)*1e12
let div4_space_180_270_ps = (t270 - t180)*1e12
let div4_space_270_360_ps = (t360 - t270)*1e12
let div4_ph0_duty_error_ps = ((ph0_fall - t0) - (t360 - ph0_fall))/2*1e12
print div4_delay_ph0_ps div4_delay_ph90_ps div4_delay_ph180_ps div4_delay_ph270_ps
print div4_space_0_90_ps div4_space_90_180_ps div4_space_180_270_ps div4_space_270_360_ps
print div4_ph0_duty_error_ps

* supply current while running
meas tran idd avg i(Vvdd) from=4n to=6n
let div4_idd_ua = -idd*1e6
print div4_idd_ua
.endc
.end
