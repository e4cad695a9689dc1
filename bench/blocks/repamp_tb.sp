repamp testbench: replica loop gain, load steps and parking
* ngrun params tt: zq=62
* ngrun params ss: zq=82
* ngrun params ff: zq=48

Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Voh ohs 0 {0.4*vddq}
Roh ohs vref_oh 6k
Coh vref_oh 0 1p
Vhi his 0 {vdd}
Rhi his hi 200

* ZQ code of the leg
.param bit0={zq-2*floor(zq/2)} bit1={floor(zq/2)-2*floor(zq/4)} bit2={floor(zq/4)-2*floor(zq/8)}
.param bit3={floor(zq/8)-2*floor(zq/16)} bit4={floor(zq/16)-2*floor(zq/32)}
.param bit5={floor(zq/32)-2*floor(zq/64)} bit6={floor(zq/64)-2*floor(zq/128)}
Bz0 z0 0 V = {vdd*bit0}
Bz1 z1 0 V = {vdd*bit1}
Bz2 z2 0 V = {vdd*bit2}
Bz3 z3 0 V = {vdd*bit3}
Bz4 z4 0 V = {vdd*bit4}
Bz5 z5 0 V = {vdd*bit5}
Bz6 z6 0 V = {vdd*bit6}

* loop broken at the amplifier input for the loop gain; the inductor closes it at DC
Xouta vpua 0 hi repa vddq 0 txout scale=0.0625 rch=3
Xlega z0 z1 z2 z3 z4 z5 z6 repa 0 pdleg legs=1
Lbreak repa ampin 1e9
Cbreak ampin inj 1
Vinj inj 0 dc 0 ac 1
Xampa ampin vref_oh hi vpua vdd 0 repamp

* closed loop with gate-charge pulses from VPU, then en low
Ven ens 0 pwl(0 {vdd} 40n {vdd} 40.02n 0)
Ren ens en 200
Xoutb vpub 0 hi repb vddq 0 txout scale=0.0625 rch=3
Xlegb z0 z1 z2 z3 z4 z5 z6 repb 0 pdleg legs=1
Xampb repb vref_oh en vpub vdd 0 repamp
* 0.5 mA on average, 2 mA for a quarter of each bit, from 5 ns to 35 ns
Iload vpub 0 pulse(0 2m 5n 5p 5p 21.25p 125p 240)

* Newton finds the operating point only from a start near it, at every node of the
* stacked mirrors, or it falls back on gmin stepping. These are within 50 mV of it at
* tt, ss and ff.
.nodeset v(vpua)=0.58 v(ampin)={0.4*vddq} v(repa)={0.4*vddq} v(xouta.src)=0.23
+ v(xampa.ctl)=0.39 v(xampa.zc)=0.39 v(xampa.nb)=0.27 v(xampa.pbias)=0.41 v(xampa.rtop)=0.29
+ v(xampa.tail)=0.45 v(xampa.d1)=0.265 v(xampa.d2)=0.265 v(xampa.up)=0.425
+ v(xampa.nd11)=0.04 v(xampa.nd12)=0.016 v(xampa.nd21)=0.04 v(xampa.nd22)=0.016
+ v(xampa.nm11)=0.042 v(xampa.nm12)=0.016 v(xampa.nno1)=0.042 v(xampa.nno2)=0.016
+ v(xampa.npu1)={vdd-0.05} v(xampa.npu2)={vdd-0.02} v(xampa.npo1)={vdd-0.05} v(xampa.npo2)={vdd-0.02}
.nodeset v(vpub)=0.58 v(repb)={0.4*vddq} v(xoutb.src)=0.23
+ v(xampb.ctl)=0.39 v(xampb.zc)=0.39 v(xampb.nb)=0.27 v(xampb.pbias)=0.41 v(xampb.rtop)=0.29
+ v(xampb.tail)=0.45 v(xampb.d1)=0.265 v(xampb.d2)=0.265 v(xampb.up)=0.425
+ v(xampb.nd11)=0.04 v(xampb.nd12)=0.016 v(xampb.nd21)=0.04 v(xampb.nd22)=0.016
+ v(xampb.nm11)=0.042 v(xampb.nm12)=0.016 v(xampb.nno1)=0.042 v(xampb.nno2)=0.016
+ v(xampb.npu1)={vdd-0.05} v(xampb.npu2)={vdd-0.02} v(xampb.npo1)={vdd-0.05} v(xampb.npo2)={vdd-0.02}

.control
op
let vpu_start = v(vpub)
ac dec 40 1e4 1e10
let loop = -v(repa)/v(ampin)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac fc when mag=0
meas ac phase_fc find phase when mag=0
meas ac gain_dc find mag at=1e4
let pm = 180 + phase_fc
let fc_mhz = fc/1e6
echo "repamp_fc_mhz = $&fc_mhz"
echo "repamp_phase_margin_deg = $&pm"
echo "repamp_dc_gain_db = $&gain_dc"
tran 2p 90n 0 10p
meas tran vpu_before find v(vpub) at=4.9n
meas tran vpu_low min v(vpub) from=4.9n to=35n
meas tran vpu_high max v(vpub) from=4.9n to=35n
meas tran vpu_parked find v(vpub) at=45n
meas tran vpu_end find v(vpub) at=89n
let excursion = 1000*(vpu_high - vpu_low)
let droop = 1000*(vpu_before - vpu_low)
let drift = 1000*(vpu_end - vpu_parked)
let vpu_mv = 1000*vpu_before
echo "repamp_vpu_mv = $&vpu_mv"
echo "repamp_load_excursion_mv = $&excursion"
echo "repamp_load_droop_mv = $&droop"
echo "repamp_park_drift_mv = $&drift"
.endc
.end
