* zqcal: ten pull-down legs on the ZQ pad, compared with vref_zq

.subckt zqcal zq0 zq1 zq2 zq3 zq4 zq5 zq6 zqpad vref_zq swap clk cmp vdd vss
Xlegs zq0 zq1 zq2 zq3 zq4 zq5 zq6 zqpad vss pdleg legs=10
Xcmp zqpad vref_zq swap clk cmp vdd vss zqcmp
.ends zqcal
