#!/usr/bin/env python3
"""vref bench: settling after code writes, the current from VDDQ, and rxamp's kick during a read burst."""
import argparse
import concurrent.futures
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import numpy as np  # noqa: E402

import blockruns  # noqa: E402
import ngrun  # noqa: E402
from meas import prbs, wave  # noqa: E402

UI = 125e-12
DRAM_EDGE = 30e-12
KICK_CODE = blockruns.RX_VREF_CODE
# rxamp's power-up charge on vref decays for several time constants before the burst
KICK_IDLE = 40e-9
KICK_BITS = 160
KICK_AFTER = 2e-9
KICK_GRID = 1e-12
# The DQ corners are breakpoints, so a 10 ps maximum step only paces the flat stretches. At
# tt it gave the same largest move as 2 ps to 0.3 uV.
KICK_MAXIMUM = 10e-12
IDLE_SPAN = 5e-9


class VrefBenchError(RuntimeError):
    pass


def deck_includes(header, netlist):
    paths = [pathlib.Path(header)]
    paths += [pathlib.Path(netlist)] if netlist else [ROOT / "cells" / "vref.sp", ROOT / "cells" / "rxamp.sp"]
    for path in paths:
        if not path.is_file():
            raise VrefBenchError(f"no such file {path}")
    return paths


def burst_bits():
    """The lane's read data, PRBS7 from state 0x7F, which starts with six zeros and a one."""
    return prbs.prbs7(KICK_BITS)


def burst_window():
    """Start and end of the DQ burst (s), the end taken a little after its last bit."""
    return KICK_IDLE, KICK_IDLE + KICK_BITS * UI + KICK_AFTER


def kick_deck(includes, code=KICK_CODE):
    """rxamp on the vref cell at code, DQ at 0 V in idle, then a read burst of 200 mV with
    30 ps edges from the pad's 20 ohm."""
    start, stop = burst_window()
    points, level = [(0.0, 0)], 0
    for index, bit in enumerate(burst_bits() + [0]):
        time = start + index * UI
        if bit != level:
            points += [(time, level), (time + DRAM_EDGE, bit)]
            level = bit
    lines = ["vref bench: rxamp's kick on vref during a read burst from idle",
             *blockruns.include_lines(includes), "",
             *blockruns.RAMPED_SUPPLIES, blockruns.ladder_ic("xvref", code), "",
             *blockruns.static_bits("vc", code, 6, blockruns.SOURCE_OHM),
             "ven en 0 pwl(0 0 100p {vdd})",
             "* pad side: 40 ohm of channel and 40 ohm of termination",
             f"vdq dq_s 0 {blockruns.scaled_pwl(points, '0.2*vddq/0.5')}", "rdq dq_s dq 20",
             "xvref vc0 vc1 vc2 vc3 vc4 vc5 vref vref_oh vref_zq vddq 0 vref",
             "xrx dq vref en rxp rxn vdd 0 rxamp",
             "* four samplers' inputs", "crxp rxp 0 20f", "crxn rxn 0 20f", ""]
    lines += blockruns.tran_control(stop, ["v(dq)", "v(vref)"], KICK_GRID, KICK_MAXIMUM, uic=True,
                                    start=start - IDLE_SPAN)
    return "\n".join(lines)


