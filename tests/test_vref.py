"""The vref bench's measures: settling after code writes, the fitted time constant, the supply
current and rxamp's kick, on signals with known answers."""
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import blockruns  # noqa: E402
import vref  # noqa: E402

GRID = 10e-12


def level(code):
    return 0.025 + code * 0.15 / 63


def settle_run(tau=lambda code: 3e-9, current=0.12e-3, wrong_way=None):
    """vref through the bench's code writes, each a single pole of tau(new code) from where the
    last one left it; wrong_way names a write whose level is taken from the code before it."""
    changes, stop = blockruns.vref_schedule()
    t = np.arange(0, stop + 0.1e-9, GRID)
    v = np.full_like(t, level(changes[0][1]))
    for index, (start, code) in enumerate(changes[1:], 1):
        target = level(changes[index - 1][1] - (code - changes[index - 1][1])) if index == wrong_way else level(code)
        now = t >= start
        held = float(np.interp(start, t, v))
        v[now] = target + (held - target) * np.exp(-(t[now] - start) / tau(code))
    return {"time": t, "v(vref)": v, "i(vsup_vddq)": np.full_like(t, -current)}


def expected_settle(before, after, tau):
    return tau * math.log(abs(level(after) - level(before)) / (0.15 / 63 / 4))


def test_settle_known_answer():
    found = blockruns.parse_vref_settle(settle_run())
    assert found["quarter_step"] == pytest.approx(0.15 / 63 / 4, rel=1e-6)
    assert found["vddq_current"] == pytest.approx(0.12e-3, rel=1e-9)
    assert found["levels"][63] == pytest.approx(0.175, abs=1e-6)
    steps = {(step["from"], step["to"]): step for step in found["steps"]}
    assert set(steps) == {(0, 63), (63, 0), (0, 30), (30, 32), (32, 30), (30, 62), (62, 60), (60, 62)}
    for (before, after), step in steps.items():
        assert step["settle"] == pytest.approx(expected_settle(before, after, 3e-9), abs=2 * GRID)
    # a time constant is fitted on the jumps only
    assert {pair for pair, step in steps.items() if "tau" in step} == {(0, 63), (63, 0), (30, 62)}
    assert steps[(0, 63)]["tau"] == pytest.approx(3e-9, rel=1e-3)


def test_settle_follows_the_time_constant_of_each_code():
    # twice the time constant at the top of the range doubles only the steps that end there
    found = blockruns.parse_vref_settle(settle_run(tau=lambda code: 5e-9 if code >= 60 else 2.5e-9))
    steps = {(step["from"], step["to"]): step for step in found["steps"]}
    # the hold leaves 2 uV of the 5 ns tail, which reads about 20 ps early
    assert steps[(62, 60)]["settle"] == pytest.approx(expected_settle(62, 60, 5e-9), abs=5 * GRID)
    assert steps[(32, 30)]["settle"] == pytest.approx(expected_settle(32, 30, 2.5e-9), abs=2 * GRID)
    assert steps[(0, 63)]["tau"] == pytest.approx(5e-9, rel=1e-3)
    assert steps[(63, 0)]["tau"] == pytest.approx(2.5e-9, rel=1e-3)


def test_settle_fails_on_a_step_the_wrong_way():
    with pytest.raises(blockruns.BlockRunError, match="wrong way"):
        blockruns.parse_vref_settle(settle_run(wrong_way=4))


def test_settle_fails_when_a_hold_ends_unsettled():
    with pytest.raises(blockruns.BlockRunError, match="still moves"):
        blockruns.parse_vref_settle(settle_run(tau=lambda code: 15e-9))


def test_settle_fails_on_missing_or_short_input():
    run = settle_run()
    with pytest.raises(blockruns.BlockRunError, match="i\\(vsup_vddq\\)"):
        blockruns.parse_vref_settle({name: run[name] for name in ("time", "v(vref)")})
    short = run["time"] < 300e-9
    with pytest.raises(blockruns.BlockRunError, match="does not hold"):
        blockruns.parse_vref_settle({name: values[short] for name, values in run.items()})
    flat = dict(run, **{"v(vref)": np.full_like(run["time"], 0.1)})
    with pytest.raises(blockruns.BlockRunError):
        blockruns.parse_vref_settle(flat)


def test_settle_time_and_time_constant_of_a_lone_step():
    t = np.arange(0, 80e-9, GRID)
    v = np.where(t < 10e-9, 0.0, 0.1 * (1 - np.exp(-np.clip(t - 10e-9, 0, None) / 4e-9)))
    assert blockruns.settle_time(t, v, 10e-9, 79e-9, 1e-3) == pytest.approx(4e-9 * math.log(100), abs=GRID)
    assert blockruns.time_constant(t, v, 10e-9, 79e-9) == pytest.approx(4e-9, rel=1e-3)
    # two poles apart from each other are not one
    two = np.where(t < 10e-9, 0.0, 0.1 - 0.07 * np.exp(-np.clip(t - 10e-9, 0, None) / 1e-9)
                   - 0.03 * np.exp(-np.clip(t - 10e-9, 0, None) / 10e-9))
    with pytest.raises(blockruns.BlockRunError, match="single pole"):
        blockruns.time_constant(t, two, 10e-9, 79e-9)


