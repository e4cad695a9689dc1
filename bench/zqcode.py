#!/usr/bin/env python3
"""ZQ code at one corner: zqcal's legs, comparator and vref_zq tap in ngspice, the search on the model."""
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
import mismatch  # noqa: E402
import model  # noqa: E402
import ngrun  # noqa: E402
import status  # noqa: E402
from meas import wave  # noqa: E402

# The model's ZQ pad divides leg_ohm by ten, so the file holds ten times the resistance of
# zqcal's leg set as measured, whatever its leg count.
MODEL_ZQ_LEGS = 10
LEG_VOLTAGE = 0.1
LEG_START = 4e-9
LEG_INTERVAL = 0.5e-9
CODE_OHM = 200                 # logic output driving a code bit
CONTROL_OHM = 150              # logic output driving swap and clk

# comparator ramps, wide enough for the offset and the vref_zq tap under mismatch
RAMP_CLOCK = 1e-9
RAMP_SPAN = 12e-3
RAMP_CLOCKS = 36
RAMP_SETTLE = 0.9 * RAMP_CLOCK
# A 6 ps maximum step moved no trip against 5 ps in 31 runs (the zq corners, the driver points
# and 16 mismatch seeds). From 10 ps up the runs ended in a timestep too small as the latch
# regenerated, so the step stays well short of that.
RAMP_MAXIMUM = 6e-12
COMPARATOR_RUNS = 3

PARAMETERS = [("vdd", 1), ("vddq", 1), ("temp", 1), ("rzq", 1), ("leg_ohm", 128),
              ("vref_zq", 1), ("zq_offset", 1)]
FIGURES = ["zq_finished", "zq_code", "zq_code_a", "zq_code_b", "zq_timeout", "zq_range", "zq_status",
           "zq_word_clocks", "zq_compares", "zq_rzq_ohm"]
WORKERS = 2


class ZqError(RuntimeError):
    pass


# Decks

def deck_includes(header, netlist, parent="zqcal"):
    """Header, leaf cells and one parent cell, with a mismatched netlist first so that its
    seed holds."""
    paths = [pathlib.Path(header)]
    paths += [pathlib.Path(netlist)] if netlist else [ROOT / "cells" / f"{leaf}.sp" for leaf in blockruns.LEAVES]
    paths.append(ROOT / "cells" / f"{parent}.sp")
    for path in paths:
        if not path.is_file():
            raise ZqError(f"no such file {path}")
    return mismatch.ordered_includes(paths, netlist)


def control(lines, seeded):
    """A deck's control block, echoing the seed in use when the netlist carries mismatch."""
    if not seeded:
        return lines
    start = lines.index(".control")
    return lines[:start + 1] + [mismatch.SEED_ECHO] + lines[start + 1:]


def supplies():
    return ["vsup_vdd vdd 0 pwl(0 0 100p {vdd})", "vsup_vddq vddq 0 pwl(0 0 100p {vddq})",
            ".ic v(vref_oh)={0.4*vddq} v(vref_zq)={4/19*vddq}"]


def leg_deck(includes, seeded=False):
    """zqcal's legs at 100 mV, the code counting up from 0 to 127 in one transient, with the
    comparator idle. An operating point would need gmin stepping at the latch."""
    lines = ["zqcode: zqcal legs by code at 100 mV", *blockruns.include_lines(includes), "", *supplies(), ""]
    lines.append("* code bits from the logic")
    for bit in range(7):
        changes = [(LEG_START + code * LEG_INTERVAL, (code >> bit) & 1) for code in range(128)]
        points = blockruns.edge_points(changes, blockruns.BENCH_EDGE)
        lines += [f"vg{bit} g{bit}_s 0 {blockruns.scaled_pwl(points, 'vdd')}",
                  f"rg{bit} g{bit}_s g{bit} {CODE_OHM}"]
    lines += ["* comparator idle", "vswap swap_s 0 0", f"rswap swap_s swap {CONTROL_OHM}",
              "vclk clk_s 0 0", f"rclk clk_s clk {CONTROL_OHM}",
              *blockruns.fixed_taps(includes),
              f"vpad zqpad 0 pwl(0 0 100p {LEG_VOLTAGE})",
              "xzq g0 g1 g2 g3 g4 g5 g6 zqpad vref_zq swap clk cmp vdd 0 zqcal",
              "* logic input", "ccmp cmp 0 1f", "",
              "* Some trapezoidal damping, because the plain rule leaves the pad current ringing",
              "* by 15 nA from step to step, which the settling check of the off code sees. Gear",
              "* integration stopped at power-up with one seed of mismatch.",
              ".options xmu=0.45", ""]
    stop = LEG_START + 128 * LEG_INTERVAL
    lines += control(blockruns.tran_control(stop, ["i(vpad)"], 1e-12, 20e-12, uic=True), seeded)
    return "\n".join(lines)


