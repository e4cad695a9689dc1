rxamp unit testbench
.param vrefdc=100m dqdc=100m enable=1

* supplies, enable
Vdd vdd 0 {vdd}
Ven ens 0 {enable*vdd}
Ren ens en 150

* DQ from the pad, vref from the ladder, each through its source resistance
Vdq dqs 0 dc {dqdc} ac 1 pwl(0 {dqdc} 200p {dqdc} 225p 0 475p 0 500p 200m 750p 200m 775p 0 900p 0 925p 200m 1050p 200m 1075p 0)
Rdq dqs dq 100
Vvref vrefs 0 {vrefdc}
Rvref vrefs vref 200

Xdut dq vref en outp outn vdd 0 rxamp

* four sampler inputs on each output, 16 fins at 0.3 fF and wire each
Cp outp 0 19.8f
Cn outn 0 19.8f

Eod outd 0 outp outn 1
Eid ind 0 dq vref 1

.control
set noaskquit

* gain and bandwidth over the vref range, dq at vref
let gains = vector(3)
let bands = vector(3)
let index = 0
foreach level 25m 100m 175m
  alterparam vrefdc=$level
  alterparam dqdc=$level
  reset
  ac dec 20 10meg 100g
  let gain = mag(v(outd)/v(ind))
  meas ac gdc find gain at=10meg
  let edge = gdc/sqrt(2)
  meas ac f3db when gain=$&edge fall=1
  let gains[index] = gdc
  let bands[index] = f3db
  let index = index + 1
end
let gain_min = vecmin(gains)
let bandwidth_min_ghz = vecmin(bands)/1e9
echo "gain_min = $&gain_min"
echo "bandwidth_min_ghz = $&bandwidth_min_ghz"
print gains bands

* output levels and supply current in a short pattern at vref 100 mV
alterparam vrefdc=100m
alterparam dqdc=100m
reset
tran 1p 1.2n
meas tran outp_high find v(outp) at=400p
meas tran outn_low find v(outn) at=400p
meas tran swing_high find v(outd) at=700p
meas tran swing_low find v(outd) at=400p
meas tran idd avg i(Vdd) from=100p to=1.2n
let common_mode_mv = 500*(v(outp)[0] + v(outn)[0])
let power_uw = -idd*v(vdd)[0]*1e6
echo "common_mode_mv = $&common_mode_mv"
echo "power_uw = $&power_uw"
meas tran trise when v(outd)=0 rise=1 from=450p
meas tran tdqrise when v(dq)=0.1 rise=1 from=450p
let delay_ps = (trise - tdqrise)*1e12
echo "delay_ps = $&delay_ps"

* disabled
alterparam enable=0
reset
op
let off_current_na = -i(Vdd)*1e9
let off_out_mv = v(outp)*1e3
echo "off_current_na = $&off_current_na"
echo "off_out_mv = $&off_out_mv"
.endc
.end
