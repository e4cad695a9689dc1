"""The ngspice runner's strictness."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import ngrun  # noqa: E402

GMIN_DECK = """diode and resistor
.option noopiter
v1 a 0 1
d1 a b diode
r1 b 0 1k
.model diode d
.op
.end
"""


def test_gmin_stepping_fails_the_run(tmp_path):
    (tmp_path / "deck.sp").write_text(GMIN_DECK)
    with pytest.raises(ngrun.SimulationError, match="gmin stepping"):
        ngrun.run("deck.sp", tmp_path)


def test_clean_run_records_its_cpu_seconds(tmp_path):
    (tmp_path / "deck.sp").write_text(GMIN_DECK.replace(".option noopiter\n", ""))
    ngrun.run("deck.sp", tmp_path)
    assert 0 <= ngrun.child_seconds(tmp_path) < 60


def test_failure_lines():
    assert ngrun.failures("Note: Starting source stepping\nend_error_mv = 0.1\nx = 1") == [
        "Note: Starting source stepping"]
    assert ngrun.failures("doAnalyses: TRAN:  Timestep too small; time = 1e-9") != []
    assert ngrun.failures("Warning: Model issue on line 35 :\nunrecognized parameter (version) - ignored") == []
