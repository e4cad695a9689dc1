"""The strobe bench's delay-by-code measurement on made-up waveforms with known delays."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import strobe  # noqa: E402

PS = 1e-12
UI = strobe.UI
VDD = 0.7
DIVIDER = 45 * PS
EDGE = 10 * PS


def ramp_wave(t, rises, falls, low, high):
    """A square wave through the given rising and falling 50% crossings, with linear edges."""
    v = np.full_like(t, low)
    times = sorted([(x, +1) for x in rises] + [(x, -1) for x in falls])
    level = low
    for start, sign in times:
        target = high if sign > 0 else low
        inside = (t > start - EDGE / 2) & (t < start + EDGE / 2)
        v[inside] = level + (target - level) * (t[inside] - start + EDGE / 2) / EDGE
        v[t >= start + EDGE / 2] = target
        level = target
    return v


def synthetic(plan, delay_of_code, fall_extra=0.0, phase_extra=(0.0, 0.0, 0.0, 0.0), slip_at=None,
              wander=None):
    """Line output and phases for a plan whose line delay at code c is delay_of_code(c).

    An edge takes the code in force when the source edge leaves plus 300 ps, roughly when it
    reaches the multiplexers. Falling line edges are fall_extra later. slip_at swaps the
    divider by one edge from that time on, so ph0 takes over ph90's edges and so on. wander(time)
    adds to every delay, and phase_extra to each phase's own."""
    t = np.arange(0, plan.stop, 0.5 * PS)
    change_times = np.array([time for time, _ in plan.changes])

    def code_at(time):
        return plan.codes[int(np.searchsorted(change_times, time, side="right")) - 1]
    crossings = []
    for index, source in enumerate(plan.edges):
        delay = delay_of_code(code_at(source + 300 * PS)) + (fall_extra if index % 2 else 0.0)
        if wander is not None:
            delay += wander(source)
        crossings.append(source + delay)
    crossings = np.array(crossings)
    data = {"time": t, "v(vdd)": np.full_like(t, VDD)}
    line = ramp_wave(t, crossings[0::2], crossings[1::2], -0.3, 0.3)
    data["v(dlp)"], data["v(dln)"] = 0.4 + line / 2, 0.4 - line / 2
    for k, name in enumerate(strobe.PHASES):
        rises, falls = [], []
        previous = None
        for index, time in enumerate(crossings):
            # the divider's state advances on every line edge but the one it misses at a slip
            state = index - int(slip_at is not None and time > slip_at)
            if state == previous:
                continue
            previous = state
            extra = phase_extra[k](time) if callable(phase_extra[k]) else phase_extra[k]
            if state % 4 == k:
                rises.append(time + DIVIDER + extra)
            elif state % 4 == (k + 2) % 4:
                falls.append(time + DIVIDER + extra)
        data[f"v({name})"] = ramp_wave(t, rises, falls, 0.0, VDD)
    return data


def short_plan(codes=range(10)):
    return strobe.Plan(codes, hold=16 * UI)


def linear(code):
    return 300 * PS + 2 * PS * code


# Unwrapping and launch

def test_unwrap_follows_a_drift_past_the_period():
    values = np.mod(np.arange(0, 600, 20) * PS, 250 * PS)
    assert strobe.unwrap(values, 250 * PS) / PS == pytest.approx(np.arange(0, 600, 20), abs=1e-9)


def test_launch_delays_from_the_first_launching_edge():
    grid = 1e-9
    sources = grid + 2 * UI * np.arange(6)
    crossings = sources + np.array([330, 332, 335, 331, 340, 352]) * PS
    delays = strobe.launch_delays(crossings, grid, grid, 2 * UI)
    assert delays / PS == pytest.approx([330, 332, 335, 331, 340, 352], abs=1e-6)


def test_launch_from_an_edge_off_the_grid_fails():
    with pytest.raises(ValueError, match="launch grid"):
        strobe.launch_delays([1.3e-9], 1e-9, 1e-9 + 40 * PS, 2 * UI)


def test_no_crossing_fails():
    with pytest.raises(ValueError, match="no crossings"):
        strobe.launch_delays([], 0.0, 0.0, 2 * UI)


# Step figures

