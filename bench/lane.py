#!/usr/bin/env python3
"""The pumdq lane: one PRBS7 period read and one written through pads and channel, in one ngspice run."""
import argparse
import json
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import numpy as np  # noqa: E402

import ngrun  # noqa: E402
import zqcode  # noqa: E402
from meas import edges, energy, eye, prbs, strobe, wave  # noqa: E402

LEAVES = ["ckbuf", "ser8to4", "mux4", "predrv", "txout", "pdleg", "esd", "repamp", "vref",
          "zqcmp", "bias", "rxamp", "sampler", "deser", "dqsrx", "dline", "div4"]
PARENTS = ["txdrv", "replica", "zqcal", "slice"]

UI = 125e-12
PERIOD = 127
READ_LEAD = 8                  # bits sent ahead of the compared period
READ_TRAIL = 16                # data and DQS keep running after the last compared bit
WRITE_LEAD = 16
WRITE_WORDS = 20               # 160 bits: lead, one period, trail
DRAM_HIGH = 0.4                # open-circuit level of the DRAM's read driver
DRAM_EDGE = 30e-12
BENCH_EDGE = 20e-12
SOURCE_OHM = 200               # logic inputs from the bench
CLOCK_OHM = 100                # bench phases

RESET_END = 1.0e-9
READ_ENABLE = 0.2e-9           # the read path is enabled with the DQS pair undriven, which clears arm
STATIC_PREAMBLE = 8.0e-9       # the CML bias takes up to 8.3 ns to start (ss, -40 C)
TOGGLE_START = 10.0e-9
READ_DATA = TOGGLE_START + 4 * UI
READ_END = READ_DATA + (READ_LEAD + PERIOD + READ_TRAIL + 16) * UI
TURNAROUND = READ_END + 0.5e-9
WRITE_START = TURNAROUND + 0.5e-9
# words change midway between ck0 rising edges, so either divider phase captures them 220 ps or more
WORD_LAUNCH = np.ceil(WRITE_START / 1e-9) * 1e-9 + 280e-12
WRITE_STOP = WORD_LAUNCH + (WRITE_WORDS + 2) * 1e-9
SIM_END = WRITE_STOP + 1.5e-9


def pwl(points, scale="{vdd}"):
    """PWL text of (time, level) corners; level is a fraction of scale."""
    body = " ".join(f"{t * 1e12:.3f}p {{{level}*{scale[1:-1]}}}" for t, level in points)
    return f"pwl({body})"


def steps(start_level, changes, edge):
    """Corners of a logic waveform that holds between changes (time, new level)."""
    points = [(0.0, start_level)]
    level = start_level
    for t, new in changes:
        if new == level:
            continue
        points += [(t, level), (t + edge, new)]
        level = new
    return points


def bit_changes(bits, t0, ui):
    return [(t0 + k * ui, bit) for k, bit in enumerate(bits)]


def read_bits():
    """DRAM read data: PRBS7 from state 0x7F; the compared period starts at READ_LEAD."""
    return prbs.prbs7(READ_LEAD + PERIOD + READ_TRAIL + 16)


def write_bits():
    bits = prbs.prbs7(WRITE_WORDS * 8 + 40)
    return bits[40:40 + WRITE_WORDS * 8]


def aggressor_bits(offset, n):
    return prbs.prbs7(n + offset)[offset:]


