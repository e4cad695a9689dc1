#!/usr/bin/env python3
"""Strobe benches: the strobe path over every code, the path under VDD ripple, and the sampler offsets."""
import argparse
import concurrent.futures
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import numpy as np  # noqa: E402

import blockruns as br  # noqa: E402
import mismatch  # noqa: E402
import model  # noqa: E402
import ngrun  # noqa: E402
import strobe_path  # noqa: E402
from meas import edges, wave  # noqa: E402

UI = 125e-12
CODES = 128
PHASES = br.PHASES
DRAM_HIGH = 0.4
DRAM_EDGE = 30e-12
LOGIC_EDGE = 20e-12
LOGIC_OHM = 200
GATE_OHM = 100
LEG_OHM = 640.0

# Sweep timing. The DRAM holds both lines near half its swing through the power-up, drives the
# static preamble (DQS_c high) from PREAMBLE and toggles from TOGGLE on. The first code is held
# for HOLD, then every code gets one SLOT and the last is held again for TAIL, so the phase
# spacings and the duty error are read at both ends.
ARM_EN = 0.1e-9
PREAMBLE = 0.3e-9
TOGGLE = PREAMBLE + 2 * UI
PARK_SPLIT = 0.1
HOLD = 24 * UI
TAIL = 16 * UI
# A code is read over the last two UI of its slot, which hold exactly one rising and one
# falling line edge. Slots are whole DQS periods, so each polarity is read at the same time
# after every change; with an odd number of UI the two would swap from code to code and the
# settling error would alternate. A step inside a coarse segment moves one interpolator unit
# and settles within a few hundred ps; a step into the next segment also switches both
# multiplexers and glitches the line, so it gets a longer slot.
SLOT = 4 * UI
SETTLE = SLOT - 2 * UI
COARSE_SLOT = 6 * UI
COARSE_SETTLE = COARSE_SLOT - 2 * UI
# Trap at 4 ps moved the largest step by 0.21 ps at tt against gear at 2 ps, trap at 3.5 ps by 0.19 ps or less
SWEEP_METHOD = "method=trap"
SWEEP_STEP = 3.5e-12
POWER_UP = br.STROBE_POWER_UP
POWER_UP_STEP = br.STROBE_POWER_UP_STEP
SETTLED_DRIFT = 1e-3

# Ripple
RIPPLE_HZ = 50e6
RIPPLE_PKPK = 0.035
RIPPLE_PERIODS = 2
RIPPLE_SETTLE = 2e-9
SUPPLY_OHM = 0.1
# Trap at 4 ps moved the ripple's pk-pk by 0.08 ps against gear at 2 ps
RIPPLE_STEP = 4e-12

PROBES = ["v(dqs_t)", "v(dqs_c)", "v(dlp)", "v(dln)", "v(arm)", "v(vdd)", "v(ibias)",
          *(f"v({name})" for name in PHASES)]


class StrobeError(RuntimeError):
    pass


# Schedule

class Plan:
    """Source edges, code changes and measuring windows of one run from the end of its power-up.

    codes are applied in order, the first from the start. Each code after the first is applied
    at its change time and measured over its window; the first is measured over the last slot
    of the opening hold."""

    def __init__(self, codes, slot=SLOT, hold=HOLD, settle=SETTLE, tail=TAIL,
                 coarse=(COARSE_SLOT, COARSE_SETTLE)):
        self.codes = list(codes)
        if not self.codes:
            raise ValueError("no codes")
        sweep = TOGGLE + hold
        self.changes = [(0.0, self.codes[0])]
        self.windows = [(sweep - slot + settle, sweep)]
        when = sweep
        for previous, code in zip(self.codes, self.codes[1:]):
            length, wait = coarse if code // 8 != previous // 8 else (slot, settle)
            self.changes.append((when, code))
            self.windows.append((when + wait, when + length))
            when += length
        last, settle = (self.changes[-1][0], self.windows[-1][0] - self.changes[-1][0]) \
            if len(self.codes) > 1 else (sweep - slot, settle)
        self.holds = [(sweep - hold + 8 * UI, sweep)]
        if len(self.codes) > 1:
            end = last + settle + tail
            self.holds.append((last + settle, end))
        else:
            end = sweep
        self.stop = end + 0.05e-9
        count = int((self.stop - TOGGLE) / UI) + 1
        self.edges = TOGGLE + UI * np.arange(count)

    def dqs_levels(self):
        """DQS_t at the DRAM source as a share of its swing: parked as in the power-up, the static
        preamble, then toggling."""
        return [(PREAMBLE, 0)] + [(float(time), 1 - k % 2) for k, time in enumerate(self.edges)]


def source_corners(levels, high, invert=False):
    """Corners of a DRAM source that starts parked near half its swing and takes each (time, level)
    with its edge.

    The pair parks only PARK_SPLIT apart, with DQS_c above DQS_t as in the static preamble.
    A pair parked at full swing leaves a slow differential wander in the channel's loss branches
    that skews the phases for tens of ns once it toggles, and a pair parked exactly level leaves
    div4 and the deser between states, where the run finds no operating point."""
    start = 0.5 - PARK_SPLIT / 2
    points = [(0.0, high * (1 - start if invert else start))]
    for time, level in levels:
        value = high * (1 - level if invert else level)
        points += [(time - DRAM_EDGE / 2, points[-1][1]), (time + DRAM_EDGE / 2, value)]
    return [(time, round(value, 9)) for time, value in points]


