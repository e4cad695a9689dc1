#!/usr/bin/env python3
"""High level of the DQ driver at the DRAM termination, and VPU under a write burst from idle."""
import argparse
import concurrent.futures
import math
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import numpy as np  # noqa: E402

import blockruns  # noqa: E402
import mismatch  # noqa: E402
import ngrun  # noqa: E402
from blockruns import BENCH_EDGE, SOURCE_OHM, UI  # noqa: E402
from meas import edges, wave  # noqa: E402

WORKERS = 2

# burst from idle, times from the start of the run
WRITE_ENABLE = 0.1e-9
LEAD_BITS = 2                  # write mode with zeros ahead of bit 0
FIRST_BITS = [1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 1, 1, 1, 1, 1]
TAIL = 0.3e-9                  # past the last bit, longer than the flight to the DRAM
BURST_STEP = 1e-12
# The burst integrates with the trapezoidal rule at 2 ps. Gear at 4 ps put flight_ps 2.7 ps and
# first16_ones_min_mv 1.5 mV away from a Gear run at 1 ps, and the trapezoidal rule at 2.5 ps
# was still 0.12 ps out.
BURST_MAXIMUM = 2e-12
# The reference burst holds VPU still on this capacitor, so it is the same burst with VPU settled.
STILL_VPU = "10u"
REFERENCE = "_ref"
STILL_TOLERANCE = 20e-6
SETTLED_TOLERANCE = 10e-6

MISMATCH_SEEDS = mismatch.SEEDS
MISMATCH_CLOAD = 250e-15
MISMATCH_SIGMA = (f"delvtrand sigma {mismatch.SIGMA_VT_ONE_FIN * 1e3:g} mV for one fin over sqrt(nfin nf m), "
                  f"resistors {mismatch.SIGMA_RESISTOR:.0%} sigma")


class DriverError(RuntimeError):
    pass


# Measurements

# The level is read at the end of a 400 ns power-up, not from an operating point: through the
# channel ladder an operating point put the far end up to 2 mV apart for two nodesets.
def settled_level(path):
    """far_dq and vpu at the end of the power-up with the driver held high; each must have
    moved less than SETTLED_TOLERANCE over the last ns."""
    try:
        state = blockruns.parse_state(path, lambda name: name in ("far_dq", "vpu"),
                                      settled=["far_dq", "vpu"], tolerance=SETTLED_TOLERANCE)
    except blockruns.BlockRunError as error:
        raise DriverError(str(error)) from None
    return state["far_dq"], state["vpu"]


def arrival(t, v, threshold, after):
    """First rising crossing of threshold after the given time."""
    times = edges.crossings(t, v, threshold, +1)
    times = times[times > after]
    if not times.size:
        raise DriverError(f"the far end never rises through {threshold * 1e3:.1f} mV after "
                          f"{after * 1e9:.3f} ns")
    return float(times[0])


def bit_levels(t, v, first_edge, count, ui=UI):
    """The level at the middle of each of count bits, the first starting at first_edge."""
    t, v = wave.check(t, v)
    middles = first_edge + (np.arange(count) + 0.5) * ui
    if count < 1 or middles[0] < t[0] or middles[-1] > t[-1]:
        raise DriverError(f"the run ({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns) does not hold "
                          f"{count} bits from {first_edge * 1e9:.3f} ns")
    return np.interp(middles, t, v)


def shortfall(reference, measured):
    """How far measured sits below reference at its worst bit, as (amount, bit)."""
    reference = np.asarray(reference, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if reference.shape != measured.shape or reference.ndim != 1 or not reference.size:
        raise DriverError(f"{measured.size} bits against {reference.size} of the reference")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(measured))):
        raise DriverError("a bit level is not a finite number")
    below = reference - measured
    bit = int(np.argmax(below))
    return float(below[bit]), bit


