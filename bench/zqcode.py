#!/usr/bin/env python3
"""ZQ code search on the transistor zqcal, run the way the sequencer will run it.

Each search starts at the mid code and moves one step per compare until the comparator
has changed its answer twice. The code register takes the step of every compare, the
last one included, so a search ends one step past the code of its second change. The
search runs with swap low (A) and high (B) and the two codes are combined as
resistances, round(2 A B / (A + B)), because a code is a conductance.
"""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngrun  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["pdleg", "zqcmp", "vref", "zqcal"]
MID_CODE = 64
MAX_CODE = 127
# 320 word clocks at 4 word clocks a compare
MAX_COMPARES = 80
RESULT = re.compile(r"^(zq_\w+) = (\S+)$")
TRACE = re.compile(r"^zq_trace (\d) (\d+) (\d)$")

DECK = """zq code search
.include {header}
{includes}

Vdd vdd 0 {{vdd}}
Vq vddq 0 {{vddq}}

* code bits and swap as CMOS levels through 150 ohm
{bits}
Vswap swapsrc 0 dc 0
Rswap swapsrc swap 150

* one clock edge 200 ps into each short run
Vclk clksrc 0 pulse(0 {{vdd}} 200p 20p 20p 1n 2n)
Rclk clksrc clk 150

Rzq zqpad vddq {{rzq}}
Cpad zqpad 0 200f
Xvref 0 0 0 0 0 0 vref vref_oh vref_zq vddq 0 vref
Xzq zq0 zq1 zq2 zq3 zq4 zq5 zq6 zqpad vref_zq swap clk cmp vdd 0 zqcal
Ccmp cmp 0 1f

* Every operating point here starts in gmin stepping, which now and then meets a
* singular matrix at a device's internal node. A 1 Tohm shunt on each node avoids that
* and carries under 1 pA.
.option rshunt=1e12

.control
save v(cmp) v(zqpad) v(vdd)
* every vector that outlives a run is made here, in the constant plot
let vddv = 0
let codes = vector(2)
let done = vector(2)
let search = 0
let swapv = 0
let code = 0
let previous = 0
let toggles = 0
let compares = 0
let bit = 0
let high = 0
let above = 0
let step = 0
let cmpv = 0
let pad = 0
op
let vddv = v(vdd)
destroy all
while search < 2
  let swapv = search*vddv
  alter vswap dc = $&swapv
  let code = {mid}
  let previous = 0
  let toggles = 0
  let compares = 0
  while compares < {max_compares}
{set_bits}
    tran 5p 900p
    meas tran cmpfound find v(cmp) at=880p
    let cmpv = cmpfound
    let high = 0
    if cmpv > vddv/2
      let high = 1
    end
    echo "zq_trace $&search $&code $&high"
    let above = high
    if search = 1
      let above = 1 - high
    end
    let step = 2*above - 1
    if previous <> 0
      if step <> previous
        let toggles = toggles + 1
      end
    end
    let previous = step
    let code = code + step
    if code > {max_code}
      let code = {max_code}
    end
    if code < 0
      let code = 0
    end
    let compares = compares + 1
    destroy all
    if toggles = 2
      break
    end
  end
  let codes[search] = code
  let done[search] = toggles
  let search = search + 1
  if toggles < 2
    break
  end
end

* combine only two finished searches, the pad is then read at the combined code
let code_a = codes[0]
let code_b = codes[1]
let code = -1
if done[0] = 2
  if done[1] = 2
    let code = floor(2*code_a*code_b/(code_a + code_b) + 0.5)
{set_bits}
    op
    let pad = v(zqpad)
  end
end
let toggles_a = done[0]
let toggles_b = done[1]
echo "zq_code_a = $&code_a"
echo "zq_code_b = $&code_b"
echo "zq_code = $&code"
echo "zq_pad_mv = $&pad"
echo "zq_toggles_a = $&toggles_a"
echo "zq_toggles_b = $&toggles_b"
.endc
.end
"""


def combine(code_a, code_b):
    """Combine the two searches as resistances and round to a code."""
    if code_a <= 0 or code_b <= 0:
        raise ValueError(f"zq codes must be positive, got {code_a} and {code_b}")
    return int(2 * code_a * code_b / (code_a + code_b) + 0.5)


def write_deck(header, cells):
    includes = "\n".join(f".include {pathlib.Path(cell).resolve()}" for cell in cells)
    bits = "\n".join(f"Vb{k} b{k} 0 dc 0\nRb{k} b{k} zq{k} 150" for k in range(7))
    set_bits = "\n".join(
        f"    let bit = vddv*(floor(code/{2**k}) - 2*floor(code/{2**(k + 1)}))\n"
        f"    alter vb{k} dc = $&bit" for k in range(7))
    return DECK.format(header=pathlib.Path(header).resolve(), includes=includes, bits=bits,
                       set_bits=set_bits, mid=MID_CODE, max_code=MAX_CODE,
                       max_compares=MAX_COMPARES)


