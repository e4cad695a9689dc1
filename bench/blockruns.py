#!/usr/bin/env python3
"""Block runs of the pumdq cells at one corner, written as the model's parameter file."""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import numpy as np  # noqa: E402

import ngrun  # noqa: E402
from meas import edges, prbs, wave  # noqa: E402

LEAVES = ["ckbuf", "ser8to4", "mux4", "pdcode", "predrv", "tapdrv", "txout", "pdleg", "esd", "repamp",
          "vref", "zqcmp", "bias", "rxamp", "sampler", "deser", "dqsrx", "dline", "div4"]
PARENTS = ["txdrv", "replica", "zqcal", "slice"]
WORKERS = 2

UI = 125e-12
PULSE_DT = 1e-12
PULSE_LENGTH = 5e-9            # 0.125 ns of bit and 4.875 ns of tail
EVENT_SPACING = 5.2e-9         # victim, aggressor 1, aggressor 2
DRAM_HIGH = 0.4
DRAM_EDGE = 30e-12
BENCH_EDGE = 20e-12
SOURCE_OHM = 200
CLOCK_OHM = 100
REFERENCE_OHM = 640.0
LEG_OFF_OHM = 1e12
# vref levels of the DC transfer as shares of vddq, the ladder's range in nine steps
RX_VREF_SHARES = [0.05 + 0.0375 * step for step in range(9)]
RX_DQ_START = -0.02            # the read pad dips below 0 V with crosstalk
RX_DQ_STEP = 2.5e-3
RX_DQ_STOP = 0.3
RX_VREF_CODE = 31              # vref near 100 mV for the burst run
STROBE_CODES = [0, 32, 64, 96, 127]
STROBE_START_ROUNDS = 3        # rounds of four edges after the static preamble that run off the table

# Names, counts and order of the parameter file; None is a count set by another table.
PARAMETERS = [
    ("ui", 1), ("vdd", 1), ("vddq", 1), ("temp", 1), ("pulse_dt", 1),
    ("write_base", 1), ("write_pulse", None), ("write_code", 1),
    ("write_xtalk1", None), ("write_xtalk2", None),
    ("read_base", 1), ("read_pulse", None), ("read_code", 1),
    ("read_xtalk1", None), ("read_xtalk2", None),
    ("leg_ohm", 128), ("vref_v", 64), ("vref_zq", 1), ("vref_oh", 1), ("zq_offset", 1),
    ("rx_dq", None), ("rx_vref", None), ("rx_out", None), ("rx_tau", 1), ("rx_delay", 1),
    ("vref_kick", 1), ("vref_tau", 1),
    ("strobe_code", None), ("strobe_delay0", None), ("strobe_delay1", None),
    ("strobe_delay2", None), ("strobe_delay3", None),
    ("strobe_start0", STROBE_START_ROUNDS), ("strobe_start1", STROBE_START_ROUNDS),
    ("strobe_start2", STROBE_START_ROUNDS), ("strobe_start3", STROBE_START_ROUNDS),
    ("sampler_aperture", 4), ("sampler_offset", 4), ("arm_delay", 1),
]

ECHO = re.compile(r"^(\w+)((?:\s+[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)+)\s*$")


class BlockRunError(RuntimeError):
    pass


# Corner and includes

def header_values(header):
    """vdd, vddq, temp and the other .param values of a corner header."""
    values = {}
    for line in pathlib.Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            values["temp"] = float(words[1])
        elif words and words[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*\{?([^\s{}]+)\}?", line.split(None, 1)[1]):
                try:
                    values[name.lower()] = float(value)
                except ValueError:
                    continue
    missing = {"vdd", "vddq", "temp", "cwire", "rscale", "cscale"} - set(values)
    if missing:
        raise BlockRunError(f"{header}: no {', '.join(sorted(missing))}")
    return values


def includes_for(header, netlist):
    paths = [pathlib.Path(header)]
    if netlist:
        paths.append(pathlib.Path(netlist))
    else:
        paths += [ROOT / "cells" / f"{leaf}.sp" for leaf in LEAVES]
    paths += [ROOT / "cells" / f"{parent}.sp" for parent in PARENTS]
    paths += [ROOT / "bench" / "channel" / "channel.sp", ROOT / "bench" / "dram.sp"]
    for path in paths:
        if not path.is_file():
            raise BlockRunError(f"no such file {path}")
    return paths


def include_lines(includes):
    return [f".include {pathlib.Path(path).resolve()}" for path in includes]


# Deck pieces

def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def static_bits(prefix, code, width, resistance=SOURCE_OHM, ramped=False):
    """Code bits as CMOS levels from the bench, each through resistance; ramped bits rise with the
    supplies of a power-up (see with_supply_ramp)."""
    lines = []
    for bit, level in enumerate(bits(code, width)):
        value = f"{{{level}*vdd}}"
        if ramped:
            value = f"pwl(0 0 {SUPPLY_RAMP * 1e12:g}p {value})"
        lines.append(f"vb_{prefix}{bit} {prefix}{bit}_s 0 {value}")
        lines.append(f"rb_{prefix}{bit} {prefix}{bit}_s {prefix}{bit} {resistance}")
    return lines


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e12:.4f}p {level:.6g}" for t, level in points) + ")"


def lone_one(t_mid, high, edge, width=UI):
    """A pulse of one bit whose rising edge has its midpoint at t_mid."""
    return [(0.0, 0.0), (t_mid - edge / 2, 0.0), (t_mid + edge / 2, high),
            (t_mid + width - edge / 2, high), (t_mid + width + edge / 2, 0.0)]


def scaled_pwl(points, scale):
    """PWL with levels given as fractions of a deck parameter."""
    return "pwl(" + " ".join(f"{t * 1e12:.4f}p {{{level}*{scale}}}" for t, level in points) + ")"


def tran_control(stop, probes, step=PULSE_DT, maximum=None, uic=False, result="result.txt", start=0.0):
    """A transient to stop, with probes written from start on."""
    tran = f"tran {step * 1e12:g}p {stop * 1e12:.0f}p"
    if start:
        tran += f" {start * 1e12:.0f}p"
    elif maximum:
        tran += " 0"
    if maximum:
        tran += f" {maximum * 1e12:g}p"
    if uic:
        tran += " uic"
    return [".control", "set wr_singlescale", "set wr_vecnames", tran, "linearize",
            f"wrdata {result} {' '.join(probes)}", ".endc", ".end", ""]


def ladder_ic(instance, code, output="vref"):
    """Initial conditions of the ladder at a code: taps at their ratios, tree at the tap."""
    taps = [(f"t{k}", (10.5 + k) / 210) for k in range(64)]
    level = (10.5 + code) / 210
    tree = [(f"{name}{k}", level) for name, count in (("a", 32), ("b", 16), ("c", 8), ("e", 4), ("f", 2))
            for k in range(count)]
    values = " ".join(f"v({instance}.{node})={{{share:.4f}*vddq}}" for node, share in taps + tree)
    return f".ic v({output})={{{level:.4f}*vddq}} {values}"


def ladder_count_ic(instance, output="vref"):
    """Initial conditions of the ladder for a count up from code 0: taps at their ratios, each tree
    node at the tap of the first code whose path takes it in, and the output at code 0."""
    shares = [(f"t{k}", (10.5 + k) / 210) for k in range(64)]
    for level, name in enumerate("abcef", 1):
        shares += [(f"{name}{k}", (10.5 + (k << level)) / 210) for k in range(64 >> level)]
    values = " ".join(f"v({instance}.{node})={{{share:.4f}*vddq}}" for node, share in shares)
    return f".ic v({output})={{{10.5 / 210:.4f}*vddq}} {values}"


def fixed_taps(includes):
    """The vref cell's fixed-tap divider (vref_oh, vref_zq) as top-level elements.

    It shares nothing with the 64-tap ladder, whose 200 devices would otherwise dominate the
    runs that only need these two taps."""
    for path in includes:
        text = pathlib.Path(path).read_text()
        match = re.search(r"^\.subckt\s+vref\s+(.*?)^\.ends", text, re.M | re.S | re.I)
        if not match:
            continue
        nodes = {"vddq": "vddq", "vref_oh": "vref_oh", "vref_zq": "vref_zq", "vss": "0"}
        lines = []
        for line in match.group(1).splitlines():
            words = line.split()
            if len(words) >= 4 and words[0][0] in "RrCc" and {words[1], words[2]} <= set(nodes):
                lines.append(f"{words[0]}_tap {nodes[words[1]]} {nodes[words[2]]} {' '.join(words[3:])}")
        if sum(line[0] in "Rr" for line in lines) != 3:
            raise BlockRunError(f"{path}: the vref cell's fixed taps are not three resistors")
        return ["* the vref cell's fixed taps", *lines]
    raise BlockRunError("no vref cell in the netlist")


# Latches have no operating point that ngspice finds without gmin stepping, so decks with
# latches start from zero (uic) with the supplies ramped, and the ladder's 1 pF taps, which
# would take 20 ns to charge, start at their design ratios.
RAMPED_SUPPLIES = ["vsup_vdd vdd 0 pwl(0 0 100p {vdd})", "vsup_vddq vddq 0 pwl(0 0 100p {vddq})",
                   ".ic v(vref_oh)={0.4*vddq} v(vref_zq)={4/19*vddq}"]


# Leg resistance and vref ladder

DC_INTERVAL = 0.5e-9           # a leg code
DC_START = 2e-9


LADDER_HOLD = 25e-9


def ladder_holds():
    """Start time of each ladder code, counting up, and the stop."""
    starts = [DC_START + code * LADDER_HOLD for code in range(64)]
    return starts, DC_START + 64 * LADDER_HOLD


def code_lines(name, changes, resistance):
    """Bits of a code that takes each (time, code), as logic sources through resistance, one a
    bit, named name0, name1, ...

    They stay PWL sources, because each code is read 5 ps before the next one starts and the
    breakpoint at that corner keeps the samples around it from straddling the edge."""
    width = max(code for _, code in changes).bit_length() or 1
    lines = []
    for bit in range(width):
        points = edge_points([(time, (code >> bit) & 1) for time, code in changes], BENCH_EDGE)
        lines += [f"v{name}{bit} {name}{bit}_s 0 {scaled_pwl(points, 'vdd')}",
                  f"r{name}{bit} {name}{bit}_s {name}{bit} {resistance}"]
    return lines


LEG_MAXIMUM = 20e-12
# The ladder settles as an RC network between code steps, and at 500 ps vref_v moves by
# 1 uV at most against 100 ps (ff). At 2 ns it moved 15 uV and still crept at the hold's end.
LADDER_MAXIMUM = 500e-12
LADDER_GRID = 10e-12


def legs_deck(includes):
    """The leg at 100 mV, its code counting up through 0 to 127 in one transient.

    The leg's operating point needs gmin stepping at ff, so the codes step in time instead and
    each is read at the end of its interval."""
    lines = ["blockruns: pull-down leg by code at 100 mV", *include_lines(includes), "",
             "vsup_vdd vdd 0 pwl(0 0 100p {vdd})", "vsup_vddq vddq 0 pwl(0 0 100p {vddq})", "",
             *code_lines("g", [(DC_START + code * DC_INTERVAL, code) for code in range(128)], SOURCE_OHM),
             "vleg pleg 0 0.1", "xleg g0 g1 g2 g3 g4 g5 g6 pleg 0 pdleg legs=1", ""]
    lines += tran_control(DC_START + 128 * DC_INTERVAL, ["i(vleg)"], 1e-12, LEG_MAXIMUM, uic=True)
    return "\n".join(lines)


def ladder_deck(includes):
    """The ladder through its codes counting up in one transient, each read at the end of its
    hold. Its operating point needs gmin stepping, because the tree nodes float between off
    switches.

    vref's 1.5 pF settles a code in 25 ns at ss. Every tree node starts at the tap of the first
    code that takes it in, so no turnover shares charge with a node far from its new level."""
    starts, stop = ladder_holds()
    lines = ["blockruns: vref ladder by code", *include_lines(includes), "",
             "vsup_vdd vdd 0 pwl(0 0 100p {vdd})", "vsup_vddq vddq 0 pwl(0 0 100p {vddq})",
             ".ic v(vref_oh)={0.4*vddq} v(vref_zq)={4/19*vddq}", ladder_count_ic("xvref"), "",
             *code_lines("c", list(zip(starts, range(64))), 150),
             "xvref c0 c1 c2 c3 c4 c5 vref vref_oh vref_zq vddq 0 vref",
             "* rxamp gate, repamp and zqcmp inputs",
             "cld_vref vref 0 20f", "cld_oh vref_oh 0 5f", "cld_zq vref_zq 0 5f", ""]
    lines += tran_control(stop, ["v(vref)"], LADDER_GRID, LADDER_MAXIMUM, uic=True)
    return "\n".join(lines)