def sources(codes, clocks=True):
    # Supplies ramp from zero and the run starts with every node at 0 V (uic), because the
    # operating point of the whole slice does not converge reliably.
    lines = ["* supplies",
             "vsup_vdd vdd 0 pwl(0 0 100p {vdd})",
             "vsup_vddq vddq 0 pwl(0 0 100p {vddq})",
             "", "* bench phases"]
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        start = k * UI
        if not clocks:
            lines.append(f"vph_{name} {name}_s 0 0")
            lines.append(f"rph_{name} {name}_s {name} {CLOCK_OHM}")
            continue
        lines.append(f"vph_{name} {name}_s 0 pulse(0 {{vdd}} {start * 1e12:.1f}p {BENCH_EDGE * 1e12:.0f}p "
                     f"{BENCH_EDGE * 1e12:.0f}p {(250e-12 - BENCH_EDGE) * 1e12:.0f}p 500p)")
        lines.append(f"rph_{name} {name}_s {name} {CLOCK_OHM}")

    def logic(name, points):
        lines.append(f"vlg_{name} {name}_s 0 {pwl(points)}")
        lines.append(f"rlg_{name} {name}_s {name} {SOURCE_OHM}")

    lines += ["", "* modes and codes"]
    logic("rst_n", steps(0, [(RESET_END, 1)], BENCH_EDGE))
    logic("pwr_en", [(0, 1)])
    logic("rd_en", steps(0, [(READ_ENABLE, 1), (READ_END, 0)], BENCH_EDGE))
    logic("odt_en", steps(1, [(TURNAROUND, 0)], BENCH_EDGE))
    logic("wr_en", steps(0, [(WRITE_START, 1)], BENCH_EDGE))
    logic("tap_en", [(0, 1)])
    logic("zq_swap", [(0, 0)])
    logic("zq_clk", [(0, 0)])
    for prefix, code, width in (("zq", codes["zq"], 7), ("vc", codes["vref"], 6), ("sc", codes["strobe"], 7)):
        for bit in range(width):
            logic(f"{prefix}{bit}", [(0, (code >> bit) & 1)])

    lines += ["", "* write words, d0 first"]
    bits = write_bits()
    for index in range(8):
        word_bits = [bits[word * 8 + index] for word in range(WRITE_WORDS)]
        logic(f"d{index}", steps(0, bit_changes(word_bits, WORD_LAUNCH, 1e-9), BENCH_EDGE))

    lines += ["", "* ZQ reference", "rzq_ext zqpad vddq {rzq}"]

    lines += ["", "* DRAM read driver and termination"]
    data = read_bits()
    dq = steps(0, bit_changes(data, READ_DATA, UI) + [(READ_END, 0)], DRAM_EDGE)
    toggles = int(round((READ_END - TOGGLE_START) / UI))
    dqs_t = steps(0, bit_changes([1 - k % 2 for k in range(toggles)], TOGGLE_START, UI) + [(READ_END, 0)],
                  DRAM_EDGE)
    dqs_c = steps(0, [(STATIC_PREAMBLE, 1)] + bit_changes([k % 2 for k in range(toggles)], TOGGLE_START, UI)
                  + [(READ_END, 0)], DRAM_EDGE)
    for name, points in (("dq", dq), ("dqst", dqs_t), ("dqsc", dqs_c)):
        lines.append(f"vdram_{name} src_{name} 0 {pwl(points, '{' + str(DRAM_HIGH) + '}')}")
        lines.append(f"xdram_{name} src_{name} far_{name} 0 dram_drive")

    lines += ["", "* aggressors: driven in the direction of the victim, 40 ohm at both ends"]
    n_read = len(data)
    n_write = WRITE_WORDS * 8
    for name, offset in (("a1", 37), ("a2", 83)):
        far = steps(0, bit_changes(aggressor_bits(offset, n_read), READ_DATA, UI) + [(READ_END, 0)], DRAM_EDGE)
        near = steps(0, bit_changes(aggressor_bits(offset, n_write), WORD_LAUNCH + 1.5e-9, UI)
                     + [(WRITE_STOP, 0)], DRAM_EDGE)
        lines.append(f"vagf_{name} agf_{name} 0 {pwl(far, '{' + str(DRAM_HIGH) + '}')}")
        lines.append(f"ragf_{name} agf_{name} far_{name} 40")
        lines.append(f"cagf_{name} far_{name} 0 250f")
        lines.append(f"vagn_{name} agn_{name} 0 {pwl(near, '{' + str(DRAM_HIGH) + '}')}")
        lines.append(f"ragn_{name} agn_{name} near_{name} 40")
        lines.append(f"cagn_{name} near_{name} 0 200f")

    lines += ["", "* channel",
              "xchan near_a1 dq near_a2 dqs_t dqs_c far_a1 far_dq far_a2 far_dqst far_dqsc 0 channel"]
    return lines


