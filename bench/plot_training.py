#!/usr/bin/env python3
"""Training trace of one model run (errors at each strobe and VREF sweep point of byte 0) and the
model's read margins against the strobe code, as a small PNG."""
import argparse
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
POINT = re.compile(r"^(\d+) point byte (\d) strobe (\d+) vref (\d+): errors (\d+) checked (\d+)$")
SCAN = re.compile(r"^scan code (\d+): nearer \S+ ps \(left (\S+) right (\S+), sampler \d\), estimate \S+ UI$")


def model_lines(binary, params, *plusargs):
    proc = subprocess.run([str(binary), f"+params={params}", *plusargs], capture_output=True, text=True)
    if proc.returncode != 0:
        raise SystemExit(f"plot_training: the model exited {proc.returncode}:\n{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
    return proc.stdout.splitlines()


def trace(binary, params):
    """Sweep points in the order the sequencer ran them: (time ps, byte, strobe, vref, errors, checked)."""
    points = [tuple(int(group) for group in match.groups())
              for match in map(POINT.match, model_lines(binary, params, "+case=train", "+trace")) if match]
    if not points:
        raise SystemExit("plot_training: the model printed no sweep point")
    return points


def scan(binary, params):
    """The model's worst-sampler left and right margins (ps) at every fourth strobe code."""
    rows = [(int(match.group(1)), float(match.group(2)), float(match.group(3)))
            for match in map(SCAN.match, model_lines(binary, params, "+case=scan")) if match]
    if not rows:
        raise SystemExit("plot_training: the model printed no scan line")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("binary", help="the model executable (make model-bin)")
    parser.add_argument("params", help="a parameter file from bench/blockruns.py")
    parser.add_argument("png")
    parser.add_argument("caption", help="the run that made the parameter file")
    args = parser.parse_args()

    # the strobe sweep at mid VREF, then the VREF sweep at one strobe code, then the re-centre
    points = [point for point in trace(args.binary, args.params) if point[1] == 0]
    split = next(k for k, point in enumerate(points) if point[3] != points[0][3])
    strobe_sweep, rest = points[:split], points[split:]
    end = next((k for k, point in enumerate(rest) if point[2] != rest[0][2]), len(rest))
    vref_sweep, recentre = rest[:end], rest[end:]
    # the re-centre is 4 points at each edge; the word-boundary burst after it is no sweep point
    recentre = recentre[:8]
    figure, (left, right, margins) = plt.subplots(1, 3, figsize=(10, 2.8))
    left.plot([p[2] for p in strobe_sweep], [p[4] for p in strobe_sweep], "o", ms=3, color="tab:blue",
              label=f"sweep, VREF {points[0][3]}")
    if recentre:
        left.plot([p[2] for p in recentre], [p[4] for p in recentre], "x", ms=4, color="tab:green",
                  label=f"re-centre, VREF {recentre[0][3]}")
    left.legend(fontsize=7)
    left.set_xlabel("strobe code")
    left.set_ylabel("bit errors of 160 less the offset")
    right.plot([p[3] for p in vref_sweep], [p[4] for p in vref_sweep], "o", ms=3, color="tab:red")
    right.set_xlabel(f"VREF code (strobe {vref_sweep[0][2]})")
    rows = scan(args.binary, args.params)
    margins.plot([row[0] for row in rows], [row[1] for row in rows], "-", color="tab:blue", label="left")
    margins.plot([row[0] for row in rows], [row[2] for row in rows], "-", color="tab:orange", label="right")
    margins.set_xlabel("strobe code (ZQ 64, VREF 32)")
    margins.set_ylabel("read margin (ps)")
    margins.legend(fontsize=7)
    for axis in (left, right, margins):
        axis.grid(alpha=0.3)
    figure.suptitle(f"Training trace of byte 0 and read margin scan, worst sampler, model: {args.caption}",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png, dpi=110)


if __name__ == "__main__":
    main()
