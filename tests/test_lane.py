"""Short tests of the lane's deck, timeline and measurements."""
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import lanedeck  # noqa: E402
import lanemeas  # noqa: E402
import model  # noqa: E402

UI = lanedeck.UI
CODES = {"zq": 62, "vref": 25, "strobe": 66}


def clock(phase, cycles=40, step=1e-12):
    """A square wave of period 2 UI whose edges sit at phase (mod UI)."""
    t = np.arange(0, cycles * UI, step)
    v = np.where(((t - phase) % (2 * UI)) < UI, 1.0, -1.0)
    return t, v


def source_corners(deck, name, supply="vdd"):
    """(time, level) corners of a bench source in a deck, level as a fraction of supply.

    A behavioural source gives the corners of its pwl(time, ...), a constant one a single corner
    at zero. Flat ends outside the run are left out."""
    line = next(line for line in deck.splitlines() if line.split(" ")[0] in (f"b{name}", f"v{name}"))
    if line.startswith("b"):
        body = re.fullmatch(rf"b{name} \S+ 0 v = pwl\(time, (.*)\)", line).group(1).split(", ")
        pairs = list(zip(body[::2], body[1::2]))
    elif "pwl(" in line:
        body = re.fullmatch(rf"v{name} \S+ 0 pwl\((.*)\)", line).group(1).split()
        pairs = list(zip(body[::2], body[1::2]))
    else:
        pairs = [("0p", line.split()[3])]
    corners = []
    for time, level in pairs:
        fraction = re.fullmatch(r"\{([\d.]+)\*" + re.escape(supply) + r"\}", level).group(1)
        corners.append((float(time.removesuffix("p")) * 1e-12, float(fraction)))
    return [(t, level) for t, level in corners if 0 <= t < 1e-6]


def level_at(corners, t):
    times, levels = zip(*corners)
    return float(np.interp(t, times, levels))


def transitions(corners):
    """Times at which a corner list starts to change level, with the new level."""
    return [(t0, b) for (t0, a), (_, b) in zip(corners, corners[1:]) if a != b]


def lane_deck(max_step=1e-12):
    return lanedeck.deck(CODES, ["header.sp"], {"xs.vpu": 0.58}, max_step)


# measurement helpers

def test_centre_phase_known_edges():
    t, v = clock(30e-12)
    assert lanemeas.centre_phase(t, v, 0.0, 0, t[-1]) * 1e12 == pytest.approx(30.0, abs=1.0)


def test_centre_phase_wraps_near_zero():
    t, v = clock(123e-12)
    assert lanemeas.centre_phase(t, v, 0.0, 0, t[-1]) * 1e12 == pytest.approx(123.0, abs=1.0)


def test_centre_phase_too_few_crossings_fails():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(ValueError):
        lanemeas.centre_phase(t, np.sin(2 * np.pi * t / 1e-9), 0.0, 0, 1e-9)


def test_printed_values_known_answer():
    text = "Circuit: x\naperture_rise_ps = 13.8686\n  vpu = 5.8e-01\nTransient iterations = 12\nvpu: 3 = x\n"
    values = lanemeas.printed_values(text, ["aperture_rise_ps", "Transient iterations"])
    assert values == {"aperture_rise_ps": 13.8686, "vpu": 0.58, "Transient iterations": 12}


def test_printed_values_missing_name_fails():
    with pytest.raises(model.ModelError, match="not printed"):
        lanemeas.printed_values("vpu = 0.5\n", ["time_points"])


def test_printed_values_garbled_number_fails():
    with pytest.raises(model.ModelError, match="cannot read"):
        lanemeas.printed_values("time_points = 4x12\n", ["time_points"])


