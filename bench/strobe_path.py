#!/usr/bin/env python3
"""Strobe path bench: bias, dqsrx, dline and div4 driven by the DRAM's DQS pair through the channel."""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import ngrun  # noqa: E402
from meas import edges, wave  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "strobe_path.sp"
CELLS = ["pdleg", "esd", "bias", "dqsrx", "dline", "div4"]
UI = 125e-12
DRAM_HIGH = 0.4
DRAM_EDGE = 30e-12
LOGIC_EDGE = 20e-12
ZQ_CODE = {"tt": 62, "ss": 82, "ff": 48}
PROBES = ["v(dqs_t)", "v(dqs_c)", "v(stp)", "v(stn)", "v(dlp)", "v(dln)", "v(arm)",
          "v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)", "v(vdd)", "i(vvdd)", "i(vvddq)", "v(ibias)"]
PHASES = ["ph0", "ph90", "ph180", "ph270"]
# a phase runs when its period stays within this of 2 DQS periods and its spacing
# from the phase before within this of one UI
PERIOD_TOLERANCE = 10e-12
SPACING_TOLERANCE = 20e-12
SWEEP_MV = [60, 45, 30]
NOISE_SEED = 7
OPTIONS = {}
RIPPLE_HZ = 50e6
RIPPLE_PKPK = 0.035
NOISE_STEP = 50e-12


def pwl(points):
    """PWL body from (time, value) pairs; repeated times are nudged forward by 0.1 fs."""
    out, last = [], -1.0
    for time, value in points:
        time = max(time, last + 1e-16)
        out.append(f"{time * 1e12:.4f}p {value:.6g}")
        last = time
    return "PWL(" + " ".join(out) + ")"


def level_steps(start, changes, edge):
    """Points of a waveform that starts at start and moves to each (time, level) with a linear edge."""
    points = [(0.0, start)]
    level = start
    for time, new in changes:
        if new == level:
            continue
        points += [(time - edge / 2, level), (time + edge / 2, new)]
        level = new
    return points


def dqs_pair(bursts, drive):
    """DRAM DQS_t and DQS_c source levels for a list of bursts (static_start, toggle_start, toggle_end).

    Each burst holds DQS_c high from static_start, toggles with DQS_t rising first from
    toggle_start for whole DQS periods, and parks both at 0 from toggle_end.
    """
    t_changes, c_changes = [], []
    for static_start, toggle_start, toggle_end in bursts:
        c_changes.append((static_start, drive))
        count = int(round((toggle_end - toggle_start) / UI))
        for k in range(count):
            time = toggle_start + k * UI
            t_changes.append((time, drive if k % 2 == 0 else 0.0))
            c_changes.append((time, 0.0 if k % 2 == 0 else drive))
        t_changes.append((toggle_end, 0.0))
        c_changes.append((toggle_end, 0.0))
    return level_steps(0.0, t_changes, DRAM_EDGE), level_steps(0.0, c_changes, DRAM_EDGE)


def add_noise(points, start, stop, samples, sign):
    """Add noise samples (one every NOISE_STEP) between start and stop to a PWL that is flat there."""
    noisy = [p for p in points if p[0] < start or p[0] > stop]
    base = np.interp(start, [p[0] for p in points], [p[1] for p in points])
    extra = [(start, base)] + [(start + (k + 1) * NOISE_STEP, base + sign * value)
                               for k, value in enumerate(samples)] + [(stop, base)]
    return sorted(noisy + extra)


def sources(vdd, en_points, arm_en_points, dqs_t, dqs_c, zq, strobe, ripple=0.0):
    supply = f"SIN({vdd} {ripple / 2} {RIPPLE_HZ})" if ripple else f"{vdd}"
    lines = ["* bench sources",
             f"Vvdd vdd 0 {supply}",
             f"Ven en_src 0 {pwl(en_points)}", "Ren en_src en 150",
             f"Varm_en arm_en_src 0 {pwl(arm_en_points)}", "Rarm_en arm_en_src arm_en 150",
             f"Vdqst src_dqst 0 {pwl(dqs_t)}",
             f"Vdqsc src_dqsc 0 {pwl(dqs_c)}"]
    for bit in range(7):
        lines.append(f"Vzq{bit} zq{bit} 0 {vdd if (zq >> bit) & 1 else 0}")
        lines.append(f"Vsc{bit} sc{bit} 0 {vdd if (strobe >> bit) & 1 else 0}")
    return "\n".join(lines) + "\n"


