sampler unit testbench
.param cm=0.2 ares=1m aap=0 polarity=1 toff=0 rsrc=1k

* The supply ramps from zero and every run starts with uic, because the operating
* point of the held SR latch is found only by gmin stepping.
Vdd vdd 0 pwl(0 0 50p {vdd})

* clock, 2 GHz, 50% crossing of the first rising edge at 250 ps
Vck cks 0 pulse(0 {vdd} 237.5p 25p 25p 225p 500p)
Rck cks ckm 150
Vckm ckm clk 0

* resolve pattern, 1 mV in sign + - + - -, changing at clock falls
Vres res 0 pwl(0 {ares} 490p {ares} 510p {0-ares} 990p {0-ares} 1010p {ares} 1490p {ares} 1510p {0-ares})

* aperture step, fast edge placed toff after the second clock rise
Vap stepsrc 0 pwl(0 {0-polarity*aap} {745e-12+toff} {0-polarity*aap} {755e-12+toff} {polarity*aap})

* differential drive around cm, through the source resistance of rxamp
Ep sp 0 vol='cm + 0.5*(v(res) + v(stepsrc))'
En sn 0 vol='cm - 0.5*(v(res) + v(stepsrc))'
Rp sp inp {rsrc}
Rn sn inn {rsrc}
* three other samplers and the rxamp drains on each input
Cp inp 0 15f
Cn inn 0 15f
Ediff diff 0 inp inn 1

Xdut inp inn clk q qb vdd 0 sampler

* deser flop input on q, wire only on qb
Cq q 0 1f
Cqb qb 0 0.15f

.control
set noaskquit

* resolve 1 mV
tran 0.5p 2.6n uic
let full = vecmax(v(vdd))
let half = 0.5*full
set vh = "$&half"
meas tran tck2 when v(clk)=$vh rise=2
meas tran tck3 when v(clk)=$vh rise=3
meas tran tck4 when v(clk)=$vh rise=4
meas tran tq2 when v(q)=$vh fall=1 from=700p
meas tran tq3 when v(q)=$vh rise=1 from=1200p
meas tran tq4 when v(q)=$vh fall=1 from=1700p
let delays = vector(3)
let delays[0] = tq2 - tck2
let delays[1] = tq3 - tck3
let delays[2] = tq4 - tck4
let resolve_1mv_ps = vecmax(delays)*1e12
echo "resolve_1mv_ps = $&resolve_1mv_ps"

* the fifth decision repeats the fourth, so q and qb must not move
meas tran qpeak max v(q) from=1.95n to=2.6n
meas tran qbdip min v(qb) from=1.95n to=2.6n
let repeat_glitch_mv = qpeak*1e3
if (full - qbdip) gt qpeak
  let repeat_glitch_mv = (full - qbdip)*1e3
end
echo "repeat_glitch_mv = $&repeat_glitch_mv"

* offset estimate from the input pair, 16 fins a side
let offset_sigma_mv = sqrt(2)*20/sqrt(16)
echo "offset_sigma_mv = $&offset_sigma_mv"

* clock input charge over a rising and a falling edge
meas tran qrise integ i(Vckm) from=720p to=850p
meas tran qfall integ i(Vckm) from=970p to=1100p
let clk_cap_rise_ff = qrise/full*1e15
let clk_cap_fall_ff = -qfall/full*1e15
echo "clk_cap_rise_ff = $&clk_cap_rise_ff"
echo "clk_cap_fall_ff = $&clk_cap_fall_ff"

* aperture, bisect the step time for each step direction
alterparam ares=0
alterparam aap=50m
alterparam rsrc=100
foreach dir 1 -1
  alterparam polarity=$dir
  set lo = -40e-12
  set hi = 60e-12
  repeat 10
    let midpoint = 0.5*($lo + $hi)
    set mid = "$&midpoint"
    alterparam toff=$mid
    reset
    tran 0.25p 1.05n uic
    meas tran qend find v(q) at=1.04n
    let high = qend gt $vh
    let sampled = high
    if $dir lt 0
      let sampled = 1 - high
    end
    if sampled
      set lo = $mid
    else
      set hi = $mid
    end
  end
  let pinned = ($lo lt -39e-12) or ($hi gt 59e-12)
  if pinned
    echo "Error: aperture outside the search window"
  end
  meas tran tckap when v(clk)=$vh rise=2
  meas tran tdat when v(diff)=0 cross=1 from=600p
  let aperture = (tdat - tckap)*1e12
  let bracket = ($hi - $lo)*1e12
  if $dir gt 0
    echo "aperture_rise_ps = $&aperture"
  else
    echo "aperture_fall_ps = $&aperture"
  end
  echo "aperture_bracket_ps = $&bracket"
end
.endc
.end
