driver testbench: write burst from idle through txdrv and the VPU replica

* ngrun params: cload=250f
* ngrun params tt: zq=62 vpu0=0.5805 ctl0=0.3880
* ngrun params ss: zq=82 vpu0=0.5713 ctl0=0.3707
* ngrun params ff: zq=48 vpu0=0.5884 ctl0=0.4020
.param ui=125p tw=40n nbits=128
.param tstop={tw+(nbits+4)*ui}
.param bit0={zq-2*floor(zq/2)} bit1={floor(zq/2)-2*floor(zq/4)} bit2={floor(zq/4)-2*floor(zq/8)}
.param bit3={floor(zq/8)-2*floor(zq/16)} bit4={floor(zq/16)-2*floor(zq/32)}
.param bit5={floor(zq/32)-2*floor(zq/64)} bit6={floor(zq/64)-2*floor(zq/128)}

* supplies
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}

* Neither the lanes nor the replica have an operating point that Newton finds without
* gmin stepping, so the run starts with uic. VPU, repamp's ctl and its integrator start
* at their operating point at the corner's ZQ code (vpu0 and ctl0 above), because the
* 750 pF of VPU would take hundreds of ns to charge. The other nodes start at zero and
* kick VPU by about 1.3 mV, which settles within 0.02 mV by 30 ns, so the burst starts
* at 40 ns and the deck fails if VPU still moves before it. The supplies and vref_oh get
* their .ic too, since uic takes a capacitor's start from the .ic of both its nodes.
.ic v(vdd)={vdd} v(vddq)={vddq} v(vref_oh)={0.4*vddq}
.ic v(vpu)={vpu0} v(xrep.xamp.ctl)={ctl0} v(xrep.xamp.zc)={ctl0}
Vtw twmark 0 {tw}

* static controls through 200 ohm
Ven ens 0 {vdd}
Ren ens en 200
Vtap taps 0 {vdd}
Rtap taps tap_en 200
Bz0 zs0 0 V = {vdd*bit0}
Bz1 zs1 0 V = {vdd*bit1}
Bz2 zs2 0 V = {vdd*bit2}
Bz3 zs3 0 V = {vdd*bit3}
Bz4 zs4 0 V = {vdd*bit4}
Bz5 zs5 0 V = {vdd*bit5}
Bz6 zs6 0 V = {vdd*bit6}
Rz0 zs0 zq0 200
Rz1 zs1 zq1 200
Rz2 zs2 zq2 200
Rz3 zs3 zq3 200
Rz4 zs4 zq4 200
Rz5 zs5 zq5 200
Rz6 zs6 zq6 200

* vref_oh from a 0.4 VDDQ divider
Roh_top vddq vref_oh 15k
Roh_bot vref_oh 0 10k
Coh vref_oh 0 1p

* replica closing VPU
Xrep vref_oh tap_en en zq0 zq1 zq2 zq3 zq4 zq5 zq6 vpu vdd vddq 0 replica

* PRBS7 (x^7 + x^6 + 1) at 8 Gb/s, and the DQS toggle
.model adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic=0)
.model flop1 d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic=1)
.model xor d_xor(rise_delay=1p fall_delay=1p)
.model and d_and(rise_delay=1p fall_delay=1p)
Vclk clka 0 pulse(0 {vdd} {ui/2} 10p 10p {ui/2-10p} {ui})
Vwr wra 0 pwl(0 0 {tw-10p} 0 {tw} {vdd})
Aclk [clka wra] [clk wrin] adc
Awr wrin clk null null wr nwr flop
Afb [q5 q6] fb xor
Aq0 fb clk null null q0 nq0 flop1
Aq1 q0 clk null null q1 nq1 flop
Aq2 q1 clk null null q2 nq2 flop1
Aq3 q2 clk null null q3 nq3 flop
Aq4 q3 clk null null q4 nq4 flop1
Aq5 q4 clk null null q5 nq5 flop
Aq6 q5 clk null null q6 nq6 flop1
Aqs nqs clk null null qs nqs flop

