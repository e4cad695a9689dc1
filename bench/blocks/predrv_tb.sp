predrv unit testbench, with pdcode and tapdrv as in the DQ lane
.param tedge=20p rsrc=150 ui=125p
.param t0=200p
.func tb(n) {t0+ui*n}
* vpu about 100 mV under vdd, the low end of the replica's range
.param vpu_level={vdd-0.1}

* The supplies ramp from zero, because the operating point of the static
* decode is found only by gmin stepping.
Vdd vdd 0 PWL(0 0 50p {vdd})
Vpu vpu 0 PWL(0 0 50p {vpu_level})
* t0 and the vpu level as node voltages, for the checks in .control
Vtimebase timebase 0 {t0}
Vpulevel pulevel 0 {vpu_level}

* data 1011001110001010 from t0, then 0, and dprev one UI behind d
* d rises once more at t0+4.4n and dprev at t0+4.2n
Vd src_d 0 PWL(0 0 {tb(0)} 0 {tb(0)+tedge} {vdd} {tb(1)} {vdd} {tb(1)+tedge} 0
+ {tb(2)} 0 {tb(2)+tedge} {vdd} {tb(4)} {vdd} {tb(4)+tedge} 0 {tb(6)} 0 {tb(6)+tedge} {vdd}
+ {tb(9)} {vdd} {tb(9)+tedge} 0 {tb(12)} 0 {tb(12)+tedge} {vdd} {tb(13)} {vdd} {tb(13)+tedge} 0
+ {tb(14)} 0 {tb(14)+tedge} {vdd} {tb(15)} {vdd} {tb(15)+tedge} 0
+ {t0+4.4n} 0 {t0+4.4n+tedge} {vdd})
Vdprev src_dprev 0 PWL(0 0 {tb(1)} 0 {tb(1)+tedge} {vdd} {tb(2)} {vdd} {tb(2)+tedge} 0
+ {tb(3)} 0 {tb(3)+tedge} {vdd} {tb(5)} {vdd} {tb(5)+tedge} 0 {tb(7)} 0 {tb(7)+tedge} {vdd}
+ {tb(10)} {vdd} {tb(10)+tedge} 0 {tb(13)} 0 {tb(13)+tedge} {vdd} {tb(14)} {vdd} {tb(14)+tedge} 0
+ {tb(15)} 0 {tb(15)+tedge} {vdd} {tb(16)} {vdd} {tb(16)+tedge} 0
+ {t0+4.2n} 0 {t0+4.2n+tedge} {vdd})
Rd src_d d {rsrc}
Rdprev src_dprev dprev {rsrc}

* Modes in turn: write with the tap on, idle, read, idle, write with the tap
* off. The zq code is 1011101 (zq0 first), so g_pd1 and g_pd5 stay low.
Vwr src_wr 0 PWL(0 {vdd} {t0+2.2n} {vdd} {t0+2.25n} 0 {t0+3.8n} 0 {t0+3.85n} {vdd})
Vodt src_odt 0 PWL(0 0 {t0+2.7n} 0 {t0+2.75n} {vdd} {t0+3.4n} {vdd} {t0+3.45n} 0)
Vtap src_tap 0 PWL(0 {vdd} {t0+3.6n} {vdd} {t0+3.65n} 0)
Rwr src_wr wr_en {rsrc}
Rodt src_odt odt_en {rsrc}
Rtap src_tap tap_en {rsrc}
Rzq0 vdd zq0 {rsrc}
Rzq1 0 zq1 {rsrc}
Rzq2 vdd zq2 {rsrc}
Rzq3 vdd zq3 {rsrc}
Rzq4 vdd zq4 {rsrc}
Rzq5 0 zq5 {rsrc}
Rzq6 vdd zq6 {rsrc}

Xcode wr_en odt_en zq0 zq1 zq2 zq3 zq4 zq5 zq6 write pden0 pden1 pden2 pden3 pden4 pden5 pden6 vdd 0 pdcode
Xpre d write pden0 pden1 pden2 pden3 pden4 pden5 pden6 vpu
+ g_pu g_pd0 g_pd1 g_pd2 g_pd3 g_pd4 g_pd5 g_pd6 vdd 0 predrv
Xtap dprev write tap_en vpu g_tu g_td vdd 0 tapdrv