def deck_text(stop, step=1e-12, probes=()):
    title, *body = DECK.read_text().splitlines()
    includes = [".include header.sp"] + [f".include {ROOT / 'cells' / (name + '.sp')}" for name in CELLS]
    includes += [f".include {ROOT / 'bench' / 'channel' / 'channel.sp'}",
                 f".include {ROOT / 'bench' / 'dram.sp'}", ".include sources.sp"]
    body = [line for line in body if line.strip().lower() != ".end"]
    control = [".options method=gear maxord=2",
               f".tran {step * 1e12:g}p {stop * 1e12:.0f}p uic",
               ".control", "set wr_singlescale", "set wr_vecnames", "run", "linearize",
               f"wrdata wave.txt {' '.join(PROBES + list(probes))}", ".endc", ".end"]
    return "\n".join([title, *includes, *body, *control]) + "\n"


BIAS_NODES = ["ibias", "xbias.ref", "xbias.oa", "xbias.pgate", "xbias.tail", "xbias.tailsw",
              "xbias.sense", "xbias.enb"]


def bias_state(folder, corner):
    """Settled state of the bias cell alone, 20 ns after en, as .ic lines for the path.

    The whole path has no operating point that ngspice finds without gmin stepping (div4's
    latches, the arm latch and the bias loop itself), so the path starts from zero with the
    bias already settled, taken from a short start-up run of the bias alone.
    """
    lines = ["bias start-up", ".include header.sp", f".include {ROOT / 'cells' / 'bias.sp'}",
             "Vvdd vdd 0 {vdd}", "Vvddq vddq 0 {vddq}", "Ven en 0 {vdd}",
             "xbias en ibias vddq vdd 0 bias", "Cgates ibias 0 5f",
             ".tran 10p 20n uic", ".control", "run",
             *[f"meas tran node{k} find v({node}) at=19.9n" for k, node in enumerate(BIAS_NODES)],
             ".endc", ".end"]
    (folder / "bias_start.sp").write_text("\n".join(lines) + "\n")
    text = ngrun.run("bias_start.sp", folder)
    state = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) >= 2 and parts[0].strip().startswith("node"):
            index = int(parts[0].strip()[4:])
            state[BIAS_NODES[index]] = float(parts[1].split()[0])
    if len(state) != len(BIAS_NODES):
        raise ValueError(f"bias start-up: found {sorted(state)} of {BIAS_NODES}")
    # Ccomp hangs from vdd, and uic takes a capacitor's start from the .ic of both its nodes
    values = ngrun.corner_values(corner)
    state["vdd"] = state["en"] = state["en_src"] = float(values["vdd"])
    state["vddq"] = float(values["vddq"])
    return "".join(f".ic v({node})={value:.6g}\n" for node, value in state.items())


def simulate(folder, corner, temp, source_text, stop, start_from_zero=False):
    """Run the path; start_from_zero starts the bias from zero too (en must then rise in the sources)."""
    step, probes = OPTIONS.get("step", 1e-12), OPTIONS.get("probes", ())
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(ngrun.corner_header(corner, temp))
    ngrun.write_spiceinit(folder)
    if not start_from_zero:
        source_text += bias_state(folder, corner)
    (folder / "sources.sp").write_text(source_text)
    (folder / "deck.sp").write_text(deck_text(stop, step, probes))
    ngrun.run("deck.sp", folder)
    return wave.load(folder / "wave.txt")


def pair_edges(data, start, stop, direction=0):
    """Zero crossings of the differential pad voltage between start and stop."""
    t = data["time"]
    cross = edges.crossings(t, data["v(dqs_t)"] - data["v(dqs_c)"], 0.0, direction)
    return cross[(cross >= start) & (cross <= stop)]


def phase_edges(data, name, start, stop):
    t = data["time"]
    half = float(np.median(data["v(vdd)"])) / 2
    cross = edges.crossings(t, data[f"v({name})"], half, +1)
    return cross[(cross >= start) & (cross <= stop)]


