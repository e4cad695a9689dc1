"""Tests of the waveform measurements in meas/."""

import pathlib

import numpy as np
import pytest

from meas import edges, energy, eye, prbs, strobe, wave

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PS = 1e-12
PJ = 1e-12
UI = 125 * PS


# wave.load

def test_load_reads_header_and_columns():
    data = wave.load(CASES / "meas_wave_good.txt")
    assert list(data) == ["time", "v(dq)", "i(vddq)"]
    assert data["time"] / PS == pytest.approx([0, 1, 2.5])
    assert data["v(dq)"] == pytest.approx([0, 0.1, 0.2])
    assert data["i(vddq)"] == pytest.approx([0, -2e-3, -4e-3])


@pytest.mark.parametrize("name, message", [
    ("meas_wave_header_only.txt", "fewer than two time points"),
    ("meas_wave_no_header.txt", r":1: no header"),
    ("meas_wave_letter.txt", r":3: cannot parse '1.0000o000e-01'"),
    ("meas_wave_nan.txt", r":4: NaN"),
    ("meas_wave_unsorted.txt", r":4: time does not increase"),
    ("meas_wave_ragged.txt", r":3: 2 columns"),
])
def test_load_rejects_bad_file(name, message):
    with pytest.raises(ValueError, match=name + ".*" + message):
        wave.load(CASES / name)


def test_load_rejects_missing_and_empty_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        wave.load(tmp_path / "meas_absent.txt")
    empty = tmp_path / "meas_empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError, match="empty file"):
        wave.load(empty)


# edges.crossings

def test_crossing_of_a_ramp():
    t = np.array([0, 100]) * PS
    v = np.array([0.0, 0.4])
    assert edges.crossings(t, v, 0.1) / PS == pytest.approx([25])


def test_crossing_direction():
    t = np.array([0, 100, 200]) * PS
    v = np.array([0.0, 0.4, 0.0])
    assert edges.crossings(t, v, 0.1, +1) / PS == pytest.approx([25])
    assert edges.crossings(t, v, 0.1, -1) / PS == pytest.approx([175])
    assert edges.crossings(t, v, 0.1) / PS == pytest.approx([25, 175])


def test_crossing_on_a_sample():
    t = np.array([0, 1, 2, 3]) * PS
    v = np.array([0.0, 0.5, 1.0, 0.5])
    assert edges.crossings(t, v, 0.5) / PS == pytest.approx([1, 3])


@pytest.mark.parametrize("t, v, direction", [
    ([0, 1, 2], [0, 1, 0], 2),
    ([0, 1, 2], [0, np.nan, 0], 0),
    ([0, 2, 1], [0, 1, 0], 0),
    ([0, 1, 2], [0, 1], 0),
    ([0], [0], 0),
])
def test_crossing_rejects_bad_input(t, v, direction):
    with pytest.raises(ValueError):
        edges.crossings(t, v, 0.5, direction)


# prbs.prbs7

def test_prbs7_balance_and_period():
    bits = prbs.prbs7(3 * 127)
    assert sum(bits[:127]) == 64
    assert bits[:127].count(0) == 63
    assert bits[127:] == bits[:-127]
    for period in range(1, 127):
        assert bits[period:period + 127] != bits[:127], period


def test_prbs7_taps_and_start():
    bits = prbs.prbs7(300)
    assert bits[:7] == [0, 0, 0, 0, 0, 0, 1]
    assert all(bits[k] == bits[k - 6] ^ bits[k - 7] for k in range(7, 300))


def test_prbs7_rejects_bad_arguments():
    for state in (0, 0x80, -1):
        with pytest.raises(ValueError):
            prbs.prbs7(10, state)
    with pytest.raises(ValueError):
        prbs.prbs7(-1)


# prbs.compare