* The DQS pair's predrivers load write and the pden nets as in the slice. They
* toggle through the data bits and take their own vpu, so i(vpu) stays DQ's.
Vpust vpust 0 PWL(0 0 50p {vpu_level})
Vst src_st 0 PULSE(0 {vdd} {tb(0)} {tedge} {tedge} {ui-tedge} {2*ui})
Vsc src_sc 0 PULSE({vdd} 0 {tb(0)} {tedge} {tedge} {ui-tedge} {2*ui})
Rst src_st st {rsrc}
Rsc src_sc sc {rsrc}
Xpst st write pden0 pden1 pden2 pden3 pden4 pden5 pden6 vpust
+ gpu_st gpd0_st gpd1_st gpd2_st gpd3_st gpd4_st gpd5_st gpd6_st vdd 0 predrv
Xpsc sc write pden0 pden1 pden2 pden3 pden4 pden5 pden6 vpust
+ gpu_sc gpd0_sc gpd1_sc gpd2_sc gpd3_sc gpd4_sc gpd5_sc gpd6_sc vdd 0 predrv
Xtst gpu_st 0 0 gpd0_st gpd1_st gpd2_st gpd3_st gpd4_st gpd5_st gpd6_st pad_st vddq 0 txdrv
Xtsc gpu_sc 0 0 gpd0_sc gpd1_sc gpd2_sc gpd3_sc gpd4_sc gpd5_sc gpd6_sc pad_sc vddq 0 txdrv
Rterm_st pad_st 0 40
Rterm_sc pad_sc 0 40
Cpad_st pad_st 0 200f
Cpad_sc pad_sc 0 200f

* The next stage is the real one: txout at scale 1 and 16 legs on the pad,
* terminated by 40 ohm and the 200 fF of pad and ESD.
Vddq vddq 0 PWL(0 0 50p {vddq})
Xout g_pu g_tu g_td pad vddq 0 txout scale=1
Xlegs g_pd0 g_pd1 g_pd2 g_pd3 g_pd4 g_pd5 g_pd6 pad 0 pdleg legs=16
Rterm pad 0 40
Cpad pad 0 200f

.tran 1p {t0+4.8n} uic

.control
run
* uniform 1 ps steps, so that a sample time is an index
linearize v(wr_en) v(odt_en) v(write) v(pden6) v(d) v(dprev) v(g_pu) v(g_tu) v(g_td) v(g_pd0) v(g_pd1) v(g_pd5) v(g_pd6) v(timebase) v(vdd) v(pulevel) i(vpu)
let t0 = v(timebase)[0]
let full = vecmax(v(vdd))
let pu_level = v(pulevel)[0]
let half = full/2
let pu_half = pu_level/2

* delays from d, edges and overlap on the first rising and falling d
let td = t0 - 10e-12
meas tran pu_up trig v(d) val=$&half rise=1 td=$&td targ v(g_pu) val=$&pu_half rise=1 td=$&td
meas tran pd6_down trig v(d) val=$&half rise=1 td=$&td targ v(g_pd6) val=$&half fall=1 td=$&td
meas tran pd0_down trig v(d) val=$&half rise=1 td=$&td targ v(g_pd0) val=$&half fall=1 td=$&td
meas tran pu_down trig v(d) val=$&half fall=1 td=$&td targ v(g_pu) val=$&pu_half fall=1 td=$&td
meas tran pd6_up trig v(d) val=$&half fall=1 td=$&td targ v(g_pd6) val=$&half rise=1 td=$&td
meas tran pd0_up trig v(d) val=$&half fall=1 td=$&td targ v(g_pd0) val=$&half rise=1 td=$&td
let td = t0 + 115e-12
meas tran td_up trig v(dprev) val=$&half rise=1 td=$&td targ v(g_td) val=$&half rise=1 td=$&td
meas tran tu_down trig v(dprev) val=$&half rise=1 td=$&td targ v(g_tu) val=$&pu_half fall=1 td=$&td
let td = t0 + 240e-12
meas tran td_down trig v(dprev) val=$&half fall=1 td=$&td targ v(g_td) val=$&half fall=1 td=$&td
meas tran tu_up trig v(dprev) val=$&half fall=1 td=$&td targ v(g_tu) val=$&pu_half rise=1 td=$&td