def phases_run(data, start, stop):
    """Whether all four phases run between start and stop, with their spacings.

    Every phase needs a rising edge every two DQS periods (within PERIOD_TOLERANCE) and each
    phase must follow the one before it by one UI (within SPACING_TOLERANCE). Returns
    (ok, spacings) where spacings are the mean 0-90, 90-180, 180-270 and 270-360 spacings.
    """
    if stop - start < 12 * UI:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is shorter than three div4 periods")
    rising = {name: phase_edges(data, name, start, stop) for name in PHASES}
    expected = (stop - start) / (4 * UI)
    for name, times in rising.items():
        if len(times) < expected - 1:
            return False, None
        if np.max(np.abs(np.diff(times) - 4 * UI)) > PERIOD_TOLERANCE:
            return False, None
    spacings = []
    for k, name in enumerate(PHASES):
        after = rising[PHASES[(k + 1) % 4]]
        gaps = []
        for time in rising[name][:-1]:
            later = after[after > time]
            if not later.size:
                return False, None
            gaps.append(later[0] - time)
        gaps = np.array(gaps)
        if np.max(np.abs(gaps - UI)) > SPACING_TOLERANCE:
            return False, None
        spacings.append(float(np.mean(gaps)))
    return True, spacings


def duty_and_amplitude(data, start, stop):
    """Duty error (half of high time less low time) and amplitude of the div4 input."""
    t = data["time"]
    vdiff = data["v(dlp)"] - data["v(dln)"]
    rise = edges.crossings(t, vdiff, 0.0, +1)
    fall = edges.crossings(t, vdiff, 0.0, -1)
    rise = rise[(rise >= start) & (rise <= stop)]
    fall = fall[(fall >= start) & (fall <= stop)]
    highs = [f - r for r in rise for f in fall[fall > r][:1]]
    lows = [r - f for f in fall for r in rise[rise > f][:1]]
    if len(highs) < 3 or len(lows) < 3:
        raise ValueError(f"div4 input: {len(highs)} high and {len(lows)} low times between {start} and {stop}")
    window = (t >= start) & (t <= stop)
    amplitude = min(vdiff[window].max(), -vdiff[window].min())
    return (np.mean(highs) - np.mean(lows)) / 2, float(amplitude)


def swing_run(folder, corner, temp, drive, code):
    """One burst at DRAM open-circuit level drive; returns figures."""
    vdd = ngrun.corner_values(corner)["vdd"]
    static, toggle, end = 1.0e-9, 2.0e-9, 6.0e-9
    dqs_t, dqs_c = dqs_pair([(static, toggle, end)], drive)
    text = sources(vdd, [(0, vdd)], [(0, 0), (0.8e-9, 0), (0.82e-9, vdd)], dqs_t, dqs_c,
                   ZQ_CODE[corner], code)
    data = simulate(folder, corner, temp, text, end + 0.2e-9)
    t = data["time"]
    window = (t > toggle + 1.5e-9) & (t < end)
    figures = {"pad_swing_mv": 1e3 * (data["v(dqs_t)"][window].max() - data["v(dqs_t)"][window].min())}
    ok, spacings = phases_run(data, toggle + 1.5e-9, end)
    figures["phases_run"] = int(ok)
    first_pad = pair_edges(data, toggle, end, +1)[0]
    first = {name: phase_edges(data, name, first_pad, end) for name in PHASES}
    if ok:
        figures.update({f"spacing_{a}_{b}_ps": 1e12 * s for (a, b), s in
                        zip([(0, 90), (90, 180), (180, 270), (270, 360)], spacings)})
        figures["spacing_worst_error_ps"] = 1e12 * max(abs(s - UI) for s in spacings)
        starts = {name: times[0] for name, times in first.items() if times.size}
        figures["first_is_ph0"] = int(min(starts, key=starts.get) == "ph0")
        figures["start_delay_ps"] = 1e12 * (starts["ph0"] - first_pad)
    duty, amplitude = duty_and_amplitude(data, toggle + 1.5e-9, end)
    figures["duty_error_ps"] = 1e12 * duty
    figures["div4_input_amplitude_v"] = amplitude
    figures["vdd_current_ua"] = -1e6 * float(np.mean(data["i(vvdd)"][window]))
    figures["vddq_current_ua"] = -1e6 * float(np.mean(data["i(vvddq)"][window]))
    return figures


