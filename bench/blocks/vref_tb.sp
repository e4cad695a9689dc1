vref unit testbench
* Code bits come from vdd-level sources through 150 ohm with 20 ps edges. vref carries
* 20 fF for the rxamp input pair and its wire; vref_oh and vref_zq carry 5 fF each for
* the repamp and zqcmp inputs.

Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}

* code 0, then 63 at 5 ns, 31 at 25 ns and 33 at 40 ns
.param e=20p
Vb0 s0 0 dc 0 pwl(0 0 5n 0 {5n+e} {vdd} 40n {vdd} {40n+e} {vdd})
Vb1 s1 0 dc 0 pwl(0 0 5n 0 {5n+e} {vdd} 40n {vdd} {40n+e} 0)
Vb2 s2 0 dc 0 pwl(0 0 5n 0 {5n+e} {vdd} 40n {vdd} {40n+e} 0)
Vb3 s3 0 dc 0 pwl(0 0 5n 0 {5n+e} {vdd} 40n {vdd} {40n+e} 0)
Vb4 s4 0 dc 0 pwl(0 0 5n 0 {5n+e} {vdd} 40n {vdd} {40n+e} 0)
Vb5 s5 0 dc 0 pwl(0 0 5n 0 {5n+e} {vdd} 25n {vdd} {25n+e} 0 40n 0 {40n+e} {vdd})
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
* every code at DC, bits at the vdd level
let vddv = 0
let vq = 0
let ohratio = 0
let zqratio = 0
let iddq = 0
let level = vector(64)
op
let vddv = v(vdd)
let vq = v(vddq)
let ohratio = v(vref_oh)/v(vddq)
let zqratio = v(vref_zq)/v(vddq)
let iddq = -i(vq)
destroy all
let code = 0
while code < 64
  let b0 = vddv*(code - 2*floor(code/2))
  let b1 = vddv*(floor(code/2) - 2*floor(code/4))
  let b2 = vddv*(floor(code/4) - 2*floor(code/8))
  let b3 = vddv*(floor(code/8) - 2*floor(code/16))
  let b4 = vddv*(floor(code/16) - 2*floor(code/32))
  let b5 = vddv*floor(code/32)
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vb2 dc = $&b2
  alter vb3 dc = $&b3
  alter vb4 dc = $&b4
  alter vb5 dc = $&b5
  op
  let level[code] = v(vref)
  destroy all
  let code = code + 1
end
let step = level[1] - level[0]
let stepmin = step
let stepmax = step
let code = 1
while code < 63
  let step = level[code+1] - level[code]
  if step < stepmin
    let stepmin = step
  end
  if step > stepmax
    let stepmax = step
  end
  let code = code + 1
end

* code changes in time
tran 5p 55n
let v63 = level[63]
let v31 = level[31]
let v33 = level[33]
let up = v63 - 0.5m
let down = v31 + 0.5m
let mid = v33 - 0.5m
meas tran t_up when v(vref)=$&up cross=last from=5n to=25n
meas tran t_down when v(vref)=$&down cross=last from=25n to=40n
meas tran t_mid when v(vref)=$&mid cross=last from=40n to=55n
meas tran end_up find v(vref) at=24.9n
meas tran end_mid find v(vref) at=54.9n

let vref_code0_mv = 1e3*level[0]
let vref_code63_mv = 1e3*level[63]
let vref_code32_mv = 1e3*level[32]
let vref_step_min_mv = 1e3*stepmin
let vref_step_max_mv = 1e3*stepmax
let vref_code0_ratio = level[0]/vq
let vref_code63_ratio = level[63]/vq
let vref_oh_ratio = ohratio
let vref_zq_ratio_19_4 = zqratio*19/4
let vref_supply_ua = 1e6*iddq
let settle_0_63_ns = 1e9*(t_up - 5n)
let settle_63_31_ns = 1e9*(t_down - 25n)
let settle_31_33_ns = 1e9*(t_mid - 40n)
let end_error_mv = 1e3*max(abs(end_up - v63), abs(end_mid - v33))
print vref_code0_mv vref_code32_mv vref_code63_mv vref_step_min_mv vref_step_max_mv
print vref_code0_ratio vref_code63_ratio vref_oh_ratio vref_zq_ratio_19_4 vref_supply_ua
print settle_0_63_ns settle_63_31_ns settle_31_33_ns end_error_mv
.endc
.end
