"""Measurements and file handling of the block runs, on made-up waveforms."""
import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import blockruns  # noqa: E402

VDD = 0.7


# Pulses

def lone_one_wave(t_zero, amplitude, base, delay=200e-12, width=125e-12, stop=8e-9):
    """A smooth pulse (raised cosine) of amplitude on base, rising delay after t_zero."""
    t = np.arange(0, stop, 0.5e-12)
    v = np.full_like(t, base)
    start = t_zero + delay
    inside = (t >= start) & (t <= start + 2 * width)
    v[inside] += amplitude * 0.5 * (1 - np.cos(np.pi * (t[inside] - start) / width))
    return t, v


def test_lone_one_pulse_known_answer():
    t, v = lone_one_wave(1e-9, 0.13, 0.03)
    base, pulse = blockruns.lone_one_pulse(t, v, 1e-9)
    assert base == pytest.approx(0.03, abs=1e-9)
    assert len(pulse) == 5000
    assert np.max(pulse) == pytest.approx(0.13, rel=1e-3)
    # peak one width after the start, on the 1 ps grid
    assert int(np.argmax(pulse)) == pytest.approx(325, abs=1)
    assert np.all(np.abs(pulse[:199]) < 1e-9)


def test_lone_one_pulse_zero_is_the_given_edge():
    t, v = lone_one_wave(1e-9, 0.1, 0.0)
    _, early = blockruns.lone_one_pulse(t, v, 1e-9)
    _, late = blockruns.lone_one_pulse(t, v, 1.05e-9)
    assert int(np.argmax(early)) - int(np.argmax(late)) == 50


def test_lone_one_pulse_negative_pulse_keeps_its_sign():
    t, v = lone_one_wave(1e-9, -0.002, 0.01)
    _, pulse = blockruns.lone_one_pulse(t, v, 1e-9)
    assert np.min(pulse) == pytest.approx(-0.002, rel=1e-3)
    assert np.max(pulse) < 1e-9


@pytest.mark.parametrize("t_zero", [0.1e-9, 4e-9])
def test_lone_one_pulse_outside_the_waveform_fails(t_zero):
    t, v = lone_one_wave(1e-9, 0.1, 0.0)
    with pytest.raises(ValueError):
        blockruns.lone_one_pulse(t, v, t_zero)


def test_lone_one_pulse_nan_fails():
    t, v = lone_one_wave(1e-9, 0.1, 0.0)
    v[100] = math.nan
    with pytest.raises(ValueError):
        blockruns.lone_one_pulse(t, v, 1e-9)


def test_parse_pulses_separates_victim_and_aggressors():
    t = np.arange(0, 18e-9, 0.5e-12)
    v = np.full_like(t, 0.02)
    for when, amplitude in ((1e-9, 0.12), (6.2e-9, 0.002), (11.4e-9, -0.001)):
        _, one = lone_one_wave(when, amplitude, 0.0, stop=18e-9)
        v += one
    tables, tail = blockruns.parse_pulses({"time": t, "v(dq)": v}, "v(dq)", (1e-9, 6.2e-9, 11.4e-9), "read")
    assert tables["read_base"][0] == pytest.approx(0.02, abs=1e-9)
    assert max(tables["read_pulse"]) == pytest.approx(0.12, rel=1e-3)
    assert max(tables["read_xtalk1"]) == pytest.approx(0.002, rel=1e-3)
    assert min(tables["read_xtalk2"]) == pytest.approx(-0.001, rel=1e-3)
    assert tail < 1e-6


def test_parse_pulses_without_a_pulse_fails():
    t = np.arange(0, 8e-9, 1e-12)
    with pytest.raises(blockruns.BlockRunError):
        blockruns.parse_pulses({"time": t, "v(dq)": np.zeros_like(t)}, "v(dq)", (1e-9,), "read")


# Trip points: ZQ comparator and sampler

def comparator_run(offset, swap_time=20e-9, stop=40e-9, clock=1e-9):
    """A clocked comparator with cmp = (pad - vzq + offset > 0), inputs exchanged after swap_time."""
    t = np.arange(0, stop, 5e-12)
    clock_wave = np.where((t % clock) < clock / 2, VDD, 0.0)
    vzq = 0.105
    phase = np.where(t < swap_time, t - 2e-9, t - swap_time - 2e-9)
    pad = vzq - 1.5e-3 + 3e-3 * np.clip(phase / 15e-9, 0, 1)
    cmp = np.zeros_like(t)
    level = 0.0
    for index in range(1, len(t)):
        if clock_wave[index] > clock_wave[index - 1]:
            if t[index] < swap_time:
                level = VDD if pad[index] - vzq + offset > 0 else 0.0
            else:
                level = VDD if vzq - pad[index] + offset > 0 else 0.0
        cmp[index] = level
    return {"time": t, "v(clk)": clock_wave, "v(cmp)": cmp, "v(zqpad)": pad, "v(vref_zq)": np.full_like(t, vzq)}


@pytest.mark.parametrize("offset", [0.5e-3, -0.5e-3, 0.0])
def test_zq_offset_known_answer(offset):
    measured = blockruns.zq_offset(comparator_run(offset), 20e-9, VDD)
    # the ramp moves 0.2 mV a clock, so each trip is within 0.1 mV
    assert measured == pytest.approx(offset, abs=0.11e-3)


def test_zq_offset_wrong_polarity_fails():
    run = comparator_run(0.0)
    run["v(cmp)"] = VDD - run["v(cmp)"]
    with pytest.raises(ValueError):
        blockruns.zq_offset(run, 20e-9, VDD)


def test_zq_offset_out_of_range_fails():
    with pytest.raises(ValueError):
        blockruns.zq_offset(comparator_run(3e-3), 20e-9, VDD)


def test_trip_point_needs_exactly_one_change():
    ramp = np.linspace(-1, 1, 9)
    assert blockruns.trip_point(ramp, [0, 0, 0, 0, 1, 1, 1, 1, 1], 0) == pytest.approx(-0.125)
    assert blockruns.trip_point(ramp, [1, 1, 1, 1, 1, 1, 0, 0, 0], 1) == pytest.approx(0.375)
    with pytest.raises(ValueError):
        blockruns.trip_point(ramp, [0, 0, 1, 0, 1, 1, 1, 1, 1], 0)
    with pytest.raises(ValueError):
        blockruns.trip_point(ramp, [0] * 9, 0)
    with pytest.raises(ValueError):
        blockruns.trip_point(ramp, [1, 1, 1, 1, 0, 0, 0, 0, 0], 0)


