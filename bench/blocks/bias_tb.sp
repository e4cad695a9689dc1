bias unit testbench
* The copy of the reference diode has its drain held at v(ibias), so it carries exactly the
* reference current. ibias also carries the gate load of eight more tail units (about 5 fF).

Vdd vdd ripple pwl(0 {vdd-0.0175} 40n {vdd-0.0175} 40.1n {vdd+0.0175} 60n {vdd+0.0175} 60.1n {vdd})
Vripple ripple 0 sin(0 0.0175 50meg 60.1n)
Vq vddq 0 {vddq}
Ven enr 0 pwl(0 0 1n 0 1.02n {vdd} 110n {vdd} 110.02n 0)
Ren enr en 150
Cen en 0 1f

Xbias en ibias vddq vdd 0 bias

Ecopy copydrain 0 ibias 0 1
Vcopy copydrain copy 0
Ncopy copy ibias 0 0 nmos_lvt l=20n nfin=4 nf=2 asej={8*0.918e-15} adej={8*0.918e-15} psej={8*0.122e-6} pdej={8*0.122e-6}
Cgates ibias 0 5f

* uic: the disabled bias has no operating point that ngspice finds without gmin stepping
.tran 20p 130n uic
.control
option reltol=1e-4
run
let icopy = i(Vcopy)
meas tran iref_low avg icopy from=35n to=39.9n
meas tran iref_high avg icopy from=55n to=59.9n
meas tran ripple_max max icopy from=70n to=110n
meas tran ripple_min min icopy from=70n to=110n
meas tran iref_off find icopy at=129n
meas tran ibias_v find v(ibias) at=59n
meas tran vdd_v find v(vdd) at=59n
meas tran idd find i(Vdd) at=59n
meas tran iddq find i(Vq) at=59n
let iref_ua = iref_high*1e6
print iref_ua
let vdd_step_pct = 100*(iref_high-iref_low)/iref_high
print vdd_step_pct
let ripple_pkpk_pct = 100*(ripple_max-ripple_min)/iref_high
print ripple_pkpk_pct
let ibias_mv = 1e3*ibias_v
print ibias_mv
meas tran vddq_v find v(vddq) at=59n
let power_uw = -1e6*(idd*vdd_v + iddq*vddq_v)
print power_uw
let off_na = iref_off*1e9
print off_na
let target = 0.99*iref_high
meas tran t_on when icopy=$&target rise=1
let start_ns = 1e9*(t_on-1n)
print start_ns
.endc
.end