def test_compare_received_late_and_early():
    sent = prbs.prbs7(127)
    assert prbs.compare(sent, [1, 0, 1] + sent[:100], 64) == (0, 100, 3)
    assert prbs.compare(sent, sent[5:], 64) == (0, 122, -5)


def test_compare_counts_errors():
    sent = prbs.prbs7(254)
    got = [1, 1] + sent
    got[10] ^= 1
    got[200] ^= 1
    assert prbs.compare(sent, got, 200) == (2, 254, 2)


def test_compare_short_overlap_can_alias_a_period():
    sent = prbs.prbs7(254)
    got = [1, 1] + sent
    got[10] ^= 1
    got[200] ^= 1
    assert prbs.compare(sent, got, 127) == (1, 129, -125)


def test_compare_tie_goes_to_smallest_lag():
    sent = [0, 1] * 10
    assert prbs.compare(sent, sent, 10) == (0, 20, 0)
    assert prbs.compare(sent, sent[1:] + [0], 10) == (0, 19, 1)
    sent = [0, 0, 1] * 7
    assert prbs.compare(sent, sent[1:], 10) == (0, 20, -1)
    assert prbs.compare(sent, [1] + sent, 10) == (0, 21, 1)


@pytest.mark.parametrize("sent, got, overlap", [
    ([0, 1, 1], [0, 1, 1], 4),
    ([], [0, 1], 1),
    ([0, 1, 1], [0, 2, 1], 1),
    ([0, 1, 1], ["a", 1, 1], 1),
    ([0, 1, 1], [0, 1, 1], 0),
])
def test_compare_rejects_bad_input(sent, got, overlap):
    with pytest.raises(ValueError):
        prbs.compare(sent, got, overlap)


# eye.sample

def steps(bits, high, low, t_first=0.0):
    """Ideal NRZ wave with 1 fs edges, padded by two UI of low level each side."""
    times, values = [t_first - 2 * UI], [low]
    for index, bit in enumerate(bits):
        level = high if bit else low
        start = t_first + index * UI
        times += [start + 1e-15, start + UI]
        values += [level, level]
    times.append(times[-1] + 2 * UI)
    values.append(low)
    return np.array(times), np.array(values)


def test_sample_recovers_bits():
    bits = prbs.prbs7(40)
    t, v = steps(bits, 0.2, 0.0, t_first=300 * PS)
    assert eye.sample(t, v, 300 * PS + UI / 2, UI, 40, 0.1) == bits
    shifted = eye.sample(t, v, 300 * PS + UI * 1.5, UI, 39, 0.1)
    assert shifted == bits[1:]


def test_sample_rejects_instants_outside():
    t, v = steps([1, 0, 1], 0.2, 0.0)
    with pytest.raises(ValueError, match="leave the waveform"):
        eye.sample(t, v, 0.0, UI, 10, 0.1)
    with pytest.raises(ValueError):
        eye.sample(t, v, -3 * UI, UI, 2, 0.1)
    with pytest.raises(ValueError):
        eye.sample(t, v, 0.0, -UI, 2, 0.1)


# eye.eye_height

RISE = 40 * PS
AMPLITUDE = 0.08 / 1.4
MIDDLE = 0.1


def bumps(bits, t_first, amplitudes=None):
    """Each bit is a triangle off MIDDLE that peaks 40 ps in and is back at MIDDLE by the bit's end.

    With a window of 0.3 UI the best phase has equal values at both window
    edges: the window opens 0.7 * 40 ps = 28 ps into the bit, so the center is
    46.75 ps, and the height is 1.4 * AMPLITUDE = 80 mV.
    """
    if amplitudes is None:
        amplitudes = [AMPLITUDE] * len(bits)
    times, values = [t_first - 2 * UI, t_first], [MIDDLE, MIDDLE]
    for index, (bit, amplitude) in enumerate(zip(bits, amplitudes)):
        start = t_first + index * UI
        times += [start + RISE, start + UI]
        values += [MIDDLE + (amplitude if bit else -amplitude), MIDDLE]
    times.append(times[-1] + 2 * UI)
    values.append(MIDDLE)
    return np.array(times), np.array(values)