def test_parameter_known_answer(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# corner tt\nui 1 125e-12\nsampler_aperture 4 13e-12 14e-12 15e-12 16e-12\n")
    assert lanemeas.parameter(path, "sampler_aperture", 4) == [13e-12, 14e-12, 15e-12, 16e-12]


@pytest.mark.parametrize("line", ["sampler_aperture 4 13e-12 14e-12 15e-12",
                                  "sampler_aperture 4 13e-12 14e-12 15e-12 1x6e-12",
                                  "sampler_aperture four 1 2 3 4",
                                  "sampler_aperture 3 13e-12 14e-12 15e-12",
                                  "# sampler_aperture 4 1 2 3 4"])
def test_parameter_garbled_fails(tmp_path, line):
    path = tmp_path / "params.txt"
    path.write_text(f"ui 1 125e-12\n{line}\n")
    with pytest.raises(ValueError):
        lanemeas.parameter(path, "sampler_aperture", 4)


def test_last_rows_known_answer(tmp_path):
    path = tmp_path / "idle.txt"
    path.write_text("time vpu time vref\n0 0.1 0 0.05\n5e-08 0.5 5e-08 0.08\n1e-07 0.58 1e-07 0.0845\n")
    names, rows = lanemeas.last_rows(path)
    assert names == ["time", "vpu", "time", "vref"]
    assert rows == [[5e-08, 0.5, 5e-08, 0.08], [1e-07, 0.58, 1e-07, 0.0845]]


@pytest.mark.parametrize("body", ["0 0.1 0\n1 0.2 1 0.3\n", "0 0.1 0 0.05\n1 nan 1 0.3\n", "", "0 0.1 0 0.05\n"])
def test_last_rows_garbled_fails(tmp_path, body):
    path = tmp_path / "idle.txt"
    path.write_text("time vpu time vref\n" + body)
    with pytest.raises(ValueError):
        lanemeas.last_rows(path)


def test_idle_state_keeps_replica_and_ladder_nodes():
    names = ["time", "vpu", "xrep.vrep", "xvref.t3", "n.xrep.m1#t", "vdd", "xrep.vrep"]
    rows = [[5.5e-7, 0.58, 0.2, 0.1, 0.3, 0.7, 0.2], [6e-7, 0.58002, 0.2, 0.1, 0.3, 0.7, 0.2]]
    assert lanedeck.idle_state(names, rows) == {"xs.vpu": 0.58002, "xs.xrep.vrep": 0.2, "xs.xvref.t3": 0.1}


def test_idle_state_that_still_moves_fails():
    names = ["time", "vpu", "vref_oh"]
    with pytest.raises(ValueError, match="vref_oh still moves"):
        lanedeck.idle_state(names, [[0, 0.58, 0.1990], [5e-8, 0.58, 0.2000]])


def test_idle_state_without_vpu_fails():
    with pytest.raises(ValueError, match="no VPU"):
        lanedeck.idle_state(["time", "vref"], [[0, 0.1], [1, 0.1]])


def test_received_bits_read_before_each_rclk_edge():
    t = np.arange(0, 4e-9, 1e-12)
    rclk = np.where((t % 1e-9) >= 0.5e-9, 0.7, 0.0)
    words = [np.where(t < 1.6e-9, 0.7 * (k % 2), 0.7 * ((k + 1) % 2)) for k in range(8)]
    bits, count = lanemeas.received_bits(t, rclk, words, 0.7, 0.0, 3e-9)
    assert count == 3
    assert bits == [0, 1, 0, 1, 0, 1, 0, 1] * 2 + [1, 0, 1, 0, 1, 0, 1, 0]


def test_disarm_known_answer():
    t = np.arange(0, 10e-9, 1e-12)
    arm_en = np.where((t > 1e-9) & (t < 8.3e-9), 0.7, 0.0)
    rclk = np.where(((t % 1e-9) >= 0.5e-9) & (t < 8.6e-9), 0.7, 0.0)
    arm = np.where((t > 2e-9) & (t < 8.35e-9), 0.7, 0.0)
    figures = lanemeas.disarm(t, arm_en, arm, rclk, 0.7)
    assert figures["rclk_to_arm_en_ps"] == pytest.approx(800, abs=2)
    assert figures["rearmed"] == 0
    again = np.where(t > 9e-9, 0.7, arm)
    assert lanemeas.disarm(t, arm_en, again, rclk, 0.7)["rearmed"] == 1


def test_disarm_without_a_fall_fails():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(ValueError, match="never falls"):
        lanemeas.disarm(t, np.full_like(t, 0.7), t * 0, t * 0, 0.7)


def test_phase_spacings_known_and_uneven():
    start = np.arange(10) * 4 * UI
    rising = [start, start + 120e-12, start + 250e-12, start + 380e-12]
    spacings = np.array(lanemeas.phase_spacings(rising)) * 1e12
    assert spacings == pytest.approx([120, 130, 130, 120], abs=1e-6)


def test_phase_spacings_without_a_later_edge_fails():
    with pytest.raises(ValueError):
        lanemeas.phase_spacings([np.array([1e-9]), np.array([0.5e-9]), np.array([2e-9]), np.array([3e-9])])


def test_energy_of_constant_currents():
    t = np.linspace(0, 40e-9, 4001)
    data = {"time": t, "i(vsup_vdd)": np.full_like(t, -1e-3), "i(vsup_vddq)": np.full_like(t, -2e-3)}
    figures = lanemeas.measure_energy(data, 0.7, 0.5, 1e-9, 1e-9 + lanedeck.READ_COMPARED * UI, 20e-9)
    # 0.7 mW + 1.0 mW over one UI a bit
    assert figures["read_energy_pj_per_bit"] == pytest.approx(1.7e-3 * UI * 1e12)
    assert figures["write_energy_pj_per_bit"] == pytest.approx(1.7e-3 * UI * 1e12)


@pytest.mark.parametrize("model, expected", [(66.0, 10.0), (54.0, 10.0), (60.0, 0.0)])
def test_model_error_write_eye_either_side(model, expected):
    compared = lanemeas.model_errors({"write_eye_height_mv": 60.0}, {"model_write_eye_mv": model})
    assert compared == {"write_eye_model_error_pct": pytest.approx(expected)}


def test_model_error_uses_the_transistor_figure_as_reference():
    compared = lanemeas.model_errors({"read_strobe_margin_ps": 40.0}, {"model_read_strobe_margin_ps": 20.0})
    assert compared["read_margin_model_error_pct"] == pytest.approx(50.0)
    swapped = lanemeas.model_errors({"read_strobe_margin_ps": 20.0}, {"model_read_strobe_margin_ps": 40.0})
    assert swapped["read_margin_model_error_pct"] == pytest.approx(100.0)


def test_model_error_missing_or_closed_gives_no_figure():
    model = {"model_write_eye_mv": 60.0, "model_read_strobe_margin_ps": 30.0}
    assert lanemeas.model_errors({}, model) == {}
    assert lanemeas.model_errors({"write_eye_height_mv": -5.0, "read_strobe_margin_ps": 0.0}, model) == {}
    assert lanemeas.model_errors({"write_eye_height_mv": 60.0}, {}) == {}


# timeline and deck

def test_strobe_count_known_answer():
    # 8 words fill 16 bytes, a bit-slip of up to 7 bits needs one more, and the deserialiser's
    # first two rclk edges come before its first byte
    assert lanedeck.strobe_bytes(8) == 19
    assert lanedeck.strobe_bytes(lanedeck.READ_WORDS) == 21
    # data bit 0 comes 19 bits into the deserialised stream
    assert lanedeck.strobe_bytes(lanedeck.READ_WORDS) * 8 >= 19 + lanedeck.READ_COMPARED


def test_read_compares_every_data_bit_from_bit_0():
    timeline = lanedeck.Timeline()
    launches = timeline.read_launches()
    assert len(launches) == lanedeck.READ_COMPARED == 128
    assert launches[0] == pytest.approx(timeline.read_data + lanedeck.DRAM_EDGE / 2)
    assert np.diff(launches) == pytest.approx(np.full(127, UI))
    # DQS and data run on for 16 UI or more after the last compared bit
    last_end = launches[-1] - lanedeck.DRAM_EDGE / 2 + UI
    assert timeline.read_end - last_end >= lanedeck.POSTAMBLE_BITS * UI


def test_timeline_write_first_and_read_enabled_during_it():
    timeline = lanedeck.Timeline().check()
    assert timeline.word_launch < timeline.read_enable < timeline.write_stop
    assert timeline.preamble - timeline.read_enable == pytest.approx(12e-9)
    assert timeline.write_stop <= timeline.preamble < timeline.toggle_start < timeline.read_data


def test_timeline_arm_falls_after_the_count_and_before_the_strobe_stops():
    timeline = lanedeck.Timeline()
    count_end = timeline.toggle_start + lanedeck.strobe_bytes(lanedeck.READ_WORDS) * 1e-9
    assert count_end <= timeline.arm_end < timeline.stop
    assert timeline.read_launches()[-1] + UI < count_end
    # the count's last rclk edge rises on toggle edge 8 (count - 1), which DQS still sends
    toggle_edges = lanedeck.PREAMBLE_BITS + lanedeck.READ_BITS + lanedeck.POSTAMBLE_BITS
    assert 8 * (lanedeck.strobe_bytes(lanedeck.READ_WORDS) - 1) < toggle_edges
    assert timeline.stop - timeline.arm_end >= 0.2e-9


def test_timeline_with_a_short_read_lead_fails():
    with pytest.raises(ValueError, match="rd_en"):
        lanedeck.Timeline(read_lead_time=10e-9).check()


def test_timeline_out_of_order_fails():
    with pytest.raises(ValueError, match="not before"):
        lanedeck.Timeline(write_start=0.5e-9).check()
    with pytest.raises(ValueError, match="arm_en falls"):
        lanedeck.Timeline(arm_lag=3e-9).check()
    with pytest.raises(ValueError, match="arm_en falls"):
        lanedeck.Timeline(arm_lag=-0.1e-9).check()


def test_deck_sources_follow_the_timeline():
    timeline = lanedeck.Timeline()
    deck = lane_deck()
    edge = lanedeck.BENCH_EDGE
    assert transitions(source_corners(deck, "lg_wr_en")) == [
        pytest.approx((timeline.write_start, 1)), pytest.approx((timeline.turnaround, 0))]
    assert transitions(source_corners(deck, "lg_odt_en")) == [pytest.approx((timeline.turnaround, 1))]
    assert transitions(source_corners(deck, "lg_rd_en")) == [pytest.approx((timeline.read_enable, 1))]
    assert transitions(source_corners(deck, "lg_arm_en")) == [
        pytest.approx((timeline.preamble, 1)), pytest.approx((timeline.arm_end, 0))]
    assert source_corners(deck, "lg_arm_en")[-1] == pytest.approx((timeline.arm_end + edge, 0))


def test_deck_code_bits_lsb_first():
    deck = lane_deck()
    levels = {port: source_corners(deck, f"lg_{port}")[0][1] for port, _ in lanedeck.code_bits(CODES)}
    assert [levels[f"zq{k}"] for k in range(7)] == [0, 1, 1, 1, 1, 1, 0]
    assert [levels[f"vc{k}"] for k in range(6)] == [1, 0, 0, 1, 1, 0]
    assert [levels[f"sc{k}"] for k in range(7)] == [0, 1, 0, 0, 0, 0, 1]


def test_code_out_of_range_fails():
    with pytest.raises(ValueError):
        lanedeck.code_bits({"zq": 128, "vref": 0, "strobe": 0})
    with pytest.raises(ValueError):
        lanedeck.code_bits({"zq": 0, "vref": -1, "strobe": 0})


def test_deck_slice_ports_and_maximum_step():
    deck = lane_deck(2e-12)
    instance = next(line for line in deck.splitlines() if line.startswith("xs "))
    assert " rd_en pwr_en arm_en zq0 " in instance
    assert len(instance.split()) == 62
    stop = lanedeck.Timeline().stop
    assert f".tran 1p {stop * 1e12:.0f}p 0 2p uic" in deck
    assert ".ic v(xs.vpu)=0.58" in deck


@pytest.mark.parametrize("step", [0, -1e-12, 20e-12])
def test_deck_with_a_bad_step_fails(step):
    with pytest.raises(ValueError):
        lane_deck(step)


def test_deck_integration_method():
    gear = lanedeck.deck(CODES, ["header.sp"], {"xs.vpu": 0.58}, 1e-12, method="gear")
    assert ".options klu method=gear maxord=2\n" in gear
    trap = lanedeck.deck(CODES, ["header.sp"], {"xs.vpu": 0.58}, 4e-12, "reltol=2e-3")
    assert ".options klu method=trap reltol=2e-3\n" in trap
    assert "maxord" not in trap
    assert f".tran 1p {lanedeck.Timeline().stop * 1e12:.0f}p 0 4p uic" in trap


@pytest.mark.parametrize("option", [["--method", "trap"], ["--max-step-ps", "4"], ["--tolerances", "reltol=1e-3"]])
def test_reference_with_its_own_step_or_method_fails(option, tmp_path):
    import subprocess
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "lane.py"), "--reference", *option,
                             "--run", str(tmp_path / "run")], capture_output=True, text=True)
    assert result.returncode == 2
    assert "--reference sets its own step and method" in result.stderr
    assert not (tmp_path / "run").exists()