def sweep(folder, corner, temp, code):
    """Smallest swing a line (mV at the pads) at which all four phases run, from 60 mV down."""
    nominal = swing_run(folder / "nominal", corner, temp, DRAM_HIGH, code)
    scale = DRAM_HIGH / nominal["pad_swing_mv"]
    figures = {f"nominal_{name}": value for name, value in nominal.items()}
    smallest = None
    for target in SWEEP_MV:
        result = swing_run(folder / f"swing{target}", corner, temp, target * scale, code)
        for name in ("pad_swing_mv", "phases_run", "spacing_worst_error_ps", "duty_error_ps",
                     "div4_input_amplitude_v"):
            if name in result:
                figures[f"swing{target}_{name}"] = result[name]
        if not result["phases_run"] or not result.get("first_is_ph0", 0):
            break
        smallest = result["pad_swing_mv"]
    if smallest is None:
        raise SystemExit(f"strobe_path: the phases do not run at {SWEEP_MV[0]} mV a line ({corner}, {temp} C)")
    figures["smallest_swing_mv"] = smallest
    return figures


def start_run(folder, corner, temp, code):
    """Time from en to the first correct ph0 edge, the bias starting from zero.

    en and arm_en rise at 0.2 ns, the DRAM holds its static preamble from 0.5 ns and toggles
    from 1 ns to the end. A ph0 edge is correct once its delay from the pad edge that launched it
    is within 5 ps of the settled delay and every later edge stays there.
    """
    vdd = ngrun.corner_values(corner)["vdd"]
    enable, static, toggle, end = 0.2e-9, 0.5e-9, 1.0e-9, 14.0e-9
    dqs_t, dqs_c = dqs_pair([(static, toggle, end)], DRAM_HIGH)
    steps = [(0, 0), (enable - LOGIC_EDGE / 2, 0), (enable + LOGIC_EDGE / 2, vdd)]
    text = sources(vdd, steps, steps, dqs_t, dqs_c, ZQ_CODE[corner], code)
    data = simulate(folder, corner, temp, text, end, start_from_zero=True)
    pads = pair_edges(data, toggle, end, +1)
    ph0 = phase_edges(data, "ph0", pads[0], end)
    if len(ph0) < 8:
        raise ValueError(f"only {len(ph0)} ph0 edges from en at {corner}, {temp} C")
    delays = np.array([edge - pads[pads < edge].max() for edge in ph0])
    settled = float(np.median(delays[-6:]))
    wrong = np.nonzero(np.abs(delays - settled) > 5e-12)[0]
    first = 0 if not wrong.size else wrong[-1] + 1
    if first >= len(ph0) - 4:
        raise ValueError("ph0 never settles to a fixed delay from the pads")
    return {"en_to_first_phase_ns": 1e9 * (ph0[first] - enable), "settled_delay_ps": 1e12 * settled}