def leg_table(data):
    """leg_ohm by code: ten times the leg set's resistance at the end of each code's interval."""
    ends = LEG_START + (np.arange(128) + 1) * LEG_INTERVAL - 5e-12
    current = blockruns.sample_settled(data["time"], -data["i(vpad)"], ends, 100e-12, 1e-9,
                                       "the leg current", share=1e-3)
    return [MODEL_ZQ_LEGS * value for value in blockruns.leg_resistance(list(current), LEG_VOLTAGE)]


def comparator_deck(includes, seeded=False, centres=(0.0, 0.0)):
    """zqcal on a slow pad ramp through its 50 ohm source, up with swap low and up again with
    swap high, legs off. Each ramp spans RAMP_SPAN either side of 4/19 VDDQ plus its centre.
    Returns the deck and the time swap rises."""
    ramp = RAMP_CLOCKS * RAMP_CLOCK
    start = 2e-9
    second = start + ramp + 2e-9
    pad = [(0, 0, -1), (start, 0, -1), (start + ramp, 0, 1), (start + ramp + 0.1e-9, 1, -1),
           (second, 1, -1), (second + ramp, 1, 1)]
    body = " ".join(f"{t * 1e12:.0f}p {{vz+{centres[which]:.6g}+{level}*{RAMP_SPAN}}}"
                    for t, which, level in pad)
    stop = second + ramp + RAMP_CLOCK
    swap_time = second - 1e-9
    high = RAMP_CLOCK / 2 - 20e-12
    lines = ["zqcode: zqcal trip points on a slow pad ramp", *blockruns.include_lines(includes), "",
             *supplies(), ".param vz={4/19*vddq}", "",
             f"vpad padsrc 0 pwl({body})", "rpad padsrc zqpad 50", "cpad zqpad 0 200f",
             f"vswap swap_s 0 pwl(0 0 {swap_time * 1e12:.0f}p 0 {swap_time * 1e12 + 20:.0f}p {{vdd}})",
             f"rswap swap_s swap {CONTROL_OHM}",
             f"vclk clk_s 0 pulse(0 {{vdd}} 1n 20p 20p {high * 1e12:.0f}p {RAMP_CLOCK * 1e12:.0f}p)",
             f"rclk clk_s clk {CONTROL_OHM}",
             "* legs off", "vcode code_s 0 0",
             *[f"rg{bit} code_s g{bit} {CODE_OHM}" for bit in range(7)],
             *blockruns.fixed_taps(includes),
             "xzq g0 g1 g2 g3 g4 g5 g6 zqpad vref_zq swap clk cmp vdd 0 zqcal",
             "* logic input", "ccmp cmp 0 1f", ""]
    probes = ["v(clk)", "v(cmp)", "v(zqpad)", "v(vref_zq)"]
    lines += control(blockruns.tran_control(stop, probes, 5e-12, RAMP_MAXIMUM, uic=True), seeded)
    return "\n".join(lines), swap_time


def ramp_trip(difference, decided, first):
    """Trip point of one rising ramp, or the side on which it lies outside the ramp: returns
    (trip, 0), or (None, +1) when every decision is the first one, (None, -1) when none is."""
    decided = np.asarray(decided)
    if len(decided) >= 2 and np.all(decided == first):
        return None, 1
    if len(decided) >= 2 and np.all(decided != first):
        return None, -1
    return blockruns.trip_point(difference, decided, first), 0


def comparator_trips(data, swap_time, vdd, centres=(0.0, 0.0), span=RAMP_SPAN):
    """The two ramps' trips in pad - vref_zq, each as ramp_trip() gives it.

    With swap low cmp = (pad - vref_zq + offset > 0) rises at pad = vref_zq - offset, and with
    swap high cmp = (vref_zq - pad + offset > 0) falls at pad = vref_zq + offset."""
    t = data["time"]
    rising, decided = blockruns.decisions(t, data["v(clk)"], data["v(cmp)"], vdd / 2, RAMP_SETTLE)
    difference = np.interp(rising, t, data["v(zqpad)"]) - np.interp(rising, t, data["v(vref_zq)"])
    trips = []
    # the first ramp starts 2 ns in, after the supplies and the latch have settled
    for (low, high, first), centre in zip(((2e-9, swap_time, 0), (swap_time + RAMP_CLOCK, t[-1], 1)), centres):
        pick = (rising > low) & (rising < high) & (np.abs(difference - centre) < span)
        trips.append(ramp_trip(difference[pick], decided[pick], first))
    return trips


