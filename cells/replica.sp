* VPU replica, the driver at 1/16 into one leg on the ZQ code

.subckt replica vref_oh tap_en en zq0 zq1 zq2 zq3 zq4 zq5 zq6 vpu vdd vddq vss

* The series resistor copies the channel's 3 ohm of DC resistance as rch, and the
* tap pull-down follows tap_en, so the loop sets the level of repeated ones.
Xout vpu vss tap_en vrep vddq vss txout scale=0.0625 rch=3
Xleg zq0 zq1 zq2 zq3 zq4 zq5 zq6 vrep vss pdleg legs=1
Xamp vrep vref_oh en vpu vdd vss repamp
.ends replica
