rxamp unit testbench
.param vrefdc=100m dqdc=100m
* KLU, because Sparse 1.3 meets a zero pivot with dq exactly at vref
.options klu

* supplies, enable
Vdd vdd 0 {vdd}
Ven ens 0 pwl(0 {vdd} 1.3n {vdd} 1.32n 0)
Ren ens en 150

* DQ from the pad, vref from the ladder, each through its source resistance
Vdq dqs 0 dc {dqdc} ac 1 pwl(0 {dqdc} 200p {dqdc} 225p 0 475p 0 500p 200m 750p 200m 775p 0 900p 0 925p 200m 1050p 200m 1075p 0)
Rdq dqs dq 100
Vvref vrefs 0 {vrefdc}
Rvref vrefs vref 200

Xdut dq vref en outp outn vdd 0 rxamp
* Newton needs a start near the balanced pair, or it falls back on gmin stepping at
* vref 25 and 175 mV. These are within 30 mV of the solution at tt, ss and ff.
.nodeset v(xdut.tail)={vrefdc+0.28} v(xdut.pbias)={0.5*vdd} v(outp)=0.17 v(outn)=0.17

* four sampler inputs on each output, 16 fins at 0.3 fF and wire each
Cp outp 0 19.8f
Cn outn 0 19.8f

.control
set noaskquit

* gain and bandwidth over the vref range, dq at vref
let gains = vector(3)
let bands = vector(3)
let index = 0
foreach level 25 100 175
  alterparam vrefdc={$level}m
  alterparam dqdc={$level}m
  reset
  ac dec 20 10meg 100g
  let gain = mag((v(outp) - v(outn))/(v(dq) - v(vref)))
  meas ac gdc find gain at=10meg
  let edge = gdc/sqrt(2)
  meas ac f3db when gain=$&edge fall=1
  let bandwidth = f3db/1e9
  echo "gain_vref{$level} = $&gdc"
  echo "bandwidth_vref{$level}_ghz = $&bandwidth"
  let gains[index] = gdc
  let bands[index] = f3db
  let index = index + 1
end
let gain_min = vecmin(gains)
let bandwidth_min_ghz = vecmin(bands)/1e9
echo "gain_min = $&gain_min"
echo "bandwidth_min_ghz = $&bandwidth_min_ghz"

* output levels, supply current and delay at vref 100 mV, then en low
alterparam vrefdc=100m
alterparam dqdc=100m
reset
tran 1p 2.5n
let outd = v(outp) - v(outn)
meas tran idd avg i(Vdd) from=100p to=1.2n
let power_uw = -idd*v(vdd)[0]*1e6
echo "power_uw = $&power_uw"
meas tran outp_bal find v(outp) at=150p
meas tran outn_bal find v(outn) at=150p
let common_mode_mv = 500*(outp_bal + outn_bal)
echo "common_mode_mv = $&common_mode_mv"
meas tran swing_low find outd at=400p
meas tran swing_high find outd at=700p
let swing_low_mv = swing_low*1e3
let swing_high_mv = swing_high*1e3
echo "swing_low_mv = $&swing_low_mv"
echo "swing_high_mv = $&swing_high_mv"
meas tran trise when outd=0 rise=1 from=450p
meas tran tdqrise when v(dq)=0.1 rise=1 from=450p
meas tran tfall when outd=0 fall=1 from=700p
meas tran tdqfall when v(dq)=0.1 fall=1 from=700p
let delays = vector(2)
let delays[0] = trise - tdqrise
let delays[1] = tfall - tdqfall
let delay_ps = vecmax(delays)*1e12
echo "delay_ps = $&delay_ps"
meas tran ioff find i(Vdd) at=2.45n
meas tran off_outp find v(outp) at=2.45n
meas tran off_outn find v(outn) at=2.45n
let off_current_na = -ioff*1e9
let off_output_mv = off_outp*1e3
if off_outn gt off_outp
  let off_output_mv = off_outn*1e3
end
echo "off_current_na = $&off_current_na"
echo "off_output_mv = $&off_output_mv"
.endc
.end