def sampler_run(offset, turn=11.5e-9):
    """Sampler decisions q = (inp - inn > offset) on the up and down ramp of the offset deck."""
    clock = blockruns.SAMPLER_CLOCK
    t = np.arange(0, 2 * turn, 1e-12)
    clock_wave = np.where(((t - 0.2375e-9) % clock) < clock / 2, VDD, 0.0)
    span = blockruns.SAMPLER_SPAN
    ramp = blockruns.SAMPLER_CLOCKS * clock
    diff = np.interp(t, [0, 1e-9, 1e-9 + ramp, 2e-9 + ramp, 2e-9 + 2 * ramp], [-span, -span, span, span, -span])
    q = np.zeros_like(t)
    level = 0.0
    for index in range(1, len(t)):
        if clock_wave[index] > clock_wave[index - 1]:
            level = VDD if diff[index] > offset else 0.0
        q[index] = level
    return {"time": t, "v(clk)": clock_wave, "v(q)": q, "v(inp)": 0.2 + diff / 2, "v(inn)": 0.2 - diff / 2}


@pytest.mark.parametrize("offset", [0.6e-3, -0.6e-3, 1.5e-3])
def test_sampler_offset_known_answer(offset):
    turn = 1e-9 + blockruns.SAMPLER_CLOCKS * blockruns.SAMPLER_CLOCK + 0.5e-9
    assert blockruns.sampler_offset(sampler_run(offset, turn), turn, VDD) == pytest.approx(offset, abs=0.11e-3)


def test_aperture_time_sign():
    t = np.arange(0, 1e-9, 0.5e-12)
    clock_wave = np.clip((t - 237.5e-12) % 500e-12 / 25e-12, 0, 1) * VDD
    clock_wave[t < 237.5e-12] = 0
    clock_wave[((t - 237.5e-12) % 500e-12) > 250e-12] = 0
    late = 760e-12
    diff = np.where(t < late, -0.05, 0.05)
    data = {"time": t, "v(clk)": clock_wave, "v(inp)": 0.2 + diff / 2, "v(inn)": 0.2 - diff / 2}
    assert blockruns.aperture_time(data, VDD) == pytest.approx(10e-12, abs=0.6e-12)
    data["v(inp)"], data["v(inn)"] = data["v(inn)"], data["v(inp)"]
    assert blockruns.aperture_time(data, VDD) == pytest.approx(10e-12, abs=0.6e-12)
    with pytest.raises(ValueError):
        blockruns.aperture_time({**data, "v(inp)": np.full_like(t, 0.3)}, VDD)


# Strobe delays

def phase_crossings(bursts, delays, extra=None):
    rising = [[], [], [], []]
    for _, times, _ in bursts:
        for index, time in enumerate(times):
            rising[index % 4].append(time + delays[index % 4])
    if extra:
        rising[extra[0]].append(extra[1])
    return [np.sort(np.array(values)) for values in rising]


def test_strobe_delays_known_answer():
    bursts, _, _, _, _ = blockruns.strobe_schedule([0, 64, 127])
    delays = [300e-12, 320e-12, 305e-12, 318e-12]
    table, start = blockruns.strobe_delays(bursts, phase_crossings(bursts, delays))
    for phase in range(4):
        assert table[phase] == pytest.approx([delays[phase]] * 3, abs=1e-15)
        assert start[phase] == pytest.approx([0.0] * blockruns.STROBE_START_ROUNDS, abs=1e-15)


def test_strobe_delays_longer_than_four_edges():
    bursts, _, _, _, _ = blockruns.strobe_schedule([0, 127])
    delays = [560e-12, 570e-12, 565e-12, 575e-12]
    table, _ = blockruns.strobe_delays(bursts, phase_crossings(bursts, delays))
    assert table[0] == pytest.approx([560e-12, 560e-12], abs=1e-15)
    assert table[3] == pytest.approx([575e-12, 575e-12], abs=1e-15)


def test_strobe_start_up_from_the_first_burst():
    bursts, _, _, _, _ = blockruns.strobe_schedule([0, 64, 127])
    rising = phase_crossings(bursts, [400e-12] * 4)
    # in the first burst ph0 runs 20, 4 and 1 ps late in its first rounds and ph90 10 ps early in
    # its first; a later burst's first edge is left as it is
    times = bursts[0][1]
    for round_, late in enumerate([20e-12, 4e-12, 1e-12]):
        rising[0][rising[0] == times[4 * round_] + 400e-12] += late
    rising[1][rising[1] == times[1] + 400e-12] -= 10e-12
    rising[2][rising[2] == bursts[1][1][2] + 400e-12] += 7e-12
    table, start = blockruns.strobe_delays(bursts, [np.sort(values) for values in rising])
    assert start[0] == pytest.approx([20e-12, 4e-12, 1e-12], abs=1e-15)
    assert start[1] == pytest.approx([-10e-12, 0.0, 0.0], abs=1e-15)
    assert start[2] == pytest.approx([0.0] * 3, abs=1e-15)
    assert start[3] == pytest.approx([0.0] * 3, abs=1e-15)
    assert table[0] == table[2] == pytest.approx([400e-12] * 3, abs=1e-15)


def test_strobe_first_burst_too_short_fails():
    bursts, _, _, _, _ = blockruns.strobe_schedule([0, 64])
    code, times, end = bursts[0]
    short = [(code, times[:8], end)] + bursts[1:]
    with pytest.raises(ValueError, match="start-up"):
        blockruns.strobe_delays(short, phase_crossings(short, [300e-12] * 4))


def test_strobe_delays_extra_edge_fails():
    bursts, _, _, _, _ = blockruns.strobe_schedule([0, 64])
    crossings = phase_crossings(bursts, [300e-12] * 4, extra=(2, bursts[1][1][0] + 50e-12))
    with pytest.raises(ValueError, match="phase 2"):
        blockruns.strobe_delays(bursts, crossings)