def logic_source(name, changes, supply="vdd", power_up=False):
    """A CMOS logic input through LOGIC_OHM, from its (time, level) changes. In a power-up the
    input holds one level, which rises with the supplies."""
    points = br.with_supply_ramp(changes) if power_up else br.edge_points(changes, LOGIC_EDGE)
    return [ngrun.pwl_source(f"lg_{name}", f"{name}_s", "0", points, supply),
            f"rlg_{name} {name}_s {name} {LOGIC_OHM}"]


def tied(name, level, resistance=LOGIC_OHM):
    """A static logic input through resistance from the vdd node itself, so it follows any ripple."""
    return [f"rtie_{name} {'vdd' if level else '0'} {name} {resistance}"]


# Deck

def path_deck(includes, zq_code, plan, ripple=False, step=SWEEP_STEP, method=SWEEP_METHOD, state=None):
    """dqsrx, dline and div4 with their bias, fed by the DRAM's DQS pair through the channel and
    the terminated pads, each phase loaded by the clock side of its sampler and the deser's
    phase buffers.

    Without state the deck powers up from zero with the pair parked, arm_en low, the first code
    and no ripple, and writes every node at its end. With state (from that run) it starts there
    and runs the plan."""
    title = "strobe: strobe path under VDD ripple" if ripple else "strobe: strobe path over its codes"
    lines = [title, *br.include_lines(includes), ""]
    if state:
        lines += ["vsup_vddq vddq 0 {vddq}"]
        if ripple:
            lines += ["vsup_vdd vdd_dc 0 {vdd}",
                      f"vsup_ripple vdd_s vdd_dc sin(0 {RIPPLE_PKPK / 2} {RIPPLE_HZ:g} 0 0 0)",
                      f"rsup_vdd vdd_s vdd {SUPPLY_OHM}"]
        else:
            lines += ["vsup_vdd vdd 0 {vdd}"]
    else:
        lines += ["vsup_vddq vddq 0 pwl(0 0 100p {vddq})"]
        if ripple:
            lines += ["vsup_vdd vdd_s 0 pwl(0 0 100p {vdd})", f"rsup_vdd vdd_s vdd {SUPPLY_OHM}"]
        else:
            lines += ["vsup_vdd vdd 0 pwl(0 0 100p {vdd})"]

    # under ripple the static inputs come from the rippling vdd node, as the logic's would
    changes = plan.changes if state else plan.changes[:1]
    lines += ["", "* enables and the strobe code"]
    lines += logic_source("arm_en", [(0, 0), (ARM_EN, 1)] if state else [(0, 0)], power_up=not state)
    if ripple:
        lines += tied("rd_en", 1)
        for bit in range(7):
            lines += tied(f"sc{bit}", (plan.codes[0] >> bit) & 1)
    else:
        lines += logic_source("rd_en", [(0, 1)], power_up=not state)
        for bit in range(7):
            lines += logic_source(f"sc{bit}", [(time, (code >> bit) & 1) for time, code in changes],
                                  power_up=not state)

    levels = plan.dqs_levels() if state else []
    zq_lines = [line for bit in range(7) for line in tied(f"zq{bit}", (zq_code >> bit) & 1, GATE_OHM)]
    lines += br.strobe_path_lines(includes, source_corners(levels, DRAM_HIGH),
                                  source_corners(levels, DRAM_HIGH, invert=True), zq_lines)
    if not state:
        lines += ["", ".options method=gear maxord=2", ".options klu", ""]
        return "\n".join(lines + br.settle_control(POWER_UP, POWER_UP_STEP))
    # The line side starts at its operating point, as after a long park. Twelve ns from 0 V left
    # the channel's slowest loss branches charging, which shifted the first codes' duty.
    lines += ["", f".options {method}", ".options klu", ""]
    lines += br.strobe_start_lines(state)
    lines += br.tran_control(plan.stop, PROBES, 1e-12, step)
    return "\n".join(lines)


# Leg code

def leg_deck(includes):
    """One pull-down leg at 100 mV stepped through its codes, as in the block runs but alone."""
    lines = ["strobe: pull-down leg by code", *br.include_lines(includes), "",
             "vsup_vdd vdd 0 {vdd}"]
    for bit in range(7):
        changes = [(br.DC_START + code * br.DC_INTERVAL, (code >> bit) & 1) for code in range(CODES)]
        lines += [f"vg{bit} g{bit}_s 0 {br.scaled_pwl(br.edge_points(changes, LOGIC_EDGE), 'vdd')}",
                  f"rg{bit} g{bit}_s g{bit} {LOGIC_OHM}"]
    lines += ["vleg pleg 0 0.1", "xleg g0 g1 g2 g3 g4 g5 g6 pleg 0 pdleg legs=1", ""]
    stop = br.DC_START + CODES * br.DC_INTERVAL
    lines += br.tran_control(stop, ["i(vleg)"], 1e-12, 20e-12, uic=True)
    return "\n".join(lines)


