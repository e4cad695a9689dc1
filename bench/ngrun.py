#!/usr/bin/env python3
"""Run one ngspice deck at one corner of the locked limits, outside signoff, while designing."""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pumdq.limits.toml"
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
FAILURE = re.compile(r"(^|\s)(error|aborted|timestep too small|singular matrix|no convergence)", re.I)


def corner(name):
    corners = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise SystemExit(f"ngrun: no corner {name!r} in {LIMITS.name}")
    return corners[name]


def corner_values(name):
    found = corner(name)
    return {"vdd": found["vdd"], **found.get("params", {})}


def corner_header(name, temp=None, params=None):
    corner_ = corner(name)
    values = corner_values(name)
    values.update(params or {})
    lines = [f"* {name}",
             f".include {PDK}/asap7/models/ngspice/{MODELS[corner_['process']]}",
             ".option seed=1",
             f".temp {corner_['temp'] if temp is None else temp}"]
    lines += [f".param {key}={value}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")


def run(deck, folder, timeout=3600):
    """Run ngspice in folder; raise on any failure, including an abort that exits 0."""
    log = folder / "run.log"
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if FAILURE.search(line) and "unrecognized parameter" not in line]
    if proc.returncode != 0 or bad:
        tail = "\n".join(bad[:10] or text.splitlines()[-20:])
        raise RuntimeError(f"ngspice failed in {folder} (exit {proc.returncode}):\n{tail}")
    return text


def run_timed(deck, folder, timeout=3600):
    """run(), and record the CPU seconds of ngspice beside its log."""
    before = os.times()
    text = run(deck, folder, timeout)
    after = os.times()
    seconds = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    (folder / "cpu_seconds").write_text(f"{seconds:.3f}\n")
    return text


def child_seconds(folder):
    return float((folder / "cpu_seconds").read_text())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--param", action="append", default=[], help="name=value")
    parser.add_argument("-c", "--cell", action="append", default=[], help="include cells/NAME.sp")
    parser.add_argument("--run", help="run folder (default build/run/DECK-CORNER)")
    args = parser.parse_args()

    deck = pathlib.Path(args.deck)
    folder = pathlib.Path(args.run or ROOT / "build" / "run" / f"{deck.stem}-{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    params = dict(item.split("=", 1) for item in args.param)
    (folder / "header.sp").write_text(corner_header(args.corner, args.temp, params))
    write_spiceinit(folder)

    title, *body = deck.read_text().splitlines()
    includes = [".include header.sp"] + [f".include {ROOT}/cells/{name}.sp" for name in args.cell]
    (folder / "deck.sp").write_text("\n".join([title, *includes, *body]) + "\n")
    try:
        text = run("deck.sp", folder)
    except RuntimeError as error:
        sys.exit(str(error))
    for line in text.splitlines():
        if re.match(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+0-9.eE]+", line) and not line.startswith("Stack"):
            print(line.strip())
    print(f"log: {folder / 'run.log'}")


if __name__ == "__main__":
    main()
