"""Port counts of every instance in the parents and the bench decks, and the drivers' cells."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import blockruns  # noqa: E402
import driver  # noqa: E402
from ngrun import joined_lines as joined  # noqa: E402


def subcircuits():
    """{name: (port count, body lines)} of every subcircuit in cells/, nested ones included."""
    found = {}
    for path in sorted((ROOT / "cells").glob("*.sp")):
        stack = []
        for line in joined(path.read_text().splitlines()):
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                stack.append(words[1])
                found[words[1]] = (len(ports), [])
            elif words[0].lower() == ".ends":
                stack.pop()
            elif stack:
                found[stack[-1]][1].append(line)
    return found


CELLS = subcircuits()


def instances(lines):
    """(name, cell, node count) of each X line."""
    out = []
    for line in joined(lines):
        words = line.split()
        if words and words[0][:1] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            out.append((words[0], plain[-1], len(plain) - 1))
    return out


def devices(cell):
    total = 0
    for line in CELLS[cell][1]:
        if line[:1] in "nN":
            total += 1
        for _, inner, _ in instances([line]):
            total += devices(inner)
    return total


def check_ports(lines):
    for name, cell, count in instances(lines):
        if cell not in CELLS:
            continue
        assert count == CELLS[cell][0], f"{name} gives {cell} {count} nodes, it has {CELLS[cell][0]} ports"


@pytest.mark.parametrize("parent", ["slice", "txdrv", "replica", "zqcal"])
def test_parents_hold_instances_of_the_right_width_and_no_device(parent):
    check_ports(CELLS[parent][1])
    assert not [line for line in CELLS[parent][1] if line[:1] in "nNrRcC"]


def test_port_check_catches_a_missing_node():
    with pytest.raises(AssertionError):
        check_ports(["xpdq d write pden0 pden1 pden2 pden3 pden4 pden5 vpu",
                     "+ g_pu g_pd0 g_pd1 g_pd2 g_pd3 g_pd4 g_pd5 g_pd6 vdd 0 predrv"])


def test_slice_has_one_code_decode_and_a_tap_on_dq_alone():
    cells = [cell for _, cell, _ in instances(CELLS["slice"][1])]
    assert cells.count("pdcode") == 1
    assert cells.count("predrv") == 3
    assert cells.count("tapdrv") == 1
    strobes = [line.split() for line in joined(CELLS["slice"][1]) if line.startswith(("xtst", "xtsc"))]
    assert [words[2:4] for words in strobes] == [["vss", "vss"], ["vss", "vss"]]


def test_device_counts():
    assert devices("pdcode") == 54
    assert devices("predrv") == 86
    assert devices("tapdrv") == 32
    assert devices("slice") == 1815


def test_driver_lanes_have_their_own_code_decode():
    main = driver.lane_lines(250e-15, True)
    check_ports(main)
    cells = {name: cell for name, cell, _ in instances(main)}
    assert [name for name, cell in cells.items() if cell == "pdcode"] == ["xcode"]
    assert sorted(name for name, cell in cells.items() if cell == "predrv") == ["xpdq", "xpsc", "xpst"]
    assert [name for name, cell in cells.items() if cell == "tapdrv"] == ["xkdq"]
    strobe = next(line for line in joined(main) if line.startswith("xtst "))
    assert strobe.split()[2:4] == ["0", "0"]

    reference = driver.lane_lines(250e-15, True, driver.REFERENCE, f"vpu{driver.REFERENCE}")
    check_ports(reference)
    lines = joined(reference)
    code = next(line for line in lines if line.startswith("xcode_ref "))
    assert code.split()[1:3] == ["wr_en_ref", "odt_en_ref"] and "write_ref pden0_ref" in code
    predriver = next(line for line in lines if line.startswith("xpdq_ref "))
    assert " write_ref pden0_ref " in predriver and " vpu_ref " in predriver


def fan_out(lines, nets):
    """(instance, cell, port) of every instance port on one of nets."""
    ports = set()
    for line in joined(lines):
        words = line.split()
        if not words or words[0][:1] not in "xX":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        ports |= {(words[0], plain[-1], index) for index, net in enumerate(plain[:-1]) if net in nets}
    return ports


def burst_deck():
    includes = []
    for cell in ("vref", "pdcode", "predrv", "tapdrv", "txdrv", "esd"):
        includes += sorted((ROOT / "cells").glob(f"{cell}.sp"))
    return driver.driver_deck(includes, 63, 250e-15, "burst", {"vpu": 0.58, "far_dq": 0.0}).splitlines()


def test_reference_lane_repeats_the_main_lane():
    lines = burst_deck()
    start = lines.index("* reference lane, VPU still")
    main, reference = instances(lines[:start]), instances(lines[start:])
    suffix = driver.REFERENCE
    lane = {(name, cell, count) for name, cell, count in main if name != "xrep"}
    assert {(name[:-len(suffix)], cell, count) for name, cell, count in reference} == lane

    nets = ["write"] + [f"pden{k}" for k in range(7)]
    main_fan = fan_out(lines[:start], set(nets))
    reference_fan = fan_out(lines[start:], {net + suffix for net in nets})
    assert {(name[:-len(suffix)], cell, port) for name, cell, port in reference_fan} == main_fan
    assert sum(cell == "predrv" for _, cell, _ in main_fan) == 3 * len(nets)


def test_reference_state_maps_every_lane_node():
    state = {"vpu": 0.58, "vref_oh": 0.2, "zq3": 0.7, "xrep.a": 0.3, "write": 0.7, "gpu_st": 0.0,
             "dqs_c": 0.1, "xpsc.n1": 0.7, "xtst.xo.n2": 0.0, "far_dqsc": 0.05, "xchan.n7": 0.01}
    mapped = driver.reference_state(state)
    assert mapped == {"write_ref": 0.7, "gpu_st_ref": 0.0, "dqs_c_ref": 0.1, "xpsc_ref.n1": 0.7,
                      "xtst_ref.xo.n2": 0.0, "far_dqsc_ref": 0.05, "xchan_ref.n7": 0.01}


def test_write_deck_instances():
    deck, _ = blockruns.write_deck([ROOT / "cells" / "vref.sp"], 63)
    lines = deck.splitlines()
    check_ports(lines)
    cells = [cell for _, cell, _ in instances(lines)]
    assert all(cells.count(cell) == 1 for cell in ("pdcode", "tapdrv"))
    assert cells.count("predrv") == 3 and cells.count("txdrv") == 3 and cells.count("esd") == 3


def test_write_deck_loads_pdcode_as_the_slice_does():
    deck, _ = blockruns.write_deck([ROOT / "cells" / "vref.sp"], 63)
    nets = {"write"} | {f"pden{k}" for k in range(7)}
    slice_fan = {(name, cell, port) for name, cell, port in fan_out(CELLS["slice"][1], nets)}
    deck_fan = {(name, cell, port) for name, cell, port in fan_out(deck.splitlines(), nets)}
    assert deck_fan == slice_fan
    strobes = [line.split() for line in joined(deck.splitlines()) if line.startswith(("xtst", "xtsc"))]
    assert [words[2:4] for words in strobes] == [["0", "0"], ["0", "0"]]
    assert [words[11] for words in strobes] == ["near_dqst", "near_dqsc"]
    assert not [line for line in deck.splitlines() if line.startswith(("rnear_dqst", "rnear_dqsc"))]