def test_step_figures_of_a_linear_table():
    figures = strobe.step_figures(np.arange(128) * 1.5 * PS + 300 * PS)
    assert figures["max_step"] / PS == pytest.approx(1.5)
    assert figures["reversals"] == 0
    assert figures["span"] / PS == pytest.approx(127 * 1.5)


@pytest.mark.parametrize("reversal, jump", [(20, 90), (90, 20)])
def test_planted_reversal_and_large_step_are_found_in_either_order(reversal, jump):
    steps = np.full(127, 1.5 * PS)
    steps[reversal - 1] = -0.4 * PS
    steps[jump - 1] = 6.2 * PS
    figures = strobe.step_figures(np.concatenate([[300 * PS], 300 * PS + np.cumsum(steps)]))
    assert figures["reversals"] == 1
    assert figures["max_step"] / PS == pytest.approx(6.2)
    assert figures["worst_code"] == jump
    assert figures["span"] / PS == pytest.approx(125 * 1.5 - 0.4 + 6.2)


def test_a_large_backward_step_is_the_largest_step():
    table = np.array([300, 302, 295, 297]) * PS
    figures = strobe.step_figures(table)
    assert figures["max_step"] / PS == pytest.approx(7)
    assert figures["reversals"] == 1


@pytest.mark.parametrize("table", [[300 * PS], [300 * PS, float("nan"), 304 * PS]])
def test_short_or_garbled_table_fails(table):
    with pytest.raises(ValueError):
        strobe.step_figures(table)


# Delay by code from the waveforms

def test_line_and_phase_delays_by_code():
    plan = short_plan()
    data = synthetic(plan, linear, fall_extra=7 * PS)
    tables = strobe.code_tables(data, plan)
    codes = np.array(plan.codes)
    assert tables["line_rise"] / PS == pytest.approx(300 + 2 * codes, abs=0.05)
    assert tables["line_fall"] / PS == pytest.approx(307 + 2 * codes, abs=0.05)
    phases = strobe.phase_code_delays(tables, plan.windows)
    assert phases["strobe_rise"] / PS == pytest.approx(345 + 2 * codes, abs=0.05)
    assert phases["strobe_fall"] / PS == pytest.approx(352 + 2 * codes, abs=0.05)


@pytest.mark.parametrize("order", [(3, 7), (7, 3)])
def test_planted_reversal_and_step_in_the_waveforms(order):
    reversal, jump = order

    def delay(code):
        return linear(code) - 4.5 * PS * (code >= reversal) + 8 * PS * (code >= jump)
    plan = short_plan()
    tables = strobe.code_tables(synthetic(plan, delay), plan)
    phases = strobe.phase_code_delays(tables, plan.windows)
    for table in (tables["line_rise"], phases["strobe_rise"], phases["strobe_fall"]):
        figures = strobe.step_figures(table)
        assert figures["reversals"] == 1
        assert figures["max_step"] / PS == pytest.approx(10, abs=0.05)
        assert figures["worst_code"] == jump


def test_a_delay_that_passes_two_ui_is_unwrapped():
    plan = short_plan(range(0, 128, 16))
    data = synthetic(plan, lambda code: 300 * PS + 2 * PS * code)
    tables = strobe.code_tables(data, plan)
    assert tables["line_rise"] / PS == pytest.approx(300 + 2 * np.array(plan.codes), abs=0.05)


def test_a_divider_slip_does_not_move_the_strobe_delay():
    plan = short_plan()
    # slip just ahead of a line edge that falls inside a code's settling time, where a glitch would
    crossings = [source + linear(code) for source in plan.edges for code in plan.codes[4:5]]
    change = plan.changes[4][0]
    inside = [time for time in crossings if change < time < change + strobe.SETTLE - 10 * PS]
    if not inside:
        change = plan.changes[5][0]
        crossings = [source + linear(plan.codes[5]) for source in plan.edges]
        inside = [time for time in crossings if change < time < change + strobe.SETTLE - 10 * PS]
    data = synthetic(plan, linear, fall_extra=6 * PS, slip_at=inside[0] - 2 * PS)
    tables = strobe.code_tables(data, plan)
    phases = strobe.phase_code_delays(tables, plan.windows)
    assert phases["strobe_rise"] / PS == pytest.approx(345 + 2 * np.array(plan.codes), abs=0.05)
    assert phases["strobe_fall"] / PS == pytest.approx(351 + 2 * np.array(plan.codes), abs=0.05)
    divider = strobe.divider_figures(tables)
    assert divider["divider_slips"] == 1
    assert divider["div4_lag"] / PS == pytest.approx(45, abs=0.05)