def test_eye_height_known_eye():
    bits = prbs.prbs7(127)
    t, v = bumps(bits, 500 * PS)
    height, center = eye.eye_height(t, v, bits, 500 * PS, UI)
    assert center / PS == pytest.approx(46.75, abs=1)
    assert height == pytest.approx(0.080, abs=0.001)


def test_eye_height_at_given_center():
    bits = prbs.prbs7(127)
    t, v = bumps(bits, 500 * PS)
    height, center = eye.eye_height(t, v, bits, 500 * PS, UI, center=62.5 * PS)
    falling = (UI - 62.5 * PS - 0.15 * UI) / (UI - RISE)
    assert center == 62.5 * PS
    assert height == pytest.approx(2 * AMPLITUDE * falling, abs=1e-6)


@pytest.mark.parametrize("weak", [0, 126])
@pytest.mark.parametrize("level", [0, 1])
def test_eye_height_worst_bit_first_or_last(weak, level):
    bits = prbs.prbs7(127)
    bits[weak] = level
    amplitudes = [AMPLITUDE] * 127
    amplitudes[weak] = AMPLITUDE / 2
    t, v = bumps(bits, 500 * PS, amplitudes)
    height, center = eye.eye_height(t, v, bits, 500 * PS, UI)
    assert center / PS == pytest.approx(46.75, abs=1)
    assert height == pytest.approx(0.060, abs=0.001)


def test_eye_height_flat_eye_is_centred():
    bits = prbs.prbs7(127)
    t, v = steps(bits, 0.2, 0.0)
    height, center = eye.eye_height(t, v, bits, 0.0, UI)
    assert height == pytest.approx(0.2)
    assert center / PS == pytest.approx(62.5, abs=1)


def test_eye_height_closed_eye_is_negative():
    bits = prbs.prbs7(127)
    t, v = steps(bits, 0.1, 0.0)
    v[(t > 50 * UI + 0.5e-15) & (t < 51 * UI + 0.5e-15)] = -0.05
    bits[50] = 1
    height, _ = eye.eye_height(t, v, bits, 0.0, UI, center=UI / 2)
    assert height == pytest.approx(-0.05)


@pytest.mark.parametrize("bits", [[1, 1, 1], [0, 0, 0], [], [0, 2, 1], [0.5, 1, 0]])
def test_eye_height_rejects_bad_bits(bits):
    t, v = steps([1, 0, 1], 0.2, 0.0)
    with pytest.raises(ValueError):
        eye.eye_height(t, v, bits, 0.0, UI)


def test_eye_height_rejects_window_outside():
    t, v = steps([1, 0, 1], 0.2, 0.0)
    with pytest.raises(ValueError, match="leave the waveform"):
        eye.eye_height(t, v, [1, 0, 1, 1, 0, 1], 0.0, UI, center=UI / 2)
    with pytest.raises(ValueError, match="no eye window"):
        eye.eye_height(t, v, [1, 0, 1, 1, 0, 1], 0.0, UI)
    with pytest.raises(ValueError):
        eye.eye_height(t, v, [1, 0, 1], 0.0, UI, center=2 * UI)


# strobe.margins

def eyes(openings, spacing=500 * PS):
    """vdiff with one open eye per (left, right) pair around strobes at 200 ps + k*spacing.

    Each eye's edges are 20 ps ramps between -0.1 and +0.1 V whose zero
    crossings sit left before and right after its strobe.
    """
    times, values, strobes = [0.0], [-0.1], []
    for index, (left, right) in enumerate(openings):
        instant = 200 * PS + index * spacing
        rise, fall = instant - left * PS, instant + right * PS
        times += [rise - 10 * PS, rise + 10 * PS, fall - 10 * PS, fall + 10 * PS]
        values += [-0.1, 0.1, 0.1, -0.1]
        strobes.append(instant)
    times.append(times[-1] + spacing)
    values.append(-0.1)
    return np.array(times), np.array(values), strobes