def test_deck_with_an_unknown_method_fails():
    with pytest.raises(ValueError, match="euler"):
        lanedeck.deck(CODES, ["header.sp"], {"xs.vpu": 0.58}, 2e-12, method="euler")


def test_dram_strobe_static_then_toggling():
    deck = lane_deck()
    timeline = lanedeck.Timeline()
    corners = source_corners(deck, "dram_dqsc", "0.4")
    assert transitions(corners)[:3] == [pytest.approx((timeline.preamble, 1)),
                                        pytest.approx((timeline.toggle_start, 0)),
                                        pytest.approx((timeline.toggle_start + UI, 1))]
    true = source_corners(deck, "dram_dqst", "0.4")
    assert transitions(true)[:2] == [pytest.approx((timeline.toggle_start, 1)),
                                     pytest.approx((timeline.toggle_start + UI, 0))]
    assert [level_at(true, timeline.read_end - 1.5 * UI), level_at(corners, timeline.read_end - 1.5 * UI)] == [1, 0]
    assert [level_at(true, timeline.read_end - 0.5 * UI), level_at(corners, timeline.read_end - 0.5 * UI)] == [0, 1]
    assert level_at(corners, timeline.read_end + lanedeck.DRAM_EDGE) == 0


# bench sources

def test_only_the_supplies_and_the_strobe_pair_set_breakpoints():
    deck = lane_deck()
    sources = [line for line in deck.splitlines() if re.match(r"[vbi]\w* ", line, re.I)]
    stepped = [line.split()[0] for line in sources if re.search(r"\b(pwl|pulse|sin|exp|sffm|am)\s*\(", line, re.I)
               and not line.startswith("b")]
    assert stepped == ["vsup_vdd", "vsup_vddq", "vdram_dqst", "vdram_dqsc"]
    behavioural = {line.split()[0] for line in sources if line.startswith("b")}
    assert {f"bph_ck{phase}" for phase in (0, 90, 180, 270)} <= behavioural
    assert {f"blg_d{k}" for k in range(8)} <= behavioural
    assert {"bdram_dq", "bagn_a1", "bagf_a1", "bagn_a2", "bagf_a2"} <= behavioural
    assert "vlg_pwr_en pwr_en_s 0 {1*vdd}" in deck.splitlines()


