esd testbench: pad capacitance and leakage

Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Vpad pad 0 dc 0.1 ac 1
Xesd pad vddq 0 esd
Vpad2 pad2 0 0.2
Xesd2 pad2 vddq 0 esd

.control
op
let leak_na = -1e9*i(vpad2)
ac lin 1 1e9 1e9
let c = imag(-i(vpad))/(2*pi*1e9)
let cpad_ff = 1e15*real(c)
echo "esd_cpad_ff = $&cpad_ff"
echo "esd_leak_200mv_na = $&op1.leak_na"
.endc
.end
