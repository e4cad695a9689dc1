* esd stand-in, pad capacitance only

.subckt esd pad vddq vss
Cpad pad vss {200f*cscale}
.ends esd