let delays = vector(6)
let delays[0] = pu_up
let delays[1] = pu_down
let delays[2] = pd6_up
let delays[3] = pd6_down
let delays[4] = pd0_up
let delays[5] = pd0_down
let delay_min_ps = 1e12*vecmin(delays)
let delay_max_ps = 1e12*vecmax(delays)
let delay_mismatch_ps = delay_max_ps - delay_min_ps
let tap_delays = vector(4)
let tap_delays[0] = td_up
let tap_delays[1] = td_down
let tap_delays[2] = tu_up
let tap_delays[3] = tu_down
let tap_delay_min_ps = 1e12*vecmin(tap_delays)
let tap_delay_max_ps = 1e12*vecmax(tap_delays)

* crowbar: how long a leg stays above half swing after the pull-up gate
* has passed half of vpu, or the reverse, positive when they overlap
let overlaps = vector(4)
let overlaps[0] = pd6_down - pu_up
let overlaps[1] = pd0_down - pu_up
let overlaps[2] = pu_down - pd6_up
let overlaps[3] = pu_down - pd0_up
let overlap_ps = 1e12*vecmax(overlaps)
print delay_min_ps delay_max_ps delay_mismatch_ps tap_delay_min_ps tap_delay_max_ps overlap_ps

* 20 to 80% edges
let lo = 0.2*full
let hi = 0.8*full
let plo = 0.2*pu_level
let phi = 0.8*pu_level
let td = t0 - 10e-12
meas tran e_pu_r trig v(g_pu) val=$&plo rise=1 td=$&td targ v(g_pu) val=$&phi rise=1 td=$&td
meas tran e_pu_f trig v(g_pu) val=$&phi fall=1 td=$&td targ v(g_pu) val=$&plo fall=1 td=$&td
meas tran e_pd6_r trig v(g_pd6) val=$&lo rise=1 td=$&td targ v(g_pd6) val=$&hi rise=1 td=$&td
meas tran e_pd6_f trig v(g_pd6) val=$&hi fall=1 td=$&td targ v(g_pd6) val=$&lo fall=1 td=$&td
meas tran e_pd0_r trig v(g_pd0) val=$&lo rise=1 td=$&td targ v(g_pd0) val=$&hi rise=1 td=$&td
meas tran e_pd0_f trig v(g_pd0) val=$&hi fall=1 td=$&td targ v(g_pd0) val=$&lo fall=1 td=$&td
meas tran e_tu_r trig v(g_tu) val=$&plo rise=1 td=$&td targ v(g_tu) val=$&phi rise=1 td=$&td
meas tran e_tu_f trig v(g_tu) val=$&phi fall=1 td=$&td targ v(g_tu) val=$&plo fall=1 td=$&td
meas tran e_td_r trig v(g_td) val=$&lo rise=1 td=$&td targ v(g_td) val=$&hi rise=1 td=$&td
meas tran e_td_f trig v(g_td) val=$&hi fall=1 td=$&td targ v(g_td) val=$&lo fall=1 td=$&td
let edges = vector(10)
let edges[0] = e_pu_r
let edges[1] = e_pu_f
let edges[2] = e_pd6_r
let edges[3] = e_pd6_f
let edges[4] = e_pd0_r
let edges[5] = e_pd0_f
let edges[6] = e_tu_r
let edges[7] = e_tu_f
let edges[8] = e_td_r
let edges[9] = e_td_f
let edge_max_ps = 1e12*vecmax(edges)
let edge_pu_ps = 1e12*vecmax(edges[0,1])
let edge_pd6_ps = 1e12*vecmax(edges[2,3])
print edge_max_ps edge_pu_ps edge_pd6_ps

