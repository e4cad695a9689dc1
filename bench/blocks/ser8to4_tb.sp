ser8to4 unit testbench
.param tedge=20p rsrc=150
.param t0=210p
* first ck0 edge after reset, and the first launch
.param e1={t0+500p}
.param launch={e1+120p}

* The supply ramps up from zero and the run starts with uic, so no operating
* point is solved and reset has to bring the cell up from every node at 0 V.
Vdd vdd 0 PWL(0 0 50p {vdd})
* e1 as a node voltage, for the checks in .control
Vtimebase timebase 0 {e1}

* bench phases through ckbuf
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

* reset, released between two ck0 edges
Vrst src_rst 0 PWL(0 0 {e1-250p} 0 {e1-250p+tedge} {vdd})
Rrst src_rst rst_n {rsrc}

* The logic is a set of sources that launch words A = 10110110 and
* B = 00010011 (d0 first) in turn, 120 ps after each rising edge of clk1g.
* Both select changes move every q flop's input, and two bits of each half
* toggle from word to word.
.param hold={1n-tedge}
Vd0 src_d0 0 PULSE(0 {vdd} {launch} {tedge} {tedge} {hold} 2n)
Vd1 src_d1 0 0
Vd2 src_d2 0 PULSE(0 {vdd} {launch} {tedge} {tedge} {hold} 2n)
Vd3 src_d3 0 {vdd}
Vd4 src_d4 0 0
Vd5 src_d5 0 PULSE(0 {vdd} {launch} {tedge} {tedge} {hold} 2n)
Vd6 src_d6 0 {vdd}
Vd7 src_d7 0 PULSE({vdd} 0 {launch} {tedge} {tedge} {hold} 2n)
Rd0 src_d0 d0 {rsrc}
Rd1 src_d1 d1 {rsrc}
Rd2 src_d2 d2 {rsrc}
Rd3 src_d3 d3 {rsrc}
Rd4 src_d4 d4 {rsrc}
Rd5 src_d5 d5 {rsrc}
Rd6 src_d6 d6 {rsrc}
Rd7 src_d7 d7 {rsrc}

Xser d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 rst_n q0 q1 q2 q3 clk1g clkw vdd 0 ser8to4
* clock inputs of the logic, about five flops and wire
Cclk1g clk1g 0 5f
Cclkw clkw 0 5f

* the lane's four mux4, each y into a predrv or tapdrv input, with y and yprev
* checked bit by bit
Xdq q0 q1 q2 q3 ck0 ck90 ck180 ck270 y vdd 0 mux4
Xtap q3 q0 q1 q2 ck0 ck90 ck180 ck270 yprev vdd 0 mux4
Xdqst vdd 0 vdd 0 ck0 ck90 ck180 ck270 dqst vdd 0 mux4
Xdqsc 0 vdd 0 vdd ck0 ck90 ck180 ck270 dqsc vdd 0 mux4
Cy y 0 3f
Cyprev yprev 0 3f
Cdqst dqst 0 3f
Cdqsc dqsc 0 3f

.tran 2p 4.5n uic

* divider: held in reset, then 1 GHz and 500 MHz rising together
.meas tran clk1g_reset_max max v(clk1g) from={t0+200p} to={e1}
.meas tran clkw_reset_max max v(clkw) from={t0+200p} to={e1}
.meas tran clk1g_delay trig v(ck0) val={vdd/2} rise=1 td={e1-30p} targ v(clk1g) val={vdd/2} rise=1 td={e1-30p}
.meas tran clk1g_period trig v(clk1g) val={vdd/2} rise=1 td={e1-30p} targ v(clk1g) val={vdd/2} rise=2 td={e1-30p}
.meas tran clkw_period trig v(clkw) val={vdd/2} rise=1 td={e1-30p} targ v(clkw) val={vdd/2} rise=2 td={e1-30p}
.meas tran clkw_skew trig v(clk1g) val={vdd/2} rise=1 td={e1-30p} targ v(clkw) val={vdd/2} rise=1 td={e1-30p}

* capturing clk1g fall to the ck0 edge that opens W0 for d0
.meas tran latency trig v(clk1g) val={vdd/2} fall=1 td={e1+400p} targ v(ck0) val={vdd/2} rise=1 td={e1+900p}

.control
run
* uniform 2 ps steps, so that a sample time is an index
linearize v(timebase) v(vdd) v(ck0) v(ck90) v(ck180) v(ck270) v(q0) v(q1) v(q2) v(q3) v(y) v(yprev)
+ v(xser.m0) v(xser.m1) v(xser.m2) v(xser.m3) v(xser.ph0) v(xser.ph90) v(xser.ph180) v(xser.ph270)

let e1 = v(timebase)[0]
let half = vecmax(v(vdd))/2

