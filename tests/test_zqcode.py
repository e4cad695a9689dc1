"""ZQ calibration: the measurements, the parameter file and the model's zq case."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model  # noqa: E402
import ngrun  # noqa: E402
import zqcode  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 0.7
STEP = 2 * zqcode.RAMP_SPAN / zqcode.RAMP_CLOCKS


# Comparator offset from two ramps

def comparator_wave(offset, vref=0.105, lag=0.0, centres=(0.0, 0.0)):
    """Clock, pad ramps and the decisions of an ideal comparator with the given offset,
    sampled at 5 ps as the comparator run writes them. lag delays the pad seen by the
    comparator, as a slow preamp would."""
    ramp = zqcode.RAMP_CLOCKS * zqcode.RAMP_CLOCK
    start, second = 2e-9, 2e-9 + ramp + 2e-9
    stop = second + ramp + zqcode.RAMP_CLOCK
    t = np.arange(0, stop, 5e-12)
    times = [0, start, start + ramp, start + ramp + 0.1e-9, second, second + ramp]
    levels = [-1, -1, 1, -1, -1, 1]
    centre = np.where(t < start + ramp + 0.1e-9, centres[0], centres[1])
    pad = vref + centre + zqcode.RAMP_SPAN * np.interp(t, times, levels)
    seen = vref + centre + zqcode.RAMP_SPAN * np.interp(t - lag, times, levels)
    clock = np.where(((t - 1e-9) % zqcode.RAMP_CLOCK < zqcode.RAMP_CLOCK / 2) & (t >= 1e-9), VDD, 0.0)
    swap = t > second - 1e-9
    cmp = np.zeros_like(t)
    rising = np.nonzero(np.diff(clock) > 0)[0] + 1
    level = 0.0
    index = 0
    for k in range(len(t)):
        if index < len(rising) and k == rising[index]:
            decision = (vref - seen[k] + offset > 0) if swap[k] else (seen[k] - vref + offset > 0)
            level = VDD if decision else 0.0
            index += 1
        cmp[k] = level
    data = {"time": t, "v(clk)": clock, "v(cmp)": cmp, "v(zqpad)": pad, "v(vref_zq)": np.full_like(t, vref)}
    return data, second - 1e-9


@pytest.mark.parametrize("offset", [3e-3, -3e-3, 0.6e-3, -9e-3])
def test_offset_known_answer(offset):
    data, swap_time = comparator_wave(offset)
    # one clock moves the ramp by a step, so each trip is known to half a step
    assert zqcode.comparator_offset(data, swap_time, VDD) == pytest.approx(offset, abs=0.51 * STEP)


def test_offset_cancels_the_lag():
    data, swap_time = comparator_wave(2e-3, lag=1.5e-9)
    assert zqcode.comparator_offset(data, swap_time, VDD) == pytest.approx(2e-3, abs=0.51 * STEP)


def test_offset_ignores_the_power_up_clock():
    data, swap_time = comparator_wave(-2e-3)
    data["v(cmp)"] = np.where(data["time"] < 1.95e-9, VDD, data["v(cmp)"])
    assert zqcode.comparator_offset(data, swap_time, VDD) == pytest.approx(-2e-3, abs=0.51 * STEP)


def write_wave(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows))


def test_ramp_trip_sides():
    assert zqcode.ramp_trip([-1, 0, 1], [0, 0, 0], 0) == (None, 1)
    assert zqcode.ramp_trip([-1, 0, 1], [1, 1, 1], 0) == (None, -1)
    assert zqcode.ramp_trip([-1, 0, 1], [1, 1, 1], 1) == (None, 1)
    assert zqcode.ramp_trip([-1, 0, 1], [0, 0, 0], 1) == (None, -1)
    assert zqcode.ramp_trip([-1, 0, 1], [0, 0, 1], 0) == (0.5, 0)
    with pytest.raises(ValueError):
        zqcode.ramp_trip([-1, 0, 1, 2], [0, 1, 0, 1], 0)


def test_offset_outside_the_first_ramps_is_found_on_a_shifted_run(tmp_path):
    offset = 15e-3
    data, swap_time = comparator_wave(offset)
    write_wave(tmp_path / "comparator" / "result.txt", data)
    runs = []

    def timed(name, text):
        runs.append(name)
        shift = 1.5 * zqcode.RAMP_SPAN
        assert f"vz+{-shift:.6g}+" in text and f"vz+{shift:.6g}+" in text
        write_wave(tmp_path / name / "result.txt", comparator_wave(offset, centres=(-shift, shift))[0])
    found = zqcode.shifted_offset(tmp_path, [ROOT / "cells" / "vref.sp"], False, VDD, timed)
    assert runs == ["comparator2"]
    assert found == pytest.approx(offset, abs=0.51 * STEP)


def test_offset_outside_the_ramp_fails():
    data, swap_time = comparator_wave(15e-3)
    with pytest.raises(ValueError):
        zqcode.comparator_offset(data, swap_time, VDD)


def test_offset_with_a_stuck_comparator_fails():
    data, swap_time = comparator_wave(1e-3)
    data["v(cmp)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        zqcode.comparator_offset(data, swap_time, VDD)


def test_comparator_deck_ramps_and_step():
    deck, swap_time = zqcode.comparator_deck([ROOT / "cells" / "vref.sp"], centres=(0.0, 1e-3))
    ramp = zqcode.RAMP_CLOCKS * zqcode.RAMP_CLOCK
    assert swap_time == pytest.approx(2e-9 + ramp + 1e-9)
    stop = 2e-9 + 2 * ramp + 2e-9 + zqcode.RAMP_CLOCK
    assert f"tran 5p {stop * 1e12:.0f}p 0 6p uic" in deck
    pad = next(line for line in deck.splitlines() if line.startswith("vpad "))
    assert f"2000p {{vz+0+-1*{zqcode.RAMP_SPAN}}}" in pad and f"{{vz+0.001+1*{zqcode.RAMP_SPAN}}}" in pad


# Legs by code

def leg_wave(ohms, tau=0.0):
    """The pad current of the legs run, each code settling from half its current with tau."""
    t = np.arange(0, zqcode.LEG_START + 128 * zqcode.LEG_INTERVAL, 1e-12)
    code = np.clip(np.floor((t - zqcode.LEG_START) / zqcode.LEG_INTERVAL), 0, 127).astype(int)
    current = zqcode.LEG_VOLTAGE / np.asarray(ohms)[code]
    if tau:
        since = t - (zqcode.LEG_START + code * zqcode.LEG_INTERVAL)
        current = current * (1 - 0.5 * np.exp(-np.clip(since, 0, None) / tau))
    return {"time": t, "i(vpad)": -current}


def test_legs_known_answer():
    ohms = [1e6] + [4096.0 / code for code in range(1, 128)]
    legs = zqcode.leg_table(leg_wave(ohms))
    assert len(legs) == 128
    assert legs[64] == pytest.approx(640.0, rel=1e-6)
    assert legs[1] == pytest.approx(40960.0, rel=1e-6)
    assert legs[127] < legs[126]


def test_legs_still_moving_fail():
    ohms = [1e6] + [4096.0 / code for code in range(1, 128)]
    data = leg_wave(ohms, tau=200e-12)
    with pytest.raises(zqcode.blockruns.BlockRunError):
        zqcode.leg_table(data)


def test_legs_without_a_current_fail():
    with pytest.raises(KeyError):
        zqcode.leg_table({"time": np.arange(10) * 1e-9})


# Parameter file

def good_tables():
    return {"vdd": [0.7], "vddq": [0.5], "temp": [25.0], "rzq": [240.0],
            "leg_ohm": [640.0 * 64 / max(code, 0.5) for code in range(128)], "vref_zq": [0.10526],
            "zq_offset": [1e-3]}


def test_parameter_file_round_trip(tmp_path):
    path = zqcode.write_zq_params(tmp_path / "zq.params", good_tables(), ["a comment"])
    lines = path.read_text().splitlines()
    assert lines[0] == "# a comment"
    assert [line.split()[0] for line in lines[1:]] == [name for name, _ in zqcode.PARAMETERS]
    assert lines[5].split()[1] == "128"


@pytest.mark.parametrize("change", [
    lambda tables: tables.pop("zq_offset"),
    lambda tables: tables["leg_ohm"].pop(),
    lambda tables: tables.__setitem__("vref_zq", [float("nan")]),
    lambda tables: tables.__setitem__("ui", [125e-12]),
])
def test_parameter_file_refuses_bad_tables(tmp_path, change):
    tables = good_tables()
    change(tables)
    with pytest.raises(zqcode.ZqError):
        zqcode.write_zq_params(tmp_path / "zq.params", tables)


# The model's zq case

GOOD = "\n".join(["zq_finished = 1", "zq_code = 61", "zq_code_a = 58", "zq_code_b = 65", "zq_timeout = 0",
                  "zq_range = 0", "zq_status = 2", "zq_word_clocks = 59", "zq_compares = 10",
                  "zq_rzq_ohm = 240"])


def test_figures_read():
    assert zqcode.zq_figures(GOOD)["zq_code_b"] == 65


@pytest.mark.parametrize("word, named", [(6, "status ZQ_TIMEOUT$"), (10, "status ZQ_RANGE$"),
                                         (0, "status DONE clear$"), (2050, "status STROBE_CLIPPED byte 0$")])
def test_flags_are_named(word, named):
    with pytest.raises(zqcode.ZqError, match=named):
        zqcode.zq_figures(GOOD.replace("zq_status = 2", f"zq_status = {word}"))


@pytest.mark.parametrize("text", [
    GOOD.replace("zq_timeout = 0", "zq_timeout = 1"),
    GOOD.replace("zq_range = 0", "zq_range = 1"),
    GOOD.replace("zq_status = 2", "zq_status = 0"),
    GOOD.replace("zq_status = 2", "zq_status = 6"),
    GOOD.replace("zq_status = 2", "zq_status = 10"),
    GOOD.replace("zq_status = 2", "zq_status = 3"),
    GOOD.replace("zq_status = 2", "zq_status = 1026"),
    GOOD.replace("zq_status = 2", "zq_status = 2050"),
    GOOD.replace("zq_status = 2", "zq_status = 8194"),
    GOOD.replace("zq_status = 2", "zq_status = 2.5"),
    GOOD.replace("zq_status = 2", "zq_status = -2"),
    GOOD.replace("zq_status = 2", "zq_status = nan"),
    GOOD.replace("zq_finished = 1", "zq_finished = 0"),
    GOOD.replace("zq_code = 61", "zq_code = 61.5"),
    GOOD.replace("zq_code = 61", "zq_code = 130"),
    GOOD.replace("zq_code_a = 58\n", ""),
    GOOD.replace("zq_code = 61", "zq_code = x"),
])
def test_figures_refuse_flags_and_garble(text):
    with pytest.raises((zqcode.ZqError, model.ModelError)):
        zqcode.zq_figures(text)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def expected_code(vref, offset, rzq=250.0, vddq=0.5):
    """The code at which ten legs of 4096/code ohm put the pad at vref - offset."""
    trip = vref - offset
    legs = rzq * trip / (vddq - trip)
    return 4096.0 / legs


def run_zq(binary, folder, offset):
    text = (CASES / "zq_good.params").read_text().replace("zq_offset 1 0", f"zq_offset 1 {offset:g}")
    path = folder / f"zq_{offset:g}.params"
    path.write_text(text)
    return zqcode.zq_figures(model.run(binary, path, "zq", folder))


def test_model_zq_known_answer(binary, tmp_path):
    figures = run_zq(binary, tmp_path, 0.0)
    assert figures["zq_status"] == 2
    code = expected_code(0.5 * 4 / 19, 0.0)
    assert abs(figures["zq_code"] - code) <= 1
    assert figures["zq_rzq_ohm"] == 250


@pytest.mark.parametrize("offset", [0.015, -0.015])
def test_model_zq_offset_splits_the_searches(binary, tmp_path, offset):
    # Search A trips at pad = vref_zq - offset and search B at vref_zq + offset; their codes
    # combine as resistances.
    vref = 0.5 * 4 / 19
    figures = run_zq(binary, tmp_path, offset)
    a, b = expected_code(vref, offset), expected_code(vref, -offset)
    assert abs(figures["zq_code_a"] - a) <= 1
    assert abs(figures["zq_code_b"] - b) <= 1
    assert (figures["zq_code_a"] > figures["zq_code_b"]) == (offset > 0)
    combined = 2 * figures["zq_code_a"] * figures["zq_code_b"] / (figures["zq_code_a"] + figures["zq_code_b"])
    assert abs(figures["zq_code"] - combined) <= 0.5


@pytest.mark.parametrize("name", ["zq_bad_garbled.params", "zq_bad_missing.params", "zq_bad_count.params",
                                  "zq_bad_extra.params", "zq_no_such_file.params"])
def test_model_refuses_a_bad_zq_file(binary, tmp_path, name):
    with pytest.raises(model.ModelError, match="exited"):
        model.run(binary, CASES / name, "zq", tmp_path)


def test_model_zq_case_refuses_a_full_parameter_file(binary, tmp_path):
    with pytest.raises(model.ModelError, match="not a ZQ parameter"):
        model.run(binary, CASES / "model_selftest.params", "zq", tmp_path)


# calibrate() inputs

def test_calibrate_needs_rzq(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(ngrun.corner_header("tt").replace(".param rzq=240.0\n", ""))
    with pytest.raises(zqcode.ZqError, match="rzq"):
        zqcode.calibrate(header, None, tmp_path / "run")


def test_calibrate_refuses_a_missing_netlist(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(ngrun.corner_header("tt"))
    with pytest.raises(zqcode.ZqError, match="no such file"):
        zqcode.calibrate(header, tmp_path / "none.sp", tmp_path / "run")


def test_calibrate_refuses_a_garbled_header(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* tt\n.param vdd=0.7\n")
    with pytest.raises(zqcode.blockruns.BlockRunError):
        zqcode.calibrate(header, None, tmp_path / "run")


def test_model_zq_open_resistor_is_a_flag(binary, tmp_path):
    text = model.run(binary, CASES / "zq_good.params", "zq", tmp_path, ["+rzq=1e12"])
    figures = model.parse(text, zqcode.FIGURES)
    assert figures["zq_timeout"] == 1 and figures["zq_code"] == 64
    with pytest.raises(zqcode.ZqError, match="timeout 1, range 0, status ZQ_TIMEOUT"):
        zqcode.zq_figures(text)