* write and pden6 from pdcode: delay from the mode input and 20 to 80% edge,
* write at the turn to idle and back, pden6 at the turn from idle to read
let td = t0 + 2e-9
meas tran write_fall trig v(wr_en) val=$&half fall=1 td=$&td targ v(write) val=$&half fall=1 td=$&td
meas tran e_write_f trig v(write) val=$&hi fall=1 td=$&td targ v(write) val=$&lo fall=1 td=$&td
let td = t0 + 2.5e-9
meas tran pden6_rise trig v(odt_en) val=$&half rise=1 td=$&td targ v(pden6) val=$&half rise=1 td=$&td
meas tran e_pden6_r trig v(pden6) val=$&lo rise=1 td=$&td targ v(pden6) val=$&hi rise=1 td=$&td
let td = t0 + 3.7e-9
meas tran write_rise trig v(wr_en) val=$&half rise=1 td=$&td targ v(write) val=$&half rise=1 td=$&td
meas tran e_write_r trig v(write) val=$&lo rise=1 td=$&td targ v(write) val=$&hi rise=1 td=$&td
let write_delay_fall_ps = 1e12*write_fall
let write_delay_rise_ps = 1e12*write_rise
let write_edge_fall_ps = 1e12*e_write_f
let write_edge_rise_ps = 1e12*e_write_r
let pden6_delay_ps = 1e12*pden6_rise
let pden6_edge_ps = 1e12*e_pden6_r
print write_delay_fall_ps write_delay_rise_ps write_edge_fall_ps write_edge_rise_ps pden6_delay_ps pden6_edge_ps

* gate charge drawn from vpu over the 16 write bits
let from = t0
let to = t0 + 2e-9
meas tran vpu_avg avg i(vpu) from=$&from to=$&to
let vpu_current_ua = -1e6*vpu_avg
print vpu_current_ua

* logic levels: bits, then idle, read, idle and write with the tap off
compose bits values 0 1 0 1 1 0 0 1 1 1 0 0 0 1 0 1 0
let logic_errors = 0
let n = 0
while n < 16
  let at = floor((t0 + 125e-12*n + 150e-12)/1e-12)
  let now = bits[n+1]
  let last = bits[n]
  let logic_errors = logic_errors + ((v(g_pu)[at] gt pu_half) ne now)
  let logic_errors = logic_errors + ((v(g_pd0)[at] gt half) ne (1 - now))
  let logic_errors = logic_errors + ((v(g_pd6)[at] gt half) ne (1 - now))
  let logic_errors = logic_errors + (v(g_pd1)[at] gt half) + (v(g_pd5)[at] gt half)
  let logic_errors = logic_errors + ((v(g_tu)[at] gt pu_half) ne (1 - last))
  let logic_errors = logic_errors + ((v(g_td)[at] gt half) ne last)
  let n = n + 1
end
* expected pu tu td pd0 pd1 pd5 pd6 at each check time
compose checks values 2.6e-9 0 0 0 0 0 0 0 3.1e-9 0 0 0 1 0 0 1 3.7e-9 0 0 0 0 0 0 0 4.1e-9 0 0 0 1 0 0 1 4.35e-9 0 0 0 1 0 0 1 4.6e-9 1 0 0 0 0 0 0
let c = 0
while c < 6
  let at = floor((t0 + checks[8*c])/1e-12)
  let logic_errors = logic_errors + ((v(g_pu)[at] gt pu_half) ne checks[8*c+1])
  let logic_errors = logic_errors + ((v(g_tu)[at] gt pu_half) ne checks[8*c+2])
  let logic_errors = logic_errors + ((v(g_td)[at] gt half) ne checks[8*c+3])
  let logic_errors = logic_errors + ((v(g_pd0)[at] gt half) ne checks[8*c+4])
  let logic_errors = logic_errors + ((v(g_pd1)[at] gt half) ne checks[8*c+5])
  let logic_errors = logic_errors + ((v(g_pd5)[at] gt half) ne checks[8*c+6])
  let logic_errors = logic_errors + ((v(g_pd6)[at] gt half) ne checks[8*c+7])
  let c = c + 1
end
print logic_errors
.endc
.end
