pdleg testbench: leg resistance by code at 100 and 200 mV

* supplies and code bits, each through 200 ohm
Vdd vdd 0 {vdd}
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Bg0 gs0 0 V = V(vdd)*V(sel0)
Bg1 gs1 0 V = V(vdd)*V(sel1)
Bg2 gs2 0 V = V(vdd)*V(sel2)
Bg3 gs3 0 V = V(vdd)*V(sel3)
Bg4 gs4 0 V = V(vdd)*V(sel4)
Bg5 gs5 0 V = V(vdd)*V(sel5)
Bg6 gs6 0 V = V(vdd)*V(sel6)
Rg0 gs0 g0 200
Rg1 gs1 g1 200
Rg2 gs2 g2 200
Rg3 gs3 g3 200
Rg4 gs4 g4 200
Rg5 gs5 g5 200
Rg6 gs6 g6 200

* one leg at each level, and the sixteen legs of txdrv at 100 mV
V100 p100 0 0.1
V200 p200 0 0.2
V16 p16 0 0.1
X100 g0 g1 g2 g3 g4 g5 g6 p100 0 pdleg legs=1
X200 g0 g1 g2 g3 g4 g5 g6 p200 0 pdleg legs=1
X16 g0 g1 g2 g3 g4 g5 g6 p16 0 pdleg legs=16

.control
let code = 0
let best = -1
let besterr = 1e9
let bestr100 = 0
let bestr200 = 0
let bestr16 = 0
let r100low = 0
let r100high = 0
while code < 128
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32) - 2*floor(code/64)
  let b6 = floor(code/64)
  alter vsel0 dc = $&b0
  alter vsel1 dc = $&b1
  alter vsel2 dc = $&b2
  alter vsel3 dc = $&b3
  alter vsel4 dc = $&b4
  alter vsel5 dc = $&b5
  alter vsel6 dc = $&b6
  op
  let r100 = 0.1/(-i(v100))
  let r200 = 0.2/(-i(v200))
  let r16 = 0.1/(-i(v16))
  if code = 32
    let r100low = r100
  end
  if code = 96
    let r100high = r100
  end
  let err = abs(r100 - 640)
  if err < besterr
    let besterr = err
    let best = code
    let bestr100 = r100
    let bestr200 = r200
    let bestr16 = r16
  end
  destroy all
  let code = code + 1
end

* A leg that never comes near 640 ohm is a failed run, not a result.
if besterr > 20
  echo "error: no code within 20 ohm of 640 ohm"
end
let lin = 100*(bestr200 - bestr100)/bestr100
let ratio16 = 16*bestr16/bestr100
echo "pdleg_code_640 = $&best"
echo "pdleg_r100_ohm = $&bestr100"
echo "pdleg_r200_ohm = $&bestr200"
echo "pdleg_change_pct = $&lin"
echo "pdleg_r16_ohm = $&bestr16"
echo "pdleg_ratio16 = $&ratio16"
echo "pdleg_r100_code32 = $&r100low"
echo "pdleg_r100_code96 = $&r100high"
.endc
.end
