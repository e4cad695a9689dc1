#!/usr/bin/env python3
"""ZQ bench: the code from calibration, then txdrv's sixteen pull-down legs at 100 mV on the pad."""
import argparse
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
import zqcode  # noqa: E402
from meas import wave  # noqa: E402

PAD_VOLTAGE = 0.1
SETTLE = 3e-9
# The pull-down drivers of predrv hold the leg gates at VDD through their own resistance.
GATE_OHM = 200


class ZqBenchError(RuntimeError):
    pass


def pulldown_deck(includes, code, seeded=False):
    """txdrv with the pull-up off and the legs on the code, the pad held at 100 mV."""
    lines = ["zq: txdrv pull-down at 100 mV", *blockruns.include_lines(includes), "",
             "vsup_vdd vdd 0 pwl(0 0 100p {vdd})", "vsup_vddq vddq 0 pwl(0 0 100p {vddq})", "",
             "* leg gates on the code and pull-up gates low, from predrv"]
    for bit, level in enumerate(blockruns.bits(code, 7)):
        lines += [f"vg{bit} g{bit}_s 0 pwl(0 0 100p {{{level}*vdd}})", f"rg{bit} g{bit}_s g_pd{bit} {GATE_OHM}"]
    lines += ["vgoff goff_s 0 0", *[f"r{name} goff_s {name} {GATE_OHM}" for name in ("g_pu", "g_tu", "g_td")],
              f"vpad pad 0 pwl(0 0 100p {PAD_VOLTAGE})",
              "xdrv g_pu g_tu g_td g_pd0 g_pd1 g_pd2 g_pd3 g_pd4 g_pd5 g_pd6 pad vddq 0 txdrv", "",
              "* Some trapezoidal damping, so the pad current carries no ringing from step to step.",
              ".options xmu=0.45", ""]
    lines += zqcode.control(blockruns.tran_control(SETTLE, ["i(vpad)", "v(pad)"], 1e-12, 20e-12, uic=True),
                            seeded)
    return "\n".join(lines)


def pulldown_ohm(data, at=SETTLE - 5e-12, settle=500e-12):
    """Pad voltage over the legs' current at the end of the run, which must have settled to
    0.1% over the last 500 ps."""
    missing = {"time", "i(vpad)", "v(pad)"} - set(data)
    if missing:
        raise ZqBenchError(f"the pull-down run wrote no {', '.join(sorted(missing))}")
    t = data["time"]
    if t[0] > at - settle or t[-1] < at:
        raise ZqBenchError(f"the pull-down run ends at {t[-1] * 1e9:.3g} ns, before {at * 1e9:.3g} ns")
    current = blockruns.sample_settled(t, -data["i(vpad)"], [at], settle, 0.0, "the pad current", share=1e-3)[0]
    voltage = float(np.interp(at, t, data["v(pad)"]))
    if current <= 0:
        raise ZqBenchError(f"the legs draw {current:.3g} A from the pad")
    return voltage / current


def measure(header, netlist, folder, log=print):
    """Calibrate, then the sixteen legs at the code; returns the calibration's figures with
    pulldown_ohm and the CPU seconds of every ngspice run."""
    folder = pathlib.Path(folder).resolve()
    figures = zqcode.calibrate(header, netlist, folder / "calibrate", log=log)
    code = int(figures["zq_code"])
    seed = mismatch.netlist_seed(netlist)
    includes = zqcode.deck_includes(header, netlist, "txdrv")
    _, cpu = zqcode.run_deck(folder, "pulldown", pulldown_deck(includes, code, seed is not None), seed)
    try:
        ohm = pulldown_ohm(wave.load(folder / "pulldown" / "result.txt"))
    except ValueError as error:
        raise ZqBenchError(str(error)) from None
    figures["pulldown_ohm"] = ohm
    figures["cpu_seconds"] = figures["zq_cpu_seconds"] + cpu
    log(f"pulldown {ohm:.2f} ohm at code {code}, {figures['cpu_seconds']:.1f} CPU s of ngspice")
    return figures


def single(header, netlist, folder, log):
    figures = measure(header, netlist, folder, log)
    for name in ("pulldown_ohm", "zq_code", "zq_code_a", "zq_code_b", "zq_offset_mv", "vref_zq_mv",
                 "zq_leg_ohm", "zq_word_clocks", "cpu_seconds"):
        print(f"{name} = {figures[name]:.6g}")


def seeds(header, netlist, folder, log):
    """One calibration and one pull-down a seed, each on its own mismatched netlist."""
    total = 0.0
    values = []
    print(f"mismatch_seeds = {len(mismatch.SEEDS)}")
    print(f"mismatch_first_seed = {mismatch.SEEDS[0]}")
    print(f"mismatch_sigma_vt_one_fin_mv = {mismatch.SIGMA_VT_ONE_FIN * 1e3:g}")
    print(f"mismatch_sigma_resistor_pct = {mismatch.SIGMA_RESISTOR * 100:g}")
    for seed in mismatch.SEEDS:
        where = pathlib.Path(folder) / f"seed{seed}"
        drawn = mismatch.netlist_with_mismatch(netlist, seed, where / "netlist.sp")
        figures = measure(header, drawn, where, log)
        values.append(figures["pulldown_ohm"])
        total += figures["cpu_seconds"]
        print(f"pulldown_ohm = {figures['pulldown_ohm']:.6g}")
        for name in ("zq_code", "zq_code_a", "zq_code_b", "zq_offset_mv", "vref_zq_mv"):
            print(f"seed{seed}_{name} = {figures[name]:.6g}")
    print(f"pulldown_ohm_lowest = {min(values):.6g}")
    print(f"pulldown_ohm_highest = {max(values):.6g}")
    print(f"cpu_seconds = {total:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--mismatch", action="store_true", help="16 fixed seeds of local mismatch")
    parser.add_argument("--run", help="run folder (default build/zq/CORNER)")
    args = parser.parse_args()
    name = "zq_mismatch" if args.mismatch else "zq"
    folder, header, netlist = ngrun.bench_setup(args.run, ROOT / "build" / name / args.corner, args.corner)

    def log(text):
        print(text, file=sys.stderr)
    try:
        (seeds if args.mismatch else single)(header, netlist, folder, log)
    except (ZqBenchError, zqcode.ZqError, model.ModelError, blockruns.BlockRunError,
            mismatch.MismatchError, ngrun.SimulationError, ValueError, OSError) as error:
        sys.exit(f"{name}: {error}")


if __name__ == "__main__":
    main()
