ckbuf unit testbench
.param tedge=20p rsrc=150
.param t0=210p

* bench phases, each into its own ckbuf
* The supply ramps from zero, because the mux4 loads with fixed data leave nodes
* that the DC operating point finds only by gmin stepping.
Vdd vdd 0 PWL(0 0 50p {vdd})
Vck0 src0 0 PULSE(0 {vdd} {t0-10p} {tedge} {tedge} {250p-tedge} 500p)
Vck90 src90 0 PULSE(0 {vdd} {t0+115p} {tedge} {tedge} {250p-tedge} 500p)
Vck180 src180 0 PULSE({vdd} 0 {t0-10p} {tedge} {tedge} {250p-tedge} 500p)
Vck270 src270 0 PULSE({vdd} 0 {t0+115p} {tedge} {tedge} {250p-tedge} 500p)
Rck0 src0 ckin0 {rsrc}
Rck90 src90 ckin90 {rsrc}
Rck180 src180 ckin180 {rsrc}
Rck270 src270 ckin270 {rsrc}
Xbuf0 ckin0 ck0 vdd 0 ckbuf
Xbuf90 ckin90 ck90 vdd 0 ckbuf
Xbuf180 ckin180 ck180 vdd 0 ckbuf
Xbuf270 ckin270 ck270 vdd 0 ckbuf
* ser8to4 phase input, a 4-fin inverter
Cser0 ck0 0 2f
Cser90 ck90 0 2f
Cser180 ck180 0 2f
Cser270 ck270 0 2f

* the four mux4 of the lane (DQ, DQ tap, DQS_t, DQS_c), with fixed data so
* that every window gate switches
Xm1 vdd 0 vdd 0 ck0 ck90 ck180 ck270 y1 vdd 0 mux4
Xm2 0 vdd 0 vdd ck0 ck90 ck180 ck270 y2 vdd 0 mux4
Xm3 vdd 0 vdd 0 ck0 ck90 ck180 ck270 y3 vdd 0 mux4
Xm4 0 vdd 0 vdd ck0 ck90 ck180 ck270 y4 vdd 0 mux4
Cy1 y1 0 3f
Cy2 y2 0 3f
Cy3 y3 0 3f
Cy4 y4 0 3f

.tran 1p 2.2n uic

* edges and delay, third period
.meas tran rise_ps trig v(ck0) val={0.2*vdd} rise=1 td=1.1n targ v(ck0) val={0.8*vdd} rise=1 td=1.1n
.meas tran fall_ps trig v(ck0) val={0.8*vdd} fall=1 td=1.1n targ v(ck0) val={0.2*vdd} fall=1 td=1.1n
* ck90 falls close to 1.1 ns, so its edges are read from 1.2 ns
.meas tran rise90 trig v(ck90) val={0.2*vdd} rise=1 td=1.2n targ v(ck90) val={0.8*vdd} rise=1 td=1.2n
.meas tran fall90 trig v(ck90) val={0.8*vdd} fall=1 td=1.2n targ v(ck90) val={0.2*vdd} fall=1 td=1.2n
.meas tran edge_ps param='1e12*max(max(rise_ps,fall_ps),max(rise90,fall90))'
.meas tran delay_rise trig v(src0) val={vdd/2} rise=1 td=1.1n targ v(ck0) val={vdd/2} rise=1 td=1.1n
.meas tran delay_fall trig v(src0) val={vdd/2} fall=1 td=1.1n targ v(ck0) val={vdd/2} fall=1 td=1.1n
.meas tran delay_ps param='1e12*(delay_rise+delay_fall)/2'
.meas tran duty_shift_ps param='1e12*(delay_fall-delay_rise)'

* spacing of the buffered phases, ck0 to ck90 rising
.meas tran spacing_ps trig v(ck0) val={vdd/2} rise=1 td=1.1n targ v(ck90) val={vdd/2} rise=1 td=1.1n
.end