def test_settle_deck_writes_the_schedule():
    deck = blockruns.vref_settle_deck([ROOT / "cells" / "vref.sp"])
    changes, stop = blockruns.vref_schedule()
    assert "xvref c0 c1 c2 c3 c4 c5 vref vref_oh vref_zq vddq 0 vref" in deck
    assert len([line for line in deck.splitlines() if line.startswith("vc")]) == 6
    assert f"tran 10p {(stop + 0.1e-9) * 1e12:.0f}p 0 200p uic" in deck
    # bit 5 rises at the first write (to code 63) and falls at the second (to code 0)
    bit5 = next(line for line in deck.splitlines() if line.startswith("vc5"))
    assert f"{changes[1][0] * 1e12:.4f}p {{0*vdd}}" in bit5 and f"{changes[2][0] * 1e12:.4f}p {{1*vdd}}" in bit5


# rxamp's kick

def kick_run(rise, fall, first=None, drift=0.0, drop=None, vddq=0.5):
    """DQ as the bench sends it, and vref rise (V) above its idle level after each rising edge
    and fall below it after each falling edge; first, when given, after the first rising edge."""
    start, stop = vref.burst_window()
    t = np.arange(start - vref.IDLE_SPAN, stop + 1e-12, 1e-12)
    bits = vref.burst_bits() + [0]
    dq = np.zeros_like(t)
    v = np.full_like(t, 0.1) + drift * (t - t[0]) / (start - t[0])
    rising = 0
    for index, bit in enumerate(bits):
        at = start + index * vref.UI
        previous = bits[index - 1] if index else 0
        if index == drop or bit == previous:
            continue
        later = t >= at
        dq[later] = bit * 0.2 * vddq / 0.5
        if bit:
            rising += 1
        v[later] = 0.1 + drift + (((first if first is not None and rising == 1 else rise)) if bit else -fall)
    return {"time": t, "v(dq)": dq, "v(vref)": v}


def test_kick_known_answer():
    largest, swing, edges = vref.kick(kick_run(0.4e-3, 0.3e-3), 0.5)
    assert largest == pytest.approx(0.4e-3, abs=1e-9)
    assert swing == pytest.approx(0.7e-3, abs=1e-9)
    assert edges == 76


def test_kick_takes_the_first_edge_after_idle_and_moves_down():
    largest, swing, _ = vref.kick(kick_run(0.4e-3, 0.3e-3, first=0.9e-3), 0.5)
    assert largest == pytest.approx(0.9e-3, abs=1e-9)
    assert swing == pytest.approx(1.2e-3, abs=1e-9)
    largest, _, _ = vref.kick(kick_run(0.4e-3, 0.6e-3), 0.5)
    assert largest == pytest.approx(0.6e-3, abs=1e-9)
    # PRBS7 from 0x7F, so the first edge is bit 6
    assert vref.burst_bits()[:7] == [0, 0, 0, 0, 0, 0, 1]


def test_kick_fails_on_a_drifting_idle_or_a_garbled_burst():
    with pytest.raises(vref.VrefBenchError, match="still moves"):
        vref.kick(kick_run(0.4e-3, 0.4e-3, drift=50e-6), 0.5)
    with pytest.raises(vref.VrefBenchError, match="times in the burst"):
        vref.kick(kick_run(0.4e-3, 0.4e-3, drop=6), 0.5)
    run = kick_run(0.4e-3, 0.4e-3)
    with pytest.raises(vref.VrefBenchError, match="v\\(dq\\)"):
        vref.kick({name: run[name] for name in ("time", "v(vref)")}, 0.5)
    late = run["time"] > vref.KICK_IDLE
    with pytest.raises(vref.VrefBenchError, match="covers"):
        vref.kick({name: values[late] for name, values in run.items()}, 0.5)


def test_kick_deck_sends_the_burst_from_idle():
    deck = vref.kick_deck([ROOT / "cells" / "vref.sp", ROOT / "cells" / "rxamp.sp"])
    source = next(line for line in deck.splitlines() if line.startswith("vdq "))
    assert source.startswith("vdq dq_s 0 pwl(0.0000p {0*0.2*vddq/0.5}")
    # the first one of the burst is bit 6, with a 30 ps edge
    first = vref.KICK_IDLE + 6 * vref.UI
    assert f"{first * 1e12:.4f}p {{0*0.2*vddq/0.5}} {(first + 30e-12) * 1e12:.4f}p {{1*0.2*vddq/0.5}}" in source
    assert "xrx dq vref en rxp rxn vdd 0 rxamp" in deck
    assert f"vb_vc0 vc0_s 0 {{{vref.KICK_CODE & 1}*vdd}}" in deck


def test_time_constant_run_returns_the_slowest_jump(tmp_path, monkeypatch):
    def fake_run(folder, name, text):
        where = folder / name
        where.mkdir(parents=True)
        run = settle_run(tau=lambda code: 4e-9 if code >= 60 else 2e-9)
        names = ["time", "v(vref)", "i(vsup_vddq)"]
        rows = np.column_stack([run[name] for name in names])
        np.savetxt(where / "result.txt", rows, header=" ".join(names), comments="")
        return "", 1.0
    monkeypatch.setattr(blockruns, "run_deck", fake_run)
    tau = blockruns.vref_time_constant([ROOT / "cells" / "vref.sp"], tmp_path, log=lambda text: None)
    assert tau == pytest.approx(4e-9, rel=1e-3)


def test_bench_without_its_cells_exits_non_zero(tmp_path):
    import os
    import subprocess
    header = tmp_path / "header.sp"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n.param vddq=0.5\n.param rscale=1\n.param cscale=1\n"
                      ".param cwire=1.5e-16\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(tmp_path / "missing.sp"))
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "vref.py"), "--run", str(tmp_path / "run")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "missing.sp" in result.stderr
    assert "kick_mv" not in result.stdout