def test_each_phase_keeps_its_own_delay():
    plan = short_plan()
    data = synthetic(plan, lambda code: 300 * PS, phase_extra=(0, 1 * PS, 2 * PS, 3 * PS))
    tables = strobe.code_tables(data, plan)
    for k, name in enumerate(strobe.PHASES):
        delays = tables[name]["delay"]
        assert delays / PS == pytest.approx(np.full(len(delays), 345 + k), abs=0.05)


def test_a_stopped_line_fails():
    plan = short_plan()
    data = synthetic(plan, linear)
    data["v(dlp)"] = data["v(dln)"] + 0.3
    with pytest.raises(strobe.StrobeError, match="does not toggle"):
        strobe.code_tables(data, plan)


def test_a_stopped_phase_fails():
    plan = short_plan()
    data = synthetic(plan, linear)
    data["v(ph180)"] = np.zeros_like(data["time"])
    with pytest.raises(strobe.StrobeError, match="ph180 does not run"):
        strobe.code_tables(data, plan)


def test_a_missing_vector_fails():
    plan = short_plan()
    data = synthetic(plan, linear)
    del data["v(ph90)"]
    with pytest.raises(KeyError):
        strobe.code_tables(data, plan)


def test_a_window_without_edges_fails():
    with pytest.raises(ValueError, match="no edge in window 1"):
        strobe.window_means([1.0, 3.0], [5.0, 6.0], [(0.5, 1.5), (1.6, 2.5)])


# Ripple

@pytest.mark.parametrize("worst", ["ph0", "ph270"])
def test_ripple_pkpk_takes_the_worst_phase(worst):
    plan = strobe.Plan([40], hold=120 * UI)
    period = 32 * UI

    def wander(time):
        return 4 * PS * np.sin(2 * np.pi * time / period)

    def more(time):
        return 3 * PS * np.sin(2 * np.pi * time / period)
    extra = tuple(more if name == worst else 0.0 for name in strobe.PHASES)
    data = synthetic(plan, lambda code: 380 * PS, phase_extra=extra, wander=wander)
    data["v(vdd)"] = VDD + 0.0175 * np.sin(2 * np.pi * data["time"] / period)
    for name in strobe.PHASES:
        data[f"v({name})"] *= data["v(vdd)"] / VDD
    figures = strobe.ripple_figures(data, plan, plan.edges[0] + 8 * UI)
    # each phase sees the sine eight times a period, so its pk-pk is within 12% of the sine's
    for name in strobe.PHASES:
        expected = 14 if name == worst else 8
        assert expected * 0.88 < figures[f"delay_pkpk_{name}_ps"] <= expected + 1e-6
    assert figures["delay_pkpk_ps"] == figures[f"delay_pkpk_{worst}_ps"]
    assert figures["vdd_pkpk_mv"] == pytest.approx(35, abs=0.1)


def test_ripple_delay_is_taken_from_the_launching_edge():
    plan = strobe.Plan([40], hold=64 * UI)
    data = synthetic(plan, lambda code: 380 * PS)
    figures = strobe.ripple_figures(data, plan, plan.edges[0] + 8 * UI)
    assert figures["delay_mean_ps"] == pytest.approx(425, abs=0.05)
    assert figures["delay_pkpk_ps"] < 0.05


def test_ripple_with_a_stopped_phase_fails():
    plan = strobe.Plan([40], hold=64 * UI)
    data = synthetic(plan, lambda code: 380 * PS)
    data["v(ph90)"][data["time"] > plan.edges[0] + 30 * UI] = 0.0
    with pytest.raises(strobe.StrobeError, match="ph90 rises"):
        strobe.ripple_figures(data, plan, plan.edges[0] + 8 * UI)


# Sampler offsets