def parse(text):
    """Read the search's trace and results from the ngspice log; anything missing fails."""
    values = {}
    trace = []
    for line in text.splitlines():
        line = line.strip()
        match = RESULT.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"zqcode: cannot read {line!r}") from None
        elif line.startswith("zq_trace"):
            match = TRACE.match(line)
            if not match:
                raise ValueError(f"zqcode: cannot read {line!r}")
            trace.append(tuple(int(field) for field in match.groups()))
    names = ["zq_code_a", "zq_code_b", "zq_code", "zq_pad_mv", "zq_toggles_a", "zq_toggles_b"]
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"zqcode: no {', '.join(missing)} in the ngspice log")
    if not trace:
        raise ValueError("zqcode: the ngspice log holds no compare")

    result = {
        "code_a": int(values["zq_code_a"]),
        "code_b": int(values["zq_code_b"]),
        "code": int(values["zq_code"]),
        # ngspice echoes the pad in volts
        "pad_mv": 1e3 * values["zq_pad_mv"],
        "compares_a": sum(1 for search, _, _ in trace if search == 0),
        "compares_b": sum(1 for search, _, _ in trace if search == 1),
        "trace": trace,
    }
    for search, label in ((0, "a"), (1, "b")):
        if values[f"zq_toggles_{label}"] < 2:
            code = result[f"code_{label}"]
            state = "pinned at code 127" if code == MAX_CODE else f"ended at code {code}"
            raise RuntimeError(f"zqcode: search {label.upper()} timed out after "
                               f"{MAX_COMPARES} compares, {state}")
    if result["code"] != combine(result["code_a"], result["code_b"]):
        raise RuntimeError(f"zqcode: ngspice combined {result['code_a']} and {result['code_b']} "
                           f"into {result['code']}, expected "
                           f"{combine(result['code_a'], result['code_b'])}")
    return result


def find_code(header, cells, run_dir):
    """Run both searches on the transistor zqcal at the corner of header.

    header: a corner header (models, .temp, .param vdd vddq rscale cscale rzq cwire).
    cells: cell files to include (pdleg, zqcmp, vref and zqcal).
    run_dir: a folder of its own. Returns code_a, code_b, code, pad_mv and the trace.
    """
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if not pathlib.Path(header).is_file():
        raise FileNotFoundError(f"zqcode: no header {header}")
    for cell in cells:
        if not pathlib.Path(cell).is_file():
            raise FileNotFoundError(f"zqcode: no cell file {cell}")
    (run_dir / "zqcode.sp").write_text(write_deck(header, cells))
    ngrun.write_spiceinit(run_dir)
    return parse(ngrun.run("zqcode.sp", run_dir, timeout=600))


def self_test():
    """Known answers for the parts that do not need ngspice."""
    assert combine(60, 70) == 65 and combine(70, 60) == 65
    assert combine(64, 64) == 64
    assert combine(40, 80) == 53 and combine(80, 40) == 53
    good = "\n".join(["zq_trace 0 64 1", "zq_trace 1 64 0", "zq_code_a = 66", "zq_code_b = 62",
                      "zq_code = 64", "zq_pad_mv = 1.05e-01", "zq_toggles_a = 2",
                      "zq_toggles_b = 2"])
    result = parse(good)
    assert (result["code_a"], result["code_b"], result["code"]) == (66, 62, 64)
    assert abs(result["pad_mv"] - 105.0) < 1e-9
    for bad in (good.replace("zq_code_b = 62\n", ""),
                good.replace("zq_code = 64", "zq_code = 6x4"),
                good.replace("zq_trace 0 64 1", "zq_trace 0 sixty 1"),
                good.replace("zq_code = 64", "zq_code = 63"),
                good.replace("zq_toggles_b = 2", "zq_toggles_b = 1"),
                "\n".join(line for line in good.splitlines() if not line.startswith("zq_trace"))):
        try:
            parse(bad)
        except (ValueError, RuntimeError):
            continue
        raise AssertionError(f"parse accepted a broken log:\n{bad}")
    print("zqcode self-test passed")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", help="corner of the locked limits")
    parser.add_argument("--temp", type=float, help="temperature instead of the corner's own")
    parser.add_argument("--header", help="use this corner header instead of --corner")
    parser.add_argument("-c", "--cell", action="append", help="cell file (default: the zqcal set)")
    parser.add_argument("--run", help="run folder (default build/run/zqcode-CORNER)")
    parser.add_argument("--self-test", action="store_true", help="check combine and parse only")
    args = parser.parse_args()
    if args.self_test:
        self_test()
        return

    run_dir = pathlib.Path(args.run or ROOT / "build" / "run" / f"zqcode-{args.corner}")
    run_dir.mkdir(parents=True, exist_ok=True)
    header = args.header
    if header is None:
        header = run_dir / "header.sp"
        header.write_text(ngrun.corner_header(args.corner, args.temp))
    cells = args.cell or [ROOT / "cells" / f"{name}.sp" for name in CELLS]
    try:
        result = find_code(header, cells, run_dir)
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        sys.exit(str(error))
    print(f"zq_code_a = {result['code_a']}")
    print(f"zq_code_b = {result['code_b']}")
    print(f"zq_code = {result['code']}")
    print(f"zq_pad_mv = {result['pad_mv']:.3f}")
    print(f"zq_compares = {result['compares_a'] + result['compares_b']}")


if __name__ == "__main__":
    main()
