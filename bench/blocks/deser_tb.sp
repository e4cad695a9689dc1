deser unit testbench
.param skew=200p arm_off=20n arm_on=21n

* supply ramped from zero, reset released while ph0 is low
Vdd vdd 0 pwl(0 0 100p {vdd})
Vrst rsts 0 pwl(0 0 290p 0 310p {vdd})
Rrst rsts rst_n 150

* arm from the preamble detector, high with reset released, low from arm_off to arm_on
Varm arms 0 pwl(0 0 290p 0 310p {vdd} {arm_off} {vdd} {arm_off+20p} 0 {arm_on} 0 {arm_on+20p} {vdd})
Rarm arms arm 150

* div4 phases, 2 GHz, first ph0 rise at 500 ps
Vph0 phs0 0 pulse(0 {vdd} 490p 20p 20p 230p 500p)
Vph90 phs90 0 pulse(0 {vdd} 615p 20p 20p 230p 500p)
Vph180 phs180 0 pulse(0 {vdd} 740p 20p 20p 230p 500p)
Vph270 phs270 0 pulse(0 {vdd} 865p 20p 20p 230p 500p)
Vph0m phs0 ph0m 0
Vph90m phs90 ph90m 0
Vph180m phs180 ph180m 0
Vph270m phs270 ph270m 0
Rph0 ph0m ph0 150
Rph90 ph90m ph90 150
Rph180 ph180m ph180 150
Rph270 ph270m ph270 150

* sampler outputs, bytes 01111000 10000000 01110111 then a toggling tail,
* each sampler changing skew after its own phase rises
Vq0 qs0 0 pwl(0 0 900p 0 920p {vdd} 1900p {vdd} 1920p 0 3900p 0 3920p {vdd} 4400p {vdd} 4420p 0 4900p 0 4920p {vdd}) td={skew+100p}
Vq1 qs1 0 pwl(0 0 525p 0 545p {vdd} 1025p {vdd} 1045p 0 2525p 0 2545p {vdd} 4025p {vdd} 4045p 0 4525p 0 4545p {vdd} 5025p {vdd} 5045p 0) td={skew+100p}
Vq2 qs2 0 pwl(0 0 650p 0 670p {vdd} 1150p {vdd} 1170p 0 2650p 0 2670p {vdd} 3650p {vdd} 3670p 0 4150p 0 4170p {vdd} 4650p {vdd} 4670p 0 5150p 0 5170p {vdd}) td={skew+100p}
Vq3 qs3 0 pwl(0 0 775p 0 795p {vdd} 1275p {vdd} 1295p 0 2775p 0 2795p {vdd} 4275p {vdd} 4295p 0 4775p 0 4795p {vdd} 5275p {vdd} 5295p 0) td={skew+100p}
Rq0 qs0 q0 150
Rq1 qs1 q1 150
Rq2 qs2 q2 150
Rq3 qs3 q3 150

Xdut q0 q1 q2 q3 ph0 ph90 ph180 ph270 rst_n arm d0 d1 d2 d3 d4 d5 d6 d7 rclk vdd 0 deser

* logic flops on every output
Cd0 d0 0 1f
Cd1 d1 0 1f
Cd2 d2 0 1f
Cd3 d3 0 1f
Cd4 d4 0 1f
Cd5 d5 0 1f
Cd6 d6 0 1f
Cd7 d7 0 1f
Crclk rclk 0 1f

.control
set noaskquit
compose expected values 0 1 1 1 1 0 0 0 1 0 0 0 0 0 0 0 0 1 1 1 0 1 1 1

* bit errors with the sampler outputs 40 ps before their own phase, 40 ps
* past the late end of their window, and at the late end
foreach case margin_early margin_late late
  if $case eq margin_early
    alterparam skew=-40p
  end
  if $case eq margin_late
    alterparam skew=240p
  end
  if $case eq late
    alterparam skew=200p
  end
  reset
  * no operating point, because the latches' op fails to converge at -40 C, and none is
  * needed from the ramp
  tran 2p 4.9n uic
  let half = 0.5*vecmax(v(vdd))
  set vh = "$&half"
  let errors = 0
  let index = 0
  foreach edge 3 4 5
    meas tran tedge when v(rclk)=$vh rise=$edge
    set tcheck = "$&tedge"
    foreach bit 0 1 2 3 4 5 6 7
      meas tran level find v(d$bit) at=$tcheck
      let got = level gt $vh
      if got ne expected[index]
        let errors = errors + 1
      end
      let index = index + 1
    end
  end
  echo "bit_errors_$case = $&errors"
  echo "bits_checked_$case = $&index"
end

