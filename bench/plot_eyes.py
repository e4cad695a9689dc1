#!/usr/bin/env python3
"""Write and read eyes of one lane run, as a small PNG."""
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import lanedeck  # noqa: E402
from meas import wave  # noqa: E402


def fold(axis, t, v, start, stop, centre, colour):
    """Overlay two-UI traces of v, centred on centre (a phase within the UI)."""
    ui = lanedeck.UI
    first = np.ceil((start - centre) / ui) * ui + centre
    for middle in np.arange(first + ui, stop - ui, ui):
        pick = (t > middle - ui) & (t < middle + ui)
        axis.plot((t[pick] - middle) * 1e12, v[pick] * 1e3, color=colour, lw=0.3, alpha=0.5)


def main():
    folder = pathlib.Path(sys.argv[1])
    output = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "plots" / "eyes_tt.png"
    data = wave.load(folder / "lane.txt")
    figures = json.loads((folder / "figures.json").read_text())
    t = data["time"]
    timeline = lanedeck.Timeline()

    fig, (write, read) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=80)
    fold(write, t, data["v(far_dq)"], timeline.word_launch + 2e-9, timeline.write_stop,
         figures["write_centre_ps"] * 1e-12, "tab:blue")
    write.set_title(f"write, DRAM pad: {figures['write_eye_height_mv']:.0f} mV over 0.3 UI", fontsize=9)
    write.set_ylabel("mV")
    vdiff = data["v(xs.rxp)"] - data["v(xs.rxn)"]
    start = timeline.read_launches()[0] + figures["dq_path_delay_ps"] * 1e-12
    fold(read, t, vdiff, start, start + lanedeck.READ_COMPARED * lanedeck.UI,
         figures["read_centre_ps"] * 1e-12, "tab:red")
    read.set_title(f"read, sampler inputs: margin {figures['read_strobe_margin_ps']:.0f} ps", fontsize=9)
    for axis in (write, read):
        axis.set_xlabel("ps from eye centre")
        axis.set_xlim(-125, 125)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    run = sys.argv[3] if len(sys.argv) > 3 else folder.name
    fig.suptitle(f"Lane eyes, {figures.get('netlist', '?')}, corner {figures.get('corner', '?')}, run: {run}",
                 fontsize=9)
    fig.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(output)
    # a small palette keeps the committed PNG small
    from PIL import Image
    Image.open(output).convert("RGB").quantize(colors=32).save(output, optimize=True)
    print(f"eyes: {output}")


if __name__ == "__main__":
    main()
