zqcmp unit testbench
* The pad is driven through 50 ohm (240 ohm to vddq against the 64 ohm calibration
* legs) with 200 fF of pad, and vref_zq comes from the vref cell itself, so kickback
* sees the real 16 kohm source. cmp drives a logic flop input (1 fF).
* The pad ramps 2 mV each side of 4/19 vddq in 0.1 mV per clock, up and down with
* swap low, then again with swap high.
* We start with uic and ramp both supplies in 100 ps, so the latch shows its own power-up
* state. The vref_zq and vref_oh taps start at their divider values because their 1 pF
* against 16 kohm would otherwise take 80 ns to settle.

* supplies
Vdd vdd 0 pwl(0 0 100p {vdd})
Vq vddq 0 pwl(0 0 100p {vddq})
.ic v(vref_zq)={4*vddq/19} v(vref_oh)={0.4*vddq}

* stimulus
.param vz={4/19*vddq} lo={vz-2m} hi={vz+2m}
Vpad padsrc 0 pwl(0 {lo} 2n {lo} 42n {hi} 82n {lo} 84n {lo} 124n {hi} 164n {lo})
Rpad padsrc zqpad 50
Cpad zqpad 0 200f
Vswap swapsrc 0 pwl(0 0 82n 0 82.02n {vdd})
Rswap swapsrc swap 150
Vclk clksrc 0 pulse(0 {vdd} 1n 20p 20p 0.98n 2n)
Rclk clksrc clk 150

* comparator and its vref
Xvref 0 0 0 0 0 0 vref vref_oh vref_zq vddq 0 vref
Xcmp zqpad vref_zq swap clk cmp vdd 0 zqcmp
Ccmp cmp 0 1f

.tran 5p 166n uic
.control
run
meas tran vzq_dc find v(vddq) at=1n
let vz = vzq_dc*4/19
meas tran vdd_v find v(vdd) at=1n
let half = vdd_v/2
meas tran t_a when v(cmp)=$&half rise=1 from=2n to=43n
meas tran t_b when v(cmp)=$&half fall=1 from=43n to=82n
meas tran t_c when v(cmp)=$&half fall=1 from=84n to=124n
meas tran t_d when v(cmp)=$&half rise=1 from=124n to=165n
meas tran power_up find v(cmp) at=0.9n
meas tran above0 find v(cmp) at=41.9n
meas tran below0 find v(cmp) at=81.9n
meas tran above1 find v(cmp) at=123.9n
meas tran below1 find v(cmp) at=163.9n
* Ripple is read from 40 ns on, when the start-up step on vref_zq (16 ns) has decayed.
meas tran zq_max max v(vref_zq) from=40n to=160n
meas tran zq_min min v(vref_zq) from=40n to=160n
let vref_zq_ripple_mv = 1e3*(zq_max - zq_min)

* the clock edge that made each change, and the pad against 4/19 vddq at it
let edge_a = 1n + 2n*floor((t_a - 1n)/2n)
let edge_b = 1n + 2n*floor((t_b - 1n)/2n)
let edge_c = 1n + 2n*floor((t_c - 1n)/2n)
let edge_d = 1n + 2n*floor((t_d - 1n)/2n)
meas tran pad_a find v(zqpad) at=$&edge_a
meas tran pad_b find v(zqpad) at=$&edge_b
meas tran pad_c find v(zqpad) at=$&edge_c
meas tran pad_d find v(zqpad) at=$&edge_d
let trip_up_swap0_mv = 1e3*(pad_a - vz)
let trip_down_swap0_mv = 1e3*(pad_b - vz)
let trip_up_swap1_mv = 1e3*(pad_c - vz)
let trip_down_swap1_mv = 1e3*(pad_d - vz)
let delay_ps = 1e12*max(max(t_a - edge_a, t_b - edge_b), max(t_c - edge_c, t_d - edge_d))
let cmp_at_power_up = floor(power_up/vdd_v + 0.5)
let cmp_for_pad_above_swap0 = floor(above0/vdd_v + 0.5)
let cmp_for_pad_below_swap0 = floor(below0/vdd_v + 0.5)
let cmp_for_pad_above_swap1 = floor(above1/vdd_v + 0.5)
let cmp_for_pad_below_swap1 = floor(below1/vdd_v + 0.5)
print trip_up_swap0_mv trip_down_swap0_mv trip_up_swap1_mv trip_down_swap1_mv
print delay_ps vref_zq_ripple_mv cmp_at_power_up
print cmp_for_pad_above_swap0 cmp_for_pad_below_swap0 cmp_for_pad_above_swap1 cmp_for_pad_below_swap1
.endc
.end