def bisection_log(brackets, level=0.7, trials=None, below=0.0, above=0.7):
    lines = ["Circuit: strobe: sampler input offsets by bisection"]
    for _ in range(strobe.OFFSET_HALVINGS + 1 if trials is None else trials):
        for sampler, (low, high) in enumerate(brackets):
            lines.append(f"offset_trial {sampler} {0.5 * (low + high):.6e} {level}")
    for sampler, (low, high) in enumerate(brackets):
        lines.append(f"offset_bracket {sampler} {low:.6e} {high:.6e}")
    for side, value in (("below", below), ("above", above)):
        for sampler, (low, high) in enumerate(brackets):
            lines.append(f"offset_check_{side} {sampler} {low:.6e} {value}")
    return "\n".join(lines) + "\n"


def test_offsets_are_the_middle_of_each_bracket_in_order():
    brackets = [(-3.1e-3, -3.0e-3), (0.2e-3, 0.3e-3), (9.0e-3, 9.1e-3), (-0.05e-3, 0.05e-3)]
    offsets = strobe.parse_offsets(bisection_log(brackets), VDD)
    assert np.array(offsets) * 1e3 == pytest.approx([-3.05, 0.25, 9.05, 0.0], abs=1e-6)


@pytest.mark.parametrize("edge", [-strobe.OFFSET_SPAN, strobe.OFFSET_SPAN])
def test_a_bracket_pinned_at_the_search_edge_fails(edge):
    pinned = (edge, edge + 0.1e-3) if edge < 0 else (edge - 0.1e-3, edge)
    brackets = [(-1e-3, -0.9e-3), pinned, (0, 0.1e-3), (1e-3, 1.1e-3)]
    with pytest.raises(strobe.StrobeError, match="at the edge"):
        strobe.parse_offsets(bisection_log(brackets), VDD)


def test_an_undecided_trial_fails():
    brackets = [(0, 0.1e-3)] * 4
    with pytest.raises(strobe.StrobeError, match="left q at"):
        strobe.parse_offsets(bisection_log(brackets, level=0.35), VDD)


def test_missing_trials_or_brackets_fail():
    brackets = [(0, 0.1e-3)] * 4
    with pytest.raises(strobe.StrobeError, match="trials"):
        strobe.parse_offsets(bisection_log(brackets, trials=3), VDD)
    text = bisection_log(brackets)
    with pytest.raises(strobe.StrobeError, match="every sampler"):
        strobe.parse_offsets(text.replace("offset_bracket 3", "offset_bracket 2"), VDD)


@pytest.mark.parametrize("below, above", [(0.7, 0.7), (0.0, 0.0), (0.0, 0.3)])
def test_a_check_outside_the_bracket_that_decides_wrong_fails(below, above):
    with pytest.raises(strobe.StrobeError, match="just (below|above) its bracket"):
        strobe.parse_offsets(bisection_log([(0, 0.1e-3)] * 4, below=below, above=above), VDD)


def test_a_garbled_bracket_fails():
    text = bisection_log([(0, 0.1e-3)] * 4).replace("offset_bracket 1 ", "offset_bracket 1 x")
    with pytest.raises(Exception, match="cannot read"):
        strobe.parse_offsets(text, VDD)


# Plan and tables

def test_a_step_into_the_next_coarse_segment_gets_the_longer_slot():
    plan = strobe.Plan(range(5, 11))
    waits = [start - change for (change, _), (start, _) in zip(plan.changes[1:], plan.windows[1:])]
    lengths = [stop - change for (change, _), (_, stop) in zip(plan.changes[1:], plan.windows[1:])]
    assert np.array(waits) / UI == pytest.approx([2, 2, 4, 2, 2])
    assert np.array(lengths) / UI == pytest.approx([4, 4, 6, 4, 4])
    assert [code for _, code in plan.changes] == list(range(5, 11))