def leg_code(folder, includes):
    """The code whose leg is nearest 640 ohm at 100 mV, so 16 legs terminate with 40 ohm."""
    br.run_deck(folder, "leg", leg_deck(includes))
    data = wave.load(folder / "leg" / "result.txt")
    # code 0 is off and still leaks from the power-up, so it is not sampled
    ends = br.DC_START + (np.arange(1, CODES) + 1) * br.DC_INTERVAL - 5e-12
    current = br.sample_settled(data["time"], -data["i(vleg)"], ends, 100e-12, 1e-9, "the leg current",
                                share=1e-3)
    return br.reference_code(br.leg_resistance([0.0, *current]), LEG_OHM)


# Measurement

def unwrap(values, period):
    """values with multiples of period added so that no step between neighbours exceeds half a period."""
    out = np.array(values, dtype=float)
    for k in range(1, out.size):
        out[k] -= period * np.round((out[k] - out[k - 1]) / period)
    return out


def launch_delays(crossings, launch, first, period):
    """Delay of each crossing from the source edge that launched it.

    The edges that can launch these crossings fall every period on the grid through launch,
    and the first crossing belongs to the edge at first. Each later crossing takes the launching
    edge that keeps its delay within half a period of the one before, so a delay can drift
    without limit over many crossings but never jumps."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size == 0:
        raise ValueError("no crossings")
    turns = (first - launch) / period
    if abs(turns - round(turns)) > 1e-6:
        raise ValueError("the first launching edge is not on the launch grid")
    delays = unwrap(np.mod(crossings - launch, period), period)
    return delays + (crossings[0] - first) - delays[0]


def window_means(times, values, windows):
    """Mean of the values whose times fall in each window; every window must hold one."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    means = []
    for index, (start, stop) in enumerate(windows):
        inside = (times >= start) & (times < stop)
        if not np.any(inside):
            raise ValueError(f"no edge in window {index} ({start * 1e9:.3f} to {stop * 1e9:.3f} ns)")
        means.append(float(np.mean(values[inside])))
    return np.array(means)


def step_figures(delays):
    """Largest step (by size), backward steps and span of a delay table in code order."""
    delays = np.asarray(delays, dtype=float)
    if delays.size < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("a delay table needs two or more finite values")
    steps = np.diff(delays)
    return {"max_step": float(np.max(np.abs(steps))), "reversals": int(np.count_nonzero(steps < 0)),
            "span": float(delays[-1] - delays[0]), "worst_code": int(np.argmax(np.abs(steps))) + 1}


def code_tables(data, plan):
    """Delay by code of the line's rising and falling output, from the DRAM source edges, and
    the delay of every phase edge with the line edge that clocked it.

    A code change can glitch the line and slip the divider by an edge, so a phase edge is not
    tied to a fixed source edge. It is tied to the line edge that clocked div4 (the latest one
    before it) and takes that edge's delay plus its own lag behind it."""
    t = data["time"]
    grid = plan.edges[0]
    line = data["v(dlp)"] - data["v(dln)"]
    rises = edges.crossings(t, line, 0.0, +1)
    falls = edges.crossings(t, line, 0.0, -1)
    rises, falls = rises[rises > grid], falls[falls > grid + UI]
    if rises.size < 4 or falls.size < 4:
        raise StrobeError("the delay line's output does not toggle")
    # DQS_t rises first at the source, so the first rising output crossing belongs to edge 0
    # and the first falling one to edge 1.
    rise_delays = launch_delays(rises, grid, grid, 2 * UI)
    fall_delays = launch_delays(falls, grid + UI, grid + UI, 2 * UI)
    tables = {"line_rise": window_means(rises, rise_delays, plan.windows),
              "line_fall": window_means(falls, fall_delays, plan.windows)}

    times = np.concatenate([rises, falls])
    order = np.argsort(times)
    times = times[order]
    delays = np.concatenate([rise_delays, fall_delays])[order]
    rising_line = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])[order]
    for name in PHASES:
        rising = edges.crossings(t, data[f"v({name})"] - 0.5 * data["v(vdd)"], 0.0, +1)
        rising = rising[rising > times[0]]
        if rising.size < 4:
            raise StrobeError(f"{name} does not run")
        index = np.searchsorted(times, rising) - 1
        lag = rising - times[index]
        tables[name] = {"clock": times[index], "delay": delays[index] + lag, "lag": lag,
                        "rising": rising_line[index]}
    return tables


def phase_code_delays(tables, windows):
    """Strobe delay by code of the phase edges clocked by rising and by falling line edges,
    whichever phases they are, with each edge in the window of the line edge that clocked it."""
    out = {}
    for label, polarity in (("strobe_rise", True), ("strobe_fall", False)):
        picked = [tables[name]["rising"] == polarity for name in PHASES]
        times = np.concatenate([tables[name]["clock"][pick] for name, pick in zip(PHASES, picked)])
        delays = np.concatenate([tables[name]["delay"][pick] for name, pick in zip(PHASES, picked)])
        out[label] = window_means(times, delays, windows)
    return out


