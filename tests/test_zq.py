"""The zq bench: pull-down measurement, its deck and its fault."""
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import zq  # noqa: E402

FAULT = ROOT / "tests" / "faults" / "zqcal_leg_count.patch"


def pad_wave(current, voltage=0.1, drift=0.0):
    t = np.arange(0, zq.SETTLE + 1e-12, 1e-12)
    return {"time": t, "v(pad)": np.full_like(t, voltage), "i(vpad)": -(current + drift * t / zq.SETTLE)}


def test_pulldown_known_answer():
    assert zq.pulldown_ohm(pad_wave(2.5e-3)) == pytest.approx(40.0, rel=1e-9)
    assert zq.pulldown_ohm(pad_wave(1.25e-3)) == pytest.approx(80.0, rel=1e-9)


def test_pulldown_uses_the_pad_voltage():
    assert zq.pulldown_ohm(pad_wave(2.5e-3, voltage=0.2)) == pytest.approx(80.0, rel=1e-9)


def test_pulldown_with_the_current_reversed_fails():
    with pytest.raises(zq.ZqBenchError):
        zq.pulldown_ohm(pad_wave(-2.5e-3))


def test_pulldown_still_settling_fails():
    with pytest.raises(zq.blockruns.BlockRunError):
        zq.pulldown_ohm(pad_wave(2.5e-3, drift=0.1e-3))


def test_pulldown_without_its_vectors_fails():
    data = pad_wave(2.5e-3)
    del data["v(pad)"]
    with pytest.raises(zq.ZqBenchError, match="v\\(pad\\)"):
        zq.pulldown_ohm(data)


def test_pulldown_on_a_short_run_fails():
    data = pad_wave(2.5e-3)
    keep = data["time"] < 1e-9
    with pytest.raises(zq.ZqBenchError, match="ends at"):
        zq.pulldown_ohm({name: values[keep] for name, values in data.items()})


def test_deck_drives_the_code():
    deck = zq.pulldown_deck(["header.sp", "cells.sp", "txdrv.sp"], 0b1000101)
    lines = deck.splitlines()
    assert "vg0 g0_s 0 pwl(0 0 100p {1*vdd})" in lines
    assert "vg1 g1_s 0 pwl(0 0 100p {0*vdd})" in lines
    assert "vg2 g2_s 0 pwl(0 0 100p {1*vdd})" in lines
    assert "vg6 g6_s 0 pwl(0 0 100p {1*vdd})" in lines
    assert f"rg3 g3_s g_pd3 {zq.GATE_OHM}" in lines
    assert any(line.startswith("xdrv ") and line.endswith(" txdrv") for line in lines)
    assert "mismatch_seed" not in deck
    assert "mismatch_seed" in zq.pulldown_deck(["header.sp"], 3, seeded=True)


def bench(folder, *arguments, header=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    if header is not None:
        environment["SIGNOFF_HEADER"] = str(header)
    return subprocess.run([sys.executable, str(ROOT / "bench" / "zq.py"), "--run", str(folder), *arguments],
                          capture_output=True, text=True, env=environment)


def test_bench_fails_on_a_garbled_header(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* tt\n.param vdd=0.7 vddq=oops\n")
    proc = bench(tmp_path / "run", header=header)
    assert proc.returncode != 0
    assert "pulldown_ohm" not in proc.stdout


def test_bench_fails_on_a_missing_header(tmp_path):
    proc = bench(tmp_path / "run", header=tmp_path / "none.sp")
    assert proc.returncode != 0


def test_fault_patch_says_what_it_is_and_applies(tmp_path):
    text = FAULT.read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug")
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "zqcal.sp", tmp_path / "cells" / "zqcal.sp")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    patched = (tmp_path / "cells" / "zqcal.sp").read_text()
    assert "pdleg legs=16" in patched and "pdleg legs=10" not in patched
