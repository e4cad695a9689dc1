#!/usr/bin/env python3
"""Logic bench: the training logic closed around the real-number model at one corner."""
import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import blockruns  # noqa: E402
import model  # noqa: E402
import ngrun  # noqa: E402

FIGURES = ("failures", "zq_open_timeouts", "zq_pinned_training_word_clocks")
LAG_FIGURES = ("failures",)
CASE = re.compile(r"^case (\S+): (PASS|FAIL)(?:\s+(.*))?$")


class LogicBenchError(RuntimeError):
    pass


def parse(text, expected=FIGURES):
    """Cases and figures of the model's +case=logic output (or +case=lags, with LAG_FIGURES).

    Returns (figures, misses): figures holds the expected figures (failures, zq_open_timeouts,
    the training word clocks of the pinned ZQ resistor case) and cases (the count of case
    lines), misses the (name, reason) of every failed case. Raises LogicBenchError on a missing,
    repeated or garbled figure, a garbled case line, a simulator error line, or an output
    without cases.
    """
    figures = {}
    cases = 0
    misses = []
    others = []
    for line in text.splitlines():
        line = line.strip()
        if "%Error" in line:
            raise LogicBenchError(f"simulator error: {line}")
        if not line.startswith("case "):
            others.append(line)
            continue
        found = CASE.match(line)
        if not found:
            raise LogicBenchError(f"unreadable case line: {line!r}")
        cases += 1
        if found.group(2) == "FAIL":
            misses.append((found.group(1), found.group(3) or ""))

    try:
        printed = model.parse("\n".join(others), expected)
    except model.ModelError as error:
        raise LogicBenchError(str(error)) from None
    for name in expected:
        if printed[name] != int(printed[name]) or printed[name] < 0:
            raise LogicBenchError(f"{name} = {printed[name]:g} is not a count")
        figures[name] = int(printed[name])
    if cases == 0:
        raise LogicBenchError("the model ran no case")
    if figures["failures"] < len(misses):
        raise LogicBenchError(f"failures = {figures['failures']}, but {len(misses)} cases printed FAIL")
    figures["cases"] = cases
    return figures, misses


def lag_cases(binary, params, folder, corner, rzq):
    """The strobe lag cases alone, with the clipped-window rule after every training, on a
    corner's parameter file; returns (figures, misses) as parse() does."""
    text = model.run(binary, params, "lags", folder, [f"+corner={corner}", f"+rzq={rzq:g}"])
    return parse(text, LAG_FIGURES)


def run(corner, header, netlist, folder, log):
    """Block runs at the corner, the model built, and its logic cases run on them."""
    folder.mkdir(parents=True, exist_ok=True)
    blocks = folder / "blocks"
    params = pathlib.Path(blockruns.run_blocks(header, netlist, blocks, {"corner": corner}, log=log))
    if params.resolve().parent != blocks.resolve() or not params.is_file():
        raise LogicBenchError(f"block runs gave no parameter file in {blocks}")
    log(f"parameters: {params}")

    binary = model.build(folder / "model")
    text = model.run(binary, params, "logic", folder / "model", [f"+corner={corner}"])
    log(f"model output: {folder / 'model' / 'logic.log'}")
    return parse(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--run", help="run folder (default build/logic/CORNER)")
    args = parser.parse_args()

    def log(text):
        print(text, file=sys.stderr, flush=True)

    folder, header, netlist = ngrun.bench_setup(args.run, ROOT / "build" / "logic" / args.corner, args.corner)

    try:
        figures, misses = run(args.corner, header, netlist, folder, log)
    except (LogicBenchError, model.ModelError, blockruns.BlockRunError, ngrun.SimulationError, OSError,
            ValueError) as error:
        sys.exit(f"logic: {error}")

    # failed cases stay listed
    for name, reason in misses:
        print(f"miss: case {name}: {reason}")
    for name in ("cases", *FIGURES):
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
