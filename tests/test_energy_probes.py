"""Supply probes of the slice and the energy of each block."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import energy  # noqa: E402
import lanedeck  # noqa: E402
import ngrun  # noqa: E402

LIBRARY = """\
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=1 nf=1
Nn y a vss vss nmos_lvt l=20n nfin=1 nf=1
.ends inv
.subckt drv a pad vddq vdd vss gain=1
Xi a b vdd vss inv
Nu pad b vddq vddq pmos_lvt l=20n nfin=2 nf=1
.ends drv
.subckt tie a y vss
R1 a y 1k
.ends tie
"""

TOP = """\
* two blocks
.subckt top in pad out vdd vddq vss
xa in mid vdd vss inv $ first stage
xb mid pad
+ vddq vdd vss drv gain=2
xc vdd out vdd vss inv
cmid mid vss 1f
.ends top
"""


def statements(text):
    """Every statement of text as lower-case words, continuations joined, comments dropped."""
    lines = text.splitlines()
    result = []
    for group in energy.logical_lines(lines):
        words = [token[3].lower() for token in energy.statement_tokens(lines, group)]
        if words and not words[0].startswith("*"):
            result.append(words)
    return result


def unprobed(text):
    """The statements of a probed copy without its probes, each probe net named as its supply."""
    kept, supply_of = [], {}
    for words in statements(text):
        if words[0].startswith("vprobe_"):
            assert len(words) == 4 and words[3] == "0", words
            supply_of[words[2]] = words[1]
        else:
            kept.append(words)
    return [[supply_of.get(word, word) for word in words] for words in kept], supply_of


def test_small_netlist_sources_and_ports():
    text, probes = energy.probe_supplies(TOP, LIBRARY, subckt="top")
    assert [(probe.source, probe.instance, probe.cell, probe.supply) for probe in probes] == [
        ("vprobe_vdd_xa", "xa", "inv", "vdd"),
        ("vprobe_vddq_xb", "xb", "drv", "vddq"),
        ("vprobe_vdd_xb", "xb", "drv", "vdd"),
        ("vprobe_vdd_xc", "xc", "inv", "vdd")]
    lines = text.splitlines()
    assert "xa in mid vdd_xa vss inv $ first stage" in lines
    assert "+ vddq_xb vdd_xb vss drv gain=2" in lines
    # the data input tied to vdd stays on the common net
    assert "xc vdd out vdd_xc vss inv" in lines
    assert "cmid mid vss 1f" in lines
    assert lines[-5:] == ["vprobe_vdd_xa vdd vdd_xa 0", "vprobe_vddq_xb vddq vddq_xb 0",
                          "vprobe_vdd_xb vdd vdd_xb 0", "vprobe_vdd_xc vdd vdd_xc 0", ".ends top"]
    assert probes[1].current("xs") == "i(v.xs.vprobe_vddq_xb)"


def same_circuit(original, probed):
    kept, supply_of = unprobed(probed)
    assert kept == statements(original)
    assert set(supply_of.values()) <= {"vdd", "vddq"}
    return supply_of


def test_small_netlist_same_circuit():
    text, probes = energy.probe_supplies(TOP, LIBRARY, subckt="top")
    supply_of = same_circuit(TOP, text)
    assert len(supply_of) == len(probes) == 4


def test_slice_same_circuit_and_groups():
    library = "\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.sp")))
    original = (ROOT / "cells" / "slice.sp").read_text()
    text, probes = energy.probe_supplies(original, library)
    same_circuit(original, text)
    instances = [words[0] for words in statements(original) if words[0].startswith("x")]
    assert sorted({probe.instance for probe in probes}) == sorted(instances)

    groups = energy.slice_groups(probes)
    counts = {name: len({probe.instance for probe in groups[name]})
              for name in ("ckbuf", "sampler", "predrv", "txdrv")}
    assert counts == {"ckbuf": 4, "sampler": 4, "predrv": 3, "txdrv": 3}
    assert {probe.supply for probe in groups["txdrv"]} == {"vddq"}
    assert {probe.instance for probe in groups["txdrv"] if probe in groups["dq"]} == {"xtdq"}
    assert {probe.instance for probe in groups["txdrv"] if probe in groups["dqs"]} == {"xtst", "xtsc"}


def expanded(folder, includes, title):
    """ngspice's expanded listing of the slice, one tuple of words per element."""
    folder.mkdir()
    ngrun.write_spiceinit(folder)
    lines = [title, *[f".include {path}" for path in includes],
             f"xs {lanedeck.SLICE_PORTS} slice",
             ".control", "listing expand", "quit", ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    log = ngrun.run("deck.sp", folder)
    elements = []
    for line in log.splitlines():
        words = line.split()
        if len(words) > 3 and words[0].isdigit() and words[1] == ":" and words[2][0] in "cnrv":
            elements.append(tuple(words[2:]))
    assert elements, f"no listing in {folder}"
    return elements


def test_slice_expanded_by_ngspice_is_the_same(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(ngrun.corner_header("tt"))
    includes = lanedeck.includes_for(set(), header, None)
    slice_path = ROOT / "cells" / "slice.sp"
    assert slice_path in includes
    library = "\n".join(pathlib.Path(path).read_text() for path in includes if path != header)
    text, probes = energy.probe_supplies(slice_path.read_text(), library)
    probed_path = tmp_path / "slice_probed.sp"
    probed_path.write_text(text)

    original = expanded(tmp_path / "original", includes, "slice listing")
    probed = expanded(tmp_path / "probed", [probed_path if path == slice_path else path for path in includes],
                      "slice listing")
    sources = [words for words in probed if words[0].startswith("v.xs.vprobe_")]
    assert len(sources) == len(probes)
    supply_of = {words[2]: words[1] for words in sources}
    rest = [tuple(supply_of.get(word, word) for word in words) for words in probed if words not in sources]
    assert sorted(rest) == sorted(original)
    assert sum(words[0].startswith("n.") for words in original) > 2000


def test_slice_groups_notice_a_new_block():
    probes = [energy.Probe("vprobe_vdd_xnew", "xnew", "inv", "vdd")]
    with pytest.raises(energy.ProbeError, match="xnew"):
        energy.slice_groups(probes)


@pytest.mark.parametrize("top, message", [
    (TOP.replace("xa in mid vdd vss inv", "xa in mid vss vss inv"), "xa port vdd is on vss"),
    (TOP + ".subckt top2 a vdd vss\nx1 a b vss tie\n.ends\n", "no vdd or vddq port"),
    (TOP.replace(".subckt top in", ".subckt"), "no .subckt top"),
    (TOP.replace(" vdd vddq vss\n", " vddq vss\n", 1), "no vdd port"),
    (TOP.replace(".ends top\n", ""), "no .ends"),
    (TOP.replace("xc vdd out vdd vss inv", "xc vdd out vdd inv"), "3 nodes, inv has 4 ports"),
    (TOP.replace("xc vdd out vdd vss inv", "xc vdd out vdd vss buf"), "no .subckt buf"),
    (TOP.replace("cmid mid", "cmid vdd_xa"), "vdd_xa is already in use"),
])
def test_bad_netlists_fail(top, message):
    subckt = "top2" if "top2" in top else "top"
    with pytest.raises(energy.ProbeError, match=message):
        energy.probe_supplies(top, LIBRARY, subckt=subckt)


def test_garbled_library_fails():
    with pytest.raises(energy.ProbeError, match="without a name"):
        energy.probe_supplies(TOP, LIBRARY + ".subckt\n.ends\n", subckt="top")
    with pytest.raises(energy.ProbeError, match="nothing to continue"):
        energy.probe_supplies(TOP, "+ a b\n" + LIBRARY, subckt="top")


# Energy by group

def test_block_energy_known_answer():
    probes = [energy.Probe("vprobe_vdd_xa", "xa", "inv", "vdd"),
              energy.Probe("vprobe_vddq_xb", "xb", "drv", "vddq"),
              energy.Probe("vprobe_vdd_xb", "xb", "drv", "vdd")]
    t = np.linspace(0, 4e-9, 401)
    # xa draws 1 mA throughout, xb 2 mA from vddq in the first 2 ns only, xb's vdd returns 0.5 mA
    data = {"time": t, "i(v.xs.vprobe_vdd_xa)": np.full_like(t, 1e-3),
            "i(v.xs.vprobe_vddq_xb)": np.where(t < 2e-9, 2e-3, 0.0),
            "i(v.xs.vprobe_vdd_xb)": np.full_like(t, -0.5e-3)}
    groups = {"inv": probes[:1], "drv": probes[1:], "all": probes}
    figures = energy.block_energy(data, probes, {"vdd": 0.7, "vddq": 0.5},
                                  {"early": (0.5e-9, 1.5e-9), "late": (2.5e-9, 3.5e-9)}, groups=groups)
    expected = {"energy_early_vdd_inv_pj": 0.7, "energy_early_vddq_drv_pj": 1.0,
                "energy_early_vdd_drv_pj": -0.35, "energy_early_vdd_all_pj": 0.35,
                "energy_early_vddq_all_pj": 1.0,
                "energy_late_vdd_inv_pj": 0.7, "energy_late_vddq_drv_pj": 0.0,
                "energy_late_vdd_drv_pj": -0.35, "energy_late_vdd_all_pj": 0.35,
                "energy_late_vddq_all_pj": 0.0}
    assert figures.keys() == expected.keys()
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-9), name


def test_block_energy_missing_vector_fails():
    probes = [energy.Probe("vprobe_vdd_xa", "xa", "inv", "vdd")]
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(energy.ProbeError, match="vprobe_vdd_xa"):
        energy.block_energy({"time": t}, probes, {"vdd": 0.7}, {"all": (0, 1e-9)}, groups={"inv": probes})
    with pytest.raises(energy.ProbeError, match="supply vdd"):
        energy.block_energy({"time": t, "i(v.xs.vprobe_vdd_xa)": t}, probes, {"vddq": 0.5},
                            {"all": (0, 1e-9)}, groups={"inv": probes})
    with pytest.raises(ValueError):
        energy.block_energy({"time": t, "i(v.xs.vprobe_vdd_xa)": t}, probes, {"vdd": 0.7},
                            {"all": (0, 2e-9)}, groups={"inv": probes})