def test_tables_written_and_read_back(tmp_path):
    tables = {name: np.array([300.0, 302.5]) * PS for name in ("strobe_rise", "strobe_fall", "line_rise", "line_fall")}
    tables["strobe_fall"] = tables["strobe_fall"] + 4 * PS
    strobe.write_tables(tmp_path / "delays.txt", [7, 8], tables)
    found = strobe.read_tables(tmp_path / "delays.txt")
    assert found["strobe_fall"] == pytest.approx({7: 304.0, 8: 306.5})
    assert found["line_rise"] == pytest.approx({7: 300.0, 8: 302.5})


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "delays.txt"
    path.write_text("# delay (ps): strobe_rise strobe_fall\n0 300.0 304.0\n1 302.0\n")
    with pytest.raises(strobe.StrobeError, match="1 values for 2 labels"):
        strobe.read_tables(path)
    path.write_text("0 300.0 304.0\n")
    with pytest.raises(strobe.StrobeError, match="no header"):
        strobe.read_tables(path)


# Deck

INCLUDES = [ROOT / "cells" / "sampler.sp", ROOT / "cells" / "deser.sp"]
STATE = {"ibias": 0.3, "xdl.s1": 0.45, "ph0": 0.7, "xchan.m1": 0.2, "dqs_t": 0.19}


def test_the_path_decks_take_their_edges_from_behavioural_sources_but_the_pair():
    """After the power-up the DRAM pair is the only PWL source, and the ripple starts with the plan."""
    plan = strobe.Plan(range(3))
    for ripple in (False, True):
        lines = strobe.path_deck(INCLUDES, 80, plan, ripple, state=STATE).splitlines()
        ramps = [line.split()[0] for line in lines if "pwl(" in line and line[0] != "b"]
        assert ramps == ["vdram_dqst", "vdram_dqsc"]
        assert [line for line in lines if " sin(" in line] == \
            (["vsup_ripple vdd_s vdd_dc sin(0 0.0175 5e+07 0 0 0)"] if ripple else [])
    dqst = next(line for line in lines if line.startswith("vdram_dqst"))
    first = plan.edges[0] * 1e12
    assert f"{first - 15:.4f}p 0 {first + 15:.4f}p 0.4 " in dqst
    lines = strobe.path_deck(INCLUDES, 80, plan, state=STATE).splitlines()
    code_bit = next(line for line in lines if line.startswith("blg_sc0 "))
    change = plan.changes[1][0] * 1e12
    assert f"{change:.4f}p, {{0*vdd}}, {change + 20:.4f}p, {{1*vdd}}" in code_bit


def test_the_power_up_parks_the_pair_at_the_first_code_without_ripple():
    plan = strobe.Plan([5, 6, 7])
    for ripple in (False, True):
        lines = strobe.path_deck(INCLUDES, 80, plan, ripple).splitlines()
        assert not any(" sin(" in line for line in lines)
        assert "vdram_dqst src_dqst 0 pwl(0.0000p 0.18)" in lines
        assert "vdram_dqsc src_dqsc 0 pwl(0.0000p 0.22)" in lines
        assert any(line.startswith("blg_arm_en arm_en_s 0 v = pwl(time, ") for line in lines)
        assert ".options method=gear maxord=2" in lines
        assert "tran 10p 12n 11n 5p uic" in lines
        assert not any(line.startswith((".ic", ".nodeset")) for line in lines)
    # the inputs rise with the supplies
    lines = strobe.path_deck(INCLUDES, 80, plan).splitlines()
    for name, level in [("rd_en", 1)] + [(f"sc{bit}", (5 >> bit) & 1) for bit in range(7)]:
        source = next(line for line in lines if line.startswith(f"blg_{name} "))
        assert f"0.0000p, {{0*vdd}}, 100.0000p, {{{level}*vdd}}" in source


def test_the_plan_starts_from_the_power_up_state():
    lines = strobe.path_deck(INCLUDES, 80, strobe.Plan(range(3)), state=STATE).splitlines()
    for node in ("ibias", "xdl.s1", "ph0"):
        assert f".ic v({node})={STATE[node]:.9g}" in lines
    for node in ("xchan.m1", "dqs_t"):
        assert f".nodeset v({node})={STATE[node]:.9g}" in lines
    tran = next(line for line in lines if line.startswith("tran "))
    assert "uic" not in tran and tran.split()[3] == "0"