* setup and hold at every capture, from the last run with the sampler outputs late.
* A latch captures as its window closes. Each data net changes on its own grid of 500 or
* 1000 ps, so one transition and the next closing edge give both figures.
set nets = ( q0 q2 q1 q1 q3 q3 xdut.a0 xdut.a0 xdut.a2 xdut.a2 xdut.k0 xdut.k1 xdut.k2 xdut.k3 xdut.e0 xdut.e1 xdut.e2 xdut.e3 xdut.l4 xdut.l5 xdut.l6 xdut.l7 )
set clocks = ( c90 c270 wc wd wf we wc wd wf we wc wc wc wc ws ws ws ws ws ws ws ws )
set grids = ( 500 500 500 500 500 500 500 500 500 500 1000 1000 1000 1000 1000 1000 1000 1000 1000 1000 1000 1000 )
let setups = vector(22)
let holds = vector(22)
let index = 0
repeat 22
  let position = index + 1
  set k = "$&position"
  meas tran tdata when v($nets[$k])=$vh cross=1 from=1.4n
  set tfrom = "$&tdata"
  meas tran tclock when v(xdut.$clocks[$k])=$vh fall=1 from=$tfrom
  let grid = $grids[$k]*1e-12
  let setup = tclock - tdata
  if setup gt grid
    let setup = setup - grid
  end
  let setups[index] = setup*1e12
  let holds[index] = (grid - setup)*1e12
  let index = index + 1
end
print setups holds
let setup_min_ps = vecmin(setups)
let hold_min_ps = vecmin(holds)
echo "setup_min_ps = $&setup_min_ps"
echo "hold_min_ps = $&hold_min_ps"

* the output latches' window, the narrowest
meas tran twopen when v(xdut.ws)=$vh rise=1 from=2n
meas tran twshut when v(xdut.ws)=$vh fall=1 from=2n
let output_window_ps = (twshut - twopen)*1e12
echo "output_window_ps = $&output_window_ps"

* read clock period and reset hold
meas tran tr3 when v(rclk)=$vh rise=3
meas tran tr4 when v(rclk)=$vh rise=4
let rclk_period_ps = (tr4 - tr3)*1e12
echo "rclk_period_ps = $&rclk_period_ps"
meas tran rclk_reset max v(rclk) from=150p to=480p
let rclk_in_reset_mv = rclk_reset*1e3
echo "rclk_in_reset_mv = $&rclk_in_reset_mv"

* outputs against the falling rclk edge that they follow (d0 changes on the one near 3 ns)
meas tran tout when v(d0)=$vh cross=1 from=2.5n
meas tran tdrop when v(rclk)=$vh fall=1 from=2.5n
let d_after_rclk_fall_ps = (tout - tdrop)*1e12
echo "d_after_rclk_fall_ps = $&d_after_rclk_fall_ps"

* first read clock edge after reset, from the ph0 edge at 500 ps
meas tran tfirst when v(rclk)=$vh rise=1
let rclk_first_delay_ps = (tfirst - 500p)*1e12
echo "rclk_first_delay_ps = $&rclk_first_delay_ps"

* phase input charge over each phase's rising edge
meas tran qph0 integ i(Vph0m) from=1.48n to=1.6n
meas tran qph90 integ i(Vph90m) from=1.605n to=1.725n
meas tran qph180 integ i(Vph180m) from=1.73n to=1.85n
meas tran qph270 integ i(Vph270m) from=1.855n to=1.975n
let ph_cap_ff = qph0/vecmax(v(vdd))*1e15
let ph90_cap_ff = qph90/vecmax(v(vdd))*1e15
let ph180_cap_ff = qph180/vecmax(v(vdd))*1e15
let ph270_cap_ff = qph270/vecmax(v(vdd))*1e15
echo "ph_cap_ff = $&ph_cap_ff"
echo "ph90_cap_ff = $&ph90_cap_ff"
echo "ph180_cap_ff = $&ph180_cap_ff"
echo "ph270_cap_ff = $&ph270_cap_ff"

* restart with arm: low from 2.6 to 3.3 ns while the phases keep running; the divider
* must hold rclk low and start again on the ph0 edge at 3.5 ns, as after reset
alterparam arm_off=2.6n
alterparam arm_on=3.3n
reset
tran 2p 4.9n uic
meas tran rclk_gap max v(rclk) from=2.8n to=3.45n
let rclk_gap_max_mv = rclk_gap*1e3
meas tran trestart when v(rclk)=$vh rise=1 from=3.3n
let rclk_restart_delay_ps = (trestart - 3.5n)*1e12
echo "rclk_gap_max_mv = $&rclk_gap_max_mv"
echo "rclk_restart_delay_ps = $&rclk_restart_delay_ps"
.endc
.end