PROBES = ["v(far_dq)", "v(dq)", "v(xs.rxp)", "v(xs.rxn)", "v(xs.ph0)", "v(xs.ph90)", "v(xs.ph180)",
          "v(xs.ph270)", "v(rclk)"] + [f"v(rd{k})" for k in range(8)] + [
          "v(xs.vpu)", "i(vsup_vdd)", "i(vsup_vddq)"]


def deck(codes, includes, stop=None, probes=None, state=None, clocks=True):
    slice_ports = ("d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 rst_n wr_en odt_en tap_en rd_en pwr_en "
                   "zq0 zq1 zq2 zq3 zq4 zq5 zq6 vc0 vc1 vc2 vc3 vc4 vc5 sc0 sc1 sc2 sc3 sc4 sc5 sc6 "
                   "zq_swap zq_clk zq_cmp zqpad dq dqs_t dqs_c rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rclk clk1g clkw "
                   "vdd vddq 0")
    lines = ["pumdq lane: one PRBS7 period read and one written"]
    lines += [f".include {path}" for path in includes]
    lines += sources(codes, clocks)
    lines += ["", "* slice", f"xs {slice_ports} slice",
              "", "* logic loads",
              *[f"cld_rd{k} rd{k} 0 1f" for k in range(8)],
              "cld_rclk rclk 0 1f", "cld_clk1g clk1g 0 1f", "cld_clkw clkw 0 1f", "cld_cmp zq_cmp 0 1f",
              "", "* VPU and the VREF ladder as settled in idle",
              *[f".ic v({node})={value:.6g}" for node, value in sorted((state or {}).items())],
              "", ".options method=gear maxord=2",
              f".tran 1p {(stop or SIM_END) * 1e12:.0f}p uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", "linearize",
              f"wrdata lane.txt {' '.join(probes or PROBES)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parent_file(name):
    return ROOT / "cells" / f"{name}.sp"


def includes_for(standins, header, netlist):
    paths = [header]
    if netlist:
        paths.append(netlist)
    for leaf in LEAVES:
        if leaf in standins:
            paths.append(ROOT / "bench" / "standin" / f"{leaf}.sp")
        elif not netlist:
            paths.append(ROOT / "cells" / f"{leaf}.sp")
    paths += [parent_file(parent) for parent in PARENTS]
    paths += [ROOT / "bench" / "channel" / "channel.sp", ROOT / "bench" / "dram.sp"]
    return paths


def centre_phase(t, v, level, start, stop):
    """Mean phase (0..UI) of the crossings of level between start and stop."""
    window = (t > start) & (t < stop)
    cross = edges.crossings(t[window], v[window], level)
    if len(cross) < 8:
        raise ValueError(f"only {len(cross)} crossings of {level} V between {start} and {stop} s")
    return (np.angle(np.mean(np.exp(2j * np.pi * cross / UI))) / (2 * np.pi) * UI) % UI


def measure(data, vdd, aperture):
    t = data["time"]
    figures = {}

    # read: deser words at rclk, d0 oldest
    rclk = edges.crossings(t, data["v(rclk)"], vdd / 2, +1)
    rclk = rclk[(rclk > READ_DATA) & (rclk < READ_END + 2e-9)]
    received = []
    for edge in rclk:
        for k in range(8):
            received += eye.sample(t, data[f"v(rd{k})"], edge - 10e-12, UI, 1, vdd / 2)
    sent = read_bits()[READ_LEAD:READ_LEAD + PERIOD]
    if len(received) < PERIOD:
        # too few read clocks to hold the period: every bit not received is an error, none compared
        figures["read_bit_errors"] = PERIOD
        figures["read_bits_checked"] = 0
        figures["read_words_received"] = len(rclk)
    else:
        errors, checked, lag = prbs.compare(sent, received, PERIOD)
        figures["read_bit_errors"] = errors
        figures["read_bits_checked"] = checked

    # read: strobe margin of each sampler at its strobe instant
    vdiff = data["v(xs.rxp)"] - data["v(xs.rxn)"]
    first = READ_DATA + READ_LEAD * UI
    last = first + PERIOD * UI
    margins = []
    for k, phase in enumerate(["ph0", "ph90", "ph180", "ph270"]):
        instants = edges.crossings(t, data[f"v(xs.{phase})"], vdd / 2, +1) + aperture
        instants = instants[(instants > first) & (instants < last + 2e-9)]
        if not len(instants):
            break
        left, right = strobe.margins(t, vdiff, instants, UI)
        figures[f"sampler{k}_left_ps"] = left * 1e12
        figures[f"sampler{k}_right_ps"] = right * 1e12
        margins.append(strobe.margin(left, right))
    if len(margins) < 4:
        # a sampler that is never clocked has no margin, so the row gets no figure and fails
        return measure_write(data, vdd, figures)
    figures["read_strobe_margin_ps"] = min(margins) * 1e12

    # phase spacings of the divider, ph0 to ph90 and so on, and ph270 to the next ph0
    rising = [edges.crossings(t, data[f"v(xs.{phase})"], vdd / 2, +1)
              for phase in ("ph0", "ph90", "ph180", "ph270")]
    rising = [edge[(edge > first) & (edge < last)] for edge in rising]
    for k in range(4):
        later = rising[(k + 1) % 4]
        gaps = [later[later > edge][0] - edge for edge in rising[k] if np.any(later > edge)]
        figures[f"phase_spacing{k}_ps"] = float(np.median(gaps)) * 1e12
    figures["read_centre_ps"] = ((centre_phase(t, vdiff, 0.0, first, last) + UI / 2) % UI) * 1e12

    return measure_write(data, vdd, figures)


def measure_write(data, vdd, figures):
    t = data["time"]
    first = READ_DATA + READ_LEAD * UI
    last = first + PERIOD * UI

    # write: DRAM pad, bits at the eye centre
    far = data["v(far_dq)"]
    window = (t > WORD_LAUNCH) & (t < WRITE_STOP + 1e-9)
    levels = np.sort(far[window])
    threshold = 0.5 * (levels[int(0.05 * len(levels))] + levels[int(0.95 * len(levels))])
    centre = (centre_phase(t, far, threshold, WORD_LAUNCH, WRITE_STOP + 1e-9) + UI / 2) % UI
    first_sample = np.ceil((WORD_LAUNCH - centre) / UI) * UI + centre
    count = int((WRITE_STOP - first_sample) / UI)
    written = eye.sample(t, far, first_sample, UI, count, threshold)
    sent_write = write_bits()[WRITE_LEAD:WRITE_LEAD + PERIOD]
    errors_w, checked_w, lag_w = prbs.compare(sent_write, written, PERIOD)
    figures["write_bit_errors"] = errors_w
    figures["write_bits_checked"] = checked_w
    bit0 = first_sample + lag_w * UI - UI / 2
    height, best = eye.eye_height(t, far, sent_write, bit0, UI, 0.3)
    figures["write_eye_height_mv"] = height * 1e3
    figures["write_centre_ps"] = ((bit0 + best) % UI) * 1e12
    figures["write_high_level_mv"] = 1e3 * float(np.median(
        [np.interp(bit0 + (k + 0.5) * UI, t, far) for k in range(1, PERIOD)
         if sent_write[k] and sent_write[k - 1]]))

    # energy from both supplies
    def supply_energy(t0, t1):
        return sum(energy.energy(t, -data[name], np.full_like(t, level), t0, t1)
                   for name, level in (("i(vsup_vdd)", vdd), ("i(vsup_vddq)", data["vddq"])))
    figures["read_energy_pj_per_bit"] = energy.per_bit(supply_energy(first, last), PERIOD) * 1e12
    launch = bit0 - 1.5e-9
    figures["write_energy_pj_per_bit"] = energy.per_bit(supply_energy(launch, launch + PERIOD * UI),
                                                        PERIOD) * 1e12

    # VPU over the write burst, the first 16 bits after idle included
    vpu = data["v(xs.vpu)"]
    burst = (t > WRITE_START) & (t < WRITE_STOP)
    figures["vpu_mv"] = float(np.mean(vpu[burst])) * 1e3
    figures["vpu_excursion_mv"] = float(np.ptp(vpu[burst])) * 1e3
    figures["vpu_headroom_mv"] = (vdd - float(np.max(vpu[burst]))) * 1e3

    figures["bit_errors"] = figures["read_bit_errors"] + figures["write_bit_errors"]
    figures["bits_checked"] = figures["read_bits_checked"] + figures["write_bits_checked"]
    return figures


def block_figures(bench, includes, folder):
    """Run a block bench at this corner and return the figures it prints."""
    folder.mkdir(parents=True, exist_ok=True)
    ngrun.write_spiceinit(folder)
    title, *body = (ROOT / "bench" / "blocks" / bench).read_text().splitlines()
    (folder / "deck.sp").write_text("\n".join([title, *[f".include {path}" for path in includes], *body]) + "\n")
    text = ngrun.run("deck.sp", folder)
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def aperture_delay(includes, folder):
    """The sampler's aperture delay from its own block run, mean of rising and falling data."""
    figures = block_figures("sampler_tb.sp", includes, folder)
    missing = {"aperture_rise_ps", "aperture_fall_ps"} - set(figures)
    if missing:
        raise ValueError(f"sampler_tb printed no {', '.join(sorted(missing))}")
    return 0.5 * (figures["aperture_rise_ps"] + figures["aperture_fall_ps"]) * 1e-12


BIAS_DECK = """pumdq lane: idle operating point of the replica and the VREF ladder
{includes}
vsup_vdd vdd 0 {{vdd}}
vsup_vddq vddq 0 {{vddq}}
{codes}
xvref vc0 vc1 vc2 vc3 vc4 vc5 vref vref_oh vref_zq vddq 0 vref
xrep vref_oh vdd vdd zq0 zq1 zq2 zq3 zq4 zq5 zq6 vpu vdd vddq 0 replica
.options klu
.control
op
print all
.endc
.end
"""


def bias_state(codes, includes, folder):
    """Initial conditions for the lane: VPU and the VREF ladder settled in idle.

    The lane starts from zero (uic) because the whole slice has no DC solution that ngspice
    finds, but the replica's reservoir and the ladder's filters would take about 100 ns to
    charge from zero, so their idle operating point, from this small run, is where they start.
    """
    folder.mkdir(parents=True, exist_ok=True)
    ngrun.write_spiceinit(folder)
    bits = []
    for prefix, code, width in (("zq", codes["zq"], 7), ("vc", codes["vref"], 6)):
        bits += [f"vlg_{prefix}{bit} {prefix}{bit} 0 {{{(code >> bit) & 1}*vdd}}" for bit in range(width)]
    (folder / "bias.sp").write_text(BIAS_DECK.format(
        includes="\n".join(f".include {path}" for path in includes), codes="\n".join(bits)))
    text = ngrun.run("bias.sp", folder)
    state = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([\w.#]+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", line)
        if not match or "#" in match.group(1):
            continue
        node, value = match.group(1), float(match.group(2))
        if node.startswith(("xvref.", "xrep.")):
            state[f"xs.{node}"] = value
        elif node in ("vpu", "vref", "vref_oh", "vref_zq"):
            state[f"xs.{node}"] = value
    if "xs.vpu" not in state:
        raise ValueError(f"the idle operating point in {folder} gave no VPU")
    return state


PRE_PROBES = ["v(dq)", "v(xs.rxp)", "v(xs.rxn)", "v(xs.ph0)", "v(xs.ph90)", "v(xs.ph180)", "v(xs.ph270)",
              "v(xs.stp)", "v(xs.stn)", "v(xs.dlp)", "v(xs.dln)"]
PRE_BITS = 40


class StrobeFailure(ValueError):
    """The read strobe never reached the samplers, so no strobe code can be chosen."""


def read_prerun(codes, includes, folder, vdd, aperture, state):
    """Short read at the given strobe code: eye centre and strobe instants at the sampler inputs."""
    folder.mkdir(parents=True, exist_ok=True)
    ngrun.write_spiceinit(folder)
    stop = READ_DATA + (READ_LEAD + PRE_BITS + 4) * UI
    # The write path idles in a read, so its clocks are held, and the step may grow to 2 ps: these
    # runs only pick codes, and the lane itself runs at 1 ps.
    text = deck(codes, includes, stop, PRE_PROBES, state, clocks=False)
    (folder / "lane.sp").write_text(text.replace(" uic\n", " 0 2p uic\n"))
    ngrun.run("lane.sp", folder)
    data = wave.load(folder / "lane.txt")
    t = data["time"]
    first = READ_DATA + READ_LEAD * UI
    last = first + PRE_BITS * UI
    vdiff = data["v(xs.rxp)"] - data["v(xs.rxn)"]
    centre = (centre_phase(t, vdiff, 0.0, first, last) + UI / 2) % UI
    instants = []
    for phase in ("ph0", "ph90", "ph180", "ph270"):
        rising = edges.crossings(t, data[f"v(xs.{phase})"], vdd / 2, +1) + aperture
        rising = rising[rising > first]
        if not len(rising):
            raise StrobeFailure(f"{phase} never rises in the read window at strobe code {codes['strobe']}")
        instants.append(rising[0])
    # The strobe is static before its toggling preamble, so the first edge in and the first
    # edge out of the delay line belong together whatever the delay.
    toggling = t > TOGGLE_START - 100e-12
    before = edges.crossings(t[toggling], data["v(xs.stp)"][toggling] - data["v(xs.stn)"][toggling], 0.0, +1)
    after = edges.crossings(t[toggling], data["v(xs.dlp)"][toggling] - data["v(xs.dln)"][toggling], 0.0, +1)
    if not len(before) or not len(after):
        raise StrobeFailure(f"the delay line passes no strobe at code {codes['strobe']}")
    delay = after[0] - before[0]
    pick = (t > first) & (t < last)
    levels = np.sort(data["v(dq)"][pick])
    middle = 0.5 * (levels[int(0.05 * len(levels))] + levels[int(0.95 * len(levels))])
    return {"centre": centre, "instants": instants, "dq_middle": middle, "line_delay": delay}


def strobe_shift(pre):
    """Delay (0..UI) to add so that the mean strobe instant of the four samplers sits mid-eye."""
    offsets = [(pre["centre"] - instant) % UI for instant in pre["instants"]]
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.array(offsets) / UI)))
    return (angle / (2 * np.pi) * UI) % UI