def test_the_sweep_integrates_by_trap_and_the_reference_by_gear():
    plan = strobe.Plan(range(3))

    def setting(lines):
        tran = next(line for line in lines if line.startswith("tran "))
        return [line for line in lines if line.startswith(".options method")], tran.split()[4]
    assert setting(strobe.path_deck(INCLUDES, 80, plan, state=STATE).splitlines()) == \
        ([".options method=trap"], "3.5p")
    ripple = strobe.path_deck(INCLUDES, 80, plan, True, strobe.RIPPLE_STEP, state=STATE).splitlines()
    assert setting(ripple) == ([".options method=trap"], "4p")
    held = strobe.path_deck(INCLUDES, 80, plan, step=strobe.REFERENCE_STEP, method=strobe.REFERENCE_METHOD,
                            state=STATE)
    assert setting(held.splitlines()) == ([".options method=gear maxord=2"], "1p")


# Runs

def fake_runs(monkeypatch, state_text):
    """run_deck standing in for ngspice: the power-up writes state_text (None writes nothing),
    the plan's run a short record. Returns the decks run, by name."""
    decks = {}

    def run_deck(folder, name, text):
        where = folder / name
        where.mkdir(parents=True, exist_ok=True)
        decks[name] = text
        if name.endswith("_power_up"):
            if state_text is not None:
                (where / "state.txt").write_text(state_text)
            return "", 40.0
        (where / "result.txt").write_text("time v(ibias)\n0 0.3\n1e-12 0.3\n")
        return "", 100.0
    monkeypatch.setattr(strobe.br, "run_deck", run_deck)
    return decks


def test_the_run_powers_up_apart_and_counts_both_runs(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, "time ibias dqs_t vdd arm_en_s\n11e-9 0.3004 0.17 0.7 0\n"
                                   "12e-9 0.3010 0.19 0.7 0\n")
    data, seconds = strobe.run_path(tmp_path, INCLUDES, 80, strobe.Plan(range(3)))
    assert seconds == 140.0
    assert list(decks) == ["sweep_power_up", "sweep"]
    lines = decks["sweep"].splitlines()
    assert ".ic v(ibias)=0.301" in lines and ".nodeset v(dqs_t)=0.19" in lines
    assert not any(line.startswith((".ic", ".nodeset")) and ("v(vdd)" in line or "arm_en_s" in line)
                   for line in lines)
    assert data["v(ibias)"] == pytest.approx([0.3, 0.3])


@pytest.mark.parametrize("text, message", [
    ("time ibias\n11e-9 0.3000\n12e-9 0.3012\n", "still moves"),
    ("time ibias\n11e-9 0.3000\n12e-9\n", "garbled"),
    ("time ibias\n11e-9 0.3000\n12e-9 x\n", "unparsed"),
    ("time ibias\n", "no data"),
    ("time xdl.s1\n11e-9 0.3000\n12e-9 0.3000\n", "no ibias"),
])
def test_a_bad_power_up_state_stops_the_run(tmp_path, monkeypatch, text, message):
    decks = fake_runs(monkeypatch, text)
    with pytest.raises(strobe.br.BlockRunError, match=message):
        strobe.run_path(tmp_path, INCLUDES, 80, strobe.Plan(range(3)))
    assert list(decks) == ["sweep_power_up"]


def test_a_missing_power_up_state_stops_the_run(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, None)
    with pytest.raises(FileNotFoundError):
        strobe.run_path(tmp_path, INCLUDES, 80, strobe.Plan([40]), ripple=True, name="ripple")
    assert list(decks) == ["ripple_power_up"]


# Ripple on trained codes

def fake_ripple(monkeypatch, tmp_path, word):
    """Training that ends with STATUS word, and a ripple run that records its codes."""
    figures = {"strobe_code0": 53.0, "zq_code": 62.0, "training_status": float(word), "blockruns_cpu_seconds": 7.0}
    monkeypatch.setattr(strobe.model, "trained_figures", lambda corner, header, netlist, folder, log=None: dict(figures))
    monkeypatch.setattr(strobe, "setup", lambda folder, header, netlist: (tmp_path, {}, []))
    ran = {}

    def run_path(folder, includes, zq_code, plan, **options):
        ran.update(zq_code=zq_code, codes=list(plan.codes))
        return {}, 30.0
    monkeypatch.setattr(strobe, "run_path", run_path)
    monkeypatch.setattr(strobe, "ripple_figures", lambda data, plan, start: {"strobe_delay_pkpk_ps": 1.0})
    return ran


