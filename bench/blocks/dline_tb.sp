dline testbench: delay, step and duty over every code with a 4 GHz CML clock

* dqsrx output from 60 mV a line at the pads at ss
.param swing=0.1

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* reference bias
* The 8-fin diode is fed the way the bias cell feeds it, 100 uA at tt moving with vddq over rscale.
Iref vdd ibias {100u*vddq/0.5/rscale}
Nref ibias ibias vss vss nmos_lvt l=20n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=0.976e-6 pdej=0.976e-6
Cw_ibias ibias vss {cwire}

* 4 GHz CML clock, 20 ps edges through 150 ohm
Vclkp clkp 0 pulse({vdd-0.1-swing} {vdd-0.1} 600p 20p 20p 105p 250p)
Vclkn clkn 0 pulse({vdd-0.1} {vdd-0.1-swing} 600p 20p 20p 105p 250p)
Rclkp clkp inp 150
Rclkn clkn inn 150
Cw_inp inp vss {cwire}
Cw_inn inn vss {cwire}

* code bits, one code a slot of 2 ns: code 0 for the first two slots, then code k in slot k+1
* The line has no operating point that ngspice finds without gmin stepping, so it runs once
* from zero and steps through every code on the way.
.param slot=2n
Vbit0 drive0 0 pulse(0 {vdd} {2*slot-5p} 10p 10p {1*slot-10p} {2*slot})
Vbit1 drive1 0 pulse(0 {vdd} {3*slot-5p} 10p 10p {2*slot-10p} {4*slot})
Vbit2 drive2 0 pulse(0 {vdd} {5*slot-5p} 10p 10p {4*slot-10p} {8*slot})
Vbit3 drive3 0 pulse(0 {vdd} {9*slot-5p} 10p 10p {8*slot-10p} {16*slot})
Vbit4 drive4 0 pulse(0 {vdd} {17*slot-5p} 10p 10p {16*slot-10p} {32*slot})
Vbit5 drive5 0 pulse(0 {vdd} {33*slot-5p} 10p 10p {32*slot-10p} {64*slot})
Vbit6 drive6 0 pulse(0 {vdd} {65*slot-5p} 10p 10p {64*slot-10p} {128*slot})
Rcode0 drive0 code0 1k
Rcode1 drive1 code1 1k
Rcode2 drive2 code2 1k
Rcode3 drive3 code3 1k
Rcode4 drive4 code4 1k
Rcode5 drive5 code5 1k
Rcode6 drive6 code6 1k

Xdline inp inn code0 code1 code2 code3 code4 code5 code6 ibias outp outn vdd vss dline

* div4 clock buffer input, 16 fins and wire a side
Cdivp outp vss 1f
Cdivn outn vss 1f

* differential probes
Bdin din 0 V = v(inp)-v(inn)
Bdout dout 0 V = v(outp)-v(outn)

.control
tran 1p 258n 0 2p uic
let codes = 128
let delay = vector(codes)*0
let duty = vector(codes)*0
let amplitudes = vector(codes)*0
let failures = 0
let code = 0
let previous = -1

* Each code is measured from 1.25 ns after it is set, because the tail selection settles
* slowly at ss, on edges that leave the line before the next code is set. The delay runs to the first output edge after an input edge and is
* unwrapped by whole clock periods from the code before, which holds while a step stays under
* half a period and the delay at code 0 under one period.
while code < codes
  let start = (code + 1.625)*2e-9
  let stop = (code + 2)*2e-9
  let tin = -1
  let tout = -1
  let tfall = -1
  let tnext = -1
  meas tran tin when v(din)=0 rise=1 from=$&start
  meas tran tout when v(dout)=0 rise=1 from=$&tin
  meas tran tfall when v(dout)=0 fall=1 from=$&tout
  meas tran tnext when v(dout)=0 rise=1 from=$&tfall
  meas tran outmax max v(dout) from=$&start to=$&stop
  meas tran outmin min v(dout) from=$&start to=$&stop
  if tin < 0 or tout < 0 or tfall < 0 or tnext < 0 or tnext > stop + 20e-12
    let failures = failures + 1
    echo "dline_tb: code $&code has no complete output edge"
  end
  let thisdelay = (tout - tin)*1e12
  if previous ge 0
    while thisdelay lt previous - 125
      let thisdelay = thisdelay + 250
    end
  end
  let previous = thisdelay
  let delay[code] = thisdelay
  let duty[code] = ((tfall - tout) - (tnext - tfall))/2*1e12
  let amplitude = min(outmax, -outmin)
  let amplitudes[code] = amplitude
  echo "delay_ps_$&code = $&thisdelay"
  let code = code + 1
end

let step = delay[1,127] - delay[0,126]
let reversals = mean(step lt 0)*length(step)
let max_step_ps = vecmax(step)
let min_step_ps = vecmin(step)
let span_ps = delay[127] - delay[0]
let delay_code0_ps = delay[0]
let duty_error_ps = vecmax(abs(duty))
let amplitude_min_v = vecmin(amplitudes)
echo "delay_code0_ps = $&delay_code0_ps"
echo "max_step_ps = $&max_step_ps"
echo "min_step_ps = $&min_step_ps"
echo "reversals = $&reversals"
echo "span_ps = $&span_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "amplitude_min_v = $&amplitude_min_v"
echo "measure_failures = $&failures"
if failures > 0
  echo "error: dline_tb lost $&failures output edges"
end
.endc

.end
