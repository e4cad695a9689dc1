zqcal unit testbench
* Run with --param code=N (the calibrated code, no default). The bits reach the legs as CMOS levels
* through 150 ohm. The sixteen driver legs are measured at 100 mV, and zqcal itself
* sits against rzq to vddq so the calibration point can be read beside them.

.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)} b5={floor(code/32) - 2*floor(code/64)}
.param b6={floor(code/64)}

Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}
Vb0 s0 0 {b0*vdd}
Vb1 s1 0 {b1*vdd}
Vb2 s2 0 {b2*vdd}
Vb3 s3 0 {b3*vdd}
Vb4 s4 0 {b4*vdd}
Vb5 s5 0 {b5*vdd}
Vb6 s6 0 {b6*vdd}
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

.control
op
let bits = v(s0) + 2*v(s1) + 4*v(s2) + 8*v(s3) + 16*v(s4) + 32*v(s5) + 64*v(s6)
let zq_code = bits/v(vdd)
let pulldown_ohm = 0.1/(-i(v100))
let pulldown_200mv_ohm = 0.2/(-i(v200))
let zq_pad_mv = 1e3*v(zqpad)
let vref_zq_mv = 1e3*v(vref_zq)
let zq_legs_ohm = v(zqpad)/i(vzqm)
let legs_16_vs_10_pct = 100*(pulldown_ohm/(zq_legs_ohm*10/16) - 1)
print zq_code pulldown_ohm pulldown_200mv_ohm zq_pad_mv vref_zq_mv zq_legs_ohm legs_16_vs_10_pct
.endc
.end
