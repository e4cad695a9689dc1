mux4 unit testbench
.param tedge=20p rsrc=150
.param t0=210p
.func ts(k,n) {t0-75p+500p*n+125p*k}

* supplies and bench phases
* Every ckbuf output drives the four mux4 of the lane and 2 fF for the
* ser8to4 phase input, a 4-fin inverter.
* The supply ramps from zero, because the stacks held by fixed data leave nodes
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
Cser0 ck0 0 2f
Cser90 ck90 0 2f
Cser180 ck180 0 2f
Cser270 ck270 0 2f

* data, changing where ser8to4 would change it (period n, input k)
* Periods 0-3 send 1010 and 4-7 send 0101. Periods 8-16 hold a lone one in
* each window, between zero periods. Periods 17-18 are all ones, then zeros.
Vd0 src_d0 0 PWL(0 {vdd} {ts(0,4)} {vdd} {ts(0,4)+tedge} 0 {ts(0,9)} 0 {ts(0,9)+tedge} {vdd}
+ {ts(0,10)} {vdd} {ts(0,10)+tedge} 0 {ts(0,17)} 0 {ts(0,17)+tedge} {vdd} {ts(0,19)} {vdd} {ts(0,19)+tedge} 0)
Vd1 src_d1 0 PWL(0 0 {ts(1,4)} 0 {ts(1,4)+tedge} {vdd} {ts(1,8)} {vdd} {ts(1,8)+tedge} 0
+ {ts(1,11)} 0 {ts(1,11)+tedge} {vdd} {ts(1,12)} {vdd} {ts(1,12)+tedge} 0
+ {ts(1,17)} 0 {ts(1,17)+tedge} {vdd} {ts(1,19)} {vdd} {ts(1,19)+tedge} 0)
Vd2 src_d2 0 PWL(0 {vdd} {ts(2,4)} {vdd} {ts(2,4)+tedge} 0 {ts(2,13)} 0 {ts(2,13)+tedge} {vdd}
+ {ts(2,14)} {vdd} {ts(2,14)+tedge} 0 {ts(2,17)} 0 {ts(2,17)+tedge} {vdd} {ts(2,19)} {vdd} {ts(2,19)+tedge} 0)
Vd3 src_d3 0 PWL(0 0 {ts(3,4)} 0 {ts(3,4)+tedge} {vdd} {ts(3,8)} {vdd} {ts(3,8)+tedge} 0
+ {ts(3,15)} 0 {ts(3,15)+tedge} {vdd} {ts(3,16)} {vdd} {ts(3,16)+tedge} 0
+ {ts(3,17)} 0 {ts(3,17)+tedge} {vdd} {ts(3,19)} {vdd} {ts(3,19)+tedge} 0)
Rd0 src_d0 d0 {rsrc}
Rd1 src_d1 d1 {rsrc}
Rd2 src_d2 d2 {rsrc}
Rd3 src_d3 d3 {rsrc}

* DQ mux under test, its tap twin and the two strobe muxes
Xdq d0 d1 d2 d3 ck0 ck90 ck180 ck270 y vdd 0 mux4
Xtap d3 d0 d1 d2 ck0 ck90 ck180 ck270 yprev vdd 0 mux4
Xdqst vdd 0 vdd 0 ck0 ck90 ck180 ck270 dqst vdd 0 mux4
Xdqsc 0 vdd 0 vdd ck0 ck90 ck180 ck270 dqsc vdd 0 mux4
* predrv or tapdrv input (d or dprev), about 6 fins and wire
Cy y 0 3f
Cyprev yprev 0 3f
Cdqst dqst 0 3f
Cdqsc dqsc 0 3f

.tran 1p 10.7n uic