def kick(data, vddq):
    """vref's largest move from its idle level during the burst, its peak to peak, and the
    number of DQ edges seen (V, V, count).

    The idle level is vref's mean over the last ns before the burst, and vref must have moved
    less than 20 uV over the idle span before it. The burst must show every edge it sends."""
    missing = {"time", "v(dq)", "v(vref)"} - set(data)
    if missing:
        raise VrefBenchError(f"the kick run wrote no {', '.join(sorted(missing))}")
    t, dq, vref = data["time"], data["v(dq)"], data["v(vref)"]
    start, stop = burst_window()
    if t[0] > start - IDLE_SPAN + 1e-12 or t[-1] < stop - 1e-12:
        raise VrefBenchError(f"the kick run covers {t[0] * 1e9:.2f} to {t[-1] * 1e9:.2f} ns, not the idle span "
                             f"and the burst ({(start - IDLE_SPAN) * 1e9:.2f} to {stop * 1e9:.2f} ns)")
    idle = (t >= start - 1e-9) & (t < start)
    level = float(np.mean(vref[idle]))
    drift = abs(float(np.interp(start, t, vref) - np.interp(start - IDLE_SPAN, t, vref)))
    if drift > 20e-6:
        raise VrefBenchError(f"vref still moves {drift * 1e6:.0f} uV in the {IDLE_SPAN * 1e9:g} ns before the burst")
    burst = (t >= start) & (t <= stop)
    high = dq[burst] > 0.1 * vddq / 0.5
    edges = int(np.count_nonzero(high[1:] != high[:-1]))
    bits = burst_bits() + [0]
    sent = sum(1 for earlier, later in zip([0] + bits, bits) if earlier != later)
    if edges != sent:
        raise VrefBenchError(f"DQ crosses the middle of its swing {edges} times in the burst, not {sent}")
    move = vref[burst] - level
    return float(np.max(np.abs(move))), float(np.ptp(vref[burst])), edges


def measure(header, netlist, folder, log=print):
    folder = pathlib.Path(folder).resolve()
    includes = deck_includes(header, netlist)
    values = blockruns.header_values(header)
    seconds = {}

    def timed(name, text):
        _, cpu = blockruns.run_deck(folder, name, text)
        seconds[name] = cpu
        log(f"{name}: {cpu:.1f} CPU s")

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(timed, "vref_settle", blockruns.vref_settle_deck(includes)),
                pool.submit(timed, "kick", kick_deck(includes))]
        for job in jobs:
            job.result()
    try:
        settle = blockruns.parse_vref_settle(wave.load(folder / "vref_settle" / "result.txt"))
        largest, swing, edges = kick(wave.load(folder / "kick" / "result.txt"), values["vddq"])
    except ValueError as error:
        raise VrefBenchError(str(error)) from None

    figures = {}
    steps = settle["steps"]
    two = [step for step in steps if abs(step["to"] - step["from"]) == 2]
    worst = max(two, key=lambda step: step["settle"])
    figures["two_step_settle_ns"] = worst["settle"] * 1e9
    for name, pair in (("full_up_settle_ns", (0, 63)), ("full_down_settle_ns", (63, 0))):
        found = [step for step in steps if (step["from"], step["to"]) == pair]
        if len(found) != 1:
            raise VrefBenchError(f"the settling run has no single jump from code {pair[0]} to {pair[1]}")
        figures[name] = found[0]["settle"] * 1e9
    figures["tau_ns"] = max(step["tau"] for step in steps if "tau" in step) * 1e9
    figures["quarter_step_mv"] = settle["quarter_step"] * 1e3
    figures["vddq_current_ma"] = settle["vddq_current"] * 1e3
    figures["kick_mv"] = largest * 1e3
    figures["kick_pkpk_mv"] = swing * 1e3
    figures["kick_edges"] = edges
    figures["cpu_seconds"] = sum(seconds.values())
    for step in steps:
        line = f"code {step['from']} to {step['to']}: {step['settle'] * 1e9:.2f} ns to a quarter step"
        if "tau" in step:
            line += f", time constant {step['tau'] * 1e9:.2f} ns"
        log(line)
    log(f"two-code step worst from code {worst['from']} to {worst['to']}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--run", help="run folder (default build/vref/CORNER)")
    args = parser.parse_args()
    folder, header, netlist = ngrun.bench_setup(args.run, ROOT / "build" / "vref" / args.corner, args.corner)

    def log(text):
        print(text, file=sys.stderr)
    try:
        figures = measure(header, netlist, folder, log)
    except (VrefBenchError, blockruns.BlockRunError, ngrun.SimulationError, ValueError, OSError) as error:
        sys.exit(f"vref: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