def test_bench_phases_a_quarter_period_apart():
    deck = lane_deck()
    stop = lanedeck.Timeline().stop
    for k, phase in enumerate((0, 90, 180, 270)):
        corners = source_corners(deck, f"ph_ck{phase}")
        rises = [t for t, level in transitions(corners) if level == 1]
        falls = [t for t, level in transitions(corners) if level == 0]
        assert rises[:2] == pytest.approx([k * UI, k * UI + 4 * UI])
        assert falls[0] == pytest.approx(k * UI + 2 * UI)
        assert rises[-1] + 4 * UI > stop
        assert level_at(corners, k * UI + 10e-12) == pytest.approx(0.5)
        assert level_at(corners, k * UI + UI) == 1
        assert level_at(corners, k * UI + 3 * UI) == 0
        assert level_at(corners, k * UI + 2 * UI + 10e-12) == pytest.approx(0.5)
    # held low before the first edge, as a PULSE source would be
    assert level_at(source_corners(deck, "ph_ck180"), 10e-12) == 0
    assert level_at(source_corners(deck, "ph_ck270"), 100e-12) == 0
    assert [line for line in deck.splitlines() if line.startswith("rph_ck90 ")] == ["rph_ck90 ck90_s ck90 100"]


def test_write_words_change_between_word_clock_edges():
    deck = lane_deck()
    timeline = lanedeck.Timeline()
    bits = lanedeck.write_bits()
    assert bits[:8] == [1, 1, 1, 0, 1, 0, 1, 0]
    for index in range(8):
        corners = source_corners(deck, f"lg_d{index}")
        levels = [level_at(corners, timeline.word_launch + (word + 0.5) * lanedeck.WORD)
                  for word in range(lanedeck.WRITE_WORDS)]
        assert levels == [bits[word * 8 + index] for word in range(lanedeck.WRITE_WORDS)]
        assert all(abs((t - timeline.word_launch) / lanedeck.WORD - round((t - timeline.word_launch) / lanedeck.WORD))
                   < 1e-6 for t, _ in transitions(corners))
        assert level_at(corners, timeline.word_launch - 1e-12) == 0
    assert [line for line in deck.splitlines() if line.startswith("rlg_d3 ")] == ["rlg_d3 d3_s d3 200"]


