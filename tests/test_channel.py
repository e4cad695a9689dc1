"""Bench channel model and the helpers that measure it."""
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "channel"))

import response  # noqa: E402

PULSE_WIDTH = 125e-12
PULSE_EDGE = 30e-12
PULSE_START = 50e-12
PULSE_AMPLITUDE = 0.4
# Largest difference allowed between the transient and the FFT of S21, as a share of the peak
PULSE_TOLERANCE = 0.01


# Channel model

def test_generated_netlist_is_current(tmp_path):
    output = tmp_path / "channel.sp"
    subprocess.run([sys.executable, str(ROOT / "bench" / "channel" / "gen_channel.py"),
                    "--output", str(output)], check=True, capture_output=True)
    assert output.read_text() == response.CHANNEL.read_text()


def test_dq_insertion_loss_at_4ghz(tmp_path):
    frequency, s21 = response.dq_s21(tmp_path, stop=10e9, points=1001)
    index = int(np.argmin(np.abs(frequency - 4e9)))
    assert frequency[index] == pytest.approx(4e9)
    loss = response.insertion_loss_db(s21[index] / 2, 1)
    assert 5.5 <= loss <= 6.5, f"{loss:.2f} dB at 4 GHz"


def test_dq_dc_resistance(tmp_path):
    resistance = response.dq_resistance(tmp_path)
    assert resistance == pytest.approx(3.0, abs=0.3)


def test_dq_pulse_matches_fft_of_s21(tmp_path):
    frequency, s21 = response.dq_s21(tmp_path / "ac", stop=50e9, points=5001)
    source = response.trapezoid_spectrum(frequency, PULSE_AMPLITUDE, PULSE_WIDTH, PULSE_EDGE,
                                         PULSE_START)
    fft_time, fft_voltage = response.pulse_from_s21(frequency, s21, source, 1e-12)

    rise_end = PULSE_START + PULSE_EDGE
    fall_start = PULSE_START + PULSE_WIDTH
    pulse = (f"pwl(0 0 {PULSE_START:g} 0 {rise_end:g} {PULSE_AMPLITUDE:g} "
             f"{fall_start:g} {PULSE_AMPLITUDE:g} {fall_start + PULSE_EDGE:g} 0)")
    result = response.simulate("dq pulse", {"ndq": pulse}, "tran 0.5p 3n", ["v(fdq)"],
                               tmp_path / "tran")
    window = fft_time <= 3e-9
    transient = np.interp(fft_time[window], result["time"], result["v(fdq)"])
    peak = np.max(transient)
    assert peak > 0.05
    error = np.max(np.abs(transient - fft_voltage[window]))
    assert error <= PULSE_TOLERANCE * peak, f"{error / peak:.1%} of the peak"


@pytest.mark.parametrize("aggressor", ["a1", "a2"])
def test_far_end_crosstalk_on_dq(tmp_path, aggressor):
    near, far = response.crosstalk(aggressor, tmp_path)
    assert far < 10e-3, f"{far * 1e3:.2f} mV"
    # A model that lost its K or Cm elements would pass the limit above.
    assert far > 1e-3 and near > 1e-3


# ngspice and file handling

def test_resistive_divider_loses_6_02_db(tmp_path):
    deck = "\n".join([
        "divider", "V1 src 0 dc 0 ac 1", "Rsource src a 40", "Rseries a out 80",
        "Rload out 0 40", ".control", "set wr_singlescale", "set wr_vecnames",
        "ac lin 3 1e6 1e9", "wrdata result.txt v(out) v(src)", ".endc", ".end", ""])
    response.run_ngspice(deck, tmp_path)
    table = response.read_table(tmp_path / "result.txt")
    loss = response.insertion_loss_db(table["v(out)"], table["v(src)"])
    assert np.allclose(loss, -20 * np.log10(0.5), atol=1e-6)


@pytest.mark.parametrize("deck", [
    "broken element\nR1 a\n.op\n.end\n",
    "unknown vector\nR1 a 0 1\nI1 0 a 1\n.control\nop\nwrdata result.txt v(none)\n.endc\n.end\n",
])
def test_ngspice_error_raises(tmp_path, deck):
    with pytest.raises(response.SimulationError):
        response.run_ngspice(deck, tmp_path)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(response.shutil, "which", lambda name: None)
    with pytest.raises(response.SimulationError, match="not on the PATH"):
        response.run_ngspice("title\nR1 a 0 1\n.op\n.end\n", tmp_path)