def comparator_offset(data, swap_time, vdd, centres=(0.0, 0.0), span=RAMP_SPAN):
    """zq_offset as the model reads it: half the distance between the two trips, so the
    ramp's own lag cancels."""
    trips = comparator_trips(data, swap_time, vdd, centres, span)
    for (trip, side), name in zip(trips, ("swap low", "swap high")):
        if trip is None:
            raise ValueError(f"the {name} trip lies {'above' if side > 0 else 'below'} its ramp")
    return 0.5 * (trips[1][0] - trips[0][0])


def taps_deck(includes, seeded=False):
    lines = ["zqcode: the vref cell's fixed taps", *blockruns.include_lines(includes), "",
             "vsup_vddq vddq 0 {vddq}", *blockruns.fixed_taps(includes), ".control"]
    if seeded:
        lines.append(mismatch.SEED_ECHO)
    lines += ["op", "echo \"fixed_taps $&v(vref_oh) $&v(vref_zq)\"", ".endc", ".end", ""]
    return "\n".join(lines)


# Parameter file

def write_zq_params(path, tables, comments=()):
    """The ZQ parameter file, 'name count values' a line, in the model's order."""
    for name, count in PARAMETERS:
        values = tables.get(name)
        if values is None:
            raise ZqError(f"no {name}")
        if len(values) != count:
            raise ZqError(f"{name} has {len(values)} values, not {count}")
        if not all(np.isfinite(values)):
            raise ZqError(f"{name} holds a value that is not a finite number")
    extra = set(tables) - {name for name, _ in PARAMETERS}
    if extra:
        raise ZqError(f"unknown {', '.join(sorted(extra))}")
    lines = [f"# {line}" for line in comments]
    for name, _ in PARAMETERS:
        lines.append(f"{name} {len(tables[name])} " + " ".join(f"{float(value):.9g}" for value in tables[name]))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return pathlib.Path(path)


def zq_figures(text):
    """The zq case's figures; a flag, DONE clear, an unfinished search or a code out of range fails."""
    figures = model.parse(text, FIGURES)
    for name in ("zq_code", "zq_code_a", "zq_code_b"):
        value = figures[name]
        if value != int(value) or not 0 <= value <= 127:
            raise ZqError(f"{name} = {value:g} is not a code")
    if figures["zq_finished"] != 1:
        raise ZqError("the ZQ command did not finish")
    try:
        flags = status.names(figures["zq_status"])
    except ValueError as error:
        raise ZqError(f"zq_status: {error}") from None

    # A ZQ command clears STATUS and trains no strobe, so a clipped window here fails as well.
    failures, warnings = status.split(flags, finished=True)
    if figures["zq_timeout"] or figures["zq_range"] or failures or warnings:
        raise ZqError(f"the ZQ command ended with flags: timeout {figures['zq_timeout']:.0f}, "
                      f"range {figures['zq_range']:.0f}, status {status.text(failures + warnings)}")
    return figures


# The runs

def run_deck(folder, name, text, seed):
    where = pathlib.Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    ngrun.write_spiceinit(where)
    (where / "deck.sp").write_text(text)
    log = ngrun.run("deck.sp", where)
    if seed is not None:
        mismatch.check_seed(log, seed)
    return log, ngrun.child_seconds(where)


def shifted_offset(folder, includes, seeded, vdd, timed):
    """The offset from the comparator run, rerun with a ramp moved by 1.5 spans toward a trip
    that lay outside it. The deck differs only in its pad source, so every rerun draws the
    same mismatch."""
    centres = [0.0, 0.0]
    name = "comparator"
    for run in range(COMPARATOR_RUNS):
        if run:
            name = f"comparator{run + 1}"
            text, _ = comparator_deck(includes, seeded, tuple(centres))
            timed(name, text)
        _, swap_time = comparator_deck(includes, seeded, tuple(centres))
        data = wave.load(pathlib.Path(folder) / name / "result.txt")
        trips = comparator_trips(data, swap_time, vdd, tuple(centres))
        if all(side == 0 for _, side in trips):
            return 0.5 * (trips[1][0] - trips[0][0])
        for index, (_, side) in enumerate(trips):
            centres[index] += 1.5 * RAMP_SPAN * side
    raise ValueError(f"no comparator trip within {COMPARATOR_RUNS} ramps of each swap state")