def test_ripple_runs_on_codes_trained_with_a_clipped_strobe(monkeypatch, tmp_path):
    ran = fake_ripple(monkeypatch, tmp_path, 0x802)
    lines = []
    figures = strobe.ripple(tmp_path, "header.sp", None, "tt", lines.append)
    assert ran == {"zq_code": 62, "codes": [53]}
    assert figures["strobe_code"] == 53 and figures["trained"] == 1 and figures["training_cpu_seconds"] == 7.0
    assert "model: training warning: STROBE_CLIPPED byte 0, codes kept" in lines


def test_ripple_stops_on_a_failed_training(monkeypatch, tmp_path):
    ran = fake_ripple(monkeypatch, tmp_path, 0x22)
    with pytest.raises(strobe.model.ModelError, match="VREF_FAIL byte 0"):
        strobe.ripple(tmp_path, "header.sp", None, "tt", lambda text: None)
    assert ran == {}


# div4's start

TOGGLE = 3e-9
FIRST_RISE = TOGGLE + 400 * PS     # the first toggling rise at div4's input
ARM = 1.5e-9


def start_waves(ph0_rises=(), ph90_rises=(), ph180_rises=(), ph270_rises=(), arm_at=ARM, line_offset=0.0):
    """Line, arm and the four phases of a burst start: the line low from the static preamble
    and toggling from FIRST_RISE, the phases held (ph0 and ph90 low, ph180 and ph270 high) until
    each rises at its given times, falling 2 UI after each rise."""
    t = np.arange(0, 6e-9, 1 * PS)
    rises = FIRST_RISE + line_offset + 2 * UI * np.arange(8)
    line = ramp_wave(t, rises, rises + UI, -0.3, 0.3)
    arm = ramp_wave(t, [arm_at], [], 0, VDD)
    phases = {}
    for name, times, held_high in (("ph0", ph0_rises, False), ("ph90", ph90_rises, False),
                                   ("ph180", ph180_rises, True), ("ph270", ph270_rises, True)):
        times = np.asarray(times, dtype=float)
        if held_high:
            # a held-high phase falls 2 UI before each rise once it runs
            phases[name] = ramp_wave(t, times, times - 2 * UI, 0, VDD) if times.size else np.full_like(t, VDD)
            if times.size:
                phases[name][t < times[0] - 2 * UI - EDGE] = VDD
        else:
            phases[name] = ramp_wave(t, times, times + 2 * UI, 0, VDD)
    return t, line, arm, phases


def running(first_ph0):
    return {"ph0_rises": first_ph0 + 4 * UI * np.arange(4), "ph90_rises": first_ph0 + UI + 4 * UI * np.arange(4),
            "ph180_rises": first_ph0 + 2 * UI + 4 * UI * np.arange(4),
            "ph270_rises": first_ph0 + 3 * UI + 4 * UI * np.arange(4)}


def test_clean_start_on_the_first_toggling_rise():
    t, line, arm, phases = start_waves(**running(FIRST_RISE + DIVIDER))
    found = strobe.start_figures(t, line, arm, phases, VDD, TOGGLE)
    assert found["stray_edges"] == 0
    assert found["starts_on_ph0"] == 1
    assert found["start_delay_ps"] == pytest.approx(45, abs=0.5)
    assert found["arm_lead_ps"] == pytest.approx(1900, abs=0.5)


def test_stray_ph0_and_ph90_after_arm_are_counted():
    # released beside the clock's edge: ph0 and ph90 rise just after arm, so div4 runs in the
    # other state and ph180 leads at the first toggling rise
    stray = {"ph0_rises": [ARM + 30 * PS], "ph90_rises": [ARM + 45 * PS]}
    waves = running(FIRST_RISE + DIVIDER)
    waves = {"ph0_rises": [*stray["ph0_rises"], *(waves["ph180_rises"])],
             "ph90_rises": [*stray["ph90_rises"], *(waves["ph270_rises"])],
             "ph180_rises": waves["ph0_rises"], "ph270_rises": waves["ph90_rises"]}
    t, line, arm, phases = start_waves(**waves)
    found = strobe.start_figures(t, line, arm, phases, VDD, TOGGLE)
    # ph0 and ph90 rise, ph180 and ph270 fall (the held-high phases leave their level), and ph0
    # falls again before the toggling rise
    assert found["stray_edges"] >= 4
    assert found["starts_on_ph0"] == 0


