#!/usr/bin/env python3
"""Plot the insertion loss of DQ to doc/plots/channel_loss.png."""
import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import response  # noqa: E402

OUTPUT = response.ROOT / "doc" / "plots" / "channel_loss.png"

# Caption: insertion loss of DQ in the bench channel model (bench/channel/channel.sp) between
# 40 ohm source and load, with the other four lines terminated in 40 ohm at both ends, from the
# ngspice .ac run that `python3 bench/channel/plot_loss.py` makes (a simulation of the channel netlist).
CAPTION = "DQ insertion loss, 40 ohm ends, ngspice .ac of the channel netlist"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path,
                        default=response.ROOT / "build" / "dev" / "channel" / "plot")
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT)
    args = parser.parse_args()

    frequency, s21 = response.dq_s21(args.run, stop=10e9, points=1001)
    loss = response.insertion_loss_db(s21 / 2, 1)
    marker = int(np.argmin(np.abs(frequency - 4e9)))

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(frequency / 1e9, loss, color="tab:blue")
    axes.axvline(4, color="gray", linestyle=":")
    axes.plot(4, loss[marker], "o", color="tab:red")
    axes.annotate(f"{loss[marker]:.2f} dB at 4 GHz", (4, loss[marker]),
                  textcoords="offset points", xytext=(8, -14))
    axes.set_xlim(0, 10)
    axes.set_ylim(0, None)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Insertion loss (dB)")
    axes.set_title(CAPTION, fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, metadata={"Description": CAPTION})
    print(f"wrote {args.output} ({loss[marker]:.2f} dB at 4 GHz)")


if __name__ == "__main__":
    main()