def calibrate(header, netlist, folder, log=print):
    """ZQ calibration at the corner of header on the cells of netlist (None: cells/), in folder.

    zqcal's legs by code, its comparator's offset and the vref_zq tap come from ngspice, and
    the logic's ZQ command runs on the model with them. Returns the model's figures with the
    parameter file and the CPU seconds of ngspice; raises on any failure or ZQ flag."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    values = blockruns.header_values(header)
    if "rzq" not in values:
        raise ZqError(f"{header}: no rzq")
    includes = deck_includes(header, netlist)
    seed = mismatch.netlist_seed(netlist)
    seeded = seed is not None
    seconds = {}

    def timed(name, text):
        text_log, cpu = run_deck(folder, name, text, seed)
        seconds[name] = cpu
        log(f"zq {name}: {cpu:.1f} CPU s")
        return text_log

    pool = concurrent.futures.ThreadPoolExecutor(WORKERS)
    try:
        jobs = {"legs": pool.submit(timed, "legs", leg_deck(includes, seeded)),
                "comparator": pool.submit(timed, "comparator", comparator_deck(includes, seeded)[0])}
        taps_log = timed("taps", taps_deck(includes, seeded))
        jobs["legs"].result()
        jobs["comparator"].result()
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()

    try:
        legs = leg_table(wave.load(folder / "legs" / "result.txt"))
        offset = shifted_offset(folder, includes, seeded, values["vdd"], timed)
    except (ValueError, KeyError) as error:
        raise ZqError(f"cannot read a ZQ run: {error}") from None
    taps = blockruns.echoed(taps_log, "fixed_taps", 2)
    if len(taps) != 1:
        raise ZqError("the fixed taps were not printed once")
    vref_zq = taps[0][1]
    tables = {"vdd": [values["vdd"]], "vddq": [values["vddq"]], "temp": [values["temp"]],
              "rzq": [values["rzq"]], "leg_ohm": legs, "vref_zq": [vref_zq], "zq_offset": [offset]}
    comments = [f"pumdq ZQ parameters: vdd {values['vdd']:g} V, vddq {values['vddq']:g} V, "
                f"{values['temp']:g} C, rscale {values['rscale']:g}, rzq {values['rzq']:g} ohm",
                f"cells: {netlist or 'cells/*.sp'}" + (f", mismatch seed {seed}" if seeded else ""),
                f"leg_ohm: {MODEL_ZQ_LEGS} times zqcal's legs at {LEG_VOLTAGE * 1e3:.0f} mV (legs run, "
                f"{seconds['legs']:.1f} CPU s)",
                f"zq_offset: zqcal on pad ramps with swap low and high (comparator runs, "
                f"{sum(cpu for name, cpu in seconds.items() if name.startswith('comparator')):.1f} CPU s)",
                f"vref_zq: the vref cell's fixed taps at their operating point (taps run, {seconds['taps']:.1f} CPU s)"]
    params = write_zq_params(folder / "zq.params", tables, comments)
    log(f"zq: vref_zq {vref_zq * 1e3:.2f} mV, comparator offset {offset * 1e3:+.2f} mV")

    binary = model.build(folder / "model")
    figures = zq_figures(model.run(binary, params, "zq", folder / "model"))
    code = int(figures["zq_code"])
    figures.update({"params": str(params), "zq_offset_mv": offset * 1e3, "vref_zq_mv": vref_zq * 1e3,
                    "zq_leg_ohm": legs[code] / MODEL_ZQ_LEGS, "zq_cpu_seconds": sum(seconds.values())})
    log(f"zq: code {code} (searches {figures['zq_code_a']:.0f} and {figures['zq_code_b']:.0f}), "
        f"zqcal legs {legs[code] / MODEL_ZQ_LEGS:.2f} ohm")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--run", help="run folder (default build/zqcode/CORNER)")
    args = parser.parse_args()
    folder, header, netlist = ngrun.bench_setup(args.run, ROOT / "build" / "zqcode" / args.corner, args.corner)
    try:
        figures = calibrate(header, netlist, folder,
                            log=lambda text: print(text, file=sys.stderr))
    except (ZqError, model.ModelError, blockruns.BlockRunError, mismatch.MismatchError,
            ngrun.SimulationError, ValueError, OSError) as error:
        sys.exit(f"zqcode: {error}")
    print(f"zq status: {status.text(status.names(figures['zq_status']))}")
    for name, value in figures.items():
        if name != "params":
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