def edge_points(changes, edge):
    """Corners of a logic level that takes each (time, level) with an edge starting at time."""
    points = [(0.0, changes[0][1])]
    for time, level in changes[1:]:
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + edge, level)]
    return points


def taps_deck(includes):
    lines = ["blockruns: the vref cell's fixed taps", *include_lines(includes), "",
             "vsup_vddq vddq 0 {vddq}", *fixed_taps(includes), ".control", "op",
             "echo \"fixed_taps $&v(vref_oh) $&v(vref_zq)\"", ".endc", ".end", ""]
    return "\n".join(lines)


def sample_settled(t, v, ends, settle, tolerance, name, share=0.0):
    """v at each end time; v must have moved less than tolerance plus share of |v| over the
    settle before it."""
    if len(t) < 2 or np.min(ends) - settle < t[0] or np.max(ends) > t[-1]:
        raise BlockRunError(f"{name}: the run ({t[0] if len(t) else 0:.3g} to {t[-1] if len(t) else 0:.3g} s) "
                            f"does not hold every sample")
    values = np.interp(ends, t, v)
    earlier = np.interp(np.asarray(ends) - settle, t, v)
    moved = np.abs(values - earlier) - share * np.abs(values)
    worst = int(np.argmax(moved))
    if moved[worst] > tolerance:
        raise BlockRunError(f"{name} still moves {moved[worst]:.3g} in the {settle * 1e12:.0f} ps "
                            f"before sample {worst}")
    return values


def parse_legs(data):
    ends = DC_START + (np.arange(128) + 1) * DC_INTERVAL - 5e-12
    current = sample_settled(data["time"], -data["i(vleg)"], ends, 100e-12, 1e-9, "the leg current",
                             share=1e-3)
    return leg_resistance(list(current))


LADDER_CREEP_SPAN = 2e-9
LADDER_CREEP = 20e-6


def parse_ladder(data, taps_text):
    """vref_v by code, the fixed taps, and the worst creep of vref over the last 2 ns of a hold."""
    taps = echoed(taps_text, "fixed_taps", 2)
    if len(taps) != 1:
        raise BlockRunError("the ladder's fixed taps were not printed once")
    t = data["time"]
    starts, stop = ladder_holds()
    # A creep of 20 uV in 2 ns leaves vref at most about 60 uV from its level at ss, and the
    # worst creep is logged.
    ends = np.array(starts[1:] + [stop]) - 5e-12
    ladder = list(sample_settled(t, data["v(vref)"], ends, LADDER_CREEP_SPAN, LADDER_CREEP, "vref"))
    creep = float(np.max(np.abs(np.array(ladder) - np.interp(ends - LADDER_CREEP_SPAN, t, data["v(vref)"]))))
    if any(later <= earlier for earlier, later in zip(ladder, ladder[1:])):
        raise BlockRunError("vref does not rise with its code")
    return {"vref_v": ladder, "vref_oh": [taps[0][0]], "vref_zq": [taps[0][1]], "vref_creep": creep}


# vref settling

VREF_START = 5e-9
VREF_JUMP_HOLD = 60e-9
VREF_MOVE_HOLD = 45e-9
VREF_STEP_HOLD = 40e-9
# Code after the start and its hold: the full-range jumps, then two-code steps across the middle,
# where five tree levels turn over at once, and at the top of the range, where the complement
# switches have the least gate drive and the ladder its highest resistance. A scan of every
# two-code step at ss found 62 to 60 the slowest.
VREF_STEPS = [(63, VREF_JUMP_HOLD), (0, VREF_JUMP_HOLD), (30, VREF_MOVE_HOLD), (32, VREF_STEP_HOLD),
              (30, VREF_STEP_HOLD), (62, VREF_MOVE_HOLD), (60, VREF_STEP_HOLD), (62, VREF_STEP_HOLD)]
VREF_FIRST_CODE = 0
VREF_GRID = 10e-12
VREF_MAXIMUM = 200e-12


def vref_schedule(first=VREF_FIRST_CODE, steps=VREF_STEPS, start=VREF_START):
    """(time, code) of each code write, the first code from time 0, and the run's stop."""
    changes, now = [(0.0, first)], start
    for code, hold in steps:
        changes.append((now, code))
        now += hold
    return changes, now


def vref_settle_deck(includes, first=VREF_FIRST_CODE, steps=VREF_STEPS):
    """The vref cell alone through code writes from the bench (200 ohm, 20 ps edges), starting
    settled at the first code."""
    changes, stop = vref_schedule(first, steps)
    lines = ["blockruns: vref settling after code writes", *include_lines(includes), "",
             *RAMPED_SUPPLIES, ladder_ic("xvref", first), "",
             *code_lines("c", changes, SOURCE_OHM),
             "xvref c0 c1 c2 c3 c4 c5 vref vref_oh vref_zq vddq 0 vref",
             "* rxamp gate, repamp and zqcmp inputs",
             "cld_vref vref 0 20f", "cld_oh vref_oh 0 5f", "cld_zq vref_zq 0 5f", ""]
    # a little past the last hold, so that its end is a sample
    lines += tran_control(stop + 0.1e-9, ["v(vref)", "i(vsup_vddq)"], VREF_GRID, VREF_MAXIMUM, uic=True)
    return "\n".join(lines)


def settle_time(t, v, start, end, tolerance, final_span=5e-9):
    """Time from start until v stays within tolerance of its level at end.

    The level at end must have moved less than a twentieth of tolerance over final_span, and v
    must have left the tolerance band after start."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if len(t) < 2 or start < t[0] or end > t[-1] or end - final_span <= start:
        raise BlockRunError(f"the run ({t[0] if len(t) else 0:.3g} to {t[-1] if len(t) else 0:.3g} s) does not "
                            f"hold the step from {start:.3g} to {end:.3g} s")
    final = float(np.interp(end, t, v))
    drift = abs(final - float(np.interp(end - final_span, t, v)))
    if drift > tolerance / 20:
        raise BlockRunError(f"vref still moves {drift * 1e6:.0f} uV in the last {final_span * 1e9:g} ns "
                            f"of the hold from {start * 1e9:.1f} ns")
    inside = (t >= start) & (t <= end)
    outside = np.flatnonzero(inside & (np.abs(v - final) > tolerance))
    if not len(outside):
        raise BlockRunError(f"vref never leaves {tolerance * 1e3:.3f} mV of its level after {start * 1e9:.1f} ns")
    last = outside[-1]
    if last + 1 >= len(t):
        raise BlockRunError(f"vref is still outside {tolerance * 1e3:.3f} mV of its level at the run's end")
    # where the error falls through the tolerance, between samples
    before, after = abs(v[last] - final), abs(v[last + 1] - final)
    crossing = t[last] + (t[last + 1] - t[last]) * (before - tolerance) / (before - after)
    return float(crossing - start)


def time_constant(t, v, start, end, upper=0.5, lower=0.05):
    """The time constant of the step's tail: a line through the log of its error while the error
    falls from upper to lower of the step, from its last time above upper."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= end)
    final = float(np.interp(end, t, v))
    step = final - float(np.interp(start, t, v))
    if step == 0:
        raise BlockRunError(f"vref does not move after {start * 1e9:.1f} ns")
    error = (final - v) / step
    above = np.flatnonzero(inside & (error > upper))
    if not len(above):
        raise BlockRunError(f"vref's step at {start * 1e9:.1f} ns has no error above {upper:g} of the step")
    tail = np.flatnonzero(inside & (t > t[above[-1]]) & (error >= lower))
    if len(tail) < 10 or np.any(error[tail] <= 0):
        raise BlockRunError(f"vref's step at {start * 1e9:.1f} ns has no tail from {upper:g} to {lower:g}")
    slope, offset = np.polyfit(t[tail], np.log(error[tail]), 1)
    rms = float(np.sqrt(np.mean((np.log(error[tail]) - (slope * t[tail] + offset)) ** 2)))
    if slope >= 0 or rms > 0.05:
        raise BlockRunError(f"vref's step at {start * 1e9:.1f} ns is not a single pole "
                            f"({rms:.3f} rms in the log of the error)")
    return float(-1 / slope)


def parse_vref_settle(data, first=VREF_FIRST_CODE, steps=VREF_STEPS):
    """Each code write's settling to a quarter step and, for a jump, the fitted time constant of
    its tail; the quarter step, and the current from vddq over the last 5 ns of the first hold.

    The quarter step is a quarter of the average step from the settled levels at codes 0 and 63."""
    missing = {"time", "v(vref)", "i(vsup_vddq)"} - set(data)
    if missing:
        raise BlockRunError(f"the vref run wrote no {', '.join(sorted(missing))}")
    t, v = data["time"], data["v(vref)"]
    changes, stop = vref_schedule(first, steps)
    ends = [time for time, _ in changes[2:]] + [stop]
    levels = {}
    for (time, code), end in zip(changes[1:], ends):
        levels.setdefault(code, float(np.interp(end, t, v)))
    if not {0, 63} <= set(levels):
        raise BlockRunError("the vref run holds neither code 0 nor code 63")
    if levels[63] <= levels[0]:
        raise BlockRunError(f"vref at code 63 ({levels[63] * 1e3:.1f} mV) is not above code 0 "
                            f"({levels[0] * 1e3:.1f} mV)")
    quarter = (levels[63] - levels[0]) / 63 / 4
    settled = []
    for (before, (time, code), end) in zip(changes, changes[1:], ends):
        rising = float(np.interp(end, t, v)) > float(np.interp(time, t, v))
        if rising != (code > before[1]):
            raise BlockRunError(f"vref moves the wrong way from code {before[1]} to {code}")
        step = {"from": before[1], "to": code, "at": time, "settle": settle_time(t, v, time, end, quarter)}
        # A small step begins with charge shared between vref and the tree nodes of its new
        # path, so only the jumps across half the range or more give a single-pole tail.
        if abs(code - before[1]) >= 32:
            step["tau"] = time_constant(t, v, time, end)
        settled.append(step)
    window = (t >= ends[0] - 5e-9) & (t <= ends[0])
    if not np.any(window):
        raise BlockRunError("the vref run has no sample in the last 5 ns of its first hold")
    current = float(-np.mean(data["i(vsup_vddq)"][window]))
    return {"steps": settled, "quarter_step": quarter, "levels": levels, "vddq_current": current}


def vref_time_constant(includes, folder, log=print):
    """vref's settling time constant (s) at the corner: the slowest tail fitted over the jumps of
    the vref settling run."""
    folder = pathlib.Path(folder)
    _, seconds = run_deck(folder, "vref_settle", vref_settle_deck(includes))
    try:
        found = parse_vref_settle(wave.load(folder / "vref_settle" / "result.txt"))
    except ValueError as error:
        raise BlockRunError(str(error)) from None
    slowest = max((step for step in found["steps"] if "tau" in step), key=lambda step: step["tau"])
    log(f"vref_settle: {seconds:.1f} CPU s, time constant {slowest['tau'] * 1e9:.2f} ns "
        f"(code {slowest['from']} to {slowest['to']})")
    return slowest["tau"]


def echoed(text, name, columns):
    """Rows of 'name v1 v2 ...' lines echoed by a deck, each with exactly columns numbers."""
    rows = []
    for line in text.splitlines():
        if not line.startswith(name + " "):
            continue
        match = ECHO.match(line.strip())
        if not match or match.group(1) != name:
            raise BlockRunError(f"cannot read {line.strip()!r}")
        values = [float(word) for word in match.group(2).split()]
        if len(values) != columns:
            raise BlockRunError(f"{line.strip()!r} has {len(values)} numbers, not {columns}")
        rows.append(values)
    return rows