def divider_figures(tables):
    """div4's lag behind the line (median over every phase edge) and the divider slips, counted
    as changes of the line edge polarity that clocks ph0."""
    lag = float(np.median(np.concatenate([tables[name]["lag"] for name in PHASES])))
    if lag > 0.8 * UI:
        raise StrobeError(f"div4 lags the line by {lag * 1e12:.0f} ps, too close to a UI to tell its edges apart")
    slips = int(np.count_nonzero(np.diff(tables["ph0"]["rising"].astype(int))))
    return {"div4_lag": lag, "divider_slips": slips}


def hold_figures(data, window):
    """Phase spacings and the duty error at the div4 input over a held code."""
    ok, spacings = strobe_path.phases_run(data, *window)
    if not ok:
        raise StrobeError(f"the phases do not run with their spacings from {window[0] * 1e9:.2f} ns")
    duty, amplitude = strobe_path.duty_and_amplitude(data, *window)
    return spacings, duty, amplitude


def ripple_figures(data, plan, start):
    """Strobe delay pk-pk of each phase from start to the end, and the ripple at the vdd node."""
    t = data["time"]
    grid = plan.edges[0]
    figures = {}
    worst = 0.0
    for k, name in enumerate(PHASES):
        rising = edges.crossings(t, data[f"v({name})"] - 0.5 * data["v(vdd)"], 0.0, +1)
        rising = rising[rising > grid]
        if rising.size < 4:
            raise StrobeError(f"{name} does not run")
        delays = launch_delays(rising, grid + (k % 2) * UI, grid + k * UI, 2 * UI)
        delays = delays[rising >= start]
        expected = (t[-1] - start) / (4 * UI)
        if delays.size < expected - 2:
            raise StrobeError(f"{name} rises {delays.size} times under ripple, expected {expected:.0f}")
        spread = float(delays.max() - delays.min())
        figures[f"delay_pkpk_{name}_ps"] = 1e12 * spread
        worst = max(worst, spread)
        if k == 0:
            figures["delay_mean_ps"] = 1e12 * float(delays.mean())
    figures["delay_pkpk_ps"] = 1e12 * worst
    inside = t >= start
    figures["vdd_pkpk_mv"] = 1e3 * float(np.ptp(data["v(vdd)"][inside]))
    return figures


# div4's start

# A read burst from idle as in the lane: the pads parked at 0 V by the termination with the
# DRAM's source PARK_APART off on DQS_t (half of it at the pads, either way), arm_en rising with
# the static preamble at the source, and the toggling preamble 2 ns later. The codes are the
# line's ends and ff's trained code, where div4 was once released beside its clock's edge.
# Each park sign powers up once at code 0, and each run sets its code at the start and gives
# the line START_ARM to settle in the park before arm_en rises.
START_CODES = (0, 86, 127)
PARK_APART = 0.4e-3
START_ARM = 0.6e-9
START_TOGGLE = START_ARM + 2e-9
START_EDGES = 6
START_STOP = START_TOGGLE + START_EDGES * UI + 0.6e-9


def start_sources(apart):
    """Corners of the DRAM's DQS_t and DQS_c sources for one burst from the parked pair."""
    t_points, c_points = [(0.0, apart)], [(0.0, 0.0)]
    changes = [(START_ARM, 0.0, DRAM_HIGH)]
    changes += [(START_TOGGLE + k * UI, DRAM_HIGH * (1 - k % 2), DRAM_HIGH * (k % 2)) for k in range(START_EDGES)]
    for time, t_level, c_level in changes:
        for points, level in ((t_points, t_level), (c_points, c_level)):
            points += [(time - DRAM_EDGE / 2, points[-1][1]), (time + DRAM_EDGE / 2, level)]
    return t_points, c_points


def start_deck(includes, zq_code, code, apart, state=None):
    """The strobe path parked, then one burst's preambles. Without state the deck powers up
    with the pair parked and arm_en low, and writes every node at its end."""
    lines = ["strobe: div4's start from the parked pair", *br.include_lines(includes), ""]
    if state:
        lines += ["vsup_vddq vddq 0 {vddq}", "vsup_vdd vdd 0 {vdd}"]
    else:
        lines += ["vsup_vddq vddq 0 pwl(0 0 100p {vddq})", "vsup_vdd vdd 0 pwl(0 0 100p {vdd})"]
    lines += ["", "* enables and the strobe code"]
    lines += logic_source("arm_en", [(0, 0), (START_ARM, 1)] if state else [(0, 0)], power_up=not state)
    lines += logic_source("rd_en", [(0, 1)], power_up=not state)
    for bit in range(7):
        lines += logic_source(f"sc{bit}", [(0, (code >> bit) & 1)], power_up=not state)
    dqs_t, dqs_c = start_sources(apart) if state else ([(0.0, apart)], [(0.0, 0.0)])
    zq_lines = [line for bit in range(7) for line in tied(f"zq{bit}", (zq_code >> bit) & 1, GATE_OHM)]
    lines += br.strobe_path_lines(includes, dqs_t, dqs_c, zq_lines)
    if not state:
        lines += ["", ".options method=gear maxord=2", ".options klu", ""]
        return "\n".join(lines + br.settle_control(POWER_UP, POWER_UP_STEP))
    lines += ["", f".options {SWEEP_METHOD}", ".options klu", ""]
    lines += br.strobe_start_lines(state)
    lines += br.tran_control(START_STOP, PROBES, 1e-12, SWEEP_STEP)
    return "\n".join(lines)