* high time of each window at 4 GHz (1010 in period 2, 0101 in period 6)
.meas tran w0_rise when v(y)={vdd/2} rise=1 td={t0+1010p}
.meas tran w0_fall when v(y)={vdd/2} fall=1 td={t0+1010p}
.meas tran w2_rise when v(y)={vdd/2} rise=2 td={t0+1010p}
.meas tran w2_fall when v(y)={vdd/2} fall=2 td={t0+1010p}
.meas tran w1_rise when v(y)={vdd/2} rise=1 td={t0+3010p}
.meas tran w1_fall when v(y)={vdd/2} fall=2 td={t0+3010p}
.meas tran w3_rise when v(y)={vdd/2} rise=2 td={t0+3010p}
.meas tran w3_fall when v(y)={vdd/2} fall=3 td={t0+3010p}
.meas tran high_w0 param='w0_fall-w0_rise'
.meas tran high_w1 param='w1_fall-w1_rise'
.meas tran high_w2 param='w2_fall-w2_rise'
.meas tran high_w3 param='w3_fall-w3_rise'
.meas tran duty_error_ps param='1e12*max(max(abs(high_w0-125p),abs(high_w1-125p)),max(abs(high_w2-125p),abs(high_w3-125p)))'

* window start to y rising and window end to y falling, lone ones
.meas tran start_w0 trig v(ck0) val={vdd/2} rise=1 td={t0+4460p} targ v(y) val={vdd/2} rise=1 td={t0+4510p}
.meas tran start_w1 trig v(ck90) val={vdd/2} rise=1 td={t0+5585p} targ v(y) val={vdd/2} rise=1 td={t0+5635p}
.meas tran start_w2 trig v(ck180) val={vdd/2} rise=1 td={t0+6710p} targ v(y) val={vdd/2} rise=1 td={t0+6760p}
.meas tran start_w3 trig v(ck270) val={vdd/2} rise=1 td={t0+7835p} targ v(y) val={vdd/2} rise=1 td={t0+7885p}
.meas tran end_w0 trig v(ck270) val={vdd/2} fall=1 td={t0+4585p} targ v(y) val={vdd/2} fall=1 td={t0+4635p}
.meas tran end_w1 trig v(ck0) val={vdd/2} fall=1 td={t0+5710p} targ v(y) val={vdd/2} fall=1 td={t0+5760p}
.meas tran end_w2 trig v(ck90) val={vdd/2} fall=1 td={t0+6835p} targ v(y) val={vdd/2} fall=1 td={t0+6885p}
.meas tran end_w3 trig v(ck180) val={vdd/2} fall=1 td={t0+7960p} targ v(y) val={vdd/2} fall=1 td={t0+8010p}
.meas tran delay_ps param='1e12*(start_w0+start_w1+start_w2+start_w3+end_w0+end_w1+end_w2+end_w3)/8'
.meas tran delay_spread_ps param='1e12*(max(max(max(start_w0,start_w1),max(start_w2,start_w3)),max(max(end_w0,end_w1),max(end_w2,end_w3)))-min(min(min(start_w0,start_w1),min(start_w2,start_w3)),min(min(end_w0,end_w1),min(end_w2,end_w3))))'

* output edges, 20 to 80%
.meas tran y_rise trig v(y) val={0.2*vdd} rise=1 td={t0+4510p} targ v(y) val={0.8*vdd} rise=1 td={t0+4510p}
.meas tran y_fall trig v(y) val={0.8*vdd} fall=1 td={t0+4635p} targ v(y) val={0.2*vdd} fall=1 td={t0+4635p}
.meas tran edge_ps param='1e12*max(y_rise,y_fall)'

* dips between windows that carry equal bits
.meas tran ones_min min v(y) from={t0+8700p} to={t0+9500p}
.meas tran zeros_max max v(y) from={t0+9700p} to={t0+10450p}
.meas tran glitch_mv param='1e3*max(vdd-ones_min,zeros_max)'

* the tap mux gives the previous bit: W1 of period 9 carries the lone one
.meas tran tap_one find v(yprev) at={t0+4760p}
.meas tran tap_zero find v(yprev) at={t0+4885p}
.end