def test_dram_data_holds_each_bit_for_one_interval():
    deck = lane_deck()
    timeline = lanedeck.Timeline()
    corners = source_corners(deck, "dram_dq", "0.4")
    bits = lanedeck.read_bits()
    assert [level_at(corners, timeline.read_data + (k + 0.5) * UI) for k in range(len(bits))] == bits
    first = bits.index(1)
    assert transitions(corners)[0] == pytest.approx((timeline.read_data + first * UI, 1))
    assert level_at(corners, timeline.read_data + first * UI + lanedeck.DRAM_EDGE / 2) == pytest.approx(0.5)
    assert level_at(corners, timeline.read_end + lanedeck.DRAM_EDGE) == 0


def test_aggressors_run_with_the_write_and_the_read():
    deck = lane_deck()
    timeline = lanedeck.Timeline()
    for name, offset in (("a1", 37), ("a2", 83)):
        near = source_corners(deck, f"agn_{name}", "0.4")
        bits = lanedeck.aggressor_bits(offset, lanedeck.WRITE_WORDS * 8)
        start = timeline.word_launch + timeline.write_latency
        assert [level_at(near, start + (k + 0.5) * UI) for k in range(len(bits))] == bits
        assert level_at(near, start - 1e-12) == 0
        assert level_at(near, timeline.write_stop + lanedeck.DRAM_EDGE) == 0
        far = source_corners(deck, f"agf_{name}", "0.4")
        assert transitions(far)[0][0] >= timeline.read_data - 1e-15
        assert level_at(far, timeline.read_end + lanedeck.DRAM_EDGE) == 0