def start_figures(t, line, arm, phases, vdd, toggle):
    """div4's start in one burst: the phase edges (either way) from arm's rise to the first
    toggling rise at div4's input, which is the first rise of the line after toggle (the DRAM's
    first toggling edge), and whether the first phase to rise after it is ph0 within a UI.

    phases maps each phase's name to its waveform."""
    armed = edges.crossings(t, arm, vdd / 2, +1)
    if not armed.size:
        raise StrobeError("arm never rises")
    rises = edges.crossings(t, line, 0.0, +1)
    rises = rises[rises > toggle]
    if not rises.size:
        raise StrobeError("div4's input never rises after the DRAM starts toggling")
    first = rises[0]
    if armed[0] >= first:
        raise StrobeError("arm rises after the first toggling rise at div4's input")
    stray = 0
    after = {}
    for name in PHASES:
        crossings = edges.crossings(t, phases[name], vdd / 2)
        stray += int(np.count_nonzero((crossings > armed[0]) & (crossings <= first)))
        rising = edges.crossings(t, phases[name], vdd / 2, +1)
        rising = rising[rising > first]
        if rising.size:
            after[name] = rising[0]
    if not after:
        raise StrobeError("no phase rises after the first toggling rise")
    leader = min(after, key=after.get)
    delay = after[leader] - first
    return {"stray_edges": stray, "starts_on_ph0": int(leader == "ph0" and delay < UI),
            "start_delay_ps": 1e12 * delay, "arm_lead_ps": 1e12 * (first - armed[0])}


def park_name(apart):
    return "high" if apart > 0 else "low"


def start_power_up(folder, includes, zq_code, apart):
    """The path powered up at code 0 with the pair parked apart; returns its state and CPU seconds."""
    name = f"start_{park_name(apart)}_power_up"
    _, seconds = br.run_deck(folder, name, start_deck(includes, zq_code, 0, apart))
    return br.strobe_state(folder / name / "state.txt", SETTLED_DRIFT), seconds


def start_case(folder, includes, zq_code, code, apart, state):
    """One burst start at code from the parked state; returns its name, figures and CPU seconds."""
    name = f"start_code{code}_{park_name(apart)}"
    _, seconds = br.run_deck(folder, name, start_deck(includes, zq_code, code, apart, state))
    data = wave.load(folder / name / "result.txt")
    vdd = float(np.median(data["v(vdd)"]))
    figures = start_figures(data["time"], data["v(dlp)"] - data["v(dln)"], data["v(arm)"],
                            {phase: data[f"v({phase})"] for phase in PHASES}, vdd, START_TOGGLE)
    return name, figures, seconds


def starts(folder, includes, zq_code, pool, codes=START_CODES):
    """div4's start at every code of codes with the pads parked apart each way."""
    aparts = (PARK_APART, -PARK_APART)
    powering = {apart: pool.submit(start_power_up, folder, includes, zq_code, apart) for apart in aparts}
    states, seconds = {}, 0.0
    for apart, job in powering.items():
        states[apart], cpu = job.result()
        seconds += cpu
    jobs = [pool.submit(start_case, folder, includes, zq_code, code, apart, states[apart])
            for code in codes for apart in aparts]
    figures, stray, started = {}, 0, 0
    for job in jobs:
        name, found, cpu = job.result()
        for key, value in found.items():
            figures[f"{name}_{key}"] = value
        stray += found["stray_edges"]
        started += found["starts_on_ph0"]
        seconds += cpu
    figures["start_stray_edges"] = stray
    figures["start_cases_on_ph0"] = started
    figures["start_cases"] = len(jobs)
    return figures, seconds


# Sampler offsets

OFFSET_SEEDS = range(1, 17)
OFFSET_SAMPLERS = 4
OFFSET_SPAN = 40e-3
OFFSET_HALVINGS = 9
OFFSET_READ = 740e-12
OFFSET_COMMON = 0.2
OFFSET_CHECK = 0.3e-3
OFFSET_STEP = 2e-12