def test_strobe_delays_lost_edge_fails():
    bursts, _, _, _, _ = blockruns.strobe_schedule([0, 64])
    crossings = phase_crossings(bursts, [300e-12] * 4)
    crossings[1] = crossings[1][1:]
    with pytest.raises(ValueError, match="phase 1"):
        blockruns.strobe_delays(bursts, crossings)


def test_strobe_schedule_changes_codes_only_while_disarmed():
    bursts, dqs_t, arm_en, changes, stop = blockruns.strobe_schedule([0, 32, 127])
    assert [code for code, _, _ in bursts] == [0, 32, 127]
    assert [code for _, code in changes] == [0, 32, 127]
    armed = [(start, end) for (start, level), (end, _) in zip(arm_en, arm_en[1:]) if level == 1]
    for time, _ in changes:
        assert not any(start <= time <= end for start, end in armed)
    for index, (code, times, end) in enumerate(bursts):
        assert len(times) == (blockruns.STROBE_EDGES if index else blockruns.STROBE_FIRST_EDGES)
        levels = [level for time, level in dqs_t if times[0] <= time <= times[-1]]
        assert levels[0] == 1 and levels[-1] == 0
        assert end < stop


PHASES = ("ph0", "ph90", "ph180", "ph270")


def phase_loads(text):
    """Cell and pin position of every instance on each phase net, the div4 that drives them left out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    loads = {phase: [] for phase in PHASES}
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0].lower() not in "xc" or fields[-1] == "div4":
            continue
        nodes = fields[1:-1] if fields[0][0].lower() == "x" else fields[1:3]
        for position, node in enumerate(nodes):
            if node in loads:
                loads[node].append((fields[-1] if fields[0][0].lower() == "x" else "capacitor", position))
    return {phase: sorted(found) for phase, found in loads.items()}


CELLS = [ROOT / "cells" / "sampler.sp", ROOT / "cells" / "deser.sp"]


def test_strobe_deck_loads_the_phases_as_the_slice_does():
    includes = [ROOT / "cells" / "slice.sp", *CELLS]
    slice_text = (ROOT / "cells" / "slice.sp").read_text()
    slice_text = slice_text[slice_text.index(".subckt slice"):]
    renamed = {"deser": lambda position: ("deser_phase_load", position - 4),
               "sampler": lambda position: ("sampler_phase_load", position - 2)}
    expected = {phase: sorted(renamed[cell](position) if cell in renamed else (cell, position)
                              for cell, position in found)
                for phase, found in phase_loads(slice_text).items()}
    for state in (None, {"ibias": 0.3}):
        deck, _ = blockruns.strobe_deck(includes, 63, [0, 64, 127], state)
        loads = phase_loads(deck)
        assert loads == expected
        assert all(("sampler_phase_load", 0) in loads[phase] for phase in PHASES)


def load_subckts(lines):
    """Device and capacitor lines of each subcircuit that phase_load_lines defines."""
    found, name = {}, None
    for line in lines:
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            found[name] = []
        elif words[:1] == [".ends"]:
            name = None
        elif name and line[:1] in "NC":
            found[name].append(line)
    return found


def test_phase_load_keeps_every_device_on_the_phases_and_no_flop():
    deser = (ROOT / "cells" / "deser.sp").read_text()
    on_phases = [line for line in deser.splitlines() if line[:1] == "N" and line.split()[2] in PHASES]
    lines = blockruns.phase_load_lines(CELLS)
    devices = [line for line in load_subckts(lines)["deser_phase_load"] if line[:1] == "N"]
    assert len(on_phases) == 8
    assert all(line in devices for line in on_phases)
    # the second inverter of each phase, nothing behind it
    assert len(devices) == 16
    assert all(line.split()[3] in ("vdd", "vss") for line in devices)
    assert lines[-1] == "xdes ph0 ph90 ph180 ph270 vdd 0 deser_phase_load"


def test_phase_load_keeps_the_samplers_clock_side_and_no_latch():
    lines = blockruns.phase_load_lines(CELLS)
    body = load_subckts(lines)["sampler_phase_load"]
    devices = {line.split()[0] for line in body if line[0] == "N"}
    assert devices == {"Nckp", "Nckn", "Ntail", "Nrsxn", "Nrsxp", "Nrson", "Nrsop"}
    wires = {line.split()[1] for line in body if line[0] == "C"}
    assert wires == {"clkb", "tail", "xn", "xp", "on", "op"}
    sampler = (ROOT / "cells" / "sampler.sp").read_text().splitlines()
    assert all(line in sampler for line in body)
    assert ".subckt sampler_phase_load clk vdd vss" in lines
    assert [line for line in lines if line.startswith("xsa")] == [
        f"xsa{k} {phase} vdd 0 sampler_phase_load" for k, phase in enumerate(PHASES)]


def test_phase_load_needs_the_sampler_and_the_deser():
    with pytest.raises(blockruns.BlockRunError, match="no sampler"):
        blockruns.phase_load_lines([ROOT / "cells" / "slice.sp", ROOT / "cells" / "deser.sp"])
    with pytest.raises(blockruns.BlockRunError, match="no deser"):
        blockruns.phase_load_lines([ROOT / "cells" / "slice.sp", ROOT / "cells" / "sampler.sp"])


def test_phase_load_needs_the_phase_gates(tmp_path):
    deser = tmp_path / "deser.sp"
    text = (ROOT / "cells" / "deser.sp").read_text()
    deser.write_text(text.replace(" ph90 vdd vdd ", " c0 vdd vdd ").replace(" ph90 vss vss ", " c0 vss vss "))
    with pytest.raises(blockruns.BlockRunError, match="reach 6 device gates"):
        blockruns.phase_load_lines([CELLS[0], deser])

    sampler = tmp_path / "sampler.sp"
    text = (ROOT / "cells" / "sampler.sp").read_text()
    sampler.write_text(text.replace("clkb clk vdd vdd", "clkb inp vdd vdd")
                       .replace("clkb clk vss vss", "clkb inp vss vss"))
    with pytest.raises(blockruns.BlockRunError, match="clock reaches 0 device gates"):
        blockruns.phase_load_lines([sampler, CELLS[1]])
    sampler.write_text(text.replace(" clkb vdd vdd ", " clkx vdd vdd ").replace(" clkb vss vss ", " clkx vss vss "))
    with pytest.raises(blockruns.BlockRunError, match="drives no device"):
        blockruns.phase_load_lines([sampler, CELLS[1]])


def test_strobe_deck_sources_set_breakpoints_only_on_the_pair():
    """The DRAM pair is a PWL source; arm_en and the code bits are behavioural and follow their
    corners; the power-up ramps its supplies and parks the pair."""
    includes = [ROOT / "cells" / "slice.sp", *CELLS]
    deck, bursts = blockruns.strobe_deck(includes, 63, [0, 127], {"ibias": 0.3})
    pwl = [line.split()[0] for line in deck.splitlines() if "pwl(" in line.lower() and line[0] not in "b"]
    assert pwl == ["vdram_dqst", "vdram_dqsc"]
    behavioural = {line.split()[0] for line in deck.splitlines() if line.startswith("b")}
    assert {"blg_arm_en", "blg_sc6"} <= behavioural
    first = bursts[0][1][0]
    dqst = next(line for line in deck.splitlines() if line.startswith("vdram_dqst"))
    assert f"{(first - 15e-12) * 1e12:.4f}p 0 {(first + 15e-12) * 1e12:.4f}p 0.4" in dqst
    power_up, _ = blockruns.strobe_deck(includes, 63, [0, 127])
    ramps = [line.split()[0] for line in power_up.splitlines() if "pwl(" in line.lower() and line[0] not in "b"]
    assert ramps == ["vsup_vdd", "vsup_vddq", "vdram_dqst", "vdram_dqsc", *(f"vb_zq{bit}" for bit in range(7))]


def test_strobe_power_up_raises_its_inputs_with_the_supplies():
    power_up, _ = blockruns.strobe_deck([ROOT / "cells" / "slice.sp", *CELLS], 63, [0, 127])
    lines = power_up.splitlines()
    rd_en = next(line for line in lines if line.startswith("blg_rd_en "))
    assert "0.0000p, {0*vdd}, 100.0000p, {1*vdd}" in rd_en
    assert "vb_zq0 zq0_s 0 pwl(0 0 100p {1*vdd})" in lines and "vb_zq6 zq6_s 0 pwl(0 0 100p {0*vdd})" in lines
    run, _ = blockruns.strobe_deck([ROOT / "cells" / "slice.sp", *CELLS], 63, [0, 127], {"ibias": 0.3})
    assert "vb_zq0 zq0_s 0 {1*vdd}" in run.splitlines()


def test_strobe_deck_holds_the_path_and_guesses_the_line():
    state = {"ibias": 0.3, "xsa2.op": 0.7, "xdes.c0b": 0.0, "s1": 0.7, "ph0": 0.1,
             "dqs_t": 0.2, "far_dqst": 0.25, "xchan.n3": 0.21, "xtst.xlegs.mid": 0.1}
    deck, _ = blockruns.strobe_deck([ROOT / "cells" / "slice.sp", *CELLS], 63, [0, 127], state)
    lines = deck.splitlines()
    for node in ("ibias", "xsa2.op", "xdes.c0b", "s1", "ph0"):
        assert f".ic v({node})={state[node]:.9g}" in lines
        assert not any(line.startswith(f".nodeset v({node})=") for line in lines)
    for node in ("dqs_t", "far_dqst", "xchan.n3", "xtst.xlegs.mid"):
        assert f".nodeset v({node})={state[node]:.9g}" in lines
        assert not any(line.startswith(f".ic v({node})=") for line in lines)


def test_arm_delay_known_answer():
    t = np.arange(0, 2e-9, 1e-12)
    dqs_t = np.where(t < 0.5e-9, 0.2, 0.0)
    dqs_c = np.where(t < 0.5e-9, 0.0, 0.2)
    arm = np.where(t < 0.66e-9, 0.0, VDD)
    assert blockruns.arm_delay(t, dqs_t, dqs_c, arm, VDD, 0.0) == pytest.approx(160e-12, abs=2e-12)
    with pytest.raises(ValueError):
        blockruns.arm_delay(t, dqs_t, dqs_c, np.zeros_like(t), VDD, 0.0)


# rxamp dynamics

def rx_tables():
    rx_dq = np.arange(0, 0.3001, 2.5e-3)
    rx_vref = np.array([0.05, 0.1, 0.15])
    rx_out = np.concatenate([np.clip(4 * (rx_dq - vref), -0.25, 0.25) for vref in rx_vref])
    return {"rx_dq": list(rx_dq), "rx_vref": list(rx_vref), "rx_out": list(rx_out)}


def test_transfer_is_bilinear():
    tables = rx_tables()
    evaluate = blockruns.transfer(tables["rx_dq"], tables["rx_vref"], tables["rx_out"])
    assert evaluate(np.array([0.11]), 0.1)[0] == pytest.approx(0.04)
    assert evaluate(np.array([0.1]), np.array([0.075]))[0] == pytest.approx(0.1)


def test_single_pole_matches_the_exponential():
    t = np.arange(0, 200e-12, 1e-12)
    drive = np.where(t < 10e-12, 0.0, 1.0)
    drive[10] = 0.0
    out = blockruns.single_pole(t, drive, [20e-12])[0]
    exact = 1 - np.exp(-(t[t > 11e-12] - 10e-12) / 20e-12)
    assert np.max(np.abs(out[t > 11e-12] - exact)) < 0.03


def burst_dq(t):
    """The rx_step run's dq: the burst's bits from idle with 30 ps edges, 0 to 0.2 V."""
    times, levels, level = [0.0], [0.0], 0
    for index, bit in enumerate(blockruns.rx_burst_bits() + [0]):
        if bit != level:
            when = blockruns.RX_STEP_AT + index * blockruns.UI
            times += [when - 15e-12, when + 15e-12]
            levels += [0.2 * level, 0.2 * bit]
            level = bit
    return np.interp(t, times, levels)


@pytest.mark.parametrize("delay,tau", [(6e-12, 12e-12), (0.0, 20e-12)])
def test_rx_dynamics_recovers_delay_and_tau(delay, tau):
    tables = rx_tables()
    t = np.arange(0, blockruns.RX_STEP_STOP, 0.5e-12)
    dq = burst_dq(t)
    vref = np.full_like(t, 0.1)
    static = blockruns.transfer(tables["rx_dq"], tables["rx_vref"], tables["rx_out"])(dq, vref)
    out = blockruns.single_pole(t, np.interp(t - delay, t, static), [tau])[0]
    data = {"time": t, "v(dq)": dq, "v(vref)": vref, "v(rxp)": out / 2, "v(rxn)": -out / 2}
    result = blockruns.rx_dynamics(data, tables, 3e-9)
    assert result["rx_delay"][0] == pytest.approx(delay, abs=0.6e-12)
    assert result["rx_tau"][0] == pytest.approx(tau, abs=0.6e-12)
    assert result["rx_first_edge"] == pytest.approx(0.0, abs=0.3e-12)
    assert result["vref_kick"][0] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("kick,settle", [(0.1, 450e-12), (0.004, 3.4e-9)])
def test_vref_kick_known_answer(kick, settle):
    t = np.arange(0, blockruns.RX_STEP_STOP, 1e-12)
    dq = burst_dq(t)
    # the ladder still settles by 3 mV from the run's start beside the kick
    vref = 0.1 + kick * blockruns.high_pass(t, dq, [settle])[0] - 3e-3 * np.exp(-t / settle)
    found, rms = blockruns.vref_kick(t, dq, vref, settle)
    assert found == pytest.approx(kick, rel=1e-6)
    assert rms < 1e-9
    # the wrong time constant leaves a residue
    assert blockruns.vref_kick(t, dq, vref, 2 * settle)[1] > 1e-6


def test_high_pass_steps_as_the_model():
    t = np.arange(0, 1e-9, 1e-12)
    v = np.where(t >= 100e-12, 0.2, 0.0)
    out = blockruns.high_pass(t, v, [50e-12])[0]
    decay = 1 - math.exp(-1e-12 / 50e-12)
    assert out[100] == pytest.approx(0.2 * (1 - decay))
    assert out[150] == pytest.approx(0.2 * (1 - decay) ** 51)


def test_rx_dynamics_rejects_a_poor_fit():
    tables = rx_tables()
    t = np.arange(0, blockruns.RX_STEP_STOP, 0.5e-12)
    data = {"time": t, "v(dq)": np.full_like(t, 0.1), "v(vref)": np.full_like(t, 0.1),
            "v(rxp)": 0.1 * np.sin(2 * np.pi * t / 100e-12), "v(rxn)": np.zeros_like(t)}
    with pytest.raises((blockruns.BlockRunError, ValueError)):
        blockruns.rx_dynamics(data, tables, 3e-9)


# Codes and tables from the logs

def test_reference_code_picks_the_nearest_leg_in_either_order():
    legs = [1e7] + [900.0] * 60 + [500.0] * 67
    legs[10], legs[20] = 630.0, 655.0
    assert blockruns.reference_code(legs) == 10
    legs[10], legs[20] = 655.0, 630.0
    assert blockruns.reference_code(legs) == 20
    legs[10], legs[20] = 645.0, 635.0
    assert blockruns.reference_code(legs) == 10


def test_reference_code_fails_without_a_leg_near_640():
    with pytest.raises(ValueError):
        blockruns.reference_code([2000.0] * 128)
    with pytest.raises(ValueError):
        blockruns.reference_code([640.0] * 64)


def test_leg_resistance_and_the_off_leg():
    assert blockruns.leg_resistance([0.1 / 640, 0.1 / 1280]) == pytest.approx([640, 1280])
    assert blockruns.leg_resistance([0.0, -1e-15]) == [blockruns.LEG_OFF_OHM] * 2


def test_echoed_rows():
    text = "noise\nleg_current 0 1e-05\nleg_current 1 2e-05\nleg_current 2 3.5e-05\n"
    assert blockruns.echoed(text, "leg_current", 2) == [[0, 1e-5], [1, 2e-5], [2, 3.5e-5]]
    with pytest.raises(blockruns.BlockRunError):
        blockruns.echoed(text + "leg_current 3 1.2.3\n", "leg_current", 2)
    with pytest.raises(blockruns.BlockRunError):
        blockruns.echoed(text + "leg_current 3\n", "leg_current", 2)


def legs_run(leg_settle=20e-12):
    """Leg current stepping as in the legs deck, each code settling with this constant."""
    t = np.arange(0, blockruns.DC_START + 128 * blockruns.DC_INTERVAL, 2e-12)
    legs = np.zeros_like(t)
    for code in range(128):
        start = blockruns.DC_START + code * blockruns.DC_INTERVAL
        age = np.clip(t - start, 0, None)
        legs = np.where(t >= start, 0.1 / (1000 - 3 * code) * (1 - np.exp(-age / leg_settle)), legs)
    return {"time": t, "i(vleg)": -legs}


def ladder_run(settle=50e-12):
    """Ladder level stepping as in the ladder deck, each code settling with this constant."""
    t = np.arange(0, blockruns.ladder_holds()[1] + 10e-12, 10e-12)
    starts, _ = blockruns.ladder_holds()
    ladder = np.zeros_like(t)
    for code, start in enumerate(starts):
        previous = 0.025 + (code - 1) * 0.15 / 63 if code else 0.0
        target = 0.025 + code * 0.15 / 63
        age = np.clip(t - start, 0, None)
        ladder = np.where(t >= start, target + (previous - target) * np.exp(-age / settle), ladder)
    return {"time": t, "v(vref)": ladder}


def test_parse_legs_known_answer():
    legs = blockruns.parse_legs(legs_run())
    assert legs[0] == pytest.approx(1000, rel=1e-6)
    assert legs[127] == pytest.approx(619, rel=1e-6)
    assert legs[64] == pytest.approx(808, rel=1e-6)


def test_parse_legs_fails_on_an_unsettled_leg_or_a_short_run():
    with pytest.raises(blockruns.BlockRunError, match="leg current"):
        blockruns.parse_legs(legs_run(leg_settle=200e-12))
    run = legs_run()
    short = run["time"] < 40e-9
    with pytest.raises((ValueError, blockruns.BlockRunError)):
        blockruns.parse_legs({name: values[short] for name, values in run.items()})


def test_parse_ladder_known_answer():
    ladder = blockruns.parse_ladder(ladder_run(), "fixed_taps 0.2 0.105\n")
    assert ladder["vref_v"][0] == pytest.approx(0.025, abs=1e-7)
    assert ladder["vref_v"][63] == pytest.approx(0.175, abs=1e-7)
    assert ladder["vref_v"][32] == pytest.approx(0.025 + 32 * 0.15 / 63, abs=1e-7)
    assert ladder["vref_zq"] == [0.105] and ladder["vref_oh"] == [0.2]


def test_parse_ladder_fails_on_an_unsettled_ladder_or_missing_taps():
    with pytest.raises(blockruns.BlockRunError, match="vref"):
        blockruns.parse_ladder(ladder_run(settle=10e-9), "fixed_taps 0.2 0.105\n")
    with pytest.raises(blockruns.BlockRunError):
        blockruns.parse_ladder(ladder_run(), "")
    with pytest.raises(blockruns.BlockRunError):
        blockruns.parse_ladder(ladder_run(), "fixed_taps 0.2\n")


def test_legs_and_ladder_decks_step_their_codes_on_breakpoints():
    includes = [ROOT / "cells" / "pdleg.sp", ROOT / "cells" / "vref.sp"]
    legs = blockruns.legs_deck(includes)
    ladder = blockruns.ladder_deck(includes)
    # the legs run holds no ladder and the ladder run no leg
    assert "xleg " in legs and "xvref " not in legs
    assert "xvref " in ladder and "xleg " not in ladder
    bits = [line for line in legs.splitlines() if line.startswith("vg")]
    assert len(bits) == 7 and all("pwl(" in line for line in bits)
    # bit 6 of the leg code rises once, at code 64
    assert bits[6].count("{1*vdd}") == 1
    assert f"{(blockruns.DC_START + 64 * blockruns.DC_INTERVAL) * 1e12:.4f}p {{0*vdd}}" in bits[6]
    assert len([line for line in ladder.splitlines() if line.startswith("vc")]) == 6
    assert "tran 1p 66000p 0 20p uic" in legs
    stop = blockruns.ladder_holds()[1]
    assert f"tran 10p {stop * 1e12:.0f}p 0 500p uic" in ladder


def test_ladder_count_ic_starts_each_tree_node_at_its_first_code():
    line = blockruns.ladder_count_ic("xvref")
    values = dict(word.split("=", 1) for word in line.split()[1:])
    assert values["v(vref)"] == f"{{{10.5 / 210:.4f}*vddq}}"
    assert values["v(xvref.t63)"] == f"{{{73.5 / 210:.4f}*vddq}}"
    # a3 first serves code 6, b3 code 12, f1 code 32
    assert values["v(xvref.a3)"] == f"{{{16.5 / 210:.4f}*vddq}}"
    assert values["v(xvref.b3)"] == f"{{{22.5 / 210:.4f}*vddq}}"
    assert values["v(xvref.f1)"] == f"{{{42.5 / 210:.4f}*vddq}}"
    assert len(values) == 1 + 64 + 32 + 16 + 8 + 4 + 2


def test_header_values(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* ss\n.include x.pm\n.temp 105\n.param vdd=0.665\n.param vddq=0.475\n"
                      ".param rscale=1.15\n.param cscale=1.15\n.param cwire=1.5e-16\n")
    values = blockruns.header_values(header)
    assert values["vdd"] == 0.665 and values["temp"] == 105 and values["rscale"] == 1.15
    header.write_text("* ss\n.temp 105\n.param vdd=0.665\n")
    with pytest.raises(blockruns.BlockRunError):
        blockruns.header_values(header)


def test_fixed_taps_come_from_the_vref_cell(tmp_path):
    lines = blockruns.fixed_taps([ROOT / "cells" / "vref.sp"])
    resistors = [line for line in lines if line[0] in "Rr"]
    assert len(resistors) == 3
    assert any("vddq vref_oh" in line for line in resistors)
    other = tmp_path / "other.sp"
    other.write_text(".subckt esd pad vddq vss\nR1 pad vss 1k\n.ends esd\n")
    with pytest.raises(blockruns.BlockRunError):
        blockruns.fixed_taps([other])


def test_parse_state_checks_settling(tmp_path):
    path = tmp_path / "state.txt"
    path.write_text(" time vpu xrep.vrep n.x#t\n 3.99e-07 0.58130 0.2 1\n 4e-07 0.58131 0.2 1\n")
    state = blockruns.parse_state(path, lambda name: True, settled=["vpu"], tolerance=50e-6)
    assert state == {"vpu": 0.58131, "xrep.vrep": 0.2}
    path.write_text(" time vpu\n 3.99e-07 0.5700\n 4e-07 0.5813\n")
    with pytest.raises(blockruns.BlockRunError):
        blockruns.parse_state(path, lambda name: True, settled=["vpu"], tolerance=50e-6)
    path.write_text(" time vpu\n 3.99e-07 0.5813\n 4e-07 0.58x\n")
    with pytest.raises(blockruns.BlockRunError):
        blockruns.parse_state(path, lambda name: True)


# Parameter file

def full_tables():
    tables = {"ui": [125e-12], "vdd": [0.7], "vddq": [0.5], "temp": [25.0], "pulse_dt": [1e-12],
              "write_base": [0.031], "write_pulse": [0.0, 0.1, 0.05], "write_code": [63],
              "write_xtalk1": [0.0, 0.001, 0.0], "write_xtalk2": [0.0, -0.001, 0.0],
              "read_base": [0.0], "read_pulse": [0.0, 0.13, 0.02, 0.01], "read_code": [63],
              "read_xtalk1": [0.0, 0.002, 0.0, 0.0], "read_xtalk2": [0.0, 0.002, 0.0, 0.0],
              "leg_ohm": list(np.linspace(1e7, 438, 128)), "vref_v": list(np.linspace(0.025, 0.175, 64)),
              "vref_zq": [0.105], "vref_oh": [0.2], "zq_offset": [-3e-5],
              "rx_dq": [0.0, 0.1, 0.2], "rx_vref": [0.05, 0.1], "rx_out": [-0.2, 0.2, 0.3, -0.25, -0.1, 0.3],
              "rx_tau": [10.7e-12], "rx_delay": [0.0], "vref_kick": [0.1], "vref_tau": [450e-12],
              "strobe_code": [0, 64, 127],
              "sampler_aperture": [13.9e-12] * 4, "sampler_offset": [0.0] * 4, "arm_delay": [160e-12]}
    for phase in range(4):
        tables[f"strobe_delay{phase}"] = [306e-12, 417e-12, 527e-12]
        tables[f"strobe_start{phase}"] = [15e-12, 2e-12, 0.5e-12]
    return tables


def test_parameter_file_round_trip(tmp_path):
    path = blockruns.write_params(tmp_path / "params.txt", full_tables(), ["corner tt", "", "run dc"])
    text = path.read_text()
    assert text.startswith("# corner tt\n#\n# run dc\nui 1 1.25e-10\n")
    assert "\nstrobe_delay3 3 3.06e-10 4.17e-10 5.27e-10\n" in text
    back = blockruns.read_params(path)
    assert [name for name, _ in blockruns.PARAMETERS] == list(back)
    for name, values in full_tables().items():
        assert back[name] == pytest.approx(values, rel=1e-8)


@pytest.mark.parametrize("change", [
    lambda tables: tables.pop("zq_offset"),
    lambda tables: tables.update(leg_ohm=tables["leg_ohm"][:127]),
    lambda tables: tables.update(rx_out=tables["rx_out"][:5]),
    lambda tables: tables.update(read_xtalk1=tables["read_xtalk1"][:3]),
    lambda tables: tables.update(strobe_delay2=[306e-12, 417e-12]),
    lambda tables: tables.update(strobe_code=[0, 127, 64]),
    lambda tables: tables.update(strobe_code=[8, 64, 127]),
    lambda tables: tables.update(rx_vref=[0.1, 0.05]),
    lambda tables: tables.update(rx_tau=[math.nan]),
    lambda tables: tables.update(arm_delay=[]),
    lambda tables: tables.update(strobe_start1=[15e-12, 2e-12]),
    lambda tables: tables.pop("vref_kick"),
    lambda tables: tables.update(extra=[1.0]),
])
def test_parameter_file_refuses_a_broken_table(tmp_path, change):
    tables = full_tables()
    change(tables)
    with pytest.raises(blockruns.BlockRunError):
        blockruns.write_params(tmp_path / "params.txt", tables, [])
    assert not (tmp_path / "params.txt").exists()


@pytest.mark.parametrize("line", ["rx_tau 2 1e-11", "rx_tau one 1e-11", "rx_tau 1 1e-1x", "rx_tau"])
def test_read_params_refuses_a_garbled_line(tmp_path, line):
    path = tmp_path / "params.txt"
    path.write_text(f"# made up\nui 1 1.25e-10\n{line}\n")
    with pytest.raises(blockruns.BlockRunError):
        blockruns.read_params(path)


def test_fit_stops_at_zero_delay():
    t = np.arange(0, 1e-9, 1e-12)
    drive = np.where(t > 300e-12, 1.0, 0.0)
    target = blockruns.single_pole(t, np.interp(t + 2e-12, t, drive), [15e-12])[0]
    delay, tau, _ = blockruns.fit_delay_pole(t, target, lambda times: np.interp(times, t, drive),
                                             np.arange(0, 10, 1.0) * 1e-12, np.arange(5, 30, 1.0) * 1e-12)
    assert delay == 0.0
    with pytest.raises(ValueError):
        blockruns.fit_delay_pole(t, target, lambda times: np.interp(times, t, drive),
                                 np.arange(1, 10, 1.0) * 1e-12, np.arange(5, 30, 1.0) * 1e-12)


# Deck settings

def tran_line(deck):
    lines = [line.strip() for line in deck.splitlines() if line.strip().startswith("tran ")]
    assert lines, "no transient in the deck"
    return lines


def test_sampler_offset_deck_clock_is_behavioural():
    deck, turn = blockruns.sampler_offset_deck([ROOT / "cells" / "sampler.sp"])
    assert "pulse(" not in deck.lower()
    clock = next(line for line in deck.splitlines() if line.startswith("bck "))
    assert "500.0000p*floor" in clock and "237.5000p" in clock
    assert tran_line(deck) == ["tran 1p 22500p 0 5p uic"]
    assert turn == pytest.approx(1e-9 + blockruns.SAMPLER_CLOCKS * blockruns.SAMPLER_CLOCK + 0.5e-9)


def test_aperture_deck_searches_and_records_at_one_step():
    deck = blockruns.aperture_deck([ROOT / "cells" / "sampler.sp"], VDD)
    assert tran_line(deck) == [blockruns.APERTURE_TRAN] * 4
    assert deck.count(f"repeat {blockruns.APERTURE_HALVINGS}") == 2
    # the search ends well inside the 0.2 ps that the model's aperture is held to
    window = blockruns.APERTURE_WINDOW[1] - blockruns.APERTURE_WINDOW[0]
    assert window / 2 ** blockruns.APERTURE_HALVINGS < 0.11e-12


def test_pulse_decks_steps():
    includes = [ROOT / "cells" / "vref.sp"]
    read, times = blockruns.read_deck(includes, 63)
    assert tran_line(read) == ["tran 1p 17500p 0 3p uic"]
    assert times == (2e-9, 2e-9 + blockruns.EVENT_SPACING, 2e-9 + 2 * blockruns.EVENT_SPACING)
    xtalk, _ = blockruns.write_xtalk_deck(includes, 63, 0.58)
    assert tran_line(xtalk) == ["tran 1p 11300p 0 6p"]
    write, times = blockruns.write_deck(includes, 63, {"vpu": 0.58, "dq": 0.1})
    assert tran_line(write) == ["tran 1p 6100p 0 2p"]
    assert ".options klu" in write and ".nodeset v(vpu)=0.58" in write
    # the pulse runs integrate with the trapezoidal rule
    assert not any("method=gear" in deck for deck in (read, xtalk, write))
    assert times == (blockruns.WRITE_SETTLE,)


def test_write_power_up_records_from_a_breakpoint():
    deck, times = blockruns.write_deck([ROOT / "cells" / "vref.sp"], 63)
    assert times is None
    # the inputs rise with the supplies
    assert "vlg_wr_en wr_en_s 0 pwl(0.0000p {0*vdd} 100.0000p {1*vdd})" in deck
    assert "vb_zq6 zq6_s 0 pwl(0 0 100p {0*vdd})" in deck and "vb_zq0 zq0_s 0 pwl(0 0 100p {1*vdd})" in deck
    assert tran_line(deck) == ["tran 10p 400n 399n 5000p uic"]
    supplies = [line for line in deck.splitlines() if line.startswith("vsup_")]
    assert supplies == ["vsup_vdd vdd 0 pwl(0 0 100p {vdd} 399n {vdd})",
                        "vsup_vddq vddq 0 pwl(0 0 100p {vddq} 399n {vddq})"]
    # power-ups stay on Sparse: KLU took six times the iterations on the driver's idle power-up
    assert ".options klu" not in deck
    assert ".options method=gear maxord=2" in deck


def test_supply_ramp_takes_a_constant_input_only():
    assert blockruns.with_supply_ramp([(0, 1)]) == [(0.0, 0), (blockruns.SUPPLY_RAMP, 1)]
    with pytest.raises(ValueError):
        blockruns.with_supply_ramp([(0, 0), (1e-9, 1)])
    with pytest.raises(ValueError):
        blockruns.with_supply_ramp([(1e-9, 1)])


def test_zq_deck_step():
    deck, swap_time = blockruns.zq_deck([ROOT / "cells" / "vref.sp"])
    assert tran_line(deck) == ["tran 5p 35000p 0 6p uic"]
    assert swap_time == pytest.approx(2e-9 + blockruns.ZQ_CLOCKS * blockruns.ZQ_CLOCK + 1e-9)


def test_rx_step_deck_step_and_burst():
    deck = blockruns.rx_step_deck([ROOT / "cells" / "vref.sp"])
    assert tran_line(deck) == [f"tran 1p {blockruns.RX_STEP_STOP * 1e12:.0f}p 0 4p uic"]
    source = next(line for line in deck.splitlines() if line.startswith("vdq "))
    corners = re.findall(r"([\d.]+)p \{(\d+)\*", source.split("pwl(")[1])
    times = [float(time) * 1e-12 for time, _ in corners]
    levels = [round(float(level)) for _, level in corners]
    bits = blockruns.rx_burst_bits()
    assert bits[:7] == [0, 0, 0, 0, 0, 0, 1]
    for index, bit in enumerate(bits):
        middle = blockruns.RX_STEP_AT + (index + 0.5) * blockruns.UI
        assert np.interp(middle, times, levels) == bit
    assert np.interp(blockruns.RX_STEP_AT - 1e-12, times, levels) == 0


@pytest.mark.parametrize("workers", [1, 2])
def test_run_blocks_starts_with_the_legs_and_stops_on_their_failure(tmp_path, monkeypatch, workers):
    runs = []

    def failing(folder, name, text):
        runs.append(name)
        raise blockruns.BlockRunError(f"{name} failed")
    monkeypatch.setattr(blockruns, "run_deck", failing)
    monkeypatch.setattr(blockruns, "WORKERS", workers)
    header = tmp_path / "header.sp"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n.param vddq=0.5\n.param rscale=1.0\n"
                      ".param cscale=1.0\n.param cwire=1.5e-16\n")
    with pytest.raises(blockruns.BlockRunError, match="legs failed"):
        blockruns.run_blocks(header, None, tmp_path / "run", {"corner": "tt"}, log=lambda text: None)
    # the runs that need the reference code never start without it
    assert runs[0] == "legs"
    assert not {"strobe_power_up", "strobe", "read", "write_power_up", "write"} & set(runs)
    assert not (tmp_path / "run" / "params.txt").exists()


def test_strobe_power_up_steps_5_ps_and_records_the_last_ns():
    includes = [ROOT / "cells" / "slice.sp", *CELLS]
    deck, bursts = blockruns.strobe_deck(includes, 63, [0, 127])
    assert bursts is None
    assert [line for line in deck.splitlines() if line.startswith("tran ")] == ["tran 10p 12n 11n 5p uic"]


def test_read_deck_starts_from_ramped_supplies():
    """No operating point: supplies, code, enable and vref rise together from zero."""
    deck, _ = blockruns.read_deck([ROOT / "cells" / "vref.sp"], 62)
    lines = deck.splitlines()
    assert "vsup_vdd vdd 0 pwl(0 0 100p {vdd})" in lines and "vsup_vddq vddq 0 pwl(0 0 100p {vddq})" in lines
    assert "vb_zq0 zq0_s 0 pwl(0 0 100p {0*vdd})" in lines and "vb_zq1 zq1_s 0 pwl(0 0 100p {1*vdd})" in lines
    assert "ven en 0 pwl(0 0 100p {vdd})" in lines and "vvref vref_s 0 pwl(0 0 100p {0.2*vddq})" in lines
    assert not any(line.startswith((".nodeset", ".ic")) for line in lines)


def test_strobe_run_integrates_by_trap_and_its_power_up_by_gear():
    includes = [ROOT / "cells" / "slice.sp", *CELLS]
    run, bursts = blockruns.strobe_deck(includes, 63, [0, 127], {"ibias": 0.3})
    power_up, _ = blockruns.strobe_deck(includes, 63, [0, 127])
    assert ".options method=trap" in run.splitlines() and "maxord" not in run
    assert ".options method=gear maxord=2" in power_up.splitlines() and "method=trap" not in power_up
    stop = (bursts[-1][2] + 0.1e-9) * 1e12
    assert [line for line in run.splitlines() if line.startswith("tran ")] == [f"tran 1p {stop:.0f}p 0 3.5p"]