def test_steps_hold_between_changes():
    points = lanedeck.steps(0, [(1e-9, 1), (2e-9, 1), (3e-9, 0)], 20e-12)
    assert points == [(0.0, 0), (1e-9, 0), (1e-9 + 20e-12, 1), (3e-9, 1), (3e-9 + 20e-12, 0)]


# runner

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


# codes from training

def fake_training(monkeypatch, figures):
    import types
    module = types.ModuleType("model")
    module.train = lambda corner, header, netlist, folder: dict(figures)
    monkeypatch.setitem(sys.modules, "model", module)


TRAINED = {"zq_code": 62.0, "zq_code_a": 62.0, "zq_code_b": 62.0, "vref_code0": 29.0, "strobe_code0": 53.0,
           "vref_code1": 28.0, "strobe_code1": 53.0, "bitslip0": 5.0, "bitslip1": 2.0, "model_write_eye_mv": 103.75,
           "model_read_strobe_margin_ps": 51.9, "training_status": 2.0, "params": pathlib.Path("/x/params.txt")}


def test_trained_codes_take_byte_0(monkeypatch):
    import lane
    fake_training(monkeypatch, TRAINED)
    codes, model = lane.trained_codes("tt", "header.sp", None, pathlib.Path("train"))
    assert codes == {"zq": 62, "vref": 29, "strobe": 53, "bitslip": 5}
    assert model["params"] == "/x/params.txt"
    assert model["model_write_eye_mv"] == 103.75


@pytest.mark.parametrize("name", ["zq_code", "vref_code0", "strobe_code0", "bitslip0", "model_write_eye_mv",
                                  "model_read_strobe_margin_ps"])
def test_training_without_a_figure_fails(monkeypatch, name):
    import lane
    fake_training(monkeypatch, {key: value for key, value in TRAINED.items() if key != name})
    with pytest.raises(ValueError, match=name):
        lane.trained_codes("tt", "header.sp", None, pathlib.Path("train"))


@pytest.mark.parametrize("word, flags, clipped", [
    (0x2, ["DONE"], 0),
    (0x802, ["DONE", "STROBE_CLIPPED byte 0"], 1),
    (0x1002, ["DONE", "STROBE_CLIPPED byte 1"], 1),
    (0x1802, ["DONE", "STROBE_CLIPPED byte 0", "STROBE_CLIPPED byte 1"], 1),
])
def test_training_status_names_and_clipped(word, flags, clipped):
    import lane
    assert lane.training_status(dict(TRAINED, training_status=float(word))) == (flags, clipped)


@pytest.mark.parametrize("word, message", [(0.0, "DONE clear"), (0x402, "RECENTRE_FAIL"), (0x3, "BUSY"),
                                           (0x102, "VREF_FAIL byte 1"), (0x4002, "unused bit 14"),
                                           (2.5, "whole number"), (None, "no training_status")])
def test_training_status_refuses_failures_and_garble(word, message):
    import lane
    trained = {key: value for key, value in TRAINED.items() if key != "training_status"}
    if word is not None:
        trained["training_status"] = word
    with pytest.raises(ValueError, match=message):
        lane.training_status(trained)


# compared bits at the slice

BITS = lanedeck.read_bits()[:lanedeck.READ_COMPARED]
LAUNCH = 10e-9 + lanedeck.DRAM_EDGE / 2 + UI * np.arange(lanedeck.READ_COMPARED)
PATH = 250e-12


