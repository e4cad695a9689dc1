#!/usr/bin/env python3
"""The lane's eye and margin figures with the wire load doubled, beside those of a signoff run."""
import argparse
import concurrent.futures
import json
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import status  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
DOUBLED = 0.3e-15
FIGURES = [
    ("write_eye_height_mv", "write eye height, schematic", "mV"),
    ("read_strobe_margin_ps", "read strobe margin, worst sampler, schematic", "ps"),
    ("model_write_eye_mv", "write eye height, model", "mV"),
    ("model_read_strobe_margin_ps", "read strobe margin, model", "ps"),
    ("write_eye_model_error_pct", "model against schematic, write eye", "%"),
    ("read_margin_model_error_pct", "model against schematic, read strobe margin", "%"),
    ("write_bit_errors", "bit errors written, schematic", "bits"),
    ("read_bit_errors", "bit errors read, schematic", "bits"),
    ("bits_checked", "bits compared, schematic", "bits"),
    ("zq_code", "ZQ code trained on the model", ""),
    ("vref_code", "VREF code trained on the model", ""),
    ("strobe_code", "strobe code trained on the model", ""),
]


# The lane gives no model comparison where the schematic's eye or margin is not positive.
COMPARISONS = {"write_eye_model_error_pct", "read_margin_model_error_pct"}


class WireloadError(RuntimeError):
    pass


def run_corner(corner, folder):
    """The lane bench at corner with every local net at DOUBLED; its log in folder/bench.log."""
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(ROOT / "bench" / "lane.py"), "--corner", corner, "--run", str(folder),
               "--cwire", f"{DOUBLED:g}"]
    with open(folder / "bench.log", "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        proc = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if proc.returncode != 0:
        raise WireloadError(f"the lane at {corner} with doubled wire loads exited {proc.returncode}, "
                            f"see {folder / 'bench.log'}")


def figures(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise WireloadError(f"no {path}")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise WireloadError(f"{path}: {error}") from None
    missing = [name for name, _, _ in FIGURES
               if name not in COMPARISONS and not isinstance(values.get(name), (int, float))]
    if not isinstance(values.get("training_status"), (int, float)):
        missing.append("training_status")
    if missing:
        raise WireloadError(f"{path}: no {', '.join(missing)}")
    try:
        status.names(values["training_status"])
    except ValueError as error:
        raise WireloadError(f"{path}: training_status: {error}") from None
    return values


def record(base, doubled, base_name, command):
    """The record's text: each figure at 0.15 fF, at 0.3 fF and the shift, corner by corner."""
    lines = ["Wire loads doubled: every local net at 0.3 fF instead of 0.15 fF, the lane bench (block",
             "runs, the model and training, then the transistor lane at the trained codes) at each corner.",
             "", f"0.3 fF:  {command}", f"0.15 fF: the lane bench of {base_name}", ""]
    header = f"{'figure':<50} {'corner':>6} {'0.15 fF':>10} {'0.3 fF':>10} {'shift':>9}"
    lines += [header, "-" * len(header)]
    for name, label, unit in FIGURES:
        for corner in CORNERS:
            old, new = base[corner].get(name), doubled[corner].get(name)
            title = f"{label + (' (' + unit + ')' if unit else ''):<50} {corner:>6}"
            if old is None or new is None:
                shown = [f"{value:>10.4g}" if value is not None else f"{'none':>10}" for value in (old, new)]
                lines.append(f"{title} {shown[0]} {shown[1]} {'':>9}  (eye or margin not positive)")
                continue
            lines.append(f"{title} {old:>10.4g} {new:>10.4g} {new - old:>+9.3g}")
    lines += ["", "training status on the model, by flag name"]
    for corner in CORNERS:
        for load, values in (("0.15 fF", base[corner]), ("0.3 fF", doubled[corner])):
            lines.append(f"  {corner}  {load:<8} {status.text(status.names(values['training_status']))}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--base", required=True,
                        help="folder holding the 0.15 fF lane runs as CORNER/figures.json (a signoff run's spec/lane)")
    parser.add_argument("--base-label", help="how the record names the 0.15 fF runs (default: the --base folder)")
    parser.add_argument("--run", default=str(ROOT / "build" / "wireload"), help="folder of the 0.3 fF runs")
    parser.add_argument("--out", default=str(ROOT / "doc" / "runs" / "wireload.txt"))
    parser.add_argument("--record-only", action="store_true", help="write the record from runs already made")
    args = parser.parse_args()
    run = pathlib.Path(args.run).resolve()
    try:
        base = {corner: figures(pathlib.Path(args.base) / corner / "figures.json") for corner in CORNERS}
        if not args.record_only:
            with concurrent.futures.ThreadPoolExecutor(len(CORNERS)) as pool:
                for job in [pool.submit(run_corner, corner, run / corner) for corner in CORNERS]:
                    job.result()
        doubled = {corner: figures(run / corner / "figures.json") for corner in CORNERS}
    except WireloadError as error:
        sys.exit(f"wireload: {error}")
    command = f"python3 bench/wireload.py --base {args.base}"
    text = record(base, doubled, args.base_label or args.base, command)
    pathlib.Path(args.out).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
