* vref stand-in: ideal ratiometric ladder taps, code bits sliced at vdd/2

.subckt vref code0 code1 code2 code3 code4 code5 vref vref_oh vref_zq vddq vss
Bcode code vss V = (v(code0,vss) > {vdd/2} ? 1 : 0) + (v(code1,vss) > {vdd/2} ? 2 : 0)
+ + (v(code2,vss) > {vdd/2} ? 4 : 0) + (v(code3,vss) > {vdd/2} ? 8 : 0)
+ + (v(code4,vss) > {vdd/2} ? 16 : 0) + (v(code5,vss) > {vdd/2} ? 32 : 0)
Btap tap vss V = v(vddq,vss) * (0.05 + v(code,vss) * 0.3 / 63)
Rtap tap vref 20k
Cvref vref vss 20f
Boh oh vss V = 0.4 * v(vddq,vss)
Roh oh vref_oh 10k
Coh vref_oh vss 1p
Bzq zq vss V = 4 / 19 * v(vddq,vss)
Rzq zq vref_zq 10k
Czq vref_zq vss 1p
.ends vref
