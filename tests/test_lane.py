"""Short tests of the lane script's own measurements and code rules."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import lane  # noqa: E402
import zqcode  # noqa: E402

UI = lane.UI


def clock(phase, cycles=40, step=1e-12):
    """A square wave of period 2 UI whose edges sit at phase (mod UI)."""
    t = np.arange(0, cycles * UI, step)
    v = np.where(((t - phase) % (2 * UI)) < UI, 1.0, -1.0)
    return t, v


def test_centre_phase_known_edges():
    t, v = clock(30e-12)
    assert lane.centre_phase(t, v, 0.0, 0, t[-1]) * 1e12 == pytest.approx(30.0, abs=1.0)


def test_centre_phase_wraps_near_zero():
    t, v = clock(123e-12)
    assert lane.centre_phase(t, v, 0.0, 0, t[-1]) * 1e12 == pytest.approx(123.0, abs=1.0)


def test_centre_phase_too_few_crossings_fails():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(ValueError):
        lane.centre_phase(t, np.sin(2 * np.pi * t / 1e-9), 0.0, 0, 1e-9)


def test_strobe_shift_moves_strobe_onto_centre():
    pre = {"centre": 60e-12, "instants": [1e-9 + 20e-12 + k * UI for k in range(4)]}
    assert lane.strobe_shift(pre) * 1e12 == pytest.approx(40.0, abs=0.01)


def test_strobe_shift_is_never_negative():
    pre = {"centre": 20e-12, "instants": [1e-9 + 60e-12 + k * UI for k in range(4)]}
    assert lane.strobe_shift(pre) * 1e12 == pytest.approx(85.0, abs=0.01)


def test_strobe_shift_averages_unequal_samplers_in_either_order():
    instants = [1e-9 + 18e-12, 1e-9 + UI + 22e-12, 1e-9 + 2 * UI + 20e-12, 1e-9 + 3 * UI + 20e-12]
    pre = {"centre": 60e-12, "instants": instants}
    reverse = {"centre": 60e-12, "instants": instants[::-1]}
    assert lane.strobe_shift(pre) * 1e12 == pytest.approx(40.0, abs=0.05)
    assert lane.strobe_shift(reverse) == pytest.approx(lane.strobe_shift(pre))


@pytest.mark.parametrize("vddq, level, code", [(0.5, 0.025, 0), (0.5, 0.175, 63), (0.5, 0.1, 32),
                                                (0.475, 0.095, 32), (0.5, 0.3, 63), (0.5, 0.0, 0)])
def test_vref_code(vddq, level, code):
    assert lane.vref_code(level, vddq) == code


def test_steps_hold_between_changes():
    points = lane.steps(0, [(1e-9, 1), (2e-9, 1), (3e-9, 0)], 20e-12)
    assert points == [(0.0, 0), (1e-9, 0), (1e-9 + 20e-12, 1), (3e-9, 1), (3e-9 + 20e-12, 0)]


def test_zq_codes_combine_as_resistances():
    assert zqcode.combine(60, 70) == 65
    assert zqcode.combine(70, 60) == 65
    assert zqcode.combine(40, 80) == 53
    with pytest.raises(ValueError):
        zqcode.combine(0, 64)


def test_zq_parse_rejects_a_broken_log():
    with pytest.raises((ValueError, RuntimeError)):
        zqcode.parse("zq_code_a = 66\nzq_code = 6x4\n")


def copy_case(tmp_path, name):
    (tmp_path / "deck.sp").write_text((ROOT / "tests" / "cases" / name).read_text())
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")


def test_ngspice_abort_that_exits_zero_fails(tmp_path):
    import ngrun
    copy_case(tmp_path, "abort_exit0.sp")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        ngrun.run("deck.sp", tmp_path)


def test_clean_deck_runs(tmp_path):
    import ngrun
    copy_case(tmp_path, "clean.sp")
    assert "finished" in ngrun.run("deck.sp", tmp_path)
