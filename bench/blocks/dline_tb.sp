dline testbench: delay, step and duty over every code with a 4 GHz CML clock

.param swing={0.3*vddq/0.5}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* reference bias
* The 8-fin diode is fed the way the bias cell feeds it, 100 uA at tt moving with vddq over rscale.
Iref vdd ibias {100u*vddq/0.5/rscale}
Nref ibias ibias vss vss nmos_lvt l=20n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=0.976e-6 pdej=0.976e-6
Cw_ibias ibias vss {cwire}

* 4 GHz CML clock, 20 ps edges through 150 ohm
Vclkp clkp 0 pulse({vdd-swing} {vdd} 50p 20p 20p 105p 250p)
Vclkn clkn 0 pulse({vdd} {vdd-swing} 50p 20p 20p 105p 250p)
Rclkp clkp inp 150
Rclkn clkn inn 150
Cw_inp inp vss {cwire}
Cw_inn inn vss {cwire}

* code bits, set by the sweep below
Vbit0 bit0 0 0
Vbit1 bit1 0 0
Vbit2 bit2 0 0
Vbit3 bit3 0 0
Vbit4 bit4 0 0
Vbit5 bit5 0 0
Vbit6 bit6 0 0
Ecode0 drive0 0 bit0 0 {vdd}
Ecode1 drive1 0 bit1 0 {vdd}
Ecode2 drive2 0 bit2 0 {vdd}
Ecode3 drive3 0 bit3 0 {vdd}
Ecode4 drive4 0 bit4 0 {vdd}
Ecode5 drive5 0 bit5 0 {vdd}
Ecode6 drive6 0 bit6 0 {vdd}
Rcode0 drive0 code0 1k
Rcode1 drive1 code1 1k
Rcode2 drive2 code2 1k
Rcode3 drive3 code3 1k
Rcode4 drive4 code4 1k
Rcode5 drive5 code5 1k
Rcode6 drive6 code6 1k

Xdline inp inn code0 code1 code2 code3 code4 code5 code6 ibias outp outn vdd vss dline

* div4 input pair, 4 fF a side
Cdivp outp vss 4f
Cdivn outn vss 4f

* differential probes
Bdin din 0 V = v(inp)-v(inn)
Bdout dout 0 V = v(outp)-v(outn)

.control
let codes = 128
let delay = vector(codes)*0
let duty = vector(codes)*0
let failures = 0
let code = 0

while code < codes
  let rest = code
  let bit = 0
  while bit < 7
    let value = rest - 2*floor(rest/2)
    alter vbit$&bit dc = $&value
    let rest = floor(rest/2)
    let bit = bit + 1
  end

  tran 1p 1n 0 2p

  * The line starts from its DC state with the clock low, so the third output edge
  * belongs to the third input edge even when the delay exceeds one period.
  let edgein = -1
  let edgeout = -1
  let fallout = -1
  let periodin = -1
  meas tran edgein when v(din)=0 rise=3
  meas tran edgeout when v(dout)=0 rise=3
  meas tran fallout when v(dout)=0 fall=3
  meas tran periodin trig v(din) val=0 rise=2 targ v(din) val=0 rise=3
  if edgein < 0 or edgeout < 0 or fallout < 0 or periodin < 0 or fallout < edgeout
    let failures = failures + 1
    echo "dline_tb: code $&code has no complete output edge"
  end
  let thisdelay = (edgeout - edgein)*1e12
  let delay[code] = thisdelay
  let duty[code] = (fallout - edgeout - periodin/2)*1e12
  echo "delay_ps_$&code = $&thisdelay"
  destroy all
  let code = code + 1
end

let step = delay[1,127] - delay[0,126]
let reversals = mean(step lt 0)*length(step)
let max_step_ps = vecmax(step)
let min_step_ps = vecmin(step)
let span_ps = delay[127] - delay[0]
let delay_code0_ps = delay[0]
let duty_error_ps = vecmax(abs(duty))
echo "delay_code0_ps = $&delay_code0_ps"
echo "max_step_ps = $&max_step_ps"
echo "min_step_ps = $&min_step_ps"
echo "reversals = $&reversals"
echo "span_ps = $&span_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "measure_failures = $&failures"
if failures > 0
  echo "error: dline_tb lost $&failures output edges"
end
.endc

.end