def bursts_run(folder, corner, temp, code, sigma=0.1):
    """Two bursts in one read mode with a parked, noisy gap and arm_en low between them."""
    vdd = ngrun.corner_values(corner)["vdd"]
    first = (1.0e-9, 2.0e-9, 6.5e-9)
    second = (8.7e-9, 9.7e-9, 11.7e-9)
    arm_en = [(0, 0), (0.8e-9, 0), (0.82e-9, vdd), (6.0e-9, vdd), (6.02e-9, 0),
              (8.3e-9, 0), (8.32e-9, vdd)]
    gap = (6.7e-9, 8.1e-9)
    dqs_t, dqs_c = dqs_pair([first, second], DRAM_HIGH)
    rng = np.random.default_rng(NOISE_SEED)
    noise = rng.normal(0.0, sigma, int((gap[1] - gap[0]) / NOISE_STEP))
    noise -= noise.mean()
    dqs_t = add_noise(dqs_t, gap[0], gap[1], noise, +1)
    dqs_c = add_noise(dqs_c, gap[0], gap[1], noise, -1)
    text = sources(vdd, [(0, vdd)], arm_en, dqs_t, dqs_c, ZQ_CODE[corner], code)
    data = simulate(folder, corner, temp, text, second[2] + 0.3e-9)
    t = data["time"]
    figures = {}
    quiet_from, quiet_to = arm_en[4][0] + 0.5e-9, pair_edges(data, second[1], second[2], +1)[0]
    window = (t > gap[0]) & (t < gap[1])
    vdiff = data["v(dqs_t)"] - data["v(dqs_c)"]
    figures["gap_noise_pad_mv_rms"] = 1e3 * float(np.std(vdiff[window]))
    # the noise must reach div4's input, or the gap tests nothing
    crossings = edges.crossings(t[window], data["v(dlp)"][window] - data["v(dln)"][window], 0.0)
    figures["gap_div4_input_crossings"] = len(crossings)
    figures["gap_phase_edges"] = sum(len(phase_edges(data, name, quiet_from, quiet_to)) for name in PHASES)
    for index, (static, toggle, end) in enumerate((first, second), start=1):
        pad = pair_edges(data, toggle, end, +1)[0]
        starts = {name: phase_edges(data, name, pad, end) for name in PHASES}
        starts = {name: times[0] for name, times in starts.items() if times.size}
        figures[f"burst{index}_first_is_ph0"] = int(bool(starts) and min(starts, key=starts.get) == "ph0")
        figures[f"burst{index}_start_delay_ps"] = 1e12 * (starts["ph0"] - pad) if "ph0" in starts else -1.0
    figures["start_difference_ps"] = abs(figures["burst1_start_delay_ps"] - figures["burst2_start_delay_ps"])
    return figures


def ripple_run(folder, corner, temp, code):
    """Peak-to-peak of the ph0 delay from the pad edges over one period of 35 mV pk-pk VDD ripple."""
    vdd = ngrun.corner_values(corner)["vdd"]
    static, toggle = 1.0e-9, 2.0e-9
    end = toggle + 1.0e-9 + 1 / RIPPLE_HZ
    dqs_t, dqs_c = dqs_pair([(static, toggle, end)], DRAM_HIGH)
    text = sources(vdd, [(0, vdd)], [(0, 0), (0.8e-9, 0), (0.82e-9, vdd)], dqs_t, dqs_c,
                   ZQ_CODE[corner], code, ripple=RIPPLE_PKPK)
    data = simulate(folder, corner, temp, text, end)
    start = toggle + 1.0e-9
    pads = pair_edges(data, toggle, end, +1)
    ph0 = phase_edges(data, "ph0", start, end)
    if len(ph0) < 0.9 * (end - start) / (4 * UI):
        raise ValueError(f"only {len(ph0)} ph0 edges under ripple")
    delays = np.array([edge - pads[pads < edge].max() for edge in ph0])
    return {"ripple_delay_pkpk_ps": 1e12 * float(delays.max() - delays.min()),
            "ripple_delay_mean_ps": 1e12 * float(delays.mean())}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--code", type=int, default=0)
    parser.add_argument("--mode", choices=["sweep", "start", "bursts", "ripple"], default="sweep")
    parser.add_argument("--drive", type=float, help="one run at this DRAM open-circuit level (V)")
    parser.add_argument("--run", default=str(ROOT / "build" / "strobe_path"))
    parser.add_argument("--step", type=float, default=1e-12, help="maximum time step (s)")
    parser.add_argument("--probe", action="append", default=[], help="extra vector to record")
    args = parser.parse_args()
    OPTIONS.update(step=args.step, probes=args.probe)
    folder = pathlib.Path(args.run)
    if args.drive is not None:
        figures = swing_run(folder, args.corner, args.temp, args.drive, args.code)
    elif args.mode == "sweep":
        figures = sweep(folder, args.corner, args.temp, args.code)
    elif args.mode == "start":
        figures = start_run(folder, args.corner, args.temp, args.code)
    elif args.mode == "ripple":
        figures = ripple_run(folder, args.corner, args.temp, args.code)
    else:
        figures = bursts_run(folder, args.corner, args.temp, args.code)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
