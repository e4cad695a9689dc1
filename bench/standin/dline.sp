* dline stand-in (behavioural, never used in cells/)

.subckt dline inp inn code0 code1 code2 code3 code4 code5 code6 ibias outp outn vdd vss
.param tau={18p*rscale} gain=4 swing={0.3*vddq/0.5} rload={3k*rscale}

* code decode
Bcoarse coarse vss V = 8*u(v(code6)-v(vdd)/2) + 4*u(v(code5)-v(vdd)/2)
+ + 2*u(v(code4)-v(vdd)/2) + u(v(code3)-v(vdd)/2)
Bfine fine vss V = 4*u(v(code2)-v(vdd)/2) + 2*u(v(code1)-v(vdd)/2) + u(v(code0)-v(vdd)/2)

* input limiter and coarse chain
* Each stage is a limiter into a 1 ohm, tau node, so it settles to +-1 in about tau ln2.
B0 vss x0 I = tanh(gain*(v(inp)-v(inn))/swing)
R0 x0 vss 1
C0 x0 vss {tau}
B1 vss x1 I = tanh(gain*v(x0))
R1 x1 vss 1
C1 x1 vss {tau}
B2 vss x2 I = tanh(gain*v(x1))
R2 x2 vss 1
C2 x2 vss {tau}
B3 vss x3 I = tanh(gain*v(x2))
R3 x3 vss 1
C3 x3 vss {tau}
B4 vss x4 I = tanh(gain*v(x3))
R4 x4 vss 1
C4 x4 vss {tau}
B5 vss x5 I = tanh(gain*v(x4))
R5 x5 vss 1
C5 x5 vss {tau}
B6 vss x6 I = tanh(gain*v(x5))
R6 x6 vss 1
C6 x6 vss {tau}
B7 vss x7 I = tanh(gain*v(x6))
R7 x7 vss 1
C7 x7 vss {tau}
B8 vss x8 I = tanh(gain*v(x7))
R8 x8 vss 1
C8 x8 vss {tau}
B9 vss x9 I = tanh(gain*v(x8))
R9 x9 vss 1
C9 x9 vss {tau}
B10 vss x10 I = tanh(gain*v(x9))
R10 x10 vss 1
C10 x10 vss {tau}
B11 vss x11 I = tanh(gain*v(x10))
R11 x11 vss 1
C11 x11 vss {tau}
B12 vss x12 I = tanh(gain*v(x11))
R12 x12 vss 1
C12 x12 vss {tau}
B13 vss x13 I = tanh(gain*v(x12))
R13 x13 vss 1
C13 x13 vss {tau}
B14 vss x14 I = tanh(gain*v(x13))
R14 x14 vss 1
C14 x14 vss {tau}
B15 vss x15 I = tanh(gain*v(x14))
R15 x15 vss 1
C15 x15 vss {tau}
B16 vss x16 I = tanh(gain*v(x15))
R16 x16 vss 1
C16 x16 vss {tau}

* interpolator between taps coarse and coarse+1
Bmix vss mix I = (1-v(fine)/8)*(
+ (v(coarse)<0.5)*v(x0) + (abs(v(coarse)-1)<0.5)*v(x1) + (abs(v(coarse)-2)<0.5)*v(x2)
+ + (abs(v(coarse)-3)<0.5)*v(x3) + (abs(v(coarse)-4)<0.5)*v(x4) + (abs(v(coarse)-5)<0.5)*v(x5)
+ + (abs(v(coarse)-6)<0.5)*v(x6) + (abs(v(coarse)-7)<0.5)*v(x7) + (abs(v(coarse)-8)<0.5)*v(x8)
+ + (abs(v(coarse)-9)<0.5)*v(x9) + (abs(v(coarse)-10)<0.5)*v(x10) + (abs(v(coarse)-11)<0.5)*v(x11)
+ + (abs(v(coarse)-12)<0.5)*v(x12) + (abs(v(coarse)-13)<0.5)*v(x13) + (abs(v(coarse)-14)<0.5)*v(x14)
+ + (v(coarse)>14.5)*v(x15))
+ + v(fine)/8*(
+ (v(coarse)<0.5)*v(x1) + (abs(v(coarse)-1)<0.5)*v(x2) + (abs(v(coarse)-2)<0.5)*v(x3)
+ + (abs(v(coarse)-3)<0.5)*v(x4) + (abs(v(coarse)-4)<0.5)*v(x5) + (abs(v(coarse)-5)<0.5)*v(x6)
+ + (abs(v(coarse)-6)<0.5)*v(x7) + (abs(v(coarse)-7)<0.5)*v(x8) + (abs(v(coarse)-8)<0.5)*v(x9)
+ + (abs(v(coarse)-9)<0.5)*v(x10) + (abs(v(coarse)-10)<0.5)*v(x11) + (abs(v(coarse)-11)<0.5)*v(x12)
+ + (abs(v(coarse)-12)<0.5)*v(x13) + (abs(v(coarse)-13)<0.5)*v(x14) + (abs(v(coarse)-14)<0.5)*v(x15)
+ + (v(coarse)>14.5)*v(x16))
Rmix mix vss 1
Cmix mix vss {tau}

* CML output stage, off while ibias is low
Bon on vss V = u(v(ibias)-0.15)
Bp outp vss I = v(on)*swing/rload*(1-tanh(gain*v(mix)))/2
Bn outn vss I = v(on)*swing/rload*(1+tanh(gain*v(mix)))/2
Rp vdd outp {rload}
Rn vdd outn {rload}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
.ends dline