def test_edges_before_arm_are_not_counted():
    waves = running(FIRST_RISE + DIVIDER)
    t, line, arm, phases = start_waves(**waves, arm_at=2.5e-9)
    phases["ph0"] = phases["ph0"] + VDD * ((t > 1.0e-9) & (t < 1.2e-9))
    assert strobe.start_figures(t, line, arm, phases, VDD, TOGGLE)["stray_edges"] == 0


def test_start_one_cycle_late_is_not_on_the_first_rise():
    t, line, arm, phases = start_waves(**running(FIRST_RISE + 2 * UI + DIVIDER))
    found = strobe.start_figures(t, line, arm, phases, VDD, TOGGLE)
    assert found["stray_edges"] == 0
    assert found["starts_on_ph0"] == 0
    assert found["start_delay_ps"] == pytest.approx(295, abs=0.5)


def test_start_on_ph180_is_not_on_ph0():
    # ph180 rises first on the toggling rise, ph0 two UI later
    waves = running(FIRST_RISE + DIVIDER - 2 * UI)
    waves = {"ph0_rises": waves["ph0_rises"][1:], "ph90_rises": waves["ph90_rises"][1:],
             "ph180_rises": waves["ph180_rises"], "ph270_rises": waves["ph270_rises"]}
    t, line, arm, phases = start_waves(**waves)
    found = strobe.start_figures(t, line, arm, phases, VDD, TOGGLE)
    assert found["starts_on_ph0"] == 0
    assert found["start_delay_ps"] == pytest.approx(45, abs=0.5)


def test_start_without_arm_or_toggles_fails():
    t, line, arm, phases = start_waves(**running(FIRST_RISE + DIVIDER))
    with pytest.raises(strobe.StrobeError, match="arm never rises"):
        strobe.start_figures(t, line, np.zeros_like(t), phases, VDD, TOGGLE)
    with pytest.raises(strobe.StrobeError, match="never rises after"):
        strobe.start_figures(t, np.full_like(t, -0.3), arm, phases, VDD, TOGGLE)
    with pytest.raises(strobe.StrobeError, match="after the first toggling rise"):
        strobe.start_figures(t, line, ramp_wave(t, [FIRST_RISE + UI], [], 0, VDD), phases, VDD, TOGGLE)
    still = {name: np.zeros_like(t) for name in phases}
    with pytest.raises(strobe.StrobeError, match="no phase rises"):
        strobe.start_figures(t, line, arm, still, VDD, TOGGLE)


def test_start_on_garbled_waves_fails():
    t, line, arm, phases = start_waves(**running(FIRST_RISE + DIVIDER))
    line[100] = np.nan
    with pytest.raises(ValueError):
        strobe.start_figures(t, line, arm, phases, VDD, TOGGLE)


def test_start_sources_park_apart_then_preambles():
    t_points, c_points = strobe.start_sources(-0.4e-3)
    assert t_points[0] == (0.0, -0.4e-3) and c_points[0] == (0.0, 0.0)
    t = np.array([p[0] for p in t_points])
    assert np.all(np.diff(t) >= 0)
    dqs_t = lambda x: np.interp(x, t, [p[1] for p in t_points])  # noqa: E731
    dqs_c = lambda x: np.interp(x, [p[0] for p in c_points], [p[1] for p in c_points])  # noqa: E731
    static = strobe.START_ARM + 0.5e-9
    assert dqs_t(static) == 0 and dqs_c(static) == strobe.DRAM_HIGH
    # DQS_t rises first at the toggling preamble, one UI a half period
    assert dqs_t(strobe.START_TOGGLE + UI / 2) == strobe.DRAM_HIGH and dqs_c(strobe.START_TOGGLE + UI / 2) == 0
    assert dqs_t(strobe.START_TOGGLE + 1.5 * UI) == 0