def read_stream(late_rise=0.0, early_fall=0.0, first=8, glitches=()):
    """Sampler inputs for the compared bits, +-0.2 V with 10 ps edges PATH after their DRAM edges.

    Among the first bits the rising edges come late_rise late and the falling ones early_fall
    early. The line is low before bit 0 and after the last bit; each glitch is a pulse of 20 ps
    through zero centred at the given time."""
    t = np.arange(9e-9, LAUNCH[-1] + 3e-9, 1e-12)
    v = np.full_like(t, -0.2)
    level = 0
    for k, bit in enumerate(list(BITS) + [0]):
        if bit == level:
            continue
        when = (LAUNCH[k] if k < len(BITS) else LAUNCH[-1] + UI) + PATH
        if k < first:
            when += late_rise if bit else -early_fall
        ramp = np.clip((t - when) / 10e-12 + 0.5, 0, 1)
        v += 0.4 * ramp if bit else -0.4 * ramp
        level = bit
    for centre in glitches:
        v += 0.4 * ((t > centre - 10e-12) & (t < centre + 10e-12))
    return t, v


def mid_bit_instants(sampler, lead=4, trail=16):
    """Instants of one sampler in the middle of every fourth bit at the slice, the lead and trail
    firings included."""
    bits = np.arange(sampler - lead, lanedeck.READ_COMPARED + trail, 4)
    return LAUNCH[0] + PATH + (bits + 0.5) * UI


def margins_ps(t, v):
    start, stop, delay = lanemeas.compared_window(t, v, LAUNCH, BITS)
    assert delay == pytest.approx(PATH, abs=0.5e-12)
    return [tuple(np.array(lanemeas.sampler_margins(t, v, mid_bit_instants(k), (start, stop))) * 1e12)
            for k in range(4)]


def test_compared_window_starts_at_bit_0_at_the_slice():
    t, v = read_stream()
    start, stop, delay = lanemeas.compared_window(t, v, LAUNCH, BITS)
    assert start == pytest.approx(LAUNCH[0] + PATH, abs=0.5e-12)
    assert stop == pytest.approx(LAUNCH[-1] + PATH + UI, abs=0.5e-12)
    assert margins_ps(t, v) == [pytest.approx((62.5, 62.5), abs=0.1)] * 4


# A glitch between the DRAM's bit 0 and the slice's, and one in the trail, sit beside lead and
# trail instants, which the compared bits leave out.
GLITCHES = (LAUNCH[0] + PATH - 1.5 * UI + 15e-12, LAUNCH[-1] + PATH + 2.5 * UI - 15e-12)


def test_late_first_rising_edge_sets_the_left_margin():
    t, v = read_stream(late_rise=20e-12, glitches=GLITCHES)
    # bit 6 is the burst's first 1, sampled by the third sampler
    assert BITS[:7] == [0, 0, 0, 0, 0, 0, 1]
    margins = margins_ps(t, v)
    assert margins[2] == pytest.approx((42.5, 62.5), abs=0.1)
    assert margins[0] == margins[1] == margins[3] == pytest.approx((62.5, 62.5), abs=0.1)
    # the instants from the DRAM's bit 0 on, as the margin took them before, meet the glitches
    for sampler in (1, 2):
        later = mid_bit_instants(sampler)
        assert min(lanemeas.strobe.margins(t, v, later[later > LAUNCH[0]], UI)) < 10e-12


def test_early_first_falling_edge_sets_the_right_margin():
    t, v = read_stream(early_fall=20e-12, glitches=GLITCHES)
    margins = margins_ps(t, v)
    assert margins[2] == pytest.approx((62.5, 42.5), abs=0.1)
    assert margins[0] == margins[1] == margins[3] == pytest.approx((62.5, 62.5), abs=0.1)


def test_path_delay_follows_the_median_edge():
    t, v = read_stream(late_rise=10e-12, first=lanedeck.READ_COMPARED)
    # every rising edge 10 ps late and none of the falling ones
    levels = np.diff([0] + BITS)
    expected = np.median(np.where(levels[levels != 0] > 0, PATH + 10e-12, PATH))
    assert lanemeas.dq_path_delay(t, v, LAUNCH, BITS) == pytest.approx(expected, abs=0.5e-12)