def excursion(t, v, start, stop):
    """Peak-to-peak of v between start and stop."""
    t, v = wave.check(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise DriverError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is outside the run")
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise DriverError("too few samples in the window")
    return float(np.max(v[window]) - np.min(v[window]))


def headroom(vdd, vpu_values):
    """VDD less the highest VPU seen."""
    values = [float(value) for value in vpu_values]
    if not values or not all(math.isfinite(value) for value in values + [vdd]):
        raise DriverError("no VPU level, or one that is not a finite number")
    return vdd - max(values)


# Decks

def bit_points(levels, start, ui=UI, edge=BENCH_EDGE, before=0):
    """Logic corners for bits from start, each edge centred on its bit boundary."""
    points = [(0.0, before)]
    level = before
    for k, bit in enumerate(levels):
        if bit != level:
            boundary = start + k * ui
            points += [(boundary - edge / 2, level), (boundary + edge / 2, bit)]
            level = bit
    return points


def burst_timeline():
    first = WRITE_ENABLE + LEAD_BITS * UI
    stop = first + len(FIRST_BITS) * UI + TAIL
    return first, stop


def lane_lines(cload, strobes, suffix="", vpu="vpu"):
    """One DQ driver (and the DQS pair with strobes) from the predrivers to the DRAM's termination.

    Every net and instance of the lane ends in suffix; the lane takes its inputs through its
    own source resistors from the shared bench sources, and has its own pdcode, which the DQS
    pair shares."""
    lines = []
    inputs = ["pwr_en", "odt_en", "tap_en", "wr_en", "d", "dprev", "st", "sc"]
    for name in inputs:
        lines.append(f"rlg_{name}{suffix} {name}_s {name}{suffix} {SOURCE_OHM}")
    pads = [f"{pad}{suffix}" for pad in ("dq", "dqs_t", "dqs_c")]
    lines += blockruns.driver_lines(pads, suffix, vpu, strobes)
    for name in ("a1", "a2"):
        lines += [f"ragn_{name}{suffix} near_{name}{suffix} 0 40", f"cagn_{name}{suffix} near_{name}{suffix} 0 200f",
                  f"xterm_{name}{suffix} far_{name}{suffix} 0 dram_term cload=250f"]
    if not strobes:
        lines += [f"rnear_dqst{suffix} dqs_t{suffix} 0 40", f"rnear_dqsc{suffix} dqs_c{suffix} 0 40"]
    ends = " ".join(f"{net}{suffix}" for net in ("near_a1", "dq", "near_a2", "dqs_t", "dqs_c",
                                                   "far_a1", "far_dq", "far_a2", "far_dqst", "far_dqsc"))
    lines.append(f"xchan{suffix} {ends} 0 channel")
    for far in ("far_dq", "far_dqst", "far_dqsc"):
        lines.append(f"xterm_{far}{suffix} {far}{suffix} 0 dram_term cload={cload * 1e15:.6g}f")
    return lines


def renamed(name, suffix):
    """A main-lane node's name in the lane with suffix."""
    instance, dot, rest = name.partition(".")
    return f"{instance}{suffix}{dot}{rest}"


SHARED_NODES = ("vpu", "vref_oh", "vref_zq")


def reference_state(state, suffix=REFERENCE):
    """Idle state of the reference lane, from the main lane's nodes."""
    return {renamed(name, suffix): value for name, value in state.items()
            if name not in SHARED_NODES and not name.startswith(("xrep.", "zq"))}


def driver_deck(includes, code, cload, mode, state=None, strobes=True, echo_seed=False):
    """The predrivers, txdrv, replica and esd on DQ (and the DQS pair with strobes), into the channel
    and the DRAM's termination.

    mode is 'idle' or 'high' (power-up in idle, or in write mode with data and previous bit
    high) or 'burst' (a burst from the idle state, with a reference lane beside it whose VPU
    is held still)."""
    first, stop = burst_timeline()
    lines = [f"driver: {mode}", *blockruns.include_lines(includes), ""]

    power_up = mode in ("idle", "high")

    def logic(name, points):
        if power_up:
            points = blockruns.with_supply_ramp(points)
        lines.append(f"vlg_{name} {name}_s 0 {blockruns.scaled_pwl(points, 'vdd')}")

    if power_up:
        lines += blockruns.settled_supplies(blockruns.WRITE_POWER_UP)
    else:
        lines += ["vsup_vdd vdd 0 {vdd}", "vsup_vddq vddq 0 {vddq}"]

    lines += ["", "* modes and code"]
    logic("pwr_en", [(0, 1)])
    logic("odt_en", [(0, 0)])
    logic("tap_en", [(0, 1)])
    if mode == "idle":
        write, data, previous, strobe = [(0, 0)], [(0, 0)], [(0, 0)], [(0, 0)]
    elif mode == "high":
        write, data, previous, strobe = [(0, 1)], [(0, 1)], [(0, 1)], [(0, 0)]
    elif mode == "burst":
        write = [(0, 0), (WRITE_ENABLE - BENCH_EDGE / 2, 0), (WRITE_ENABLE + BENCH_EDGE / 2, 1)]
        bits = [0] * LEAD_BITS + FIRST_BITS + [1] * 8
        data = bit_points(bits, WRITE_ENABLE)
        previous = bit_points([0] + bits[:-1], WRITE_ENABLE)
        toggles = round((stop - first) / UI)
        strobe = bit_points([0] * LEAD_BITS + [1 - k % 2 for k in range(toggles)], WRITE_ENABLE)
    else:
        raise ValueError(f"no deck mode {mode!r}")
    logic("wr_en", write)
    lines += blockruns.static_bits("zq", code, 7, ramped=power_up)
    lines += ["", "* data and the previous bit, standing in for the mux4 outputs"]
    logic("d", data)
    logic("dprev", previous)
    lines += ["", "* DQS pair, standing in for its fixed-input mux4s"]
    logic("st", strobe)
    logic("sc", [(time, 1 - level) for time, level in strobe])

    lines += ["", "* VPU", *blockruns.fixed_taps(includes),
              "xrep vref_oh tap_en pwr_en zq0 zq1 zq2 zq3 zq4 zq5 zq6 vpu vdd vddq 0 replica",
              "", "* drivers, channel and the DRAM", *lane_lines(cload, strobes)]
    if mode == "burst":
        # The reference lane repeats the main lane in the same run, with the same time steps, on a
        # VPU held still by a large capacitor at its idle level. It keeps the DQS pair, so that its
        # pdcode carries the slice's load and its write edge matches the main lane's.
        lines += ["", "* reference lane, VPU still", f"cstill vpu{REFERENCE} 0 {STILL_VPU}",
                  *lane_lines(cload, strobes, REFERENCE, f"vpu{REFERENCE}")]
    if power_up:
        lines += ["", ".options method=gear maxord=2", ""]
    else:
        # reltol 2e-3 saves a third of the time points. Both lanes share them, so against the
        # default the shortfall moves by 0.02 mV and the levels of repeated ones by 0.03 mV.
        lines += ["", ".options reltol=2e-3", ""]
        # KLU takes a quarter or more off the burst against Sparse and moves its figures by 4 uV
        # at most. The power-ups stay on Sparse, where KLU took six times the iterations.
        lines += [".options klu", ""]

    if power_up:
        control = blockruns.settle_control(blockruns.WRITE_POWER_UP, blockruns.SETTLE_MAXIMUM)
        if echo_seed:
            control.insert(1, mismatch.SEED_ECHO)
        return "\n".join(lines + control)

    # ngspice finds no operating point in idle at ss and -40 C, even from a full nodeset, so the
    # burst holds every node at the idle power-up's end for its operating point (.ic without
    # uic). With uic and the same .ic, VPU moved 0.3 mV and repamp's ctl 150 mV in the first
    # 100 ps with the driver still idle.
    initial = {**state, **reference_state(state), f"vpu{REFERENCE}": state["vpu"]}
    lines += [f".ic v({node})={value:.9g}" for node, value in sorted(initial.items())] + [""]
    probes = ["v(far_dq)", "v(vpu)", f"v(far_dq{REFERENCE})", f"v(vpu{REFERENCE})"]
    return "\n".join(lines + blockruns.tran_control(stop, probes, BURST_STEP, BURST_MAXIMUM))


# Runs

def zq_code(header, netlist, folder, given=None, log=print):
    """The code that the logic finds on the model at this corner, or the one given."""
    if given is not None:
        log(f"ZQ code {given} given on the command line, not calibrated")
        return given, {}
    import zqcode
    result = zqcode.calibrate(header, netlist, folder, log=log)
    return int(result["zq_code"]), result


def driver_figures(header, netlist, folder, code, cload, log=print):
    folder = pathlib.Path(folder)
    includes = blockruns.includes_for(header, netlist)
    vdd = blockruns.header_values(header)["vdd"]
    seconds = {}

    def timed(name, text):
        text_log, cpu = blockruns.run_deck(folder, name, text)
        seconds[name] = cpu
        log(f"{name}: {cpu:.1f} CPU s")
        return text_log

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        idle = pool.submit(timed, "idle", driver_deck(includes, code, cload, "idle"))
        high = pool.submit(timed, "high", driver_deck(includes, code, cload, "high", strobes=False))
        idle.result()
        state = blockruns.write_state(folder / "idle" / "state.txt")
        burst = pool.submit(timed, "burst", driver_deck(includes, code, cload, "burst", state))
        high.result()
        level, vpu_high = settled_level(folder / "high" / "state.txt")
        burst.result()

    figures = {"high_level_mv": level * 1e3, "zq_code": code, "vpu_mv": vpu_high * 1e3}
    burst = burst_figures(wave.load(folder / "burst" / "result.txt"), level)
    figures["vpu_headroom_mv"] = headroom(vdd, [vpu_high, burst.pop("vpu_highest")]) * 1e3
    figures.update(burst)
    figures["decks_cpu_seconds"] = sum(seconds.values())
    return figures


def burst_figures(burst, level):
    """The first bits of the burst from idle against the reference lane's, and VPU over the
    burst; level is the settled high level, whose half marks the first bit's arrival."""
    names = ["time", "v(far_dq)", "v(vpu)", f"v(far_dq{REFERENCE})", f"v(vpu{REFERENCE})"]
    missing = [name for name in names if name not in burst]
    if missing:
        raise DriverError(f"the burst run wrote no {', '.join(missing)}")
    first, _ = burst_timeline()
    t = burst["time"]
    still = excursion(t, burst[f"v(vpu{REFERENCE})"], t[0], t[-1])
    if still > STILL_TOLERANCE:
        raise DriverError(f"VPU moves {still * 1e6:.0f} uV in the reference lane, which must hold it still")
    edge = arrival(t, burst[f"v(far_dq{REFERENCE})"], level / 2, first)
    count = len(FIRST_BITS)
    reference = bit_levels(t, burst[f"v(far_dq{REFERENCE})"], edge, count)
    from_idle = bit_levels(t, burst["v(far_dq)"], edge, count)
    worst, bit = shortfall(reference, from_idle)
    ones = [value for value, one in zip(from_idle, FIRST_BITS) if one]
    return {
        "vpu_excursion_mv": excursion(t, burst["v(vpu)"], t[0], t[-1]) * 1e3,
        "first16_shortfall_mv": worst * 1e3,
        "first16_worst_bit": bit,
        "first16_ones_min_mv": min(ones) * 1e3,
        "flight_ps": (edge - first) * 1e12,
        "vpu_highest": float(np.max(burst["v(vpu)"])),
    }


def mismatch_figures(header, netlist, folder, seeds=MISMATCH_SEEDS, code=None, log=print):
    """The settled high level of each seed's netlist, ZQ calibrated on that netlist."""
    folder = pathlib.Path(folder)
    results = []
    seconds = 0.0
    for seed in seeds:
        where = folder / f"seed{seed}"
        where.mkdir(parents=True, exist_ok=True)
        drawn = mismatch.netlist_with_mismatch(netlist, seed, where / "netlist.sp")
        seed_code = code if code is not None else zq_code(header, drawn, where / "zq", log=log)[0]
        includes = mismatch.ordered_includes(blockruns.includes_for(header, drawn), drawn)
        text = driver_deck(includes, seed_code, MISMATCH_CLOAD, "high", strobes=False, echo_seed=True)
        text, cpu = blockruns.run_deck(where, "high", text)
        mismatch.check_seed(text, seed)
        seconds += cpu
        level, vpu = settled_level(where / "high" / "state.txt")
        log(f"seed {seed}: ZQ code {seed_code}, high level {level * 1e3:.2f} mV, VPU {vpu * 1e3:.1f} mV")
        results.append((seed, seed_code, level * 1e3, vpu * 1e3))
    return results, seconds


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--temp", type=float, help="temperature of a run outside signoff")
    parser.add_argument("--cload", type=float, help="DRAM load of a run outside signoff (F)")
    parser.add_argument("--zq", type=int, help="take this ZQ code instead of calibrating")
    parser.add_argument("--mismatch", action="store_true", help="16 seeds of mismatch at 250 fF")
    parser.add_argument("--run", help="run folder (default build/driver/CORNER)")
    args = parser.parse_args()
    if args.zq is not None and not 0 <= args.zq <= 127:
        parser.error(f"ZQ code {args.zq} is outside 0 to 127")
    if os.environ.get("SIGNOFF_HEADER") and (args.temp is not None or args.cload is not None):
        parser.error("--temp and --cload are for runs outside signoff; the header sets both here")
    folder, header, netlist = ngrun.bench_setup(args.run, ROOT / "build" / "driver" / args.corner, args.corner,
                                                args.temp, {} if args.cload is None else {"cload": args.cload})

    def log(text):
        print(text, file=sys.stderr)

    try:
        values = blockruns.header_values(header)
        if args.mismatch:
            results, decks = mismatch_figures(header, netlist, folder, code=args.zq, log=log)
            print(f"# mismatch seeds {MISMATCH_SEEDS.start} to {MISMATCH_SEEDS.stop - 1}, {MISMATCH_SIGMA}, "
                  f"{values['temp']:g} C, {MISMATCH_CLOAD * 1e15:g} fF")
            for seed, code, level, vpu in results:
                print(f"seed = {seed}")
                print(f"zq_code = {code}")
                print(f"high_level_mv = {level:.4f}")
            levels = [level for _, _, level, _ in results]
            print(f"high_level_lowest_mv = {min(levels):.4f}")
            print(f"high_level_highest_mv = {max(levels):.4f}")
            print(f"decks_cpu_seconds = {decks:.1f}")
        else:
            cload = values.get("cload")
            if cload is None and os.environ.get("SIGNOFF_CLOAD"):
                cload = float(os.environ["SIGNOFF_CLOAD"])
            if cload is None or not 0 < cload < 1e-9:
                raise DriverError(f"{header}: no cload, or one that is not a capacitance in F")
            code = zq_code(header, netlist, folder / "zq", args.zq, log=log)[0]
            figures = driver_figures(header, netlist, folder, code, cload, log=log)
            print(f"# {values['temp']:g} C, {cload * 1e15:g} fF")
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
    # every error of the runs, the ZQ calibration and the model is a RuntimeError
    except (RuntimeError, ValueError, OSError, ImportError, KeyError) as error:
        sys.exit(f"driver: {error}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