def vref_code(level, vddq):
    """Code whose ladder tap is nearest level: 25 to 175 mV in 64 steps at VDDQ 0.5 V, ratiometric."""
    code = round((level / vddq - 0.05) / (0.30 / 63))
    return int(min(63, max(0, code)))


def derive_codes(zq, includes, folder, vdd, vddq, aperture, log):
    """Strobe and VREF codes from short read runs: the rule stands in for the training logic."""
    codes = {"zq": zq, "vref": 31, "strobe": 0}
    state = bias_state(codes, includes, folder / "idle0")
    try:
        base = read_prerun(codes, includes, folder / "pre0", vdd, aperture, state)
    except StrobeFailure as failure:
        # The write half still runs and is measured; the read is counted as all errors.
        log(f"strobe: {failure}; the lane goes on at strobe code 0 and VREF code 31")
        return codes
    codes["vref"] = vref_code(base["dq_middle"], vddq)
    state = bias_state(codes, includes, folder / "idle")
    top = read_prerun({**codes, "strobe": 127}, includes, folder / "pre127", vdd, aperture, state)
    per_code = (top["line_delay"] - base["line_delay"]) / 127
    if per_code <= 0:
        raise ValueError(f"the strobe delay does not grow with its code ({per_code * 1e12:.3f} ps a code)")
    need = strobe_shift(base)
    codes["strobe"] = int(min(127, round(need / per_code)))
    check = read_prerun(codes, includes, folder / "precheck", vdd, aperture, state)
    residual = ((strobe_shift(check) + UI / 2) % UI) - UI / 2
    codes["strobe"] = int(min(127, max(0, codes["strobe"] + round(residual / per_code))))
    log(f"strobe: {per_code * 1e12:.3f} ps a code, shift {need * 1e12:.1f} ps, residual "
        f"{residual * 1e12:.1f} ps, code {codes['strobe']}; vref: dq middle {base['dq_middle'] * 1e3:.1f} mV, "
        f"code {codes['vref']}")
    return codes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--standin", default="", help="comma list of leaves run as bench stand-ins, or all")
    parser.add_argument("--zq", type=int, default=64)
    parser.add_argument("--vref", type=int, default=31)
    parser.add_argument("--strobe", type=int, default=0)
    parser.add_argument("--aperture-ps", type=float, help="default: from the sampler's block run")
    parser.add_argument("--run", help="run folder")
    parser.add_argument("--measure-only", action="store_true", help="measure the last run again")
    parser.add_argument("--fixed-codes", action="store_true", help="take --zq, --vref and --strobe as given")
    args = parser.parse_args()

    standins = set(LEAVES) if args.standin == "all" else set(filter(None, args.standin.split(",")))
    folder = pathlib.Path(args.run or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "lane" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header:
        header = folder / "header.sp"
        header.write_text(ngrun.corner_header(args.corner))
    ngrun.write_spiceinit(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD") or ngrun.corner_values(args.corner)["vdd"])
    vddq = float(os.environ.get("SIGNOFF_VDDQ") or ngrun.corner_values(args.corner)["vddq"])

    includes = includes_for(standins, header, netlist)
    if args.aperture_ps is None:
        aperture = aperture_delay([header, netlist or ROOT / "cells" / "sampler.sp"], folder / "sampler")
    else:
        aperture = args.aperture_ps * 1e-12
    zq_result = {}
    if args.measure_only:
        saved = json.loads((folder / "codes.json").read_text())
        codes, zq_result = saved["codes"], saved["zq"]
    elif args.fixed_codes:
        codes = {"zq": args.zq, "vref": args.vref, "strobe": args.strobe}
    else:
        zq_cells = [netlist] if netlist else [ROOT / "cells" / f"{name}.sp" for name in ("pdleg", "zqcmp", "vref")]
        zq_result = zqcode.find_code(header, zq_cells + [parent_file("zqcal")], folder / "zq")
        print(f"zq: codes {zq_result['code_a']} and {zq_result['code_b']}, combined {zq_result['code']}",
              file=sys.stderr)
        codes = derive_codes(zq_result["code"], includes, folder, vdd, vddq, aperture,
                             lambda text: print(text, file=sys.stderr))
    if not args.measure_only:
        zq_saved = {key: zq_result[key] for key in ("code_a", "code_b", "code") if key in zq_result}
        (folder / "codes.json").write_text(json.dumps({"codes": codes, "zq": zq_saved}))
        state = bias_state(codes, includes, folder / "idle")
        (folder / "lane.sp").write_text(deck(codes, includes, state=state))
    if not args.measure_only:
        ngrun.run_timed("lane.sp", folder)
    cpu = ngrun.child_seconds(folder)
    data = wave.load(folder / "lane.txt")
    data["vddq"] = vddq
    figures = measure(data, vdd, aperture)
    figures["cpu_seconds_per_bit"] = cpu / (2 * PERIOD)
    for key, value in codes.items():
        figures[f"{key}_code"] = value
    figures["aperture_ps"] = aperture * 1e12
    for key in ("code_a", "code_b"):
        if key in zq_result:
            figures[f"zq_{key}"] = zq_result[key]
    figures["corner"] = args.corner
    figures["netlist"] = ("transistor schematic" if not standins
                          else "stand-ins for " + ", ".join(sorted(standins)) if standins != set(LEAVES)
                          else "behavioural stand-ins")
    (folder / "figures.json").write_text(json.dumps(figures, indent=1))
    for name, value in figures.items():
        if isinstance(value, str):
            continue
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
