"""Tests of the strobe path bench's phase and duty measurements on waveforms with known answers."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import strobe_path  # noqa: E402

PS = 1e-12
UI = 125 * PS
VDD = 0.7
T = np.arange(0, 4000) * PS


def square(delay, high=2 * UI, period=4 * UI, low=0.0, top=VDD):
    """Square wave with 10 ps linear edges, first rising crossing at delay."""
    phase = np.mod(T - delay + 5 * PS, period)
    rise = np.clip(phase / (10 * PS), 0, 1)
    fall = np.clip((phase - high) / (10 * PS), 0, 1)
    return low + (top - low) * (rise - fall)


def phases(delays):
    data = {"time": T, "v(vdd)": np.full_like(T, VDD)}
    for name, delay in zip(strobe_path.PHASES, delays):
        data[f"v({name})"] = square(delay)
    return data


def test_phases_run_with_their_spacings():
    ok, spacings = strobe_path.phases_run(phases([100 * PS, 225 * PS, 350 * PS, 475 * PS]), 0.5e-9, 3.5e-9)
    assert ok
    assert np.array(spacings) / PS == pytest.approx([125, 125, 125, 125], abs=0.01)


def test_unequal_spacings_are_measured_in_order():
    ok, spacings = strobe_path.phases_run(phases([100 * PS, 215 * PS, 350 * PS, 470 * PS]), 0.5e-9, 3.5e-9)
    assert ok
    assert np.array(spacings) / PS == pytest.approx([115, 135, 120, 130], abs=0.01)


def test_swapped_phases_do_not_run():
    ok, _ = strobe_path.phases_run(phases([100 * PS, 475 * PS, 350 * PS, 225 * PS]), 0.5e-9, 3.5e-9)
    assert not ok


def test_half_rate_phase_does_not_run():
    data = phases([100 * PS, 225 * PS, 350 * PS, 475 * PS])
    data["v(ph90)"] = square(225 * PS, high=4 * UI, period=8 * UI)
    ok, _ = strobe_path.phases_run(data, 0.5e-9, 3.5e-9)
    assert not ok


def test_stopped_phase_does_not_run():
    data = phases([100 * PS, 225 * PS, 350 * PS, 475 * PS])
    data["v(ph180)"] = np.zeros_like(T)
    ok, _ = strobe_path.phases_run(data, 0.5e-9, 3.5e-9)
    assert not ok


def test_short_window_fails():
    with pytest.raises(ValueError, match="shorter than three"):
        strobe_path.phases_run(phases([100 * PS, 225 * PS, 350 * PS, 475 * PS]), 0.5e-9, 1.0e-9)


@pytest.mark.parametrize("high_ps, expected_ps", [(130, 5.0), (120, -5.0), (125, 0.0)])
def test_duty_error_and_amplitude(high_ps, expected_ps):
    vdiff = square(60 * PS, high=high_ps * PS, period=2 * UI, low=-0.35, top=0.35)
    data = {"time": T, "v(dlp)": 0.5 + vdiff / 2, "v(dln)": 0.5 - vdiff / 2}
    duty, amplitude = strobe_path.duty_and_amplitude(data, 0.5e-9, 3.5e-9)
    assert duty / PS == pytest.approx(expected_ps, abs=0.05)
    assert amplitude == pytest.approx(0.35, abs=1e-3)


def test_duty_without_edges_fails():
    data = {"time": T, "v(dlp)": np.full_like(T, 0.6), "v(dln)": np.full_like(T, 0.4)}
    with pytest.raises(ValueError, match="div4 input"):
        strobe_path.duty_and_amplitude(data, 0.5e-9, 3.5e-9)