def leg_resistance(currents, voltage=0.1):
    """Leg resistance by code from its current at voltage; a leg that is off reads LEG_OFF_OHM."""
    return [voltage / current if current > voltage / LEG_OFF_OHM else LEG_OFF_OHM for current in currents]


def reference_code(legs, target=REFERENCE_OHM):
    """The code whose leg is nearest target; the lower code on a tie."""
    if len(legs) != 128:
        raise ValueError(f"{len(legs)} legs, not 128")
    errors = [abs(value - target) for value in legs]
    code = int(np.argmin(errors))
    if errors[code] > 0.05 * target:
        raise ValueError(f"no leg within 5% of {target:g} ohm (nearest {legs[code]:.1f} at code {code})")
    return code


# ZQ comparator offset

ZQ_CLOCK = 1e-9
ZQ_SPAN = 1.5e-3
ZQ_CLOCKS = 15
# Against 5 ps, a 6 ps maximum step moved zq_offset by 0.2 uV at most (tt, ss, ff). From 10 ps
# up the run ended in a timestep too small as the latch regenerated.
ZQ_MAXIMUM = 6e-12


def zq_deck(includes):
    """zqcmp on a slow pad ramp, up with swap low, then up again with swap high."""
    ramp = ZQ_CLOCKS * ZQ_CLOCK
    start = 2e-9
    second = start + ramp + 2e-9
    pad = [(0, -1), (start, -1), (start + ramp, 1), (start + ramp + 0.1e-9, -1), (second, -1),
           (second + ramp, 1)]
    body = " ".join(f"{t * 1e12:.0f}p {{vz+{level}*{ZQ_SPAN}}}" for t, level in pad)
    stop = second + ramp + ZQ_CLOCK
    lines = ["blockruns: zqcmp trip points on a slow ramp", *include_lines(includes), "",
             *RAMPED_SUPPLIES, ".param vz={4/19*vddq}", "",
             "* the pad from the 240 ohm reference and the calibration legs",
             f"vpad padsrc 0 pwl({body})", "rpad padsrc zqpad 50", "cpad zqpad 0 200f",
             f"vswap swapsrc 0 pwl(0 0 {(second - 1e-9) * 1e12:.0f}p 0 {(second - 1e-9) * 1e12 + 20:.0f}p {{vdd}})",
             "rswap swapsrc swap 150",
             f"vclk clksrc 0 pulse(0 {{vdd}} 1n 20p 20p {(ZQ_CLOCK / 2 - 20e-12) * 1e12:.0f}p {ZQ_CLOCK * 1e12:.0f}p)",
             "rclk clksrc clk 150",
             *fixed_taps(includes),
             "xcmp zqpad vref_zq swap clk cmp vdd 0 zqcmp", "ccmp cmp 0 1f", ""]
    lines += tran_control(stop, ["v(clk)", "v(cmp)", "v(zqpad)", "v(vref_zq)", "v(swap)"], 5e-12, ZQ_MAXIMUM,
                          uic=True)
    return "\n".join(lines), second - 1e-9


def decisions(t, clock, output, threshold, settle):
    """Clock rising edges and the output level settle seconds after each, as 0 or 1."""
    rising = edges.crossings(t, clock, threshold, +1)
    rising = rising[rising + settle < t[-1]]
    if len(rising) < 2:
        raise ValueError(f"only {len(rising)} clock edges")
    levels = np.interp(rising + settle, t, output)
    return rising, (levels > threshold).astype(int)


def trip_point(ramp, decided, expected_first):
    """Ramp value midway between the last decision of expected_first and the first that changed.

    Exactly one change is allowed, so noise around the trip fails the measurement."""
    decided = np.asarray(decided)
    ramp = np.asarray(ramp, dtype=float)
    if len(decided) != len(ramp) or len(decided) < 2:
        raise ValueError("ramp and decisions differ in length")
    if decided[0] != expected_first:
        raise ValueError(f"first decision is {decided[0]}, expected {expected_first}")
    changes = np.nonzero(np.diff(decided))[0]
    if len(changes) != 1:
        raise ValueError(f"{len(changes)} changes of decision on the ramp, expected one")
    index = changes[0]
    return 0.5 * (ramp[index] + ramp[index + 1])


def zq_offset(data, swap_time, vdd):
    """Input offset of zqcmp from a rising pad ramp with swap low and another with swap high.

    With swap low cmp = (pad - vref_zq + offset > 0) rises at pad = vref_zq - offset; with swap
    high cmp = (vref_zq - pad + offset > 0) falls at pad = vref_zq + offset. Half the distance
    between the two trips is the offset, and the ramp's own lag cancels."""
    t = data["time"]
    rising, decided = decisions(t, data["v(clk)"], data["v(cmp)"], vdd / 2, 0.9 * ZQ_CLOCK)
    pad = np.interp(rising, t, data["v(zqpad)"])
    reference = np.interp(rising, t, data["v(vref_zq)"])
    trips = []
    for low, high, first in ((0, swap_time, 0), (swap_time + ZQ_CLOCK, t[-1], 1)):
        pick = (rising > low) & (rising < high)
        pick &= np.abs(pad - reference) < ZQ_SPAN
        trips.append(trip_point(pad[pick] - reference[pick], decided[pick], first))
    return 0.5 * (trips[1] - trips[0])


# rxamp

RX_RAMP = 15e-9                # dq from 0 to 0.3 V, and back down
RX_PERIOD = 2 * RX_RAMP + 2e-9  # a vref level: 1 ns to settle, the two ramps, 1 ns
# The ramps are slow against the rxamp, and against 20 ps a 40 ps step moves rx_out by 3 uV.
RX_DC_MAXIMUM = 40e-12


def rx_dc_deck(includes):
    """rxamp's DC transfer from slow dq ramps (-20 to 300 mV), up and down, at nine vref levels
    from the bench.

    The vref input carries no DC current, so a bench level stands in for the ladder. The
    operating point of the amplifier alone needs gmin stepping at some of these inputs, so
    the transfer comes from ramps slow against its 11 ps time constant instead."""
    vref, dq = [(0.0, RX_VREF_SHARES[0])], [(0.0, RX_DQ_START)]
    for index, share in enumerate(RX_VREF_SHARES):
        start = index * RX_PERIOD
        if index:
            vref += [(start, RX_VREF_SHARES[index - 1]), (start + BENCH_EDGE, share)]
        dq += [(start + 1e-9, RX_DQ_START), (start + 1e-9 + RX_RAMP, RX_DQ_STOP),
               (start + 1e-9 + 2 * RX_RAMP, RX_DQ_START)]
    lines = ["blockruns: rxamp DC transfer at several vref levels", *include_lines(includes), "",
             "vsup_vdd vdd 0 {vdd}", "vsup_vddq vddq 0 {vddq}", "ven en 0 {vdd}",
             f"vdq dq 0 {pwl(dq)}", f"vvref vref 0 {scaled_pwl(vref, 'vddq')}",
             "xrx dq vref en rxp rxn vdd 0 rxamp", "* four samplers' inputs", "crxp rxp 0 20f", "crxn rxn 0 20f",
             "", "* KLU, because Sparse 1.3 meets a zero pivot with dq exactly at vref", ".options klu", ""]
    lines += tran_control(len(RX_VREF_SHARES) * RX_PERIOD, ["v(dq)", "v(vref)", "v(rxp)", "v(rxn)"],
                          10e-12, RX_DC_MAXIMUM, uic=True)
    return "\n".join(lines)


def parse_rx_dc(data, vddq):
    """The transfer on the dq grid at each vref: the mean of the up and down ramps, which must
    agree within 5 mV."""
    t = data["time"]
    out = data["v(rxp)"] - data["v(rxn)"]
    count = int(round((RX_DQ_STOP - RX_DQ_START) / RX_DQ_STEP)) + 1
    grid = RX_DQ_START + np.arange(count) * RX_DQ_STEP
    outputs, levels = [], []
    for index in range(len(RX_VREF_SHARES)):
        start = index * RX_PERIOD + 1e-9
        share = (grid - RX_DQ_START) / (RX_DQ_STOP - RX_DQ_START)
        up = start + share * RX_RAMP
        down = start + 2 * RX_RAMP - share * RX_RAMP
        rising, falling = np.interp(up, t, out), np.interp(down, t, out)
        if np.max(np.abs(rising - falling)) > 5e-3:
            raise BlockRunError(f"rxamp ramps differ by {np.max(np.abs(rising - falling)) * 1e3:.1f} mV "
                                f"at vref level {index}")
        outputs += list(0.5 * (rising + falling))
        levels.append(float(np.interp(start + RX_RAMP, t, data["v(vref)"])))
    if any(abs(level - share * vddq) > 1e-6 for level, share in zip(levels, RX_VREF_SHARES)):
        raise BlockRunError("vref is not at its level during the ramps")
    return {"rx_dq": list(grid), "rx_vref": levels, "rx_out": outputs}


# The burst run sends the lane's first data bits from idle: six zeros, a lone one, then runs.
RX_STEP_AT = 1.0e-9            # data bit 0
RX_BURST_BITS = 40
RX_STEP_STOP = RX_STEP_AT + RX_BURST_BITS * UI + 1.0e-9
# At 4 ps rx_delay and rx_tau (fitted on a 0.25 ps grid) came out as at 2 ps, one grid point
# from a Gear run at 1 ps in rx_tau.
RX_STEP_MAXIMUM = 4e-12


def rx_burst_bits():
    return prbs.prbs7(RX_BURST_BITS)


def phase_sources(period=1e-9):
    """The four sampler clocks from the bench, 1 GHz each, a quarter period apart."""
    lines = []
    for k, name in enumerate(["ph0", "ph90", "ph180", "ph270"]):
        start = k * period / 4
        high = period / 2 - BENCH_EDGE
        lines.append(f"vph_{name} {name}_s 0 pulse(0 {{vdd}} {start * 1e12:.1f}p {BENCH_EDGE * 1e12:.0f}p "
                     f"{BENCH_EDGE * 1e12:.0f}p {high * 1e12:.0f}p {period * 1e12:.0f}p)")
        lines.append(f"rph_{name} {name}_s {name} {CLOCK_OHM}")
    return lines


def rx_step_deck(includes):
    """rxamp with its four samplers and the ladder, the burst's first bits on dq from idle, from the
    pad's 20 ohm."""
    dq, level = [(0.0, 0)], 0
    for index, bit in enumerate(rx_burst_bits() + [0]):
        if bit != level:
            when = RX_STEP_AT + index * UI
            dq += [(when - DRAM_EDGE / 2, level), (when + DRAM_EDGE / 2, bit)]
            level = bit
    lines = ["blockruns: rxamp into four samplers, a burst from idle", *include_lines(includes), "",
             *RAMPED_SUPPLIES, ladder_ic("xvref", RX_VREF_CODE),
             "ven en 0 pwl(0 0 100p {vdd})",
             "* pad side: 40 ohm of channel and 40 ohm of termination",
             f"vdq dq_s 0 {scaled_pwl(dq, '0.2*vddq/0.5')}", "rdq dq_s dq 20",
             *static_bits("vc", RX_VREF_CODE, 6, 150),
             "xvref vc0 vc1 vc2 vc3 vc4 vc5 vref vref_oh vref_zq vddq 0 vref",
             "xrx dq vref en rxp rxn vdd 0 rxamp",
             *phase_sources(),
             "xsa0 rxp rxn ph0 s0 sb0 vdd 0 sampler",
             "xsa1 rxp rxn ph90 s1 sb1 vdd 0 sampler",
             "xsa2 rxp rxn ph180 s2 sb2 vdd 0 sampler",
             "xsa3 rxp rxn ph270 s3 sb3 vdd 0 sampler",
             "* deser flop inputs",
             "cs0 s0 0 1f", "cs1 s1 0 1f", "cs2 s2 0 1f", "cs3 s3 0 1f", ""]
    lines += tran_control(RX_STEP_STOP, ["v(dq)", "v(vref)", "v(rxp)", "v(rxn)"], maximum=RX_STEP_MAXIMUM,
                          uic=True)
    return "\n".join(lines)