* q delay from the loading phase, one edge of each sense for every output
let td = e1 + 1345e-12
meas tran q0_fall trig v(ck270) val=$&half rise=1 td=$&td targ v(q0) val=$&half fall=1 td=$&td
let td = e1 + 2845e-12
meas tran q0_rise trig v(ck270) val=$&half rise=1 td=$&td targ v(q0) val=$&half rise=1 td=$&td
let td = e1 + 1470e-12
meas tran q1_rise trig v(ck0) val=$&half rise=1 td=$&td targ v(q1) val=$&half rise=1 td=$&td
let td = e1 + 1970e-12
meas tran q1_fall trig v(ck0) val=$&half rise=1 td=$&td targ v(q1) val=$&half fall=1 td=$&td
let td = e1 + 2095e-12
meas tran q2_fall trig v(ck90) val=$&half rise=1 td=$&td targ v(q2) val=$&half fall=1 td=$&td
let td = e1 + 2595e-12
meas tran q2_rise trig v(ck90) val=$&half rise=1 td=$&td targ v(q2) val=$&half rise=1 td=$&td
let td = e1 + 1720e-12
meas tran q3_fall trig v(ck180) val=$&half rise=1 td=$&td targ v(q3) val=$&half fall=1 td=$&td
let td = e1 + 2220e-12
meas tran q3_rise trig v(ck180) val=$&half rise=1 td=$&td targ v(q3) val=$&half rise=1 td=$&td
let delays = vector(8)
let delays[0] = q0_fall
let delays[1] = q0_rise
let delays[2] = q1_fall
let delays[3] = q1_rise
let delays[4] = q2_fall
let delays[5] = q2_rise
let delays[6] = q3_fall
let delays[7] = q3_rise
let q_delay_max_ps = 1e12*vecmax(delays)
let q_delay_min_ps = 1e12*vecmin(delays)

* A q changes one phase step before the first window that reads it opens
* and one step after the second closes, so its margins are 125 ps less and
* more than its delay. Both must be 30 ps or more (310 ps of every 500).
let setup_margin_ps = 125 - q_delay_max_ps
let hold_margin_ps = 125 + q_delay_min_ps
print q_delay_max_ps q_delay_min_ps setup_margin_ps hold_margin_ps

* Input margins of the q flops. Setup is the time from the last change of
* the flop's input (select or data through the mux) to the rising phase that
* closes it, hold the time from that phase to the next change. Worst of every
* closing edge from 700 ps after the first ck0 edge. A slot without an
* event gets -1 s, so that it fails.
let step = time[1] - time[0]
let n = length(time)
let start = floor((e1 + 700e-12 - time[0])/step)
let input_setup_ps = vector(4)
let input_hold_ps = vector(4)
let input_events = vector(4)
foreach k 0 1 2 3
  let din = v(xser.m$k)
  if $k = 0
    let phase = v(xser.ph270)
  end
  if $k = 1
    let phase = v(xser.ph0)
  end
  if $k = 2
    let phase = v(xser.ph90)
  end
  if $k = 3
    let phase = v(xser.ph180)
  end
  let last = -1
  let closed = -1
  let worst_setup = 1
  let worst_hold = 1
  let events = 0
  let hold_events = 0
  let i = start + 1
  while i < n
    let before = din[i-1] gt half
    let after = din[i] gt half
    if before ne after
      let last = time[i-1] + step*(half - din[i-1])/(din[i] - din[i-1])
      if closed > 0
        if last - closed < worst_hold
          let worst_hold = last - closed
        end
        let hold_events = hold_events + 1
      end
      let closed = -1
    end
    if (phase[i-1] lt half) and (phase[i] ge half)
      let closed = time[i-1] + step*(half - phase[i-1])/(phase[i] - phase[i-1])
      if last > 0
        if closed - last < worst_setup
          let worst_setup = closed - last
        end
        let events = events + 1
      end
    end
    let i = i + 1
  end
  if events = 0
    let worst_setup = -1
  end
  if hold_events = 0
    let worst_hold = -1
  end
  let input_setup_ps[$k] = 1e12*worst_setup
  let input_hold_ps[$k] = 1e12*worst_hold
  if hold_events < events
    let events = hold_events
  end
  let input_events[$k] = events
end
let q0_input_setup_ps = input_setup_ps[0]
let q1_input_setup_ps = input_setup_ps[1]
let q2_input_setup_ps = input_setup_ps[2]
let q3_input_setup_ps = input_setup_ps[3]
let q0_input_hold_ps = input_hold_ps[0]
let q1_input_hold_ps = input_hold_ps[1]
let q2_input_hold_ps = input_hold_ps[2]
let q3_input_hold_ps = input_hold_ps[3]
let input_setup_min_ps = vecmin(input_setup_ps)
let input_hold_min_ps = vecmin(input_hold_ps)
let input_events_min = vecmin(input_events)
print q0_input_setup_ps q1_input_setup_ps q2_input_setup_ps q3_input_setup_ps
print q0_input_hold_ps q1_input_hold_ps q2_input_hold_ps q3_input_hold_ps
print input_setup_min_ps input_hold_min_ps input_events_min

* words A then B, from the ck0 edge one period after the first capture
let first = e1 + 1000e-12
compose expected values 1 0 1 1 0 1 1 0 0 0 0 1 0 0 1 1
let bit_errors = 0
let tap_errors = 0
let j = 0
while j < 16
  let at = floor((first + 125e-12*j + 120e-12)/2e-12)
  let ybit = v(y)[at]
  let pbit = v(yprev)[at]
  let bit_errors = bit_errors + ((ybit gt half) ne expected[j])
  if j > 0
    let tap_errors = tap_errors + ((pbit gt half) ne expected[j-1])
  end
  let j = j + 1
end
print bit_errors tap_errors
.endc
.end
