txout testbench: VPU needed for the high level, and the 1/16 copy

Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Vgate gsrc 0 0.5
Rgate gsrc gate 200
Vhi his 0 {vdd}
Rhi his hi 200

* full stage, tap pull-down on, into 3 ohm and the 40 ohm termination
Vsense vddq qmain 0
Xmain gate 0 hi pad qmain 0 txout scale=1 rch=0
Rch pad term 3
Rterm term 0 40
Cterm term 0 250f

* the same with the tap off
Xnotap gate 0 0 padn vddq 0 txout scale=1 rch=0
Rchn padn termn 3
Rtermn termn 0 40

* 1/16 copy with the channel resistance folded in, into 640 ohm
Xcopy gate 0 hi rep vddq 0 txout scale=0.0625 rch=3
Rrep rep 0 640
Cwrep rep 0 {cwire}

.control
op
let target = 0.4*v(vddq)
let supply = v(vdd)
set target = $&target
set supply = $&supply
dc vgate 0.3 0.75 0.5m
meas dc vpu_need when v(term)=$target
meas dc copy_level find v(rep) when v(term)=$target
meas dc notap_level find v(termn) when v(term)=$target
meas dc imain find i(vsense) when v(term)=$target
let headroom_mv = 1000*($supply - vpu_need)
let copy_error_pct = 100*(copy_level - $target)/$target
let notap_mv = 1000*notap_level
let vpu_mv = 1000*vpu_need
let ivddq_ma = 1000*imain
echo "txout_vpu_mv = $&vpu_mv"
echo "txout_headroom_mv = $&headroom_mv"
echo "txout_copy_error_pct = $&copy_error_pct"
echo "txout_tap_off_level_mv = $&notap_mv"
echo "txout_vddq_ma = $&ivddq_ma"
.endc
.end
