"""Measurements of the driver bench, on made-up waveforms and logs."""
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import driver  # noqa: E402

UI = driver.UI


# Settled level

def write_state(path, far_dq, vpu, drift=0.0, rows=3):
    """A power-up's last ns as wrdata writes it, far_dq and vpu moving by drift over it."""
    lines = ["time far_dq vpu dq vsup_vdd#branch"]
    for k in range(rows):
        share = k / (rows - 1)
        lines.append(f"{399e-9 + share * 1e-9:.6e} {far_dq - drift * (1 - share):.9f} {vpu:.9f} 0.21 -0.01")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_settled_level_is_the_end_of_the_power_up(tmp_path):
    path = write_state(tmp_path / "state.txt", 0.1990331, 0.5919091, drift=2e-6)
    far_dq, vpu = driver.settled_level(path)
    assert far_dq == pytest.approx(0.1990331, abs=1e-9)
    assert vpu == pytest.approx(0.5919091, abs=1e-9)


def test_settled_level_fails_while_the_level_still_moves(tmp_path):
    path = write_state(tmp_path / "state.txt", 0.199, 0.59, drift=50e-6)
    with pytest.raises(driver.DriverError):
        driver.settled_level(path)


@pytest.mark.parametrize("text", [
    "",
    "time far_dq vpu\n4e-7 0.199 0.59\n",
    "time dq vpu\n3.99e-7 0.199 0.59\n4e-7 0.199 0.59\n4e-7 0.199 0.59\n",
    "time far_dq vpu\n3.99e-7 0.199 0.59\n4e-7 0.199 0.59\n4e-7 0.19x9 0.59\n",
    "time far_dq vpu\n3.99e-7 0.199 0.59\n4e-7 0.199\n4e-7 0.199\n",
])
def test_settled_level_fails_on_a_missing_or_garbled_state(tmp_path, text):
    path = tmp_path / "state.txt"
    path.write_text(text)
    with pytest.raises(driver.DriverError):
        driver.settled_level(path)


def test_settled_level_fails_without_the_file(tmp_path):
    with pytest.raises(OSError):
        driver.settled_level(tmp_path / "state.txt")


# Bits of a burst

def staircase(levels, start, step=0.5e-12, stop=None):
    """Bit levels held for a UI each from start, with 0 V before."""
    stop = stop or start + len(levels) * UI + 300e-12
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for k, level in enumerate(levels):
        v[(t >= start + k * UI) & (t < start + (k + 1) * UI)] = level
    return t, v


def test_arrival_is_the_first_rise_after_the_given_time():
    t = np.linspace(0, 1e-9, 1001)
    v = np.clip((t - 0.4e-9) / 100e-12, 0, 1) * 0.2
    assert driver.arrival(t, v, 0.1, 0.1e-9) == pytest.approx(0.45e-9, abs=1e-15)
    with pytest.raises(driver.DriverError):
        driver.arrival(t, v, 0.1, 0.5e-9)


def test_bit_levels_sample_the_middle_of_each_bit():
    levels = [0.15, 0.02, 0.16, 0.17, 0.18]
    t, v = staircase(levels, 1e-9)
    assert driver.bit_levels(t, v, 1e-9, 5) == pytest.approx(levels)
    # a quarter UI late still samples the same bits, half a UI late does not
    assert driver.bit_levels(t, v, 1e-9 + UI / 4, 4) == pytest.approx(levels[:4])
    assert driver.bit_levels(t, v, 1e-9 + UI / 2 + 5e-12, 4) != pytest.approx(levels[:4])


def test_bit_levels_fail_past_the_end_of_the_run():
    t, v = staircase([0.2] * 4, 1e-9)
    with pytest.raises(driver.DriverError):
        driver.bit_levels(t, v, 1e-9, 8)
    with pytest.raises(ValueError):
        driver.bit_levels(t, v[:-1], 1e-9, 2)


def test_shortfall_of_a_known_droop():
    reference = np.full(16, 0.2)
    droop = 0.5e-3 * np.arange(16)
    worst, bit = driver.shortfall(reference, reference - droop)
    assert worst == pytest.approx(7.5e-3)
    assert bit == 15


def test_shortfall_keeps_its_sign():
    reference = np.full(4, 0.2)
    worst, _ = driver.shortfall(reference, reference + [1e-3, 2e-3, 3e-3, 4e-3])
    assert worst == pytest.approx(-1e-3)


@pytest.mark.parametrize("below, bit", [([1e-3, 3e-3], 1), ([3e-3, 1e-3], 0)])
def test_shortfall_picks_the_worst_bit_in_either_order(below, bit):
    reference = np.array([0.18, 0.19])
    worst, found = driver.shortfall(reference, reference - below)
    assert worst == pytest.approx(3e-3)
    assert found == bit


