vref unit testbench
* Code bits come from vdd-level sources through 150 ohm with 20 ps edges. vref carries
* 20 fF for the rxamp input pair and its wire; vref_oh and vref_zq carry 5 fF each for
* the repamp and zqcmp inputs.

* Newton finds the operating point of the ladder and its tree only by gmin stepping at
* most codes, so the deck starts from ramped supplies with uic. The code steps come
* first, from 5 ns, each held 40 ns for vref's time constant of up to 5 ns. Code 0 returns
* at 125 ns, and from 150 ns every code is held for a slot of 25 ns in turn, its level read
* at the end of the slot. The vref_oh and vref_zq taps start at their divider values,
* because their 1 pF would otherwise take about 100 ns to charge.
.param e=20p ts=150n slot=25n

Vdd vdd 0 pwl(0 0 100p {vdd})
Vq vddq 0 pwl(0 0 100p {vddq})
.ic v(vref_oh)={0.4*vddq} v(vref_zq)={4*vddq/19}

* code steps, 0 then 63 at 5 ns, 31 at 45 ns, 33 at 85 ns and 0 at 125 ns
Vu0 s0 w0 pwl(0 0 5n 0 {5n+e} {vdd} 85n {vdd} {85n+e} {vdd} 125n {vdd} {125n+e} 0)
Vu1 s1 w1 pwl(0 0 5n 0 {5n+e} {vdd} 85n {vdd} {85n+e} 0)
Vu2 s2 w2 pwl(0 0 5n 0 {5n+e} {vdd} 85n {vdd} {85n+e} 0)
Vu3 s3 w3 pwl(0 0 5n 0 {5n+e} {vdd} 85n {vdd} {85n+e} 0)
Vu4 s4 w4 pwl(0 0 5n 0 {5n+e} {vdd} 85n {vdd} {85n+e} 0)
Vu5 s5 w5 pwl(0 0 5n 0 {5n+e} {vdd} 45n {vdd} {45n+e} 0 85n 0 {85n+e} {vdd} 125n {vdd} {125n+e} 0)

* code sweep in series, code k in slot k from ts
Vw0 w0 0 pulse(0 {vdd} {ts+slot-e/2} {e} {e} {slot-e} {2*slot})
Vw1 w1 0 pulse(0 {vdd} {ts+2*slot-e/2} {e} {e} {2*slot-e} {4*slot})
Vw2 w2 0 pulse(0 {vdd} {ts+4*slot-e/2} {e} {e} {4*slot-e} {8*slot})
Vw3 w3 0 pulse(0 {vdd} {ts+8*slot-e/2} {e} {e} {8*slot-e} {16*slot})
Vw4 w4 0 pulse(0 {vdd} {ts+16*slot-e/2} {e} {e} {16*slot-e} {32*slot})
Vw5 w5 0 pulse(0 {vdd} {ts+32*slot-e/2} {e} {e} {32*slot-e} {64*slot})
Rb0 s0 code0 150
Rb1 s1 code1 150
Rb2 s2 code2 150
Rb3 s3 code3 150
Rb4 s4 code4 150
Rb5 s5 code5 150

Xvref code0 code1 code2 code3 code4 code5 vref vref_oh vref_zq vddq 0 vref
Cload vref 0 20f
Coh vref_oh 0 5f
Czq vref_zq 0 5f

.control
* These outlive the first run's plot.
let ts = 150e-9
let slot = 25e-9
let vq = 0
let level = vector(64)
let settle = vector(64)
let iddq = 0
let ohratio = 0
let zqratio = 0
let stepmin = 0
let stepmax = 0

* every code, one a slot
tran 10p 1750n 0 500p uic
let vq = vecmax(v(vddq))
let code = 0
while code < 64
  let late = ts + (code + 1)*slot - 20e-12
  let early = ts + (code + 0.75)*slot
  meas tran level_end find v(vref) at=$&late
  meas tran level_early find v(vref) at=$&early
  let level[code] = level_end
  let settle[code] = abs(level_end - level_early)
  let code = code + 1
end
* The source current rings about its level with trapezoidal integration, so it is
* averaged over the second half of code 0's slot.
let early = ts + 0.5*slot
let late = ts + slot - 20e-12
meas tran supply avg i(vq) from=$&early to=$&late
let iddq = supply
let late = ts + 64*slot - 20e-12
meas tran oh_end find v(vref_oh) at=$&late
meas tran zq_end find v(vref_zq) at=$&late
let ohratio = oh_end/vq
let zqratio = zq_end/vq
let step = level[1,63] - level[0,62]
let stepmin = vecmin(step)
let stepmax = vecmax(step)

* code steps again, at a fine step, to a quarter of the average step
tran 5p 125n uic
let v63 = level[63]
let v31 = level[31]
let v33 = level[33]
let quarter = (level[63] - level[0])/252
let up = v63 - quarter
let down = v31 + quarter
let mid = v33 - quarter
meas tran t_up when v(vref)=$&up cross=last from=5n to=45n
meas tran t_down when v(vref)=$&down cross=last from=45n to=85n
meas tran t_mid when v(vref)=$&mid cross=last from=85n to=125n
meas tran end_up find v(vref) at=44.9n
meas tran end_mid find v(vref) at=124.9n

let vref_code0_mv = 1e3*level[0]
let vref_code63_mv = 1e3*level[63]
let vref_code32_mv = 1e3*level[32]
let vref_step_min_mv = 1e3*stepmin
let vref_step_max_mv = 1e3*stepmax
let vref_code0_ratio = level[0]/vq
let vref_code63_ratio = level[63]/vq
let vref_oh_ratio = ohratio
let vref_zq_ratio_19_4 = zqratio*19/4
let vref_supply_ua = -1e6*iddq
let sweep_settle_uv = 1e6*vecmax(settle)
let settle_0_63_ns = 1e9*(t_up - 5n)
let settle_63_31_ns = 1e9*(t_down - 45n)
let settle_31_33_ns = 1e9*(t_mid - 85n)
let end_error_mv = 1e3*max(abs(end_up - v63), abs(end_mid - v33))
print vref_code0_mv vref_code32_mv vref_code63_mv vref_step_min_mv vref_step_max_mv
print vref_code0_ratio vref_code63_ratio vref_oh_ratio vref_zq_ratio_19_4 vref_supply_ua
print sweep_settle_uv settle_0_63_ns settle_63_31_ns settle_31_33_ns end_error_mv
.endc
.end
