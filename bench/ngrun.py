#!/usr/bin/env python3
"""Run one ngspice deck at one corner of the locked limits, outside signoff, while designing."""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pumdq.limits.toml"
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
# Any of these in the log fails a run, whatever ngspice's exit status. Gmin and source
# stepping count too, because an operating point found that way may be the wrong one.
FAILURE = re.compile(r"\b(error|abort|aborted|failed|timestep too small|singular matrix|no convergence|"
                     r"gmin stepping|source stepping)\b", re.I)


class SimulationError(RuntimeError):
    pass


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


def bench_setup(run, default, corner_name, temp=None, params=None):
    """Run folder, header and cell netlist of a bench.

    Under signoff they are its own; outside it the folder is run or default and a header is
    written there for the corner (temp and params override the corner's)."""
    folder = pathlib.Path(run or os.environ.get("SIGNOFF_DIR") or default).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        header = folder / "header.sp"
        header.write_text(corner_header(corner_name, temp, params))
    return folder, header, os.environ.get("SIGNOFF_NETLIST")


# Bench sources

# A PWL or PULSE source sets a breakpoint at every corner, and ngspice cuts its step and drops
# to first order after each one. A behavioural source that follows the same corners sets none,
# so the maximum step alone paces the run. Levels may be numbers or {expressions}.

def pwl_source(name, plus, minus, corners, scale=None):
    """A breakpoint-free voltage source through corners, a list of (time in s, level), each
    level a fraction of the deck parameter scale when one is given."""
    if scale:
        corners = [(time, f"{{{level}*{scale}}}") for time, level in corners]
    if not corners:
        raise ValueError(f"source {name} has no corners")
    times = [time for time, _ in corners]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"source {name}: corner times must rise")
    if len(corners) == 1:
        return f"v{name} {plus} {minus} {corners[0][1]}"
    # pwl() of a behavioural source extrapolates its end segments, so both ends get a flat one
    corners = [(times[0] - 1.0, corners[0][1]), *corners, (times[-1] + 1.0, corners[-1][1])]
    body = ", ".join(f"{time * 1e12:.4f}p, {level}" for time, level in corners)
    return f"b{name} {plus} {minus} v = pwl(time, {body})"


def clock_source(name, plus, minus, high, delay, edge, period):
    """A breakpoint-free square wave from 0 to high, rising at delay + k * period, edges of edge s."""
    if not 0 < edge < period / 2:
        raise ValueError(f"clock {name}: edge {edge} s does not fit a period of {period} s")
    ps = period * 1e12
    shape = f"0, 0, {edge * 1e12:.4f}p, 1, {ps / 2:.4f}p, 1, {ps / 2 + edge * 1e12:.4f}p, 0, {ps:.4f}p, 0"
    # held low until delay, as a PULSE source is
    since = f"max(time - {delay * 1e12:.4f}p, 0)"
    return f"b{name} {plus} {minus} v = {high}*pwl({since} - {ps:.4f}p*floor({since}/{ps:.4f}p), {shape})"


def write_spiceinit(folder):
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")


def failures(text):
    """Lines of an ngspice log that fail the run."""
    return [line for line in text.splitlines()
            if FAILURE.search(line) and "unrecognized parameter" not in line]


def run(deck, folder):
    """Run deck (a file in folder) with ngspice and return its log.

    Raises SimulationError on a non-zero exit or on any failure line in the log, and records
    the CPU seconds of ngspice in folder/cpu_seconds.
    """
    folder = pathlib.Path(folder)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on the PATH")
    log = folder / "run.log"
    with open(log, "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
        # wait4 gives this child's own CPU time, also when several runs share the process
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    (folder / "cpu_seconds").write_text(f"{seconds:.3f}\n")
    text = log.read_text(errors="replace")
    bad = failures(text)
    if proc.returncode != 0 or bad:
        tail = "\n".join(bad[:10] or text.splitlines()[-20:])
        raise SimulationError(f"ngspice failed in {folder} (exit {proc.returncode}):\n{tail}")
    return text


def run_timed(deck, folder):
    """run(), for callers that read child_seconds(folder) afterwards."""
    return run(deck, folder)


def child_seconds(folder):
    return float((folder / "cpu_seconds").read_text())


def joined_lines(lines):
    """lines with every continuation line (+...) joined to the line it continues."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def instantiated(lines):
    """Subcircuit names of the instance lines (X...) among lines, continuation lines joined."""
    names = []
    for line in joined_lines(lines):
        words = line.split()
        if words and words[0][:1] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            if plain and plain[-1].lower() not in names:
                names.append(plain[-1].lower())
    return names


def cells_used(lines):
    """The cells in cells/ that lines instantiate, each after the cells inside it."""
    found = []

    def visit(name):
        path = ROOT / "cells" / f"{name}.sp"
        if name in found or not path.is_file():
            return
        for inner in instantiated(path.read_text().splitlines()):
            visit(inner)
        found.append(name)
    for name in instantiated(lines):
        visit(name)
    return found


DECK_PARAMS = re.compile(r"^\*\s*ngrun params(?:\s+(\w+))?:(.*)$")


def deck_params(lines, corner_name):
    """Parameters that a deck asks the runner for, as {name: value}.

    A deck names them in comment lines near its top, for every corner or for one:

        * ngrun params: cload=250f
        * ngrun params tt: zq=62

    A corner's own line overrides the common one, and --param overrides both."""
    common, own = {}, {}
    for line in lines:
        found = DECK_PARAMS.match(line.strip())
        if not found or found.group(1) not in (None, corner_name):
            continue
        for word in found.group(2).split():
            name, equals, value = word.partition("=")
            if not (equals and name and value):
                raise ValueError(f"ngrun params: {word!r} is not name=value in {line.strip()!r}")
            (own if found.group(1) else common)[name] = value
    return {**common, **own}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--param", action="append", default=[],
                        help="name=value, over the corner's and the deck's own (see deck_params)")
    parser.add_argument("-c", "--cell", action="append", default=[], help="include cells/NAME.sp")
    parser.add_argument("--cells-used", action="store_true",
                        help="include every cell that the deck instantiates, and the cells inside those")
    parser.add_argument("--run", help="run folder (default build/run/DECK-CORNER)")
    args = parser.parse_args()

    deck = pathlib.Path(args.deck)
    folder = pathlib.Path(args.run or ROOT / "build" / "run" / f"{deck.stem}-{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    title, *body = deck.read_text().splitlines()
    params = deck_params(body, args.corner)
    params.update(item.split("=", 1) for item in args.param)
    (folder / "header.sp").write_text(corner_header(args.corner, args.temp, params))
    write_spiceinit(folder)

    cells = list(args.cell)
    if args.cells_used:
        cells += [name for name in cells_used(body) if name not in cells]
    includes = [".include header.sp"] + [f".include {ROOT}/cells/{name}.sp" for name in cells]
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