@pytest.mark.parametrize("measured", [[0.2, 0.2], [0.2, np.nan, 0.2], []])
def test_shortfall_fails_on_unequal_or_bad_bits(measured):
    with pytest.raises(driver.DriverError):
        driver.shortfall([0.2, 0.2, 0.2], measured)


# VPU

def test_excursion_of_a_known_ripple():
    t = np.linspace(0, 4e-9, 4001)
    v = 0.6 - 1.5e-3 * np.sin(2 * np.pi * t / 2e-9)
    assert driver.excursion(t, v, 0, 4e-9) == pytest.approx(3e-3, rel=1e-3)
    assert driver.excursion(t, v, 0, 0.5e-9) == pytest.approx(1.5e-3, rel=1e-3)
    with pytest.raises(driver.DriverError):
        driver.excursion(t, v, 0, 5e-9)


@pytest.mark.parametrize("vpu", [[0.60, 0.62], [0.62, 0.60]])
def test_headroom_takes_the_highest_vpu(vpu):
    assert driver.headroom(0.665, vpu) == pytest.approx(0.045)


@pytest.mark.parametrize("vpu", [[], [0.6, float("nan")]])
def test_headroom_fails_without_good_levels(vpu):
    with pytest.raises(driver.DriverError):
        driver.headroom(0.665, vpu)


# The whole burst measurement

def burst_run(droop_per_bit=0.4e-3, vpu_step=-1.2e-3, reference_vpu_step=0.0, rise=2e-3):
    first, stop = driver.burst_timeline()
    flight = 260e-12
    start = 0.15 if rise > 0 else 0.18
    levels = [start + rise * k if one else 0.03 for k, one in enumerate(driver.FIRST_BITS)]
    t, reference = staircase(levels, first + flight, stop=stop)
    bits = np.clip(np.floor((t - first - flight) / UI), 0, len(levels) - 1)
    from_idle = np.where(reference > 0, reference - droop_per_bit * bits, 0.0)
    vpu = np.where(t > first, 0.6 + vpu_step, 0.6)
    still = np.where(t > first, 0.6 + reference_vpu_step, 0.6)
    return {"time": t, "v(far_dq)": from_idle, "v(vpu)": vpu,
            f"v(far_dq{driver.REFERENCE})": reference, f"v(vpu{driver.REFERENCE})": still}


def test_burst_figures_of_a_known_burst():
    figures = driver.burst_figures(burst_run(), 0.2)
    assert figures["first16_shortfall_mv"] == pytest.approx(0.4 * 15)
    assert figures["first16_worst_bit"] == 15
    assert figures["vpu_excursion_mv"] == pytest.approx(1.2)
    assert figures["vpu_highest"] == pytest.approx(0.6)
    assert figures["first16_ones_min_mv"] == pytest.approx(150)
    assert figures["flight_ps"] == pytest.approx(260, abs=1)


def test_burst_figures_take_the_lowest_one_in_either_order():
    rising = driver.burst_figures(burst_run(droop_per_bit=0.0, rise=2e-3), 0.2)
    falling = driver.burst_figures(burst_run(droop_per_bit=0.0, rise=-2e-3), 0.2)
    assert rising["first16_ones_min_mv"] == pytest.approx(150)
    assert falling["first16_ones_min_mv"] == pytest.approx(180 - 2 * 15)
    assert rising["first16_shortfall_mv"] == pytest.approx(0, abs=1e-9)


def test_burst_figures_fail_when_the_reference_vpu_moves():
    with pytest.raises(driver.DriverError):
        driver.burst_figures(burst_run(reference_vpu_step=-0.5e-3), 0.2)


def test_burst_figures_fail_without_a_probe():
    run = burst_run()
    del run[f"v(far_dq{driver.REFERENCE})"]
    with pytest.raises(driver.DriverError):
        driver.burst_figures(run, 0.2)


# Decks

def test_burst_deck_holds_the_idle_state_and_carries_the_reference_lane():
    includes = [ROOT / "cells" / "vref.sp"]
    state = {"vpu": 0.58, "dq": 0.0, "xpdq.pu_a": 0.7, "xpst.pu_a": 0.7, "xrep.vrep": 0.2}
    text = driver.driver_deck(includes, 63, 250e-15, "burst", state)
    assert ".ic v(xpdq.pu_a)=0.7" in text
    assert ".ic v(xpdq_ref.pu_a)=0.7" in text
    assert ".ic v(vpu_ref)=0.58" in text
    assert ".ic v(xpst_ref.pu_a)=0.7" in text
    assert "xrep_ref" not in text and "xrep.vrep_ref" not in text
    assert "cstill vpu_ref 0" in text
    assert " uic" not in text
    assert ".options klu" in text
    assert "method=gear" not in text
    assert "tran 1p 2650p 0 2p" in text
    assert "xterm_far_dq far_dq 0 dram_term cload=250f" in text