def single_pole(t, drive, taus):
    """Response of tau dy/dt = drive - y for each tau, drive linear between samples,
    starting at y = drive(t0). Returns an array of len(taus) rows."""
    t = np.asarray(t, dtype=float)
    drive = np.asarray(drive, dtype=float)
    taus = np.atleast_1d(np.asarray(taus, dtype=float))
    out = np.empty((len(taus), len(t)))
    out[:, 0] = drive[0]
    for index in range(1, len(t)):
        step = t[index] - t[index - 1]
        decay = np.exp(-step / taus)
        slope = (drive[index] - drive[index - 1]) / step
        # exact for an input that ramps over the step
        out[:, index] = (drive[index] - slope * taus
                         + (out[:, index - 1] - drive[index - 1] + slope * taus) * decay)
    return out


def fit_delay_pole(t, target, drive, delays, taus):
    """Delay and time constant for which the single pole of drive(t - delay) best fits target.

    drive is a function of time; the grid search keeps the pair with the least squared error
    and fails when the best lies on the edge of the grid. A grid of delays may start at 0, the
    physical bound, where the best may lie."""
    delays = np.asarray(delays, dtype=float)
    taus = np.asarray(taus, dtype=float)
    errors = np.array([np.mean((single_pole(t, drive(t - delay), taus) - target) ** 2, axis=1)
                       for delay in delays])
    row, column = np.unravel_index(int(np.argmin(errors)), errors.shape)
    # a delay of zero is the physical bound, not the edge of the search
    at_edge = row == len(delays) - 1 or (row == 0 and delays[0] != 0)
    if at_edge or column in (0, len(taus) - 1):
        raise ValueError(f"best fit at the edge of the grid (delay {delays[row] * 1e12:.1f} ps, "
                         f"tau {taus[column] * 1e12:.1f} ps)")
    return float(delays[row]), float(taus[column]), math.sqrt(errors[row, column])


def transfer(rx_dq, rx_vref, rx_out):
    """The rxamp's DC transfer f(dq, vref), bilinear in the tables, for arrays of equal length."""
    rx_dq = np.asarray(rx_dq, dtype=float)
    rx_vref = np.asarray(rx_vref, dtype=float)
    table = np.asarray(rx_out, dtype=float).reshape(len(rx_vref), len(rx_dq))

    def evaluate(dq, vref):
        dq = np.asarray(dq, dtype=float)
        vref = np.broadcast_to(np.asarray(vref, dtype=float), dq.shape)
        rows = np.array([np.interp(dq, rx_dq, row) for row in table])
        upper = np.clip(np.searchsorted(rx_vref, vref), 1, len(rx_vref) - 1)
        weight = np.clip((vref - rx_vref[upper - 1]) / (rx_vref[upper] - rx_vref[upper - 1]), 0, 1)
        columns = np.arange(len(dq))
        return rows[upper - 1, columns] * (1 - weight) + rows[upper, columns] * weight
    return evaluate


def high_pass(t, v, taus):
    """v less its low pass, tau dx/dt = v - x from x = v(t0), stepped as the model steps it.
    Returns an array of len(taus) rows."""
    taus = np.atleast_1d(np.asarray(taus, dtype=float))
    decay = 1 - np.exp(-np.diff(t)[:, None] / taus[None, :])
    low = np.empty((len(t), len(taus)))
    low[0] = v[0]
    for index in range(1, len(t)):
        low[index] = low[index - 1] + decay[index - 1] * (v[index] - low[index - 1])
    return (np.asarray(v)[:, None] - low).T


def vref_kick(t, dq, vref, tau):
    """Gain of rxamp's kick into vref, vref = v0 + g (dq - x) with tau dx/dt = dq - x, where tau is
    vref's settling time constant, with the ladder's own settling from the run's start,
    exp(-t/tau), fitted beside it. Returns (g, rms error)."""
    basis = np.stack([high_pass(t, dq, [tau])[0], np.ones_like(t), np.exp(-(t - t[0]) / tau)], 1)
    solution, *_ = np.linalg.lstsq(basis, vref, rcond=None)
    return float(solution[0]), math.sqrt(np.mean((basis @ solution - vref) ** 2))


def crossing_errors(t, model, measured, edge_times):
    """Model less measured time of the zero crossing that follows each edge within a UI."""
    found = []
    for edge in edge_times:
        pair = []
        for wave_ in (model, measured):
            crossings = edges.crossings(t, wave_, 0.0)
            crossings = crossings[(crossings > edge) & (crossings < edge + UI)]
            pair.append(crossings[0] if len(crossings) else math.nan)
        found.append(pair[0] - pair[1])
    return np.array(found)


def rx_dynamics(data, tables, vref_tau):
    """rx_delay and rx_tau: out(t) follows tau dy/dt = f(dq(t - delay), vref) - y, over a burst
    from idle, so that its first edges are in the fit. vref_kick: the ladder's output moved by
    rxamp's input pair, vref = v0 + g (dq - x) with vref_tau dx/dt = dq - x.

    The delay and pole are fitted with vref as it moves in the run, and the first rising edge's
    crossing by that fit against the later edges' is returned as rx_first_edge."""
    t = np.arange(RX_STEP_AT - 0.3e-9, RX_STEP_STOP, PULSE_DT)
    dq = np.interp(t, data["time"], data["v(dq)"])
    vref = np.interp(t, data["time"], data["v(vref)"])
    out = np.interp(t, data["time"], data["v(rxp)"] - data["v(rxn)"])
    static = transfer(tables["rx_dq"], tables["rx_vref"], tables["rx_out"])(dq, vref)

    def drive(times):
        return np.interp(times, t, static)
    coarse_delay, coarse_tau, _ = fit_delay_pole(t, out, drive, np.arange(0, 61, 2.0) * 1e-12,
                                                 np.arange(1, 61, 2.0) * 1e-12)
    fine = coarse_delay + np.arange(-2.5, 2.6, 0.25) * 1e-12
    delay, tau, residual = fit_delay_pole(t, out, drive, np.unique(np.clip(fine, 0, None)),
                                          coarse_tau + np.arange(-2.5, 2.6, 0.25) * 1e-12)
    swing = float(np.ptp(out))
    if residual > 0.05 * swing:
        raise BlockRunError(f"single-pole fit leaves {residual * 1e3:.1f} mV rms of {swing * 1e3:.0f} mV")

    bits = rx_burst_bits()
    changes = [RX_STEP_AT + index * UI for index in range(len(bits))
               if bits[index] != (bits[index - 1] if index else 0)]
    errors = crossing_errors(t, single_pole(t, drive(t - delay), [tau])[0], out, changes)
    if np.any(np.isnan(errors)):
        raise BlockRunError("rxamp's output misses a crossing of the burst")
    kick, kick_rms = vref_kick(t, dq, vref, vref_tau)
    if kick_rms > 0.2 * max(float(np.ptp(vref)), 1e-3):
        raise BlockRunError(f"the vref kick fit leaves {kick_rms * 1e3:.2f} mV rms of "
                            f"{np.ptp(vref) * 1e3:.2f} mV")
    return {"rx_delay": [delay], "rx_tau": [tau], "rx_fit_rms": residual, "vref_kick": [kick],
            "vref_fit_rms": kick_rms, "vref_move": float(np.ptp(vref)),
            "rx_first_edge": float(errors[0] - np.median(errors[1:]))}


# Sampler

SAMPLER_CLOCK = 0.5e-9
SAMPLER_SPAN = 2e-3
SAMPLER_CLOCKS = 20
SAMPLER_MAXIMUM = 5e-12


APERTURE_STEP = 50e-3
APERTURE_WINDOW = (-40e-12, 60e-12)
APERTURE_HALVINGS = 10
# The input step's corners are breakpoints, so a 3 ps maximum step places it as exactly as
# 0.5 ps did. The aperture moves by about 0.01 ps, which can still flip the last decision of a
# search (0.1 ps at ff against 2 ps), so the window is halved once more than at 0.5 ps.
APERTURE_TRAN = "tran 0.5p 950p 0 3p uic"


