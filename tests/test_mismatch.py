"""Local mismatch drawn per instance in ngspice."""
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import mismatch  # noqa: E402
import ngrun  # noqa: E402

CELL = """* test cell: a one-fin and a hundred-fin device and a resistor
.subckt pair d g vss
Nsmall d g vss vss nmos_lvt l=20n nfin=1 nf=1 $ one fin
Nlarge d g vss vss nmos_lvt l=20n nfin=4 nf=25
Rload d vss {1k*rscale}
.ends pair
.subckt nest d g vss
Xinner d g vss pair
.ends nest
"""
INSTANCES = 300


# Text

def test_device_gets_a_draw_scaled_by_its_size():
    line = mismatch.device_line("N3 d3 g3 vss vss nmos_lvt l=20n nfin=4 nf={2*legs} asej={8*aj} $ 8 fins")
    assert line.endswith("delvtrand={agauss(0,1,1)*0.02/sqrt((4)*(2*legs)*(1))} $ 8 fins")


def test_multiplier_counts():
    line = mismatch.device_line("Nx d g s b pmos_lvt nfin=2 nf=3 m=5")
    assert "sqrt((2)*(3)*(5))" in line


def test_resistor_gets_one_percent():
    assert mismatch.resistor_line("Rb mid d0 {rb/2}") == "Rb mid d0 {(rb/2)*(1+0.01*agauss(0,1,1))}"
    assert mismatch.resistor_line("R1 a b 1k") == "R1 a b {(1k)*(1+0.01*agauss(0,1,1))}"


def test_continued_lines_are_joined():
    lines, devices, _ = mismatch.with_mismatch("N1 d g s b nmos_lvt\n+ nfin=2 nf=2\n")
    assert devices == 1 and "sqrt((2)*(2)*(1))" in lines[0]


@pytest.mark.parametrize("text", ["N1 d g s b nmos_lvt nfin=1 delvtrand=0.01\n",
                                  ".option seed=4\nN1 d g s b nmos_lvt nfin=1\n",
                                  "R1 a b r=1k\n", "R1 a b 1k tc1=0.001\n"])
def test_refuses_what_it_cannot_draw(text):
    with pytest.raises(mismatch.MismatchError):
        mismatch.with_mismatch(text)


@pytest.mark.parametrize("seed", [0, -3, 1.5, "2", True])
def test_refuses_a_bad_seed(tmp_path, seed):
    (tmp_path / "cells.sp").write_text(CELL)
    with pytest.raises(mismatch.MismatchError):
        mismatch.netlist_with_mismatch(tmp_path / "cells.sp", seed, tmp_path / "out.sp")