def test_reference_lane_starts_from_its_own_code_decode():
    state = {"vpu": 0.58, "write": 0.0, "pden3": 0.7, "xcode.wr_n": 0.7, "xkdq.tap": 0.0,
             "xpst.dc": 0.7, "gpu_st": 0.0}
    text = driver.driver_deck([ROOT / "cells" / "vref.sp"], 63, 250e-15, "burst", state)
    assert ".ic v(write_ref)=0" in text and ".ic v(pden3_ref)=0.7" in text
    assert ".ic v(xcode_ref.wr_n)=0.7" in text and ".ic v(xkdq_ref.tap)=0" in text
    assert ".ic v(xpst_ref.dc)=0.7" in text and ".ic v(gpu_st_ref)=0" in text
    assert "xpst_ref st_ref write_ref pden0_ref" in text


def test_high_deck_powers_up_in_write_mode_with_the_driver_high():
    includes = [ROOT / "cells" / "vref.sp"]
    text = driver.driver_deck(includes, 83, 500e-15, "high", strobes=False)
    # the inputs rise with the supplies
    assert "vlg_d d_s 0 pwl(0.0000p {0*vdd} 100.0000p {1*vdd})" in text
    assert "vlg_dprev dprev_s 0 pwl(0.0000p {0*vdd} 100.0000p {1*vdd})" in text
    assert "vlg_wr_en wr_en_s 0 pwl(0.0000p {0*vdd} 100.0000p {1*vdd})" in text
    assert "vlg_tap_en tap_en_s 0 pwl(0.0000p {0*vdd} 100.0000p {1*vdd})" in text
    assert "vlg_odt_en odt_en_s 0 pwl(0.0000p {0*vdd} 100.0000p {0*vdd})" in text
    assert "vb_zq0 zq0_s 0 pwl(0 0 100p {1*vdd})" in text and "vb_zq2 zq2_s 0 pwl(0 0 100p {0*vdd})" in text
    assert "tran 10p 400n 399n 5000p uic" in text
    # the corner at 399 ns puts a time point at the start of the recorded ns
    assert "vsup_vdd vdd 0 pwl(0 0 100p {vdd} 399n {vdd})" in text
    assert ".options klu" not in text
    assert ".options method=gear maxord=2" in text
    assert "xterm_far_dq far_dq 0 dram_term cload=500f" in text
    assert "xpst" not in text and "mismatch_seed" not in text
    seeded = driver.driver_deck(includes, 83, 250e-15, "high", strobes=False, echo_seed=True)
    assert seeded.index("mismatch_seed") < seeded.index("tran 10p")


def test_burst_inputs_do_not_ramp():
    state = {"vpu": 0.58}
    text = driver.driver_deck([ROOT / "cells" / "vref.sp"], 63, 250e-15, "burst", state)
    assert "vb_zq0 zq0_s 0 {1*vdd}" in text
    assert "vlg_tap_en tap_en_s 0 pwl(0.0000p {1*vdd})" in text


def test_unknown_deck_mode_fails():
    with pytest.raises(ValueError):
        driver.driver_deck([ROOT / "cells" / "vref.sp"], 63, 250e-15, "sleep")


# Command line

def run_bench(tmp_path, header_text, *options):
    header = tmp_path / "header.sp"
    header.write_text(header_text)
    env = {**os.environ, "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path)}
    env.pop("SIGNOFF_NETLIST", None)
    env.pop("SIGNOFF_CLOAD", None)
    return subprocess.run([sys.executable, str(ROOT / "bench" / "driver.py"), "--zq", "63", *options],
                          env=env, capture_output=True, text=True)


HEADER = ".temp 25\n.param vdd=0.7\n.param vddq=0.5\n.param rscale=1.0\n.param cscale=1.0\n" \
         ".param cwire=1.5e-16\n"


def test_bench_fails_without_cload_in_the_header(tmp_path):
    result = run_bench(tmp_path, HEADER)
    assert result.returncode != 0
    assert "no cload" in result.stderr
    assert "high_level_mv" not in result.stdout


def test_bench_fails_on_a_load_that_is_no_capacitance(tmp_path):
    result = run_bench(tmp_path, HEADER + ".param cload=250\n")
    assert result.returncode != 0
    assert "high_level_mv" not in result.stdout


def test_bench_fails_on_a_garbled_header(tmp_path):
    result = run_bench(tmp_path, ".temp 25\n.param vdd=0.7\n")
    assert result.returncode != 0
    assert "high_level_mv" not in result.stdout


def test_bench_refuses_a_code_out_of_range(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(HEADER)
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "driver.py"), "--zq", "128",
                             "--run", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
