* rxamp stand-in, behavioural

.subckt rxamp dq vref en outp outn vdd vss
* gain 3, output common mode 0.2 V, outputs at ground when disabled
Bon on vss v = v(en,vss) > 0.5*v(vdd,vss) ? 1 : 0
Bp xp vss v = v(on)*(0.2 + 0.15*tanh(10*v(dq,vref)))
Bn xn vss v = v(on)*(0.2 - 0.15*tanh(10*v(dq,vref)))

* single pole near 6 GHz
Rp xp outp 1k
Rn xn outn 1k
Cp outp vss 26f
Cn outn vss 26f
.ends rxamp