* gate controls, data q0 and previous bit q1
Apu [wr q0] pu and
Apd [wr nq0] pd and
Atu [wr nq1] tu and
Atd [wr q1] td and
Aput [wr qs] put and
Apdt [wr nqs] pdt and
Apuc [wr nqs] puc and
Apdc [wr qs] pdc and
Adac [pu pd tu td put pdt puc pdc q0 q1] [pua pda tua tda puta pdta puca pdca da dpa] dac

* bench gate drivers; the pull-up and tap pull-up stages run from vpu
.subckt benchgate in out rail vdd vss n=4 n1=2
Rin in x 150
Np1 y x vdd vdd pmos_lvt l=20n nfin=4 nf={n1} asej={4*n1*0.918e-15} adej={4*n1*0.918e-15} psej={4*n1*0.122e-6} pdej={4*n1*0.122e-6}
Nn1 y x vss vss nmos_lvt l=20n nfin=4 nf={n1} asej={4*n1*0.918e-15} adej={4*n1*0.918e-15} psej={4*n1*0.122e-6} pdej={4*n1*0.122e-6}
Np2 out y rail rail pmos_lvt l=20n nfin=4 nf={n} asej={4*n*0.918e-15} adej={4*n*0.918e-15} psej={4*n*0.122e-6} pdej={4*n*0.122e-6}
Nn2 out y vss vss nmos_lvt l=20n nfin=4 nf={n} asej={4*n*0.918e-15} adej={4*n*0.918e-15} psej={4*n*0.122e-6} pdej={4*n*0.122e-6}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_out out vss {cwire}
.ends benchgate

* rails of the pull-down gates carry the ZQ code
Bzr0 zr0 0 V = {vdd*bit0}
Bzr1 zr1 0 V = {vdd*bit1}
Bzr2 zr2 0 V = {vdd*bit2}
Bzr3 zr3 0 V = {vdd*bit3}
Bzr4 zr4 0 V = {vdd*bit4}
Bzr5 zr5 0 V = {vdd*bit5}
Bzr6 zr6 0 V = {vdd*bit6}

* one driver with its gate stages, pad, channel DC resistance and DRAM termination
.subckt benchlane pu pd tu td pad term vpu zr0 zr1 zr2 zr3 zr4 zr5 zr6 vdd vddq vss
Xgpu pu g_pu vpu vdd vss benchgate n=48 n1=12
Xgtu tu g_tu vpu vdd vss benchgate n=2
Xgtd td g_td vdd vdd vss benchgate n=2
Xg0 pd g_pd0 zr0 vdd vss benchgate n=1
Xg1 pd g_pd1 zr1 vdd vss benchgate n=1
Xg2 pd g_pd2 zr2 vdd vss benchgate n=1
Xg3 pd g_pd3 zr3 vdd vss benchgate n=2
Xg4 pd g_pd4 zr4 vdd vss benchgate n=4
Xg5 pd g_pd5 zr5 vdd vss benchgate n=8 n1=2
Xg6 pd g_pd6 zr6 vdd vss benchgate n=16 n1=4
Xdrv g_pu g_tu g_td g_pd0 g_pd1 g_pd2 g_pd3 g_pd4 g_pd5 g_pd6 pad vddq vss txdrv
Xesd pad vddq vss esd
Rch pad term 3
Rterm term vss 40
Cterm term vss {cload}
.ends benchlane

* DQ with the tap, and the DQS pair with the tap off
Xdq pua pda tua tda pad term vpu zr0 zr1 zr2 zr3 zr4 zr5 zr6 vdd vddq 0 benchlane
Xdqst puta pdta 0 0 padt termt vpu zr0 zr1 zr2 zr3 zr4 zr5 zr6 vdd vddq 0 benchlane
Xdqsc puca pdca 0 0 padc termc vpu zr0 zr1 zr2 zr3 zr4 zr5 zr6 vdd vddq 0 benchlane

