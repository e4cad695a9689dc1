zqcal unit testbench
* ngrun params tt: code=62
* ngrun params ss: code=82
* ngrun params ff: code=48
* code is the corner's ZQ code as trained on the model. The bits reach the legs as CMOS
* levels through 150 ohm. The sixteen driver legs are measured at 100 mV, and zqcal itself
* sits against rzq to vddq so the calibration point can be read beside them.
* The deck starts with uic and ramped supplies and reads every value at 100 ns. The vref_zq
* and vref_oh taps start at their divider values, and the power-up step that the comparator
* puts on vref_zq decays with 16 ns (1 pF against 16 kohm) well before the reading.

.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)} b5={floor(code/32) - 2*floor(code/64)}
.param b6={floor(code/64)}

* supplies and code bits
Vdd vdd 0 pwl(0 0 100p {vdd})
Vq vddq 0 pwl(0 0 100p {vddq})
.ic v(vref_zq)={4*vddq/19} v(vref_oh)={0.4*vddq}
Vb0 s0 0 pwl(0 0 100p {b0*vdd})
Vb1 s1 0 pwl(0 0 100p {b1*vdd})
Vb2 s2 0 pwl(0 0 100p {b2*vdd})
Vb3 s3 0 pwl(0 0 100p {b3*vdd})
Vb4 s4 0 pwl(0 0 100p {b4*vdd})
Vb5 s5 0 pwl(0 0 100p {b5*vdd})
Vb6 s6 0 pwl(0 0 100p {b6*vdd})
Rb0 s0 zq0 150
Rb1 s1 zq1 150
Rb2 s2 zq2 150
Rb3 s3 zq3 150
Rb4 s4 zq4 150
Rb5 s5 zq5 150
Rb6 s6 zq6 150

* calibration leg set against the off-chip resistor, comparator idle
Rzq zqres vddq {rzq}
Vzqm zqres zqpad 0
Xvref 0 0 0 0 0 0 vref vref_oh vref_zq vddq 0 vref
Xzq zq0 zq1 zq2 zq3 zq4 zq5 zq6 zqpad vref_zq 0 0 cmp vdd 0 zqcal
Ccmp cmp 0 1f

* the sixteen legs of txdrv at 100 and 200 mV
V100 p100 0 0.1
V200 p200 0 0.2
X16a zq0 zq1 zq2 zq3 zq4 zq5 zq6 p100 0 pdleg legs=16
X16b zq0 zq1 zq2 zq3 zq4 zq5 zq6 p200 0 pdleg legs=16

.tran 10p 100n uic
.control
run
meas tran vdd_v find v(vdd) at=100n
let bits_t = v(s0) + 2*v(s1) + 4*v(s2) + 8*v(s3) + 16*v(s4) + 32*v(s5) + 64*v(s6)
meas tran bits find bits_t at=100n
meas tran i100 find i(v100) at=100n
meas tran i200 find i(v200) at=100n
meas tran pad find v(zqpad) at=100n
meas tran zq find v(vref_zq) at=100n
meas tran izq find i(vzqm) at=100n
meas tran cmp_v find v(cmp) at=100n
let zq_code = bits/vdd_v
let pulldown_ohm = 0.1/(-i100)
let pulldown_200mv_ohm = 0.2/(-i200)
let zq_pad_mv = 1e3*pad
let vref_zq_mv = 1e3*zq
let zq_legs_ohm = pad/izq
let legs_16_vs_10_pct = 100*(pulldown_ohm/(zq_legs_ohm*10/16) - 1)
let cmp_idle = floor(cmp_v/vdd_v + 0.5)
print zq_code pulldown_ohm pulldown_200mv_ohm zq_pad_mv vref_zq_mv zq_legs_ohm legs_16_vs_10_pct cmp_idle
.endc
.end