@pytest.mark.parametrize("garble", ["flat", "unrelated", "nan", "short"])
def test_garbled_sampler_inputs_fail(garble):
    t, v = read_stream()
    if garble == "flat":
        v = np.full_like(t, -0.2)
    elif garble == "unrelated":
        v = np.sin(2 * np.pi * t / (3.3 * UI))
    elif garble == "nan":
        v[len(v) // 2] = np.nan
    else:
        t, v = t[t < LAUNCH[20]], v[t < LAUNCH[20]]
    with pytest.raises(ValueError):
        lanemeas.compared_window(t, v, LAUNCH, BITS)


def test_no_instant_inside_the_compared_bits_fails():
    t, v = read_stream()
    start, stop, _ = lanemeas.compared_window(t, v, LAUNCH, BITS)
    with pytest.raises(ValueError, match="no strobe instant"):
        lanemeas.sampler_margins(t, v, [start - 10e-12, stop + 10e-12], (start, stop))


def stream(bitslip, bits=None, length=lanedeck.strobe_bytes(lanedeck.READ_WORDS) * 8):
    """A deserialised stream with the read bits placed as the gear frames them at bitslip, stale
    bytes of ones ahead of them."""
    bits = lanedeck.read_bits() if bits is None else bits
    head = [1] * (16 + bitslip)
    return (head + list(bits))[:length]


def test_data_bit0_known_answer():
    assert lanedeck.data_bit0(3) == 19
    assert lanedeck.data_bit0(0) == 16
    assert lanedeck.data_bit0(7) == 23


@pytest.mark.parametrize("bitslip", [-1, 8, 3.0, True, None])
def test_data_bit0_outside_the_gear_fails(bitslip):
    with pytest.raises(ValueError, match="bit-slip"):
        lanedeck.data_bit0(bitslip)


def test_read_compare_counts_every_compared_bit():
    assert lanemeas.compare_read(stream(3), 3) == (0, lanedeck.READ_COMPARED, 0)
    flipped = list(lanedeck.read_bits())
    flipped[6] ^= 1
    assert lanemeas.compare_read(stream(3, flipped), 3) == (1, lanedeck.READ_COMPARED, 0)


@pytest.mark.parametrize("shift", [2, -2, 1, -1])
def test_read_at_another_lag_fails(shift):
    # framed two bits late (as a stray div4 start) or early: the trained bit-slip reads about
    # half the bits wrong, while the best alignment alone would count none
    received = stream(3 + shift)
    errors, checked, lag = lanemeas.compare_read(received, 3)
    assert checked == lanedeck.READ_COMPARED
    assert errors > 40
    assert lag == shift
    assert lanemeas.compare_read(received, 3 + shift) == (0, lanedeck.READ_COMPARED, 0)


def test_read_compare_with_bits_missing_counts_them_wrong():
    received = stream(3)[:19 + lanedeck.READ_COMPARED - 5]
    errors, checked, lag = lanemeas.compare_read(received, 3)
    assert (errors, checked) == (5, lanedeck.READ_COMPARED - 5)
    assert lanemeas.compare_read([], 3) == (lanedeck.READ_COMPARED, 0, None)


def test_read_compare_garbled_stream_fails():
    received = stream(3)
    received[30] = 2
    with pytest.raises(ValueError, match="other than 0 and 1"):
        lanemeas.compare_read(received, 3)
    with pytest.raises(ValueError, match="other than 0 and 1"):
        lanemeas.compare_read(received[:40], 3)


def test_vref_move_over_the_compared_bits():
    t = np.arange(0, 10e-9, 1e-12)
    # idle at 100 mV, 20 mV lower before it and 4 mV up then 1.4 mV down inside the window
    vref = 0.1 - 0.02 * (t < 1e-9) + 0.004 * ((t > 5e-9) & (t < 6e-9)) - 0.0014 * (t > 7e-9)
    move, swing = lanemeas.vref_move(t, vref, (4e-9, 8e-9), (2e-9, 3e-9))
    assert move == pytest.approx(0.004)
    assert swing == pytest.approx(0.0054)
    move, _ = lanemeas.vref_move(t, 0.1 - 0.0014 * (t > 7e-9), (4e-9, 8e-9), (2e-9, 3e-9))
    assert move == pytest.approx(0.0014)


@pytest.mark.parametrize("window, idle", [((11e-9, 12e-9), (2e-9, 3e-9)), ((4e-9, 8e-9), (-2e-9, -1e-9))])
def test_vref_move_without_samples_fails(window, idle):
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(ValueError):
        lanemeas.vref_move(t, np.full_like(t, 0.1), window, idle)