def test_margins_left_and_right_not_swapped():
    t, vdiff, strobes = eyes([(30, 45)])
    left, right = strobe.margins(t, vdiff, strobes, UI)
    assert left / PS == pytest.approx(30)
    assert right / PS == pytest.approx(45)


@pytest.mark.parametrize("openings, expected", [
    ([(30, 45), (20, 50)], (20, 45)),
    ([(20, 50), (30, 45)], (20, 45)),
    ([(30, 45), (35, 25)], (30, 25)),
    ([(35, 25), (30, 45)], (30, 25)),
])
def test_margins_take_worst_instant(openings, expected):
    t, vdiff, strobes = eyes(openings)
    left, right = strobe.margins(t, vdiff, strobes, UI)
    assert (left / PS, right / PS) == pytest.approx(expected)


def test_margins_ignore_crossings_beyond_one_ui():
    t, vdiff, strobes = eyes([(30, 45), (140, 40)])
    left, right = strobe.margins(t, vdiff, strobes, UI)
    assert (left / PS, right / PS) == pytest.approx((30, 40))


def test_margin_is_nearer_edge():
    assert strobe.margin(30 * PS, 45 * PS) == 30 * PS
    assert strobe.margin(45 * PS, 30 * PS) == 30 * PS


def test_margins_reject_bad_input():
    t, vdiff, strobes = eyes([(30, 45)])
    with pytest.raises(ValueError, match="no strobe"):
        strobe.margins(t, vdiff, [], UI)
    with pytest.raises(ValueError, match="leave the waveform"):
        strobe.margins(t, vdiff, [t[-1] + PS], UI)
    with pytest.raises(ValueError, match="no zero crossing"):
        strobe.margins(t, np.full(t.size, 0.1), strobes, UI)
    with pytest.raises(ValueError, match="after"):
        strobe.margins(t, np.where(t < strobes[0], vdiff, 0.1), strobes, UI)
    with pytest.raises(ValueError):
        strobe.margins(t, vdiff, [np.nan], UI)


# energy

def test_energy_of_constant_supply():
    t = np.array([0, 1, 2]) * 1e-9
    current = np.full(3, 2e-3)
    voltage = np.full(3, 0.5)
    assert energy.energy(t, current, voltage, 0.0, 1e-9) / PJ == pytest.approx(1)
    assert energy.energy(t, current, voltage, 0.25e-9, 1.75e-9) / PJ == pytest.approx(1.5)
    assert energy.per_bit(1 * PJ, 8) / PJ == pytest.approx(0.125)


def test_energy_of_ramp_and_sign():
    t = np.array([0, 1]) * 1e-9
    current = np.array([0, 2e-3])
    voltage = np.full(2, 0.5)
    assert energy.energy(t, current, voltage, 0.0, 1e-9) / PJ == pytest.approx(0.5)
    assert energy.energy(t, current, voltage, 0.5e-9, 1e-9) / PJ == pytest.approx(0.375)
    assert energy.energy(t, -current, voltage, 0.0, 1e-9) / PJ == pytest.approx(-0.5)


def test_energy_rejects_bad_input():
    t = np.array([0, 1]) * 1e-9
    ones = np.ones(2)
    for start, stop in ((1e-9, 0.0), (0.5e-9, 0.5e-9), (-1e-9, 1e-9), (0.0, 2e-9)):
        with pytest.raises(ValueError):
            energy.energy(t, ones, ones, start, stop)
    with pytest.raises(ValueError):
        energy.energy(t, [1, np.nan], ones, 0.0, 1e-9)
    for bits in (0, -8, 2.5):
        with pytest.raises(ValueError):
            energy.per_bit(1e-12, bits)
