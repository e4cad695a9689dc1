#!/usr/bin/env python3
"""Model bench: the block runs at one corner, then the real-number model trained on them."""
import argparse
import hashlib
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import blockruns  # noqa: E402
import ngrun  # noqa: E402
import status  # noqa: E402

EXECUTABLE = "pumdq_model"
EXPECTED = ["training_word_clocks", "read_margin_ui", "zq_code", "zq_code_a", "zq_code_b",
            "strobe_code0", "vref_code0", "strobe_code1", "vref_code1", "bitslip0", "bitslip1",
            "model_write_eye_mv", "model_read_strobe_margin_ps", "model_read_margin_left_ps",
            "model_read_margin_right_ps", "training_status"]
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
LOG_FIGURE = re.compile(r"^([A-Za-z_][\w.# ]*?)\s*=\s*(\S+)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class ModelError(RuntimeError):
    pass


PREBUILT = ROOT / "build" / "model-bin" / "obj" / EXECUTABLE
STAMP = ROOT / "build" / "model-bin" / "sources.sha256"


def sources():
    """The files the model is built from: model/ and rtl/, as model/files.f finds them."""
    return sorted((ROOT / "model").glob("*")) + sorted((ROOT / "rtl").glob("*.sv"))


def source_hash():
    """SHA-256 over the names and contents of every source, in order."""
    digest = hashlib.sha256()
    for path in sources():
        digest.update(str(path.relative_to(ROOT)).encode() + b"\0")
        digest.update(path.read_bytes() + b"\0")
    return digest.hexdigest()


def build(folder):
    """The model executable: the one `make model-bin` built, if its stamp holds the hash of
    today's sources (a copy of the tree keeps it, a patched source does not), else a fresh
    build with Verilator into folder/obj, its log in folder/build.log."""
    if PREBUILT.is_file() and STAMP.is_file() and STAMP.read_text().strip() == source_hash():
        return PREBUILT
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not on the PATH")
    command = ["verilator", "--binary", "--timing", "-j", "1", "-f", "model/files.f",
               "--Mdir", str(folder / "obj"), "-o", EXECUTABLE]
    with open(folder / "build.log", "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        proc = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    binary = folder / "obj" / EXECUTABLE
    if proc.returncode != 0 or not binary.is_file():
        raise ModelError(f"the model build failed (exit {proc.returncode}), see {folder / 'build.log'}")
    return binary


def run(binary, params, case, folder, extra=()):
    """Run the model on a parameter file; returns its output and raises on a non-zero exit."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [str(binary), f"+params={pathlib.Path(params).resolve()}", f"+case={case}", *extra]
    proc = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    (folder / f"{case}.log").write_text(" ".join(command) + "\n" + text)
    if proc.returncode != 0:
        tail = "\n".join(text.splitlines()[-10:])
        raise ModelError(f"the model's {case} case exited {proc.returncode}:\n{tail}")
    return text


def parse(text, expected=EXPECTED, log=False):
    """Figures printed as 'name = value'.

    In a bench's output a line with ' = ' that is not one figure, a figure printed twice, a name
    that starts with 'error' or a missing expected name fails. In an ngspice log (log=True) names
    may hold spaces, other lines are passed over and a repeated name keeps its last value, but an
    expected name must still be printed with one number."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        match = (LOG_FIGURE if log else FIGURE).match(line)
        if log:
            if match and NUMBER.match(match.group(2)):
                figures[match.group(1)] = float(match.group(2))
            continue
        if " = " not in line:
            continue
        if not match or not NUMBER.match(match.group(2)):
            raise ModelError(f"cannot read the line {line!r}")
        name = match.group(1)
        if name.lower().startswith("error"):
            raise ModelError(f"the output holds {line!r}")
        if name in figures:
            raise ModelError(f"{name} printed twice")
        figures[name] = float(match.group(2))
    for name in expected:
        if name not in figures:
            garbled = [line.strip() for line in text.splitlines() if re.match(rf"^\s*{re.escape(name)}\s*=", line)]
            raise ModelError(f"{name}: cannot read {garbled[0]!r}" if garbled else f"{name} was not printed")
    return figures


def stderr_log(text):
    print(text, file=sys.stderr)


def training_flags(figures):
    """Flag names of the training_status figure, the whole STATUS word."""
    try:
        return status.names(figures["training_status"])
    except ValueError as error:
        raise ModelError(f"training_status: {error}") from None


def train(corner, header, netlist, folder, log=None):
    """Block runs at the corner, the model built and trained on them; returns its figures and
    the parameter file's path under "params". Raises on any failure or a failure flag; a
    clipped strobe window is logged and its codes kept."""
    log = log or stderr_log
    figures = trained_figures(corner, header, netlist, folder, log)
    flags = training_flags(figures)
    failures, warnings = status.split(flags, finished=True)
    if failures:
        raise ModelError(f"training failed: {status.text(failures)} "
                         f"(STATUS {int(figures['training_status']):#06x})")
    if warnings:
        log(f"model: training warning: {status.text(warnings)}, codes kept")
    return figures


def trained_figures(corner, header, netlist, folder, log=None):
    """As train(), but a training flag is a result: the figures come back with training_status
    holding the STATUS word, as the model measured them at the codes the logic left."""
    figures, _, _ = trained_run(corner, header, netlist, folder, log)
    return figures


def trained_run(corner, header, netlist, folder, log=None):
    """trained_figures(), with the model executable and the corner's rzq."""
    folder = pathlib.Path(folder).resolve()
    log = log or stderr_log
    params = blockruns.run_blocks(header, netlist, folder / "blocks", {"corner": corner}, log=log)
    binary = build(folder / "model")
    extra = [f"+corner={corner}"] if corner else []
    # the ZQ reference resistor of the corner (its 1% tolerance), not the model's 240 ohm default
    rzq = blockruns.header_values(header).get("rzq")
    if rzq is None:
        raise ModelError(f"{header} sets no rzq")
    extra.append(f"+rzq={rzq:g}")
    figures = parse(run(binary, params, "train", folder / "model", extra))
    seconds = sum(float((path.parent / "cpu_seconds").read_text())
                  for path in (folder / "blocks").glob("*/deck.sp"))
    figures["blockruns_cpu_seconds"] = seconds
    figures["params"] = str(params)
    return figures, binary, rzq


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--run", help="run folder (default build/model-bench/CORNER)")
    parser.add_argument("--source-hash", action="store_true", help="print the sources' hash and stop")
    args = parser.parse_args()
    if args.source_hash:
        print(source_hash())
        return
    folder, header, netlist = ngrun.bench_setup(args.run, ROOT / "build" / "model-bench" / args.corner, args.corner)
    import logic
    try:
        figures, binary, rzq = trained_run(args.corner, header, netlist, folder)
        flags = training_flags(figures)
        lags, misses = logic.lag_cases(binary, figures["params"], folder / "lags", args.corner, rzq)
    except (ModelError, logic.model.ModelError, logic.LogicBenchError, blockruns.BlockRunError, ValueError,
            ngrun.SimulationError, OSError) as error:
        sys.exit(f"model: {error}")
    print(f"training status: {status.text(flags)}")
    for name, value in figures.items():
        if name != "params":
            print(f"{name} = {value:.6g}")

    # strobe lag cases on this corner's block runs, failed ones listed
    for name, reason in misses:
        print(f"miss: case {name}: {reason}")
    print(f"lag_cases = {lags['cases']}")
    print(f"lag_case_failures = {lags['failures']}")


if __name__ == "__main__":
    main()