def test_read_table_splits_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(b) v(b) v(a)\n 0 0.5 0 1\n 1e9 0.25 -0.5 2\n")
    table = response.read_table(path)
    assert table["frequency"].tolist() == [0, 1e9]
    assert table["v(b)"].tolist() == [0.5, 0.25 - 0.5j]
    assert table["v(a)"].tolist() == [1, 2]


def test_read_table_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        response.read_table(tmp_path / "none.txt")


@pytest.mark.parametrize("text", [
    "",
    " frequency v(b) v(b)\n",
    " frequency v(b) v(b)\n 0 0.5 0\n 1e9 0.4\n",
    " frequency v(b) v(b)\n 0 0.5 0\n 1e9 0.4 nan\n",
    " frequency v(b) v(b)\n 0 0.5 0\n 1e9 0.4 -0.1j\n",
])
def test_read_table_garbled_raises(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        response.read_table(path)


# Waveform arithmetic

def test_insertion_loss_of_half_voltage():
    assert response.insertion_loss_db(0.25, 1.0) == pytest.approx(20 * np.log10(2))
    assert response.insertion_loss_db(0.5, 1.0) == pytest.approx(0.0)


def sampled_trapezoid(time, amplitude, width, edge, start):
    return amplitude * np.interp(time, [start, start + edge, start + width,
                                        start + width + edge], [0, 1, 1, 0], left=0, right=0)


def test_trapezoid_spectrum_matches_sampled_pulse():
    step = 0.1e-12
    time = np.arange(200000) * step
    samples = sampled_trapezoid(time, 0.4, 125e-12, 30e-12, 50e-12)
    frequency = np.fft.rfftfreq(time.size, step)[:2000]
    numeric = np.fft.rfft(samples)[:2000] * step
    analytic = response.trapezoid_spectrum(frequency, 0.4, 125e-12, 30e-12, 50e-12)
    assert np.max(np.abs(numeric - analytic)) < 1e-3 * 0.4 * 125e-12


@pytest.mark.parametrize("delay", [0.0, 200e-12])
def test_pulse_from_ideal_delay(delay):
    frequency = np.arange(20001) * 10e6
    source = response.trapezoid_spectrum(frequency, 0.4, 125e-12, 30e-12, 50e-12)
    s21 = np.exp(-2j * np.pi * frequency * delay)
    time, voltage = response.pulse_from_s21(frequency, s21, source, 1e-12)
    expected = sampled_trapezoid(time, 0.2, 125e-12, 30e-12, 50e-12 + delay)
    assert np.max(np.abs(voltage - expected)[time < 2e-9]) < 0.01 * 0.2


def test_pulse_from_s21_rejects_bad_grid():
    frequency = np.arange(1, 101) * 10e6
    with pytest.raises(ValueError):
        response.pulse_from_s21(frequency, np.ones(100), np.ones(100), 1e-12)
    frequency = np.concatenate([[0.0], np.geomspace(1e6, 1e9, 99)])
    with pytest.raises(ValueError):
        response.pulse_from_s21(frequency, np.ones(100), np.ones(100), 1e-12)


def test_phase_delay_of_ideal_line():
    frequency = np.linspace(1e8, 10e9, 100)
    delay = response.phase_delay(frequency, np.exp(-2j * np.pi * frequency * 200e-12))
    assert np.allclose(delay, 200e-12)


def test_input_impedance_of_divider():
    assert response.input_impedance(0.5) == pytest.approx(40.0)
    assert response.input_impedance(0.2) == pytest.approx(10.0)


@pytest.mark.parametrize("electrical_length", [0.3, 0.7, 2.0])
def test_characteristic_impedance_of_ideal_line(electrical_length):
    open_impedance = -40j / np.tan(electrical_length)
    short_impedance = 40j * np.tan(electrical_length)
    assert response.characteristic_impedance(open_impedance, short_impedance) == \
        pytest.approx(40.0)
    assert response.characteristic_impedance(-20j / np.tan(electrical_length),
                                              20j * np.tan(electrical_length)) == \
        pytest.approx(20.0)


@pytest.mark.parametrize("values", [[0.003, -0.005, 0.001], [-0.003, 0.005, -0.001],
                                    [0.005, -0.003], [-0.005, 0.003]])
def test_peak_magnitude_either_sign_and_order(values):
    assert response.peak_magnitude(values) == pytest.approx(0.005)


def test_peak_magnitude_empty_raises():
    with pytest.raises(ValueError):
        response.peak_magnitude([])


def test_aggressor_pattern_edges():
    pattern = response.aggressor_pattern("0110", start=100e-12)
    assert pattern == "pwl(0 0 2.25e-10 0 2.55e-10 0.4 4.75e-10 0.4 5.05e-10 0)"