def aperture_deck(includes, vdd):
    """Aperture delay of the sampler, as in its block bench: a 50 mV differential step with
    10 ps edges is moved around the second clock edge until the decision changes."""
    half = vdd / 2
    edge = 750e-12
    lines = ["blockruns: sampler aperture by bisection", *include_lines(includes), "",
             "vsup_vdd vdd 0 pwl(0 0 100p {vdd})",
             ".param cm=0.2 toff=0 polarity=1",
             "* clock, 2 GHz, 50% crossing of the first rising edge at 250 ps",
             "vck cks 0 pulse(0 {vdd} 237.5p 25p 25p 225p 500p)", "rck cks clk 150"]
    for name, sign in (("p", "+"), ("n", "-")):
        level = f"{sign}0.5*polarity*{APERTURE_STEP}"
        lines.append(f"vin{name} s{name} 0 pwl(0 {{cm-({level})}} {{{(edge - 5e-12) * 1e12:.1f}p+toff}} "
                     f"{{cm-({level})}} {{{(edge + 5e-12) * 1e12:.1f}p+toff}} {{cm+({level})}})")
        lines.append(f"r{name} s{name} in{name} 100")
        lines.append(f"c{name} in{name} 0 15f")
    lines += ["xdut inp inn clk q qb vdd 0 sampler", "* deser flop input on q, wire only on qb",
              "cq q 0 1f", "cqb qb 0 0.15f", "", ".control", "set wr_singlescale", "set wr_vecnames",
              "let low = 0", "let high = 0", "let middle = 0", "let qend = 0"]
    for direction, name in ((1, "rise"), (-1, "fall")):
        lines += [f"alterparam polarity={direction}", f"let low = {APERTURE_WINDOW[0]}",
                  f"let high = {APERTURE_WINDOW[1]}", f"repeat {APERTURE_HALVINGS}",
                  "  let middle = 0.5*(low + high)", "  alterparam toff = $&middle", "  reset",
                  f"  {APERTURE_TRAN}", "  meas tran qend find v(q) at=940p",
                  f"  echo \"aperture_trial {direction} $&middle $&qend\""]
        # the step is sampled when q takes its new polarity
        test = f"qend gt {half}" if direction > 0 else f"qend lt {half}"
        lines += [f"  if {test}", "    let low = middle", "  else", "    let high = middle", "  end",
                  "  destroy all", "end", "let middle = 0.5*(low + high)", "alterparam toff = $&middle",
                  "reset", APERTURE_TRAN, "linearize",
                  f"wrdata aperture_{name}.txt v(clk) v(inp) v(inn)",
                  f"echo \"aperture_bracket {direction} $&low $&high\"", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def aperture_time(data, vdd, edge_number=2):
    """Time from the clock's 50% rise to the input's zero crossing next to it."""
    t = data["time"]
    rising = edges.crossings(t, data["v(clk)"], vdd / 2, +1)
    if len(rising) < edge_number:
        raise ValueError(f"the clock rises {len(rising)} times, fewer than {edge_number}")
    clock = rising[edge_number - 1]
    zero = edges.crossings(t, data["v(inp)"] - data["v(inn)"], 0.0)
    near = zero[np.abs(zero - clock) < 100e-12]
    if len(near) != 1:
        raise ValueError(f"{len(near)} input crossings within 100 ps of the clock edge")
    return float(near[0] - clock)


def parse_aperture(text, folder, vdd):
    """Mean of the rising and falling step apertures; a bracket pinned at the window fails."""
    brackets = echoed(text, "aperture_bracket", 3)
    if sorted(row[0] for row in brackets) != [-1, 1]:
        raise BlockRunError("the aperture search did not finish both directions")
    for direction, low, high in brackets:
        if low <= APERTURE_WINDOW[0] + 1e-15 or high >= APERTURE_WINDOW[1] - 1e-15:
            raise BlockRunError(f"aperture ({direction:+.0f}) outside the search window")
    times = [aperture_time(wave.load(pathlib.Path(folder) / f"aperture_{name}.txt"), vdd)
             for name in ("rise", "fall")]
    return 0.5 * (times[0] + times[1]), times


def sampler_offset_deck(includes):
    """The sampler on a slow differential ramp, up then down, clocked at 2 GHz."""
    ramp = SAMPLER_CLOCKS * SAMPLER_CLOCK
    start = 1e-9
    points = [(0, -1), (start, -1), (start + ramp, 1), (start + ramp + 1e-9, 1),
              (start + 2 * ramp + 1e-9, -1)]
    stop = start + 2 * ramp + 1e-9 + SAMPLER_CLOCK

    def side(sign):
        return "pwl(" + " ".join(f"{t * 1e12:.0f}p {{cm{sign}0.5*{level}*{SAMPLER_SPAN}}}"
                                 for t, level in points) + ")"
    lines = ["blockruns: sampler decisions on a slow ramp", *include_lines(includes), "",
             "vsup_vdd vdd 0 pwl(0 0 100p {vdd})", ".param cm=0.2",
             ngrun.clock_source("ck", "cks", "0", "{vdd}", 237.5e-12, 25e-12, SAMPLER_CLOCK),
             "rck cks clk 150",
             "* rxamp output resistance and the other samplers on each input",
             f"vinp sp 0 {side('+')}", f"vinn sn 0 {side('-')}",
             "rp sp inp 760", "rn sn inn 760", "cp inp 0 15f", "cn inn 0 15f",
             "xdut inp inn clk q qb vdd 0 sampler", "cq q 0 1f", "cqb qb 0 0.15f", ""]
    # With a PULSE clock any step above 1 ps ended in a timestep too small as the clock fell on a
    # near-balanced latch. The behavioural clock sets no breakpoints and runs at 5 ps.
    lines += tran_control(stop, ["v(clk)", "v(q)", "v(inp)", "v(inn)"], 1e-12, SAMPLER_MAXIMUM, uic=True)
    return "\n".join(lines), start + ramp + 0.5e-9


def sampler_offset(data, turn, vdd):
    """Input offset from a rising then a falling ramp: the mean of the two trips cancels lag."""
    t = data["time"]
    rising, decided = decisions(t, data["v(clk)"], data["v(q)"], vdd / 2, 0.8 * SAMPLER_CLOCK)
    diff = np.interp(rising, t, data["v(inp)"] - data["v(inn)"])
    trips = []
    for low, high, first in ((0, turn, 0), (turn, t[-1], 1)):
        pick = (rising > low) & (rising < high) & (np.abs(diff) < SAMPLER_SPAN * 0.999)
        trips.append(trip_point(diff[pick], decided[pick], first))
    return 0.5 * (trips[0] + trips[1])


# Pulse responses

def lone_one_pulse(t, v, t_zero, length=PULSE_LENGTH, dt=PULSE_DT, base_span=(300e-12, 50e-12)):
    """Response to a lone 1 less the level just before it, sampled every dt from t_zero.

    The level is the mean over t_zero - 300 ps to t_zero - 50 ps, which must be flat."""
    t, v = wave.check(t, v)
    early, late = t_zero - base_span[0], t_zero - base_span[1]
    if early < t[0] or t_zero + length > t[-1]:
        raise ValueError(f"the waveform ({t[0]:.3g} to {t[-1]:.3g} s) does not hold {early:.3g} to "
                         f"{t_zero + length:.3g} s")
    window = (t >= early) & (t <= late)
    if np.count_nonzero(window) < 2:
        raise ValueError("too few samples before the pulse")
    base = float(np.mean(v[window]))
    count = int(round(length / dt))
    pulse = np.interp(t_zero + np.arange(count) * dt, t, v) - base
    return base, pulse


# Maximum steps of the pulse runs. Against 2 ps, 3 ps moves the read pulse by 0.44 mV at most.
# Against a Gear run at 1 ps, 6 ps puts the write crosstalk 0.31 mV away.
READ_MAXIMUM = 3e-12
XTALK_MAXIMUM = 6e-12


# The supply ramp kicks the pad, and the channel's loss branches give the kick back slowly. With
# the victim at 1 ns the base read 14 uV off the operating point, at 2 ns 3.5 uV.
READ_VICTIM = 2e-9


def read_deck(includes, code):
    """DRAM read driver through the channel into the controller DQ pad, a lone 1 on the victim,
    then on each aggressor.

    With rxamp on the pad the operating point needs gmin stepping at some ZQ codes and not at
    their neighbours, so the run starts from zero (uic) with the supplies, the code, rxamp's
    enable and its vref ramped together."""
    victim = READ_VICTIM
    first, second = victim + EVENT_SPACING, victim + 2 * EVENT_SPACING
    stop = second + PULSE_LENGTH + 0.1e-9
    ramp = f"{SUPPLY_RAMP * 1e12:g}p"
    lines = ["blockruns: read pulse responses through the channel", *include_lines(includes), "",
             f"vsup_vdd vdd 0 pwl(0 0 {ramp} {{vdd}})", f"vsup_vddq vddq 0 pwl(0 0 {ramp} {{vddq}})", "",
             "* DRAM end"]
    for name, when in (("dq", victim), ("a1", first), ("a2", second)):
        lines.append(f"vdram_{name} src_{name} 0 {pwl(lone_one(when, DRAM_HIGH, DRAM_EDGE))}")
        lines.append(f"xdram_{name} src_{name} far_{name} 0 dram_drive")
    lines += ["vdram_dqst src_dqst 0 0", "xdram_dqst src_dqst far_dqst 0 dram_drive",
              "vdram_dqsc src_dqsc 0 0", "xdram_dqsc src_dqsc far_dqsc 0 dram_drive",
              "", "* controller end of the aggressors and the strobe pair",
              "rnear_a1 near_a1 0 40", "cnear_a1 near_a1 0 200f",
              "rnear_a2 near_a2 0 40", "cnear_a2 near_a2 0 200f",
              "rnear_dqst near_dqst 0 40", "rnear_dqsc near_dqsc 0 40",
              "xchan near_a1 dq near_a2 near_dqst near_dqsc far_a1 far_dq far_a2 far_dqst far_dqsc 0 channel",
              "", "* controller DQ pad: pad and clamps, the 16 legs on the code, rxamp",
              "xesd dq vddq 0 esd",
              *static_bits("zq", code, 7, CLOCK_OHM, ramped=True),
              "vgpu gpu 0 0", "vgtu gtu 0 0", "vgtd gtd 0 0",
              "xdrv gpu gtu gtd zq0 zq1 zq2 zq3 zq4 zq5 zq6 dq vddq 0 txdrv",
              "* rxamp as the pad's load, its vref held at the middle of the ladder",
              f"vvref vref_s 0 pwl(0 0 {ramp} {{0.2*vddq}})", "rvref vref_s vref 2k", "cvref vref 0 20f",
              f"ven en 0 pwl(0 0 {ramp} {{vdd}})",
              "xrx dq vref en rxp rxn vdd 0 rxamp",
              "crxp rxp 0 20f", "crxn rxn 0 20f", ""]
    lines += tran_control(stop, ["v(dq)", "v(far_dq)"], PULSE_DT, READ_MAXIMUM, uic=True)
    return "\n".join(lines), (victim, first, second)


def parse_pulses(data, node, times, prefix):
    """The base level and lone-1 pulse of the victim at times[0], and the crosstalk pulses of
    the aggressors at the later times (named prefix_xtalk1, 2 after their position)."""
    t = data["time"]
    v = data[node]
    tables = {}
    tail = None
    for index, when in enumerate(times):
        if when is None:
            continue
        base, pulse = lone_one_pulse(t, v, when)
        if index:
            tables[f"{prefix}_xtalk{index}"] = list(pulse)
            continue
        peak = float(np.max(pulse))
        if peak < 0.02:
            raise BlockRunError(f"{prefix} pulse peaks at only {peak * 1e3:.1f} mV")
        tables[f"{prefix}_base"] = [base]
        tables[f"{prefix}_pulse"] = list(pulse)
        tail = float(np.max(np.abs(pulse[-500:]))) / peak
    return tables, tail


def write_xtalk_deck(includes, code, vpu):
    """Aggressors driven at the controller end, the victim's driver resting at a 0 in write mode.

    At rest predrv holds the legs on the code and tapdrv the tap pull-up on from VPU, the rest off,
    so the bench holds txdrv's gates there, VPU at the level of the write circuit's power-up."""
    first, second = 1e-9, 1e-9 + EVENT_SPACING
    stop = second + PULSE_LENGTH + 0.1e-9
    lines = ["blockruns: write crosstalk through the channel", *include_lines(includes), "",
             "vsup_vdd vdd 0 {vdd}", "vsup_vddq vddq 0 {vddq}", "",
             "* the victim's driver at rest",
             *static_bits("zq", code, 7, CLOCK_OHM),
             "vgpu gpu 0 0", f"vgtu gtu_s 0 {vpu:.6g}", f"rgtu gtu_s gtu {CLOCK_OHM}", "vgtd gtd 0 0",
             "xtdq gpu gtu gtd zq0 zq1 zq2 zq3 zq4 zq5 zq6 dq vddq 0 txdrv",
             "xedq dq vddq 0 esd", "", "* aggressors from the controller end through 40 ohm"]
    for name, when in (("a1", first), ("a2", second)):
        lines.append(f"vagn_{name} agn_{name} 0 {pwl(lone_one(when, DRAM_HIGH, DRAM_EDGE))}")
        lines.append(f"ragn_{name} agn_{name} near_{name} 40")
        lines.append(f"cagn_{name} near_{name} 0 200f")
        lines.append(f"xterm_{name} far_{name} 0 dram_term cload=250f")
    lines += ["rnear_dqst near_dqst 0 40", "rnear_dqsc near_dqsc 0 40",
              "xterm_dqst far_dqst 0 dram_term cload=250f", "xterm_dqsc far_dqsc 0 dram_term cload=250f",
              "xchan near_a1 dq near_a2 near_dqst near_dqsc far_a1 far_dq far_a2 far_dqst far_dqsc 0 channel",
              "xterm_dq far_dq 0 dram_term cload=250f", ""]
    lines += tran_control(stop, ["v(far_dq)", "v(dq)"], PULSE_DT, XTALK_MAXIMUM)
    return "\n".join(lines), (None, first, second)


# Settled starting points

# The write circuit's power-up steps up to 5 ns. Its record starts 1 ns before the end, which
# is not a breakpoint, so the supplies get a corner there that changes nothing and puts a time
# point at the start of the record. Against 1 ns steps the power-up takes a third of the points
# and VPU moves by under 1 uV.
SETTLE_MAXIMUM = 5e-9


SUPPLY_RAMP = 100e-12


# Inputs held at VDD while VDD ramps from zero stopped the driver's high power-up at ss and -40 C
# on a time step too small, so the power-ups raise their constant inputs with the supplies.
def with_supply_ramp(points):
    """A constant input (one corner at time 0) as a ramp from 0 V beside the supplies."""
    if len(points) != 1 or points[0][0] != 0:
        raise ValueError(f"a power-up input must hold one level from time 0, not {points}")
    return [(0.0, 0), (SUPPLY_RAMP, points[0][1])]


def settled_supplies(stop):
    """The supplies ramped up from zero, with a corner 1 ns before stop (see SETTLE_MAXIMUM)."""
    mark = f"{(stop - 1e-9) * 1e9:g}n"
    ramp = f"{SUPPLY_RAMP * 1e12:g}p"
    return [f"vsup_vdd vdd 0 pwl(0 0 {ramp} {{vdd}} {mark} {{vdd}})",
            f"vsup_vddq vddq 0 pwl(0 0 {ramp} {{vddq}} {mark} {{vddq}})",
            ".ic v(vref_oh)={0.4*vddq} v(vref_zq)={4/19*vddq}"]


def settle_control(stop, maximum=1e-9):
    """Power the deck up from zero with its inputs quiet and record every node over the last ns."""
    return [".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 10p {stop * 1e9:g}n {(stop - 1e-9) * 1e9:g}n {maximum * 1e12:g}p uic",
            "wrdata state.txt all", ".endc", ".end", ""]


def parse_state(path, keep, settled=(), tolerance=1e-3):
    """Node voltages at the end of a settling run, for the names that keep accepts.

    Each node named in settled must have moved less than tolerance over the recorded last ns."""
    lines = pathlib.Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise BlockRunError(f"{path}: no data")
    names = lines[0].split()
    try:
        first = [float(word) for word in lines[1].split()]
        last = [float(word) for word in lines[-1].split()]
    except ValueError:
        raise BlockRunError(f"{path}: unparsed line") from None
    if len(last) != len(names) or len(first) != len(names) or not all(map(math.isfinite, last)):
        raise BlockRunError(f"{path}: garbled line")
    for name in settled:
        if name not in names:
            raise BlockRunError(f"{path}: no {name}")
        drift = abs(last[names.index(name)] - first[names.index(name)])
        if drift > tolerance:
            raise BlockRunError(f"{path}: {name} still moves {drift * 1e3:.2f} mV a ns at the end")
    state = {name: value for name, value in zip(names, last)
             if name != "time" and "#" not in name and keep(name)}
    if not state:
        raise BlockRunError(f"{path}: no node kept")
    return state


def nodeset_lines(state):
    """The settled state as Newton's starting guess for the run's operating point.

    It is not used as an initial condition (uic) because that leaves the channel's inductor
    currents at zero."""
    return [f".nodeset v({node})={value:.9g}" for node, value in sorted(state.items())]


# Write path

WRITE_PROBES = ["v(far_dq)", "v(dq)", "v(vpu)"]
# The pulse run integrates with the trapezoidal rule. At the same 2 ps step Gear put the pulse
# 1.9 mV away from a Gear run at 1 ps, the trapezoidal rule 0.06 mV.
WRITE_MAXIMUM = 2e-12

WRITE_SETTLE = 1e-9
# VPU sits on a 750 pF reservoir behind a slow loop, so the write circuit powers up for
# 400 ns, which brings VPU within 20 uV of its operating point.
WRITE_POWER_UP = 400e-9


def driver_lines(pads, suffix="", vpu="vpu", strobes=True):
    """pdcode and the drivers of DQ (and the DQS pair with strobes) as the slice connects them,
    from the nets wr_en, odt_en, tap_en, d, dprev, st and sc to pads (DQ, DQS_t, DQS_c).

    Every instance and net but the code bits, the supplies and vpu ends in suffix."""
    zq = "zq0 zq1 zq2 zq3 zq4 zq5 zq6"
    enables = " ".join(f"{net}{suffix}" for net in ["write"] + [f"pden{k}" for k in range(7)])
    lines = [f"xcode{suffix} wr_en{suffix} odt_en{suffix} {zq} {enables} vdd 0 pdcode"]
    drivers = [("dq", pads[0], f"d{suffix}")]
    if strobes:
        drivers += [("st", pads[1], f"st{suffix}"), ("sc", pads[2], f"sc{suffix}")]
    for name, pad, data in drivers:
        pull_up = f"gpu_{name}{suffix}"
        legs = " ".join(f"gpd{k}_{name}{suffix}" for k in range(7))
        lines += [f"xp{name}{suffix} {data} {enables} {vpu}", f"+ {pull_up} {legs} vdd 0 predrv"]
        # strobe tap gates at ground
        taps = "0 0"
        if name == "dq":
            taps = f"gtu_{name}{suffix} gtd_{name}{suffix}"
            lines.append(f"xk{name}{suffix} dprev{suffix} write{suffix} tap_en{suffix} {vpu} {taps} vdd 0 tapdrv")
        lines += [f"xt{name}{suffix} {pull_up} {taps} {legs} {pad} vddq 0 txdrv",
                  f"xe{name}{suffix} {pad} vddq 0 esd"]
    return lines


def write_deck(includes, code, state=None, cload="250f"):
    """pdcode, predrv, tapdrv, txdrv, replica and esd into the channel and the DRAM's termination,
    with the DQS pair's drivers on the same pdcode.

    Without state the deck powers up with every input quiet; with state (from that run) it
    starts there and sends a lone 1."""
    victim = WRITE_SETTLE
    stop = victim + PULSE_LENGTH + 0.1e-9

    def logic(name, points):
        if not state:
            points = with_supply_ramp(points)
        return [f"vlg_{name} {name}_s 0 {scaled_pwl(points, 'vdd')}",
                f"rlg_{name} {name}_s {name} {SOURCE_OHM}"]

    def event(points):
        return points if state else [(0.0, 0.0)]
    lines = ["blockruns: write pulse responses through the channel", *include_lines(includes), ""]
    if state:
        lines += ["vsup_vdd vdd 0 {vdd}", "vsup_vddq vddq 0 {vddq}"]
    else:
        lines += settled_supplies(WRITE_POWER_UP)
    lines += ["", "* modes and code"]
    lines += logic("wr_en", [(0, 1)]) + logic("odt_en", [(0, 0)]) + logic("tap_en", [(0, 1)])
    lines += logic("pwr_en", [(0, 1)])
    lines += static_bits("zq", code, 7, ramped=not state)
    lines += ["", "* data and the previous bit, standing in for the two mux4 outputs"]
    lines += logic("d", event(lone_one(victim, 1, BENCH_EDGE)))
    lines += logic("dprev", event(lone_one(victim + UI, 1, BENCH_EDGE)))
    # Both strobe drivers are held low instead of toggling as in a write. The pulse is read
    # against a flat base, and a toggling pair put up to 0.4 mV of its crosstalk and VPU ripple
    # into it. With DQS_c held high the power-up stopped at ff on a time step too small.
    lines += ["", "* DQS pair, both low"]
    lines += logic("st", [(0, 0)]) + logic("sc", [(0, 0)])
    lines += ["", "* levels and the write driver", *fixed_taps(includes),
              "xrep vref_oh tap_en pwr_en zq0 zq1 zq2 zq3 zq4 zq5 zq6 vpu vdd vddq 0 replica",
              *driver_lines(("dq", "near_dqst", "near_dqsc"))]
    lines += ["", "* quiet aggressors"]
    for name in ("a1", "a2"):
        lines += [f"ragn_{name} near_{name} 0 40", f"cagn_{name} near_{name} 0 200f",
                  f"xterm_{name} far_{name} 0 dram_term cload=250f"]
    lines += ["xterm_dqst far_dqst 0 dram_term cload=250f", "xterm_dqsc far_dqsc 0 dram_term cload=250f",
              "xchan near_a1 dq near_a2 near_dqst near_dqsc far_a1 far_dq far_a2 far_dqst far_dqsc 0 channel",
              f"xterm_dq far_dq 0 dram_term cload={cload}", ""]
    if not state:
        lines += [".options method=gear maxord=2", ""]
        return "\n".join(lines + settle_control(WRITE_POWER_UP, SETTLE_MAXIMUM)), None
    # KLU takes a quarter off the pulse run against Sparse, to within 4 uV
    lines += nodeset_lines(state) + ["", ".options klu", ""]
    lines += tran_control(stop, WRITE_PROBES, PULSE_DT, WRITE_MAXIMUM)
    return "\n".join(lines), (victim,)


def write_state(path):
    """Settled nodes of the write circuit; the nets that sources drive are left to them."""
    driven = {"vdd", "vddq"}
    return parse_state(path, lambda name: name not in driven and not name.endswith("_s")
                       and not name.startswith(("agn_",)), settled=["vpu"], tolerance=50e-6)


# Strobe path

STROBE_PREAMBLE = 0.5e-9        # static preamble (DQS_c high) ahead of the first rising edge
STROBE_EDGES = 8                # edges a burst; the last four are measured, one a phase
# The first burst starts as the DRAM's do, after 2 ns of static preamble, and runs long enough
# to give the start-up of each phase over STROBE_START_ROUNDS rounds against its last round.
STROBE_FIRST_PREAMBLE = 2e-9
STROBE_FIRST_EDGES = 4 * (STROBE_START_ROUNDS + 1)
STROBE_DRAIN = 0.7e-9           # after the last edge, longer than the path's delay at code 127
STROBE_REARM = 0.5e-9           # arm_en low, code change, arm_en high, then the next burst
# Bias starts in up to 8.3 ns (ss, -40 C).
STROBE_POWER_UP = 12e-9
STROBE_POWER_UP_STEP = 5e-12


def strobe_schedule(codes):
    """One burst a code, re-armed each time as in training.

    A code change can glitch the delay line even with its input static, so the code changes
    only while arm_en is low and the pair rests in the static preamble (DQS_c high). The first
    burst leaves DQS_t high for the static preamble, which gives arm_delay, and is the long one
    that gives the start-up. Returns the bursts
    as (code, source edge times, end of the measured window), the DRAM's DQS_t level changes,
    the arm_en changes, the code changes and the end of the run."""
    preamble = 0.3e-9
    dqs_t = [(preamble, 0)]
    arm_en = [(0.1e-9, 1)]
    changes = [(0.0, codes[0])]
    bursts = []
    first = preamble + STROBE_FIRST_PREAMBLE
    for index, code in enumerate(codes):
        if index:
            changes.append((first - STROBE_REARM + 0.15e-9, code))
            arm_en.append((first - STROBE_REARM + 0.25e-9, 1))
        times = [first + k * UI for k in range(STROBE_EDGES if index else STROBE_FIRST_EDGES)]
        dqs_t += [(time, 1 - k % 2) for k, time in enumerate(times)]
        end = times[-1] + STROBE_DRAIN
        arm_en.append((end, 0))
        bursts.append((code, times, end))
        first = end + STROBE_REARM
    return bursts, dqs_t, arm_en, changes, bursts[-1][2] + 0.1e-9


def strobe_deck(includes, code, codes, state=None):
    """bias, dqsrx, dline and div4 as in the slice, the DQS pair from the DRAM through the channel.

    Without state the deck powers up with the pair parked (DQS_t high) and arm_en low; with state
    it starts there and runs one burst a code."""
    bursts, dqs_t, arm_en, changes, stop = strobe_schedule(codes)
    if not state:
        dqs_t, arm_en, changes = [], [], changes[:1]
    # Parked at 0 V both, the CML chain has no operating point of its own and drifts, so the
    # bench starts the pair with DQS_t high instead.
    t_points = [(0.0, 1.0)]
    for time, level in dqs_t:
        t_points += [(time - DRAM_EDGE / 2, t_points[-1][1]), (time + DRAM_EDGE / 2, level)]
    c_points = [(time, 1.0 - level) for time, level in t_points]

    def logic(name, points):
        if not state:
            points = with_supply_ramp(points)
        return [ngrun.pwl_source(f"lg_{name}", f"{name}_s", "0", points, "vdd"),
                f"rlg_{name} {name}_s {name} {SOURCE_OHM}"]

    def steps(start, events):
        points = [(0.0, start)]
        for time, level in events:
            if level != points[-1][1]:
                points += [(time, points[-1][1]), (time + BENCH_EDGE, level)]
        return points
    lines = ["blockruns: strobe path through the channel, one burst a code", *include_lines(includes), ""]
    if state:
        lines += ["vsup_vdd vdd 0 {vdd}", "vsup_vddq vddq 0 {vddq}"]
    else:
        lines += ["vsup_vdd vdd 0 pwl(0 0 100p {vdd})", "vsup_vddq vddq 0 pwl(0 0 100p {vddq})"]
    lines += ["", "* enables and the strobe code"]
    lines += logic("rd_en", [(0, 1)])
    lines += logic("arm_en", steps(0, arm_en))
    for bit in range(7):
        lines += logic(f"sc{bit}", steps((changes[0][1] >> bit) & 1,
                                         [(time, (value >> bit) & 1) for time, value in changes]))
    lines += strobe_path_lines(includes, [(t, round(DRAM_HIGH * v, 9)) for t, v in t_points],
                               [(t, round(DRAM_HIGH * v, 9)) for t, v in c_points],
                               static_bits("zq", code, 7, CLOCK_OHM, ramped=not state))
    method = STROBE_METHOD if state else "method=gear maxord=2"
    lines += ["", f".options {method}", ".options klu", ""]
    if not state:
        # ph0 and ph90 rise with the supplies while div4's converters have no current, and fall
        # once when the bias reaches them. At 20 ps steps the run stopped there on a time step
        # too small at 24 to 46 of the ZQ codes 32 to 96 at -40 C and at up to 9 at 25 and
        # 105 C, and at 10 ps at one code in 455. trtol 1, backward Euler and a larger gmin did
        # not help.
        return "\n".join(lines + settle_control(STROBE_POWER_UP, STROBE_POWER_UP_STEP)), None
    lines += strobe_start_lines(state)
    lines += tran_control(stop, ["v(dqs_t)", "v(dqs_c)", "v(arm)", "v(arm_en)", "v(ph0)", "v(ph90)",
                                 "v(ph180)", "v(ph270)"], PULSE_DT, STROBE_STEP)
    return "\n".join(lines), bursts


# Trap at 3.5 ps keeps each delay as near a gear 1 ps run as gear at 2 ps did, with a third fewer iterations
STROBE_METHOD = "method=trap"
STROBE_STEP = 3.5e-12
PHASES = ("ph0", "ph90", "ph180", "ph270")
LINE_SIDE = ("xchan.", "far_", "near_", "src_", "xdram", "xtst.", "xtsc.", "xest.", "xesc.", "dqs_t", "dqs_c")


def cell_lines(includes, name):
    """Ports and top-level body lines of the first subcircuit called name in the includes."""
    for path in includes:
        lines = pathlib.Path(path).read_text().splitlines()
        starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
        if not starts:
            continue
        body, depth = [], 0
        for line in lines[starts[0] + 1:]:
            words = line.lower().split()
            if words[:1] == [".subckt"]:
                depth += 1
            elif words[:1] == [".ends"]:
                if not depth:
                    break
                depth -= 1
            elif not depth:
                body.append(line)
        return lines[starts[0]].split()[2:], body
    raise BlockRunError(f"no {name} cell in the included netlists")


def clock_load(body, clocks, rails):
    """The devices whose gates the clocks drive (first), those that their outputs drive from a
    rail, and the wires of every net these touch. Returns the first devices, all kept devices
    and the wires."""
    devices = [line for line in body if line[:1] in ("N", "n")]
    first = [line for line in devices if line.split()[2] in clocks]
    outputs = {line.split()[1] for line in first} - set(rails)
    second = [line for line in devices
              if line.split()[2] in outputs and line.split()[3] in rails and line not in first]
    kept = first + second
    nets = {node for line in kept for node in line.split()[1:5]}
    wires = [line for line in body if line[:1] in ("C", "c") and line.split()[1] in nets]
    return first, kept, wires


def phase_load_lines(includes):
    """The samplers and the deser as their phases see them, taken from their own cells.

    Each phase drives only the gates of its sampler's clock inverter and of the deser's first
    phase buffer. A sampler keeps its clock inverter and the tail and reset devices on the
    inverter's output, with the wires of every net they touch, and the deser keeps its two
    phase buffers. Leaving out the latches and flops behind them moved no phase delay by more
    than 0.053 ps (doc/runs/strobe_phase_load.txt)."""
    ports, body = cell_lines(includes, "sampler")
    clock, vdd, vss = ports[2], ports[5], ports[6]
    first, kept, wires = clock_load(body, {clock}, (vdd, vss))
    if len(first) < 2:
        raise BlockRunError(f"the sampler's clock reaches {len(first)} device gates, expected two or more")
    if len(kept) == len(first):
        raise BlockRunError("the sampler's clock buffer drives no device")
    lines = ["", "* the samplers' clock inverters with the tail and reset devices behind them",
             f".subckt sampler_phase_load {clock} {vdd} {vss}", *kept, *wires, ".ends sampler_phase_load",
             *(f"xsa{k} {phase} vdd 0 sampler_phase_load" for k, phase in enumerate(PHASES))]

    _, body = cell_lines(includes, "deser")
    first, kept, wires = clock_load(body, set(PHASES), ("vdd", "vss"))
    if len(first) < 2 * len(PHASES):
        raise BlockRunError(f"the deser's phases reach {len(first)} device gates, expected two or more a phase")
    return lines + ["", "* the deser's phase buffers",
                    ".subckt deser_phase_load ph0 ph90 ph180 ph270 vdd vss", *kept, *wires,
                    ".ends deser_phase_load", "xdes ph0 ph90 ph180 ph270 vdd 0 deser_phase_load"]


def strobe_path_lines(includes, dqst, dqsc, zq_lines):
    """The DRAM's DQS pair through the channel into the terminated pads, and the strobe path
    as in the slice, each phase loaded as its sampler and the deser load it.

    dqst and dqsc are the DRAM sources' corners as (time, level), zq_lines drive zq0 to zq6.
    The pair stays a PWL source, as in the lane: the time points on its corners keep part of the
    strobe path's step error away (0.1 to 0.3 ps of delay against behavioural sources)."""
    return ["", "* DRAM DQS driver and the quiet lines",
            f"vdram_dqst src_dqst 0 {pwl(dqst)}", "xdram_dqst src_dqst far_dqst 0 dram_drive",
            f"vdram_dqsc src_dqsc 0 {pwl(dqsc)}", "xdram_dqsc src_dqsc far_dqsc 0 dram_drive",
            "vdram_dq src_dq 0 0", "xdram_dq src_dq far_dq 0 dram_drive",
            "rfar_a1 far_a1 0 40", "rfar_a2 far_a2 0 40", "cfar_a1 far_a1 0 250f", "cfar_a2 far_a2 0 250f",
            "rnear_a1 near_a1 0 40", "rnear_a2 near_a2 0 40", "rnear_dq near_dq 0 40",
            "cnear_a1 near_a1 0 200f", "cnear_a2 near_a2 0 200f", "cnear_dq near_dq 0 200f",
            "xchan near_a1 near_dq near_a2 dqs_t dqs_c far_a1 far_dq far_a2 far_dqst far_dqsc 0 channel",
            "", "* pads: clamps and the 16 legs of each driver on the ZQ code", *zq_lines,
            "vgpu gpu 0 0", "vgtu gtu 0 0", "vgtd gtd 0 0",
            "xest dqs_t vddq 0 esd", "xesc dqs_c vddq 0 esd",
            "xtst gpu gtu gtd zq0 zq1 zq2 zq3 zq4 zq5 zq6 dqs_t vddq 0 txdrv",
            "xtsc gpu gtu gtd zq0 zq1 zq2 zq3 zq4 zq5 zq6 dqs_c vddq 0 txdrv",
            "", "* strobe path as in the slice",
            "xbias rd_en ibias vddq vdd 0 bias",
            "xdqs dqs_t dqs_c rd_en arm_en ibias arm stp stn vdd 0 dqsrx",
            "xdl stp stn sc0 sc1 sc2 sc3 sc4 sc5 sc6 ibias dlp dln vdd 0 dline",
            "xdiv dlp dln arm ibias ph0 ph90 ph180 ph270 vdd 0 div4",
            *phase_load_lines(includes)]


def strobe_start_lines(state):
    """Initial conditions of a strobe-path run from its power-up state.

    Every node of the strobe path starts held at its settled level, because from a nodeset
    alone Newton needs gmin stepping at ss and ff, which the runner refuses. The channel, the
    pads and the DRAM's drivers get a nodeset instead, so the operating point gives the
    channel's inductor currents."""
    line_side = {name: value for name, value in state.items() if name.startswith(LINE_SIDE)}
    held = {name: value for name, value in state.items() if name not in line_side}
    return [*nodeset_lines(line_side), *(f".ic v({node})={value:.9g}" for node, value in sorted(held.items())), ""]


def strobe_state(path, tolerance=1e-3):
    return parse_state(path, lambda name: name not in ("vdd", "vddq") and not name.endswith("_s")
                       and not name.startswith("src_"), settled=["ibias"], tolerance=tolerance)


def arm_delay(t, dqs_t, dqs_c, arm, vdd, after):
    """From the pads' move into the static preamble (DQS_c - DQS_t through the middle of its
    swing) to arm rising through vdd/2."""
    pair = dqs_c - dqs_t
    window = t > after
    middle = 0.5 * (np.min(pair[window]) + np.max(pair[window]))
    preamble = edges.crossings(t, pair, middle, +1)
    preamble = preamble[preamble > after]
    if not len(preamble):
        raise ValueError("the static preamble never reaches the pads")
    armed = edges.crossings(t, arm, vdd / 2, +1)
    armed = armed[armed > preamble[0]]
    if not len(armed):
        raise ValueError("arm never rises after the static preamble")
    return float(armed[0] - preamble[0])


def strobe_delays(bursts, phase_rising):
    """Delay of each phase at each burst's code from the DRAM source edge that launches it, and
    the start-up of each phase in the first burst.

    In a burst, phase k's j-th rising crossing belongs to edge 4 j + k, counted from the burst's
    first rising edge. Each phase must rise exactly once for every four edges between the first
    edge and the end of the burst's window, so a lost or extra divider edge fails. The last four
    edges are measured; the first ones come out of a long static state and run off. The start-up
    is the first STROBE_START_ROUNDS delays of the first burst less its last one. Returns the
    table and the start-up, a list by phase of each."""
    table = [[] for _ in range(4)]
    start = [[] for _ in range(4)]
    for index, (code, times, end) in enumerate(bursts):
        if len(times) % 4 or len(times) < 8:
            raise ValueError(f"a burst needs a multiple of four edges, at least eight, not {len(times)}")
        if not index and len(times) < 4 * (STROBE_START_ROUNDS + 1):
            raise ValueError(f"the first burst needs {4 * (STROBE_START_ROUNDS + 1)} edges for the start-up, "
                             f"not {len(times)}")
        for phase in range(4):
            crossings = np.asarray(phase_rising[phase])
            crossings = crossings[(crossings > times[0]) & (crossings < end)]
            if len(crossings) != len(times) // 4:
                raise ValueError(f"phase {phase} rises {len(crossings)} times in the burst at code {code}, "
                                 f"expected {len(times) // 4}")
            launching = np.asarray(times)[phase::4]
            delays = crossings - launching
            if np.any(delays <= 0):
                raise ValueError(f"phase {phase} rises before its launching edge at code {code}")
            table[phase].append(float(delays[-1]))
            if not index:
                start[phase] = [float(delay - delays[-1]) for delay in delays[:STROBE_START_ROUNDS]]
    return table, start


def parse_strobe(data, bursts, vdd):
    t = data["time"]
    rising = [edges.crossings(t, data[f"v({name})"], vdd / 2, +1) for name in ("ph0", "ph90", "ph180", "ph270")]
    armed = edges.crossings(t, data["v(arm)"], vdd / 2, +1)
    if len(armed) != len(bursts):
        raise BlockRunError(f"arm rises {len(armed)} times in {len(bursts)} bursts")
    for (code, times, _), when in zip(bursts, armed):
        if when > times[0]:
            raise BlockRunError(f"arm rises after the first DQS edge leaves the DRAM at code {code}")
    delay = arm_delay(t, data["v(dqs_t)"], data["v(dqs_c)"], data["v(arm)"], vdd, 0.0)
    table, start = strobe_delays(bursts, rising)
    tables = {"strobe_code": [code for code, _, _ in bursts], "arm_delay": [delay]}
    for phase in range(4):
        tables[f"strobe_delay{phase}"] = table[phase]
        tables[f"strobe_start{phase}"] = start[phase]
    return tables


# Parameter file

def check_tables(tables):
    """Every name of the file with its count, finite values, and consistent table sizes."""
    counts = dict(PARAMETERS)
    for name in counts:
        if name not in tables:
            raise BlockRunError(f"no {name}")
    extra = set(tables) - set(counts)
    if extra:
        raise BlockRunError(f"unknown {', '.join(sorted(extra))}")
    pulses = len(tables["read_pulse"])
    counts.update({name: pulses for name in ("read_xtalk1", "read_xtalk2")})
    counts.update({name: len(tables["write_pulse"]) for name in ("write_xtalk1", "write_xtalk2")})
    counts["rx_out"] = len(tables["rx_dq"]) * len(tables["rx_vref"])
    codes = len(tables["strobe_code"])
    counts.update({f"strobe_delay{phase}": codes for phase in range(4)})
    for name, count in counts.items():
        values = tables[name]
        if count is not None and len(values) != count:
            raise BlockRunError(f"{name} has {len(values)} values, not {count}")
        if not values:
            raise BlockRunError(f"{name} is empty")
        if not all(isinstance(value, (int, float, np.floating, np.integer)) and math.isfinite(value)
                   for value in values):
            raise BlockRunError(f"{name} holds a value that is not a finite number")
    strobe = tables["strobe_code"]
    if strobe[0] != 0 or strobe[-1] != 127 or any(b <= a for a, b in zip(strobe, strobe[1:])):
        raise BlockRunError("strobe_code must rise from 0 to 127")
    for name in ("rx_dq", "rx_vref"):
        if any(b <= a for a, b in zip(tables[name], tables[name][1:])):
            raise BlockRunError(f"{name} must rise")


def write_params(path, tables, comments):
    check_tables(tables)
    lines = [f"# {line}" if line else "#" for line in comments]
    for name, _ in PARAMETERS:
        values = tables[name]
        lines.append(f"{name} {len(values)} " + " ".join(f"{float(value):.9g}" for value in values))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return path


def read_params(path):
    """name -> list of floats; every line after the comments must be 'name count values'."""
    tables = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            count = int(words[1])
            values = [float(word) for word in words[2:]]
        except (IndexError, ValueError):
            raise BlockRunError(f"{path}:{number}: cannot read the line") from None
        if len(values) != count or words[0] in tables:
            raise BlockRunError(f"{path}:{number}: {words[0]} has {len(values)} values for a count of {count}")
        tables[words[0]] = values
    return tables


# The runs

def run_deck(folder, name, text):
    """Write text as folder/name/deck.sp, run it, and return the log and its CPU seconds."""
    where = folder / name
    where.mkdir(parents=True, exist_ok=True)
    ngrun.write_spiceinit(where)
    (where / "deck.sp").write_text(text)
    log = ngrun.run("deck.sp", where)
    return log, ngrun.child_seconds(where)


def run_blocks(header, netlist, folder, corner_values, log=print):
    """Every block run at the corner of header; returns the path of the parameter file."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    values = {**header_values(header), **(corner_values or {})}
    includes = includes_for(header, netlist)
    seconds = {}
    made_by = {}
    notes = []

    def timed(name, text):
        text_log, cpu = run_deck(folder, name, text)
        seconds[name] = cpu
        log(f"{name}: {cpu:.1f} CPU s")
        return text_log

    tables = {"ui": [UI], "vdd": [values["vdd"]], "vddq": [values["vddq"]], "temp": [values["temp"]],
              "pulse_dt": [PULSE_DT]}

    zq_text, swap_time = zq_deck(includes)
    offset_text, turn = sampler_offset_deck(includes)
    coded = concurrent.futures.Future()

    # The strobe runs take most of the time and wait for the reference code, so they go first,
    # one after the other on one worker, and every other run fills in beside them.
    def strobe_chain():
        try:
            timed("legs", legs_deck(includes))
            legs = parse_legs(wave.load(folder / "legs" / "result.txt"))
            code = reference_code(legs)
        except BaseException as error:
            coded.set_exception(error)
            raise
        coded.set_result((legs, code))
        timed("strobe_power_up", strobe_deck(includes, code, STROBE_CODES)[0])
        state = strobe_state(folder / "strobe_power_up" / "state.txt")
        text, bursts = strobe_deck(includes, code, STROBE_CODES, state)
        timed("strobe", text)
        return bursts

    def read_run():
        text, times = read_deck(includes, coded.result()[1])
        timed("read", text)
        return times

    def write_runs():
        code = coded.result()[1]
        timed("write_power_up", write_deck(includes, code)[0])
        state = write_state(folder / "write_power_up" / "state.txt")
        text, times = write_deck(includes, code, state)
        timed("write", text)
        text, xtalk_times = write_xtalk_deck(includes, code, state["vpu"])
        timed("write_xtalk", text)
        return times, xtalk_times

    pool = concurrent.futures.ThreadPoolExecutor(WORKERS)
    try:
        jobs = {"strobe": pool.submit(strobe_chain),
                "write": pool.submit(write_runs),
                "ladder": pool.submit(timed, "ladder", ladder_deck(includes)),
                "read": pool.submit(read_run),
                "aperture": pool.submit(timed, "aperture", aperture_deck(includes, values["vdd"])),
                "rx_step": pool.submit(timed, "rx_step", rx_step_deck(includes)),
                "vref_settle": pool.submit(vref_time_constant, includes, folder, log),
                "sampler_offset": pool.submit(timed, "sampler_offset", offset_text),
                "zq": pool.submit(timed, "zq", zq_text),
                "rx_dc": pool.submit(timed, "rx_dc", rx_dc_deck(includes)),
                "taps": pool.submit(timed, "taps", taps_deck(includes))}
        legs, code = coded.result()
        log(f"reference code {code}, leg {legs[code]:.1f} ohm")
        jobs["ladder"].result()
        ladder = parse_ladder(wave.load(folder / "ladder" / "result.txt"), jobs["taps"].result())
        creep = ladder.pop("vref_creep")
        notes.append(f"vref_v: each code is read at the end of its hold in one transient; the worst still "
                     f"moved {creep * 1e6:.0f} uV in the last 2 ns.")
        log(notes[-1])
        tables.update(ladder)
        tables["leg_ohm"] = legs
        made_by.update({"leg_ohm": "legs", "vref_v": "ladder", "vref_oh": "taps", "vref_zq": "taps"})

        jobs["rx_dc"].result()
        rx = parse_rx_dc(wave.load(folder / "rx_dc" / "result.txt"), values["vddq"])
        tables.update(rx)
        made_by.update({name: "rx_dc" for name in rx})
        jobs["zq"].result()
        tables["zq_offset"] = [zq_offset(wave.load(folder / "zq" / "result.txt"), swap_time, values["vdd"])]
        made_by["zq_offset"] = "zq"
        aperture, both = parse_aperture(jobs["aperture"].result(), folder / "aperture", values["vdd"])
        tables["sampler_aperture"] = [aperture] * 4
        made_by["sampler_aperture"] = "aperture"
        log(f"sampler aperture: {both[0] * 1e12:.2f} ps rising, {both[1] * 1e12:.2f} ps falling")
        jobs["sampler_offset"].result()
        offset = sampler_offset(wave.load(folder / "sampler_offset" / "result.txt"), turn, values["vdd"])
        tables["sampler_offset"] = [offset] * 4
        made_by["sampler_offset"] = "sampler_offset"
        jobs["rx_step"].result()
        tables["vref_tau"] = [jobs["vref_settle"].result()]
        seconds["vref_settle"] = float((folder / "vref_settle" / "cpu_seconds").read_text())
        made_by["vref_tau"] = "vref_settle"
        dynamics = rx_dynamics(wave.load(folder / "rx_step" / "result.txt"), rx, tables["vref_tau"][0])
        for name in ("rx_delay", "rx_tau", "vref_kick"):
            tables[name] = dynamics[name]
            made_by[name] = "rx_step"
        notes.append(f"rx_step: the fitted rxamp puts the burst's first rising crossing "
                     f"{dynamics['rx_first_edge'] * 1e12:+.2f} ps from the later edges' against the run; "
                     f"vref moves {dynamics['vref_move'] * 1e3:.1f} mV pk-pk, fitted within "
                     f"{dynamics['vref_fit_rms'] * 1e3:.2f} mV rms.")
        log(f"rx: delay {dynamics['rx_delay'][0] * 1e12:.1f} ps, tau {dynamics['rx_tau'][0] * 1e12:.1f} ps, "
            f"fit {dynamics['rx_fit_rms'] * 1e3:.2f} mV rms; vref kick {dynamics['vref_kick'][0]:.4f} "
            f"at a time constant of {tables['vref_tau'][0] * 1e9:.2f} ns")
        log(notes[-1])

        read_times = jobs["read"].result()
        read, read_tail = parse_pulses(wave.load(folder / "read" / "result.txt"), "v(dq)", read_times, "read")
        tables.update(read)
        tables["read_code"] = [code]
        made_by.update({name: "read" for name in [*read, "read_code"]})
        write_times, xtalk_times = jobs["write"].result()
        write, write_tail = parse_pulses(wave.load(folder / "write" / "result.txt"), "v(far_dq)",
                                         write_times, "write")
        tables.update(write)
        xtalk, _ = parse_pulses(wave.load(folder / "write_xtalk" / "result.txt"), "v(far_dq)",
                                xtalk_times, "write")
        tables.update(xtalk)
        made_by.update({name: "write_xtalk" for name in xtalk})
        tables["write_code"] = [code]
        made_by.update({name: "write" for name in [*write, "write_code"]})
        bursts = jobs["strobe"].result()
        strobe = parse_strobe(wave.load(folder / "strobe" / "result.txt"), bursts, values["vdd"])
        tables.update(strobe)
        made_by.update({name: "strobe" for name in strobe})
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()

    comments = parameter_comments(values, netlist, made_by, seconds, read_tail, write_tail, notes)
    path = write_params(folder / "params.txt", tables, comments)
    log(f"block runs: {sum(seconds.values()):.1f} CPU s in all")
    return path


def parameter_comments(values, netlist, made_by, seconds, read_tail, write_tail, notes):
    runs = {}
    for name, run in made_by.items():
        runs.setdefault(run, []).append(name)
    lines = [f"pumdq model parameters, corner {values.get('corner', '?')}: vdd {values['vdd']:g} V, "
             f"vddq {values['vddq']:g} V, {values['temp']:g} C, rscale {values['rscale']:g}, "
             f"cscale {values['cscale']:g}",
             f"cells: {'the sign-off netlist' if netlist else 'cells/*.sp'}, transistor schematic",
             "", "run and the tables it made (CPU seconds of ngspice):"]
    for run, names in runs.items():
        key = run.split()[0]
        lines.append(f"  {run}, {seconds.get(key, 0):.1f} s: {' '.join(names)}")
    for run in ("write_power_up", "strobe_power_up"):
        if run in seconds:
            lines.append(f"  {run}, {seconds[run]:.1f} s: the starting point of the {run.split('_')[0]} run")
    lines += [
        "",
        "Pulses are 5 ns long at 1 ps (the bit and 4.875 ns of tail). The largest magnitude in",
        f"their last 0.5 ns is {read_tail:.2%} (read) and {write_tail:.2%} (write) of the peak.",
        "The write launch is the midpoint of the 20 ps edge of the bench source that drives",
        "predrv's d input through 200 ohm, standing in for mux4's output.",
        "zq_offset: with swap low cmp = (v(zqpad) - vref_zq + zq_offset > 0); with swap high the",
        "inputs are exchanged and cmp = (vref_zq - v(zqpad) + zq_offset > 0). Checked against the",
        "cell: with swap low a rising pad turns cmp from 0 to 1, with swap high from 1 to 0.",
        "rx: rx_out is the DC transfer f(dq, vref), the mean of 15 ns ramps of dq up and down at",
        "vref levels from the bench; the output follows tau dy/dt = f(dq(t - rx_delay), vref) - y,",
        f"fitted to {RX_BURST_BITS} bits of 0 to 0.2 V from idle with vref from the ladder at code",
        f"{RX_VREF_CODE}, the fit following vref as it moves. vref_kick fits that movement,",
        "vref = v0 + vref_kick (dq - x) with vref_tau dx/dt = dq - x, where vref_tau is the slowest",
        "tail of the vref settling run's jumps.",
        "sampler_aperture and sampler_offset come from one sampler, the same for all four.",
        *notes,
        f"strobe: one burst a code in one run, re-armed each time, {STROBE_EDGES} edges a burst and the",
        "last four measured. The phases drive the four samplers and the deser's phase buffers, the",
        "only devices of the deser that the phases reach. The first burst (code "
        f"{STROBE_CODES[0]}) follows {STROBE_FIRST_PREAMBLE * 1e9:g} ns",
        f"of static preamble and runs {STROBE_FIRST_EDGES} edges; strobe_startK holds phase K's first "
        f"{STROBE_START_ROUNDS} delays less its last.",
        "arm_delay: in the first burst the pair leaves DQS_t high for the static",
        "preamble, and the delay runs from DQS_c - DQS_t at the pads crossing the middle of its swing",
        "to arm at vdd/2.",
    ]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--run", help="run folder (default build/blockruns/CORNER)")
    args = parser.parse_args()
    folder, header, netlist = ngrun.bench_setup(args.run, ROOT / "build" / "blockruns" / args.corner, args.corner)
    try:
        path = run_blocks(header, netlist, folder, {"corner": args.corner},
                          log=lambda text: print(text, file=sys.stderr))
    except (BlockRunError, ValueError, ngrun.SimulationError, FileNotFoundError) as error:
        sys.exit(f"blockruns: {error}")
    print(f"parameter file: {path}")


if __name__ == "__main__":
    main()