.tran 1p {tstop} 0 2p uic

.control
run
* latency from the first data edge of the burst to the termination
let tw = v(twmark)[0]
let before = tw - 0.1n
let settled = tw - 10n
let after = tw + 16.5n
meas tran latency trig v(pua) val=0.35 rise=1 td=$&tw targ v(term) val=0.1 rise=1 td=$&tw
meas tran vpu_idle find v(vpu) at=$&before
meas tran vpu_max max v(vpu) from=$&before to=$&after
meas tran vpu_min min v(vpu) from=$&before to=$&after
meas tran vdd_now find v(vdd) at=$&before
meas tran vpu_start max v(vpu) from=$&settled to=$&before
meas tran vpu_start_min min v(vpu) from=$&settled to=$&before
if latency < 10p
  echo "error: latency not found"
end
* VPU must hold still before the burst, or vpu0 no longer fits the cell
let idle_drift = 1000*(vpu_start - vpu_start_min)
echo "vpu_idle_drift_mv = $&idle_drift"
if idle_drift > 0.05
  echo "error: VPU drifts by $&idle_drift mV before the burst"
end
let headroom = 1000*(vdd_now - vpu_max)
let excursion = 1000*(vpu_max - vpu_min)
let vpu_mv = 1000*vpu_idle
let lat_ps = 1e12*latency
echo "vpu_mv = $&vpu_mv"
echo "vpu_headroom_mv = $&headroom"
echo "vpu_excursion_mv = $&excursion"
echo "latency_ps = $&lat_ps"

* sort the bits by the data bit and the one before it
linearize v(term) v(da) v(dpa)
let nb = 128
let step = time[1]-time[0]
let n = 0
let sum11 = 0
let sum01 = 0
let sum00 = 0
let sum10 = 0
let n11 = 0
let n01 = 0
let n00 = 0
let n10 = 0
let lo = 1
let hi = 0
let first11 = -1
while n < nb
  let tbit = tran1.tw + 67.5p + n*125p
  let ib = floor((tbit + 40p)/step)
  let ip = floor((tbit + 15p + tran1.latency + 0.75*125p)/step)
  let dd = v(da)[ib]
  let dp = v(dpa)[ib]
  if n = 0
    let dp = 0
  end
  let level = v(term)[ip]
  if dd > 0.35
    if dp > 0.35
      let sum11 = sum11 + level
      let n11 = n11 + 1
      if first11 < 0
        let first11 = n
      end
      if level < lo
        let lo = level
      end
      if level > hi
        let hi = level
      end
    else
      let sum01 = sum01 + level
      let n01 = n01 + 1
    end
  else
    if dp > 0.35
      let sum10 = sum10 + level
      let n10 = n10 + 1
    else
      let sum00 = sum00 + level
      let n00 = n00 + 1
    end
  end
  let n = n + 1
end
if n11 < 20
  echo "error: too few repeated ones in the burst"
end
let rep1 = sum11/n11
let tr1 = sum01/n01
let rep0 = sum00/n00
let tr0 = sum10/n10
let deemph = 20*log10((rep1-rep0)/(tr1-tr0))
let lo_mv = 1000*lo
let hi_mv = 1000*hi
let worst = hi_mv
if (200 - lo_mv) > (hi_mv - 200)
  let worst = lo_mv
end
let rep1_mv = 1000*rep1
let tr1_mv = 1000*tr1
let rep0_mv = 1000*rep0
let tr0_mv = 1000*tr0
echo "high_level_mv = $&worst"
echo "high_level_min_mv = $&lo_mv"
echo "high_level_max_mv = $&hi_mv"
echo "repeated_ones = $&n11"
echo "first_repeated_one_bit = $&first11"
echo "level_11_mv = $&rep1_mv"
echo "level_01_mv = $&tr1_mv"
echo "level_00_mv = $&rep0_mv"
echo "level_10_mv = $&tr0_mv"
echo "deemphasis_db = $&deemph"
.endc
.end