def test_refuses_a_missing_or_empty_netlist(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no such"):
        mismatch.netlist_with_mismatch(tmp_path / "none.sp", 1, tmp_path / "out.sp")
    (tmp_path / "empty.sp").write_text("* nothing here\n")
    with pytest.raises(mismatch.MismatchError, match="no devices"):
        mismatch.netlist_with_mismatch(tmp_path / "empty.sp", 1, tmp_path / "out.sp")


def test_every_leaf_cell_is_drawn(tmp_path):
    out = mismatch.netlist_with_mismatch(None, 7, tmp_path / "out.sp")
    text = out.read_text()
    assert mismatch.netlist_seed(out) == 7
    devices = [line for line in text.splitlines() if line.startswith(("N", "n"))]
    resistors = [line for line in text.splitlines() if line.startswith(("R", "r"))]
    assert devices and resistors
    assert all("delvtrand={agauss(0,1,1)*0.02/sqrt(" in line for line in devices)
    assert all("*(1+0.01*agauss(0,1,1))}" in line for line in resistors)


def test_ordered_includes_puts_the_seed_first(tmp_path):
    out = mismatch.netlist_with_mismatch(None, 2, tmp_path / "out.sp")
    header = tmp_path / "header.sp"
    assert mismatch.ordered_includes([header, out, tmp_path / "zqcal.sp"], out) == \
        [out.resolve(), header, tmp_path / "zqcal.sp"]
    plain = ROOT / "cells" / "pdleg.sp"
    assert mismatch.ordered_includes([header, plain], plain) == [header, plain]


def test_check_seed():
    mismatch.check_seed("x\nmismatch_seed 5\n", 5)
    with pytest.raises(mismatch.MismatchError, match="used seed 1"):
        mismatch.check_seed("mismatch_seed 1\n", 5)
    with pytest.raises(mismatch.MismatchError, match="0 times"):
        mismatch.check_seed("no echo\n", 5)
    with pytest.raises(mismatch.MismatchError, match="2 times"):
        mismatch.check_seed("mismatch_seed 5\nmismatch_seed 5\n", 5)


# Draws in ngspice

def draws(folder, netlist, header_first=False, nested=False):
    """delvtrand of both devices and the resistor's value in every instance, as ngspice drew them."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(ngrun.corner_header("tt"))
    ngrun.write_spiceinit(folder)
    includes = [folder / "header.sp", netlist]
    if not header_first:
        includes = mismatch.ordered_includes(includes, netlist)
    kind = "nest" if nested else "pair"
    inner = ".xinner" if nested else ""
    lines = ["mismatch draws", *[f".include {path}" for path in includes],
             "vd d 0 0.05", "vg g 0 0.7"]
    lines += [f"x{k} d g 0 {kind}" for k in range(INSTANCES)]
    lines += [".control", mismatch.SEED_ECHO, "op"]
    # echo prints six digits, so the resistor's draw goes out as its deviation from 1 kohm
    for k in range(INSTANCES):
        lines.append(f"let deviation = @r.x{k}{inner}.rload[resistance] - 1k")
        lines.append(f"echo \"draw {k} $&@n.x{k}{inner}.nsmall[delvtrand] $&@n.x{k}{inner}.nlarge[delvtrand] "
                     f"$&deviation\"")
    lines += [".endc", ".end", ""]
    (folder / "deck.sp").write_text("\n".join(lines))
    log = ngrun.run("deck.sp", folder)
    rows = [[float(word) for word in line.split()[2:]] for line in log.splitlines() if line.startswith("draw ")]
    assert len(rows) == INSTANCES
    return log, np.array(rows)


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mismatch")
    (folder / "cells.sp").write_text(CELL)
    return folder


@pytest.fixture(scope="module")
def seed_one(cells):
    netlist = mismatch.netlist_with_mismatch(cells / "cells.sp", 11, cells / "seed11.sp")
    return draws(cells / "run11", netlist)


def test_instances_differ_and_the_seed_holds(seed_one):
    log, values = seed_one
    mismatch.check_seed(log, 11)
    assert len(np.unique(values[:, 0])) == INSTANCES
    assert len(np.unique(values[:, 2])) == INSTANCES


def test_the_same_seed_repeats(cells, seed_one):
    netlist = mismatch.netlist_with_mismatch(cells / "cells.sp", 11, cells / "again11.sp")
    _, values = draws(cells / "again11", netlist)
    assert np.array_equal(values, seed_one[1])


def test_another_seed_differs(cells, seed_one):
    netlist = mismatch.netlist_with_mismatch(cells / "cells.sp", 12, cells / "seed12.sp")
    log, values = draws(cells / "run12", netlist)
    mismatch.check_seed(log, 12)
    assert not np.any(values[:, 0] == seed_one[1][:, 0])


def test_sigma_and_fin_scaling(seed_one):
    # 300 draws give the sigma within about 4% (one standard error), so 15% is about four.
    _, values = seed_one
    small, large, resistor = values[:, 0], values[:, 1], values[:, 2] / 1e3
    assert np.std(small) == pytest.approx(20e-3, rel=0.15)
    assert np.std(large) == pytest.approx(2e-3, rel=0.15)
    assert np.std(resistor) == pytest.approx(0.01, rel=0.15)
    assert abs(np.mean(small)) < 4 * 20e-3 / np.sqrt(INSTANCES)
    assert abs(np.mean(resistor)) < 4 * 0.01 / np.sqrt(INSTANCES)
    assert np.std(small) / np.std(large) == pytest.approx(10, rel=0.25)


def test_nested_instances_draw_their_own(cells):
    netlist = mismatch.netlist_with_mismatch(cells / "cells.sp", 3, cells / "seed3.sp")
    _, values = draws(cells / "nested", netlist, nested=True)
    assert len(np.unique(values[:, 0])) == INSTANCES
    assert np.std(values[:, 0]) == pytest.approx(20e-3, rel=0.15)


def test_a_header_ahead_of_the_netlist_takes_the_seed(cells):
    # the hazard the ordering guards against: ngspice keeps the first seed it meets
    netlist = mismatch.netlist_with_mismatch(cells / "cells.sp", 9, cells / "seed9.sp")
    log, _ = draws(cells / "header_first", netlist, header_first=True)
    assert re.search(r"^mismatch_seed 1$", log, re.M)
    with pytest.raises(mismatch.MismatchError):
        mismatch.check_seed(log, 9)
