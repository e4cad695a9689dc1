#!/usr/bin/env python3
"""Loss, delay, impedance and crosstalk of the bench channel, from ngspice runs."""
import argparse
import pathlib
import shutil
import sys
import tempfile

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import ngrun  # noqa: E402

CHANNEL = HERE / "channel.sp"
LINES = ["a1", "dq", "a2", "dqst", "dqsc"]
REFERENCE = 40.0

UI = 125e-12
EDGE = 30e-12
SWING = 0.2


SimulationError = ngrun.SimulationError


# ngspice runs

def run_ngspice(deck, folder):
    """Run deck (text) in folder with one thread and return the log; raise on any failure."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on the PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    return ngrun.run("deck.sp", folder)


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into name -> array.

    A name given twice in a row is a complex vector (real, then imaginary column)."""
    lines = pathlib.Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    table = {names[0]: data[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def channel_deck(title, sources, analysis, outputs, far=None):
    """A deck of the channel with every end in REFERENCE ohm. sources maps a near-end port to a
    source specification, which then drives that port through REFERENCE ohm, and far maps a
    far-end port to the element that replaces its termination."""
    far = far or {}
    lines = [title, f".include {CHANNEL}",
             "Xchannel " + " ".join(f"n{line}" for line in LINES) + " "
             + " ".join(f"f{line}" for line in LINES) + " 0 channel"]
    for line in LINES:
        near = f"n{line}"
        if near in sources:
            lines.append(f"V{line} src_{line} 0 {sources[near]}")
            lines.append(f"Rsource_{line} src_{line} {near} {REFERENCE:g}")
        else:
            lines.append(f"Rnear_{line} {near} 0 {REFERENCE:g}")
        lines.append(far.get(f"f{line}", f"Rfar_{line} f{line} 0 {REFERENCE:g}"))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", analysis,
              "wrdata result.txt " + " ".join(outputs), ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(title, sources, analysis, outputs, folder=None, far=None):
    deck = channel_deck(title, sources, analysis, outputs, far)
    if folder is None:
        with tempfile.TemporaryDirectory() as temporary:
            run_ngspice(deck, temporary)
            return read_table(pathlib.Path(temporary) / "result.txt")
    run_ngspice(deck, folder)
    return read_table(pathlib.Path(folder) / "result.txt")


# Waveform arithmetic

def insertion_loss_db(load_voltage, source_voltage):
    """Insertion loss between matched reference ends: S21 = 2 Vload / Vsource."""
    return -20 * np.log10(np.abs(2 * np.asarray(load_voltage) / np.asarray(source_voltage)))


def trapezoid_spectrum(frequency, amplitude, width, edge, start):
    """Fourier transform of a pulse from 0 to amplitude with linear edges, rising from start,
    width apart at 50%."""
    frequency = np.asarray(frequency, dtype=float)
    centre = start + (width + edge) / 2
    return (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-2j * np.pi * frequency * centre))


def pulse_from_s21(frequency, s21, source_spectrum, step):
    """Load voltage in time (samples step apart from 0) for a source spectrum driving through
    the reference impedance, from S21 on a uniform grid that starts at 0 Hz."""
    frequency = np.asarray(frequency, dtype=float)
    spacing = frequency[1] - frequency[0]
    if frequency[0] != 0 or not np.allclose(np.diff(frequency), spacing, rtol=1e-6):
        raise ValueError("S21 must be on a uniform grid from 0 Hz")
    count = int(round(1 / (spacing * step)))
    if count < 2 * (len(frequency) - 1):
        raise ValueError("time step too coarse for the frequency range")
    spectrum = np.asarray(s21) * np.asarray(source_spectrum) / 2
    # Only the 0 Hz and Nyquist bins are real in a real signal's spectrum.
    spectrum = spectrum.copy()
    spectrum[0] = spectrum[0].real
    voltage = np.fft.irfft(spectrum, count) * count * spacing
    return np.arange(count) * step, voltage


def peak_magnitude(values):
    """Largest magnitude of a waveform, either sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("empty waveform")
    return float(np.max(np.abs(values)))


def phase_delay(frequency, s21):
    """Phase delay of S21 at every frequency (the phase unwrapped from the lowest)."""
    phase = np.unwrap(np.angle(s21))
    return -phase / (2 * np.pi * np.asarray(frequency))


def input_impedance(ratio):
    """Impedance at a port driven through REFERENCE ohm, from Vport / Vsource."""
    return REFERENCE * ratio / (1 - ratio)


def characteristic_impedance(open_impedance, short_impedance):
    """Z0 of a line from its input impedance with the far end open and shorted."""
    z0 = complex(np.sqrt(complex(open_impedance) * complex(short_impedance)))
    return z0 if z0.real >= 0 else -z0


# Channel figures

def dq_s21(folder=None, stop=10e9, points=1001):
    result = simulate("dq insertion loss", {"ndq": "dc 0 ac 1"},
                      f"ac lin {points} 0 {stop:g}", ["v(fdq)", "v(src_dq)"], folder)
    return result["frequency"], 2 * result["v(fdq)"] / result["v(src_dq)"]


def dq_resistance(folder=None):
    """DC resistance of DQ alone: a 1 V source with the far end held at 0 V."""
    result = simulate("dq dc resistance", {"ndq": "dc 1"}, "op", ["v(ndq)", "i(vsense)"],
                      folder, far={"fdq": "Vsense fdq 0 0"})
    return float(result["v(ndq)"][0] / result["i(vsense)"][0])


def dq_impedance(frequency=1e9, folder=None):
    """Z0 of DQ from its input impedance with the far end open and shorted."""
    impedance = {}
    for name, far in (("open", "1e9"), ("short", "1e-6")):
        result = simulate(f"dq input impedance, far end {name}", {"ndq": "dc 0 ac 1"},
                          f"ac lin 1 {frequency:g} {frequency:g}", ["v(ndq)", "v(src_dq)"],
                          folder and pathlib.Path(folder) / name,
                          far={"fdq": f"Rfar_dq fdq 0 {far}"})
        impedance[name] = input_impedance(result["v(ndq)"][0] / result["v(src_dq)"][0])
    return characteristic_impedance(impedance["open"], impedance["short"])


def aggressor_pattern(bits="0110100", start=100e-12):
    """PWL text of a 0-to-2*SWING source with EDGE-long edges, one bit a UI."""
    points = [(0.0, 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        target = 2 * SWING * int(bit)
        if target != level:
            time = start + index * UI
            points += [(time, level), (time + EDGE, target)]
            level = target
    return "pwl(" + " ".join(f"{time:.4g} {value:g}" for time, value in points) + ")"


def crosstalk(aggressor, folder=None, stop=2.5e-9):
    """Near- and far-end peaks on quiet DQ with one aggressor toggling SWING at the line."""
    result = simulate(f"crosstalk from {aggressor}", {f"n{aggressor}": aggressor_pattern()},
                      f"tran 0.5p {stop:g}", ["v(ndq)", "v(fdq)"], folder)
    return peak_magnitude(result["v(ndq)"]), peak_magnitude(result["v(fdq)"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path, default=ROOT / "build" / "dev" / "channel")
    args = parser.parse_args()
    if not CHANNEL.exists():
        sys.exit(f"{CHANNEL} is missing; run gen_channel.py")

    frequency, s21 = dq_s21(args.run / "ac")
    at = {f: np.argmin(np.abs(frequency - f)) for f in (1e9, 4e9)}
    delay = phase_delay(frequency[1:], s21[1:])
    print(f"dq_loss_4ghz_db = {insertion_loss_db(s21[at[4e9]] / 2, 1):.3f}")
    print(f"dq_resistance_ohm = {dq_resistance(args.run / 'dc'):.3f}")
    print(f"dq_delay_1ghz_ps = {delay[at[1e9] - 1] * 1e12:.1f}")
    print(f"dq_delay_4ghz_ps = {delay[at[4e9] - 1] * 1e12:.1f}")
    for frequency in (1e9, 4e9):
        impedance = dq_impedance(frequency, args.run / f"z0_{frequency / 1e9:g}ghz")
        print(f"dq_z0_{frequency / 1e9:g}ghz_ohm = {abs(impedance):.2f}")
        print(f"dq_z0_{frequency / 1e9:g}ghz_deg = {np.degrees(np.angle(impedance)):.1f}")
    for aggressor in ("a1", "a2"):
        near, far = crosstalk(aggressor, args.run / f"xtalk_{aggressor}")
        print(f"dq_next_{aggressor}_mv = {near * 1e3:.2f}")
        print(f"dq_fext_{aggressor}_mv = {far * 1e3:.2f}")


if __name__ == "__main__":
    main()
