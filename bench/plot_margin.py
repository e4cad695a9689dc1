#!/usr/bin/env python3
"""Read margin scan of the model over the strobe code, at mid VREF: PNG for the datasheet."""
import argparse
import pathlib
import re
import subprocess
import sys

SCAN = re.compile(r"^scan code (\d+): nearer (-?[\d.]+) ps \(left (-?[\d.]+) right (-?[\d.]+), "
                  r"sampler (\d)\), estimate (-?[\d.]+) UI$")


def parse_scan(text):
    """(code, left ps, right ps, estimate UI) for each 'scan code' line; any other scan line fails."""
    points = []
    for line in text.splitlines():
        if not line.startswith("scan "):
            continue
        match = SCAN.match(line.strip())
        if not match:
            raise ValueError(f"cannot read {line.strip()!r}")
        code, _, left, right, _, estimate = match.groups()
        points.append((int(code), float(left), float(right), float(estimate)))
    if len(points) < 2:
        raise ValueError(f"{len(points)} scan points")
    codes = [point[0] for point in points]
    if codes != sorted(set(codes)):
        raise ValueError("scan codes are not ascending")
    return points


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("binary")
    parser.add_argument("params")
    parser.add_argument("png")
    parser.add_argument("label", help="the run that made the parameter file, for the caption")
    parser.add_argument("--trained", type=int, help="strobe code that training found, marked on the plot")
    args = parser.parse_args()
    proc = subprocess.run([args.binary, f"+params={pathlib.Path(args.params).resolve()}", "+case=scan"],
                          capture_output=True, text=True)
    if proc.returncode != 0:
        sys.exit(f"plot_margin: the model's scan case exited {proc.returncode}:\n{proc.stdout[-2000:]}{proc.stderr}")
    points = parse_scan(proc.stdout)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    codes = [p[0] for p in points]

    figure, axis = plt.subplots(figsize=(7.6, 3.6), dpi=100)
    axis.plot(codes, [p[1] for p in points], "o-", markersize=3, label="to the left eye edge")
    axis.plot(codes, [p[2] for p in points], "s-", markersize=3, label="to the right eye edge")
    axis.axhline(20, color="red", linewidth=0.8, linestyle="--", label="20 ps each side")
    if args.trained is not None:
        axis.axvline(args.trained, color="grey", linewidth=0.8, label=f"trained code {args.trained}")
    axis.set_xlabel("strobe delay code")
    axis.set_ylabel("margin of the worst sampler (ps)")
    axis.set_title("Read strobe margin over the strobe code, VREF code 32 (model)", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.text(0.01, 0.01, f"model, parameters from {args.label}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