def offsets_deck(includes, seed_echo, vdd):
    """Four samplers, each on its own static differential input, searched by bisection.

    Every trial starts from zero (uic) and takes the SR latch's state after the first clock
    edge, so a trial remembers nothing of the one before. The inputs are moved with alter,
    not alterparam, because a reset would parse the deck again and draw new mismatch."""
    lines = ["strobe: sampler input offsets by bisection", *br.include_lines(includes), "",
             "vsup_vdd vdd 0 pwl(0 0 100p {vdd})",
             "* 2 GHz clock, first rising edge at 250 ps",
             "vck cks 0 pulse(0 {vdd} 237.5p 25p 25p 225p 500p)"]
    for k in range(OFFSET_SAMPLERS):
        lines += [f"rck{k} cks clk{k} 150",
                  f"vinp{k} sp{k} 0 dc {OFFSET_COMMON}", f"vinn{k} sn{k} 0 dc {OFFSET_COMMON}",
                  f"rp{k} sp{k} inp{k} 760", f"rn{k} sn{k} inn{k} 760",
                  f"cp{k} inp{k} 0 15f", f"cn{k} inn{k} 0 15f",
                  f"xsa{k} inp{k} inn{k} clk{k} q{k} qb{k} vdd 0 sampler",
                  f"cq{k} q{k} 0 1f", f"cqb{k} qb{k} 0 0.15f"]
    lines += ["", ".control", seed_echo]
    for k in range(OFFSET_SAMPLERS):
        lines += [f"let low{k} = {-OFFSET_SPAN}", f"let high{k} = {OFFSET_SPAN}", f"let middle{k} = 0",
                  f"let q{k}end = 0"]
    lines += [f"repeat {OFFSET_HALVINGS + 1}"]
    for k in range(OFFSET_SAMPLERS):
        lines += [f"  let middle{k} = 0.5*(low{k} + high{k})",
                  f"  alter vinp{k} dc = {OFFSET_COMMON} + 0.5*middle{k}",
                  f"  alter vinn{k} dc = {OFFSET_COMMON} - 0.5*middle{k}"]
    tran = f"tran 1p {OFFSET_READ * 1e12 + 10:.0f}p 0 {OFFSET_STEP * 1e12:g}p uic"
    lines += [f"  {tran}"]
    for k in range(OFFSET_SAMPLERS):
        lines += [f"  meas tran q{k}end find v(q{k}) at={OFFSET_READ * 1e12:.0f}p",
                  f"  echo \"offset_trial {k} $&middle{k} $&q{k}end\"",
                  f"  if q{k}end gt {0.5 * vdd:.4f}", f"    let high{k} = middle{k}", "  else",
                  f"    let low{k} = middle{k}", "  end"]
    lines += ["  destroy all", "end"]
    for k in range(OFFSET_SAMPLERS):
        lines.append(f"echo \"offset_bracket {k} $&low{k} $&high{k}\"")

    # Two fresh trials just outside each bracket must decide as the bracket says, which also
    # shows that the draws held still through the search.
    for side, bound, sign in (("below", "low", -1), ("above", "high", +1)):
        for k in range(OFFSET_SAMPLERS):
            lines += [f"let middle{k} = {bound}{k} + ({sign * OFFSET_CHECK})",
                      f"alter vinp{k} dc = {OFFSET_COMMON} + 0.5*middle{k}",
                      f"alter vinn{k} dc = {OFFSET_COMMON} - 0.5*middle{k}"]
        lines += [tran]
        for k in range(OFFSET_SAMPLERS):
            lines += [f"meas tran q{k}end find v(q{k}) at={OFFSET_READ * 1e12:.0f}p",
                      f"echo \"offset_check_{side} {k} $&middle{k} $&q{k}end\""]
        lines += ["destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_offsets(text, vdd):
    """Each sampler's offset, the middle of its final bracket, from a bisection log.

    Every trial must have decided (q within 10% of a rail), and a bracket that never left the
    search span fails, since the offset then lies outside it."""
    trials = br.echoed(text, "offset_trial", 3)
    if len(trials) != OFFSET_SAMPLERS * (OFFSET_HALVINGS + 1):
        raise StrobeError(f"{len(trials)} bisection trials, expected {OFFSET_SAMPLERS * (OFFSET_HALVINGS + 1)}")
    for sampler, middle, level in trials:
        if 0.1 * vdd < level < 0.9 * vdd:
            raise StrobeError(f"sampler {sampler:.0f} left q at {level:.3f} V with {middle * 1e3:.3f} mV in")
    brackets = {int(row[0]): row[1:] for row in br.echoed(text, "offset_bracket", 3)}
    if sorted(brackets) != list(range(OFFSET_SAMPLERS)):
        raise StrobeError("the bisection did not finish every sampler")
    offsets = []
    for sampler in range(OFFSET_SAMPLERS):
        low, high = brackets[sampler]
        if not -OFFSET_SPAN < low < high < OFFSET_SPAN:
            raise StrobeError(f"sampler {sampler}: bracket {low * 1e3:.2f} to {high * 1e3:.2f} mV "
                              f"at the edge of the +-{OFFSET_SPAN * 1e3:.0f} mV search")
        offsets.append(0.5 * (low + high))
    for side, decided in (("below", False), ("above", True)):
        checks = {int(row[0]): row[2] for row in br.echoed(text, f"offset_check_{side}", 3)}
        if sorted(checks) != list(range(OFFSET_SAMPLERS)):
            raise StrobeError(f"the check {side} the brackets did not run for every sampler")
        for sampler, level in checks.items():
            if (level > 0.5 * vdd) != decided or 0.1 * vdd < level < 0.9 * vdd:
                raise StrobeError(f"sampler {sampler} decides {level:.3f} V just {side} its bracket")
    return offsets


# Runs

def setup(folder, header, netlist):
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    values = br.header_values(header)
    includes = br.includes_for(header, netlist)
    return folder, values, includes


def run_path(folder, includes, zq_code, plan, ripple=False, step=SWEEP_STEP, name="sweep", method=SWEEP_METHOD):
    """The power-up, then the plan from its end state; returns the plan's waveforms and the CPU
    seconds of both runs. The bias must have settled by the end of the power-up."""
    _, powered = br.run_deck(folder, f"{name}_power_up", path_deck(includes, zq_code, plan, ripple))
    state = br.strobe_state(folder / f"{name}_power_up" / "state.txt", SETTLED_DRIFT)
    _, seconds = br.run_deck(folder, name, path_deck(includes, zq_code, plan, ripple, step, method, state))
    return wave.load(folder / name / "result.txt"), powered + seconds


def sweep(folder, header, netlist, log):
    """Every code of the line in one run; returns the figures of the strobe bench."""
    folder, values, includes = setup(folder, header, netlist)
    zq_code = leg_code(folder, includes)
    plan = Plan(range(CODES))
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        swept = pool.submit(run_path, folder, includes, zq_code, plan)
        started, start_seconds = starts(folder, includes, zq_code, pool)
        data, seconds = swept.result()
    tables = code_tables(data, plan)
    tables.update(phase_code_delays(tables, plan.windows))
    write_tables(folder / "delays.txt", plan.codes, tables)
    divider = divider_figures(tables)

    figures = {"div4_lag_ps": 1e12 * divider["div4_lag"], "divider_slips": divider["divider_slips"]}
    steps = {}
    for label in ("strobe_rise", "strobe_fall", "line_rise", "line_fall"):
        found = step_figures(tables[label])
        steps[label] = np.diff(tables[label])
        for name, value in found.items():
            scale = 1e12 if name in ("max_step", "span") else 1
            unit = "_ps" if scale != 1 else ""
            figures[f"{label}_{name}{unit}"] = value * scale
    # the strobe rows take the worse of the rising- and falling-launched phases
    figures["max_step_ps"] = max(figures["strobe_rise_max_step_ps"], figures["strobe_fall_max_step_ps"])
    figures["reversals"] = int(np.count_nonzero((steps["strobe_rise"] < 0) | (steps["strobe_fall"] < 0)))
    figures["span_ps"] = min(figures["strobe_rise_span_ps"], figures["strobe_fall_span_ps"])
    figures["delay_code0_ps"] = 1e12 * tables["strobe_rise"][0]

    for where, window in zip(("first", "last"), plan.holds):
        spacings, duty, amplitude = hold_figures(data, window)
        for (a, b), spacing in zip(((0, 90), (90, 180), (180, 270), (270, 360)), spacings):
            figures[f"spacing_{a}_{b}_{where}_ps"] = 1e12 * spacing
        figures[f"duty_error_{where}_ps"] = 1e12 * duty
        figures[f"div4_input_amplitude_{where}_v"] = amplitude
    for (a, b) in ((0, 90), (90, 180), (180, 270), (270, 360)):
        pair = [figures[f"spacing_{a}_{b}_{where}_ps"] for where in ("first", "last")]
        figures[f"spacing_{a}_{b}_ps"] = max(pair, key=lambda value: abs(value - UI * 1e12))
    figures["duty_error_ps"] = max((figures[f"duty_error_{where}_ps"] for where in ("first", "last")), key=abs)
    figures.update(started)
    figures["odt_code"] = zq_code
    figures["cpu_seconds"] = seconds + start_seconds + ngrun.child_seconds(folder / "leg")
    return figures


def write_tables(path, codes, tables):
    names = ["strobe_rise", "strobe_fall", "line_rise", "line_fall"]
    lines = ["# delay from the DRAM source edge by code (ps): " + " ".join(names)]
    for k, code in enumerate(codes):
        lines.append(f"{code} " + " ".join(f"{1e12 * tables[name][k]:.3f}" for name in names))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


REFERENCE_SLOT = 16 * UI
REFERENCE_SETTLE = 10 * UI
REFERENCE_STEP = 1e-12
REFERENCE_METHOD = "method=gear maxord=2"


def reference(folder, header, netlist, codes, sweep_tables, log):
    """A few codes held still at a 1 ps step, against the sweep's delays of the same codes.

    Each code is held for two ns and read over its last 0.75 ns. Prints the delays of both and
    the error of every step between neighbouring codes in the list."""
    folder, values, includes = setup(folder, header, netlist)
    zq_code = leg_code(folder, includes)
    plan = Plan(codes, slot=REFERENCE_SLOT, settle=REFERENCE_SETTLE,
                coarse=(REFERENCE_SLOT, REFERENCE_SETTLE))
    data, seconds = run_path(folder, includes, zq_code, plan, step=REFERENCE_STEP, name="reference",
                             method=REFERENCE_METHOD)
    tables = code_tables(data, plan)
    tables.update(phase_code_delays(tables, plan.windows))
    write_tables(folder / "reference.txt", plan.codes, tables)
    swept = read_tables(sweep_tables)
    figures = {}
    for label in ("strobe_rise", "strobe_fall"):
        for k, code in enumerate(codes):
            figures[f"{label}_{code}_held_ps"] = 1e12 * tables[label][k]
            figures[f"{label}_{code}_swept_ps"] = swept[label][code]
        for k in range(1, len(codes)):
            if codes[k] == codes[k - 1] + 1:
                held = 1e12 * (tables[label][k] - tables[label][k - 1])
                step = swept[label][codes[k]] - swept[label][codes[k - 1]]
                figures[f"{label}_step_{codes[k]}_error_ps"] = step - held
    figures["cpu_seconds"] = seconds
    return figures


def read_tables(path):
    """The delays.txt of a sweep: label -> {code: delay in ps}."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise StrobeError(f"{path}: no header")
    labels = lines[0].split(":")[-1].split()
    tables = {label: {} for label in labels}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            code, values = int(words[0]), [float(word) for word in words[1:]]
        except (IndexError, ValueError):
            raise StrobeError(f"{path}:{number}: cannot read the line") from None
        if len(values) != len(labels):
            raise StrobeError(f"{path}:{number}: {len(values)} values for {len(labels)} labels")
        for label, value in zip(labels, values):
            tables[label][code] = value
    return tables


def ripple(folder, header, netlist, corner, log, codes=None):
    """The path at the trained strobe code under VDD ripple; returns the ripple bench's figures.

    codes (strobe code, ZQ code) skip the training, for design runs only."""
    folder = pathlib.Path(folder).resolve()
    if codes:
        code, zq_code = codes
        trained = {"blockruns_cpu_seconds": 0.0}
        log(f"strobe code {code} and ZQ code {zq_code} as given, not trained")
    else:
        trained = model.train(corner, header, netlist, folder / "train", log=log)
        code, zq_code = int(trained["strobe_code0"]), int(trained["zq_code"])
        log(f"trained strobe code {code}, ZQ code {zq_code}")
    folder, values, includes = setup(folder, header, netlist)
    measure = RIPPLE_PERIODS / RIPPLE_HZ
    plan = Plan([code], hold=RIPPLE_SETTLE + measure + 2 * UI)
    data, seconds = run_path(folder, includes, zq_code, plan, ripple=True, step=RIPPLE_STEP, name="ripple")
    figures = ripple_figures(data, plan, plan.stop - 0.05e-9 - measure - UI)
    figures.update({"strobe_code": code, "zq_code": zq_code, "trained": int(not codes), "cpu_seconds": seconds,
                    "training_cpu_seconds": trained["blockruns_cpu_seconds"]})
    return figures


def offsets(folder, header, netlist, log):
    """Each sampler's offset before trim over the fixed seeds; returns every offset and the sigma."""
    folder, values, _ = setup(folder, header, netlist)
    figures, found, seconds = {}, [], 0.0
    for seed in OFFSET_SEEDS:
        where = folder / f"seed{seed}"
        where.mkdir(parents=True, exist_ok=True)
        cells = mismatch.netlist_with_mismatch(netlist, seed, where / "netlist.sp")
        includes = mismatch.ordered_includes(br.includes_for(header, cells), cells)
        text, cpu = br.run_deck(where, "bisect", offsets_deck(includes, mismatch.SEED_ECHO, values["vdd"]))
        mismatch.check_seed(text, seed)
        seconds += cpu
        for sampler, offset in enumerate(parse_offsets(text, values["vdd"])):
            figures[f"offset_seed{seed}_sampler{sampler}_mv"] = 1e3 * offset
            found.append(offset)
        log(f"seed {seed}: {cpu:.1f} CPU s")
    found = np.array(found)
    figures["sampler_offset_mean_mv"] = 1e3 * float(np.mean(found))
    figures["sampler_offset_sigma_mv"] = 1e3 * float(np.std(found, ddof=1))
    figures["sampler_offset_worst_mv"] = 1e3 * float(found[np.argmax(np.abs(found))])
    figures["samplers"] = found.size
    figures["cpu_seconds"] = seconds
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--mode", choices=["sweep", "ripple", "offsets", "reference", "start"], default="sweep")
    parser.add_argument("--codes", help="reference: codes to hold, in order (38,39,40,63,64); "
                                        "start: codes to start at (those of the sweep)")
    parser.add_argument("--sweep", help="reference: the delays.txt of a sweep at the same corner")
    parser.add_argument("--given", help="ripple: STROBE,ZQ codes to use instead of training (design runs)")
    parser.add_argument("--run", help="run folder (default build/strobe/MODE-CORNER)")
    args = parser.parse_args()
    folder, header, netlist = ngrun.bench_setup(args.run, ROOT / "build" / "strobe" / f"{args.mode}-{args.corner}",
                                                args.corner)

    def log(text):
        print(text, file=sys.stderr)
    try:
        if args.mode == "sweep":
            figures = sweep(folder, header, netlist, log)
        elif args.mode == "reference":
            codes = [int(word) for word in (args.codes or "38,39,40,63,64").split(",")]
            figures = reference(folder, header, netlist, codes, args.sweep, log)
        elif args.mode == "start":
            codes = [int(word) for word in args.codes.split(",")] if args.codes else START_CODES
            folder, _, includes = setup(folder, header, netlist)
            with concurrent.futures.ThreadPoolExecutor(2) as pool:
                figures, seconds = starts(folder, includes, leg_code(folder, includes), pool, codes)
            figures["cpu_seconds"] = seconds
        elif args.mode == "ripple":
            given = [int(word) for word in args.given.split(",")] if args.given else None
            figures = ripple(folder, header, netlist, args.corner, log, given)
        else:
            figures = offsets(folder, header, netlist, log)
    except Exception as error:  # every failure must end the bench non-zero
        sys.exit(f"strobe: {type(error).__name__}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
