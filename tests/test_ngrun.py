"""The ngspice runner's strictness."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import ngrun  # noqa: E402

GMIN_DECK = """diode and resistor
.option noopiter
v1 a 0 1
d1 a b diode
r1 b 0 1k
.model diode d
.op
.end
"""


def test_gmin_stepping_fails_the_run(tmp_path):
    (tmp_path / "deck.sp").write_text(GMIN_DECK)
    with pytest.raises(ngrun.SimulationError, match="gmin stepping"):
        ngrun.run("deck.sp", tmp_path)


def test_clean_run_records_its_cpu_seconds(tmp_path):
    (tmp_path / "deck.sp").write_text(GMIN_DECK.replace(".option noopiter\n", ""))
    ngrun.run("deck.sp", tmp_path)
    assert 0 <= ngrun.child_seconds(tmp_path) < 60


def test_failure_lines():
    assert ngrun.failures("Note: Starting source stepping\nend_error_mv = 0.1\nx = 1") == [
        "Note: Starting source stepping"]
    assert ngrun.failures("doAnalyses: TRAN:  Timestep too small; time = 1e-9") != []
    assert ngrun.failures("Warning: Model issue on line 35 :\nunrecognized parameter (version) - ignored") == []


# Breakpoint-free sources

def run_sources(tmp_path, lines, probes):
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(["sources", ".param vdd=0.7", *lines,
                               *[f"r{k} {node} 0 1k" for k, node in enumerate(probes)],
                               ".tran 1p 1200p 0 1p", ".control", "run", "set wr_singlescale",
                               f"wrdata out.txt {' '.join(f'v({node})' for node in probes)}",
                               ".endc", ".end"]) + "\n")
    ngrun.run("deck.sp", tmp_path)
    return np.loadtxt(tmp_path / "out.txt")


def test_pwl_source_follows_its_corners(tmp_path):
    line = ngrun.pwl_source("d", "d", "0", [(0.0, 0), (300e-12, 0), (320e-12, "{1*vdd}"),
                                            (700e-12, "{1*vdd}"), (740e-12, 0.1)])
    assert line.startswith("bd d 0 v = pwl(time, ")
    data = run_sources(tmp_path, [line], ["d"])
    t, v = data[:, 0], data[:, 1]
    assert abs(v[0]) < 1e-9
    assert abs(np.interp(310e-12, t, v) - 0.35) < 0.01
    assert abs(np.interp(500e-12, t, v) - 0.7) < 1e-6
    assert abs(np.interp(720e-12, t, v) - 0.4) < 0.01
    assert abs(v[-1] - 0.1) < 1e-6


def test_clock_source_rises_at_its_delay_each_period(tmp_path):
    line = ngrun.clock_source("ck", "ck", "0", "{vdd}", 625e-12, 20e-12, 500e-12)
    data = run_sources(tmp_path, [line], ["ck"])
    t, v = data[:, 0], data[:, 1]
    rising = [t[k] for k in range(1, len(t)) if v[k - 1] < 0.35 <= v[k]]
    falling = [t[k] for k in range(1, len(t)) if v[k - 1] >= 0.35 > v[k]]
    assert np.allclose(rising, [635e-12, 1135e-12], atol=1.5e-12)
    assert np.allclose(falling, [885e-12], atol=1.5e-12)
    assert np.max(np.abs(v[t < 620e-12])) < 1e-9


def test_a_constant_source_is_a_plain_source():
    assert ngrun.pwl_source("c", "c", "0", [(0.0, "{1*vdd}")]) == "vc c 0 {1*vdd}"
    assert ngrun.pwl_source("c", "c", "0", [(0.0, 1)], "vdd") == "vc c 0 {1*vdd}"


def test_scaled_levels_are_fractions_of_their_parameter():
    line = ngrun.pwl_source("d", "d", "0", [(0.0, 0), (20e-12, 1)], "0.4")
    assert line == ("bd d 0 v = pwl(time, -1000000000000.0000p, {0*0.4}, 0.0000p, {0*0.4}, "
                    "20.0000p, {1*0.4}, 1000000000020.0000p, {1*0.4})")


def test_sources_refuse_bad_shapes():
    with pytest.raises(ValueError):
        ngrun.pwl_source("x", "x", "0", [])
    with pytest.raises(ValueError):
        ngrun.pwl_source("x", "x", "0", [(0.0, 0), (1e-12, 1), (1e-12, 0)])
    with pytest.raises(ValueError):
        ngrun.clock_source("x", "x", "0", 1, 0, 300e-12, 500e-12)


# Cells a deck instantiates

def write_cells(folder, cells):
    (folder / "cells").mkdir()
    for name, text in cells.items():
        (folder / "cells" / f"{name}.sp").write_text(text)


CELLS = {
    "parent": "* parent\n.subckt parent a b vdd vss\nXleft a m vdd vss leaf\nXright m b vdd vss\n"
              "+ middle gain=2\nXinner m vss stage\n.subckt stage p n\nRs p n 1k\n.ends stage\n"
              ".ends parent\n",
    "middle": ".subckt middle a b vdd vss gain=1\nXdeep a b vss leaf legs={gain}\n.ends middle\n",
    "leaf": ".subckt leaf a b vdd vss legs=1\nRleaf a b {1k/legs}\n.ends leaf\n",
}


def test_instantiated_joins_continuations_and_skips_parameters():
    lines = ["title", "* Xcomment a b parent", "Xone a b", "+ c Parent scale=0.0625 rch=3",
             "xtwo c d leaf legs=16", "Xthree e f", "+ parent", ".subckt inner p n", "Rx p n 1", ".ends"]
    assert ngrun.instantiated(lines) == ["parent", "leaf"]


def test_cells_used_puts_children_ahead_of_their_parent(tmp_path, monkeypatch):
    write_cells(tmp_path, CELLS)
    monkeypatch.setattr(ngrun, "ROOT", tmp_path)
    deck = ["parent testbench", "Vdd vdd 0 0.7", "Xdut in out vdd 0", "+ parent", "Xload out 0 vdd 0 leaf legs=2"]
    # stage is a subcircuit inside parent.sp, not a cell, so it is left out
    assert ngrun.cells_used(deck) == ["leaf", "middle", "parent"]
    assert ngrun.cells_used(["Xm a b vdd 0 middle gain=3"]) == ["leaf", "middle"]


def test_a_deck_that_instantiates_nothing(tmp_path, monkeypatch):
    write_cells(tmp_path, CELLS)
    monkeypatch.setattr(ngrun, "ROOT", tmp_path)
    deck = ["resistor testbench", "V1 a 0 1", "R1 a 0 1k", "* Xdut a 0 parent", ".op", ".end"]
    assert ngrun.instantiated(deck) == []
    assert ngrun.cells_used(deck) == []


def test_cells_used_on_the_project_cells():
    assert ngrun.cells_used(["Xdrv g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 pad vddq 0 txdrv"]) == ["txout", "pdleg", "txdrv"]


# Parameters a deck asks the runner for

PARAM_DECK = ["* ngrun params: cload=250f zq=64", "* ngrun params tt: zq=62", "* ngrun params ss: zq=82 vpu0=0.57",
              "* ngrun params ssx: zq=1", ".param tw=4n", "* an ordinary comment: zq=0"]


def test_deck_params_by_corner():
    assert ngrun.deck_params(PARAM_DECK, "tt") == {"cload": "250f", "zq": "62"}
    assert ngrun.deck_params(PARAM_DECK, "ss") == {"cload": "250f", "zq": "82", "vpu0": "0.57"}
    assert ngrun.deck_params(PARAM_DECK, "ff") == {"cload": "250f", "zq": "64"}
    assert ngrun.deck_params(["V1 a 0 1", "* params: zq=1"], "tt") == {}


def test_deck_params_refuse_a_word_without_a_value():
    with pytest.raises(ValueError, match="zq"):
        ngrun.deck_params(["* ngrun params tt: zq"], "tt")
    with pytest.raises(ValueError):
        ngrun.deck_params(["* ngrun params: =62"], "ff")
