"""Reading the model bench's figures."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import logic  # noqa: E402
import model  # noqa: E402

ZQ_LINE = f"zq_code = {model.EXPECTED.index('zq_code')}.5"
GOOD = "\n".join(["model: training done", *[f"{name} = {index}.5" for index, name in enumerate(model.EXPECTED)],
                  "read_bit_mismatches = 0", "note: eye at the trained codes"])


def test_parse_reads_every_figure():
    figures = model.parse(GOOD)
    assert figures["training_word_clocks"] == 0.5
    assert figures["training_status"] == len(model.EXPECTED) - 1 + 0.5
    assert figures["read_bit_mismatches"] == 0


@pytest.mark.parametrize("text", [
    GOOD.replace("zq_code_b = 4.5\n", ""),
    GOOD.replace(ZQ_LINE, ZQ_LINE + ".1"),
    GOOD.replace(ZQ_LINE, "zq_code = nan"),
    GOOD.replace(ZQ_LINE, ZQ_LINE.replace("zq_code", "zq code")),
    GOOD + "\n" + ZQ_LINE,
    GOOD + "\nerror_count = 0",
    "",
])
def test_parse_refuses_a_broken_output(text):
    with pytest.raises(model.ModelError):
        model.parse(text)


def test_build_without_verilator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "PREBUILT", tmp_path / "no_prebuilt_model")
    monkeypatch.setattr(model.shutil, "which", lambda name: None)
    with pytest.raises(model.ModelError, match="verilator"):
        model.build(tmp_path)


def test_run_fails_on_a_nonzero_exit(tmp_path):
    script = tmp_path / "fake_model"
    script.write_text("#!/bin/sh\necho 'training_status = 0'\nexit 3\n")
    script.chmod(0o755)
    with pytest.raises(model.ModelError, match="exited 3"):
        model.run(script, tmp_path / "params.txt", "train", tmp_path)


def test_prebuilt_needs_the_sources_hash(tmp_path, monkeypatch):
    prebuilt = tmp_path / "pumdq_model"
    prebuilt.write_text("")
    stamp = tmp_path / "sources.sha256"
    monkeypatch.setattr(model, "PREBUILT", prebuilt)
    monkeypatch.setattr(model, "STAMP", stamp)
    monkeypatch.setattr(model.shutil, "which", lambda name: None)
    stamp.write_text(model.source_hash() + "\n")
    assert model.build(tmp_path / "fresh") == prebuilt
    stamp.write_text("0" * 64 + "\n")
    with pytest.raises(model.ModelError, match="verilator"):
        model.build(tmp_path / "fresh")


# train() by flag name

def fake_trained(monkeypatch, word):
    figures = {name: 1.0 for name in model.EXPECTED}
    figures.update({"training_status": float(word), "params": "/x/params.txt"})
    monkeypatch.setattr(model, "trained_figures", lambda corner, header, netlist, folder, log=None: dict(figures))
    monkeypatch.setattr(model, "trained_run",
                        lambda corner, header, netlist, folder, log=None: (dict(figures), "/x/pumdq_model", 240.0))
    monkeypatch.setattr(logic, "lag_cases", lambda binary, params, folder, corner, rzq:
                        ({"failures": 1, "cases": 3}, [("strobe_firm_copy", "lag 8.2 ps")]))


def test_train_keeps_a_clipped_strobe_with_a_warning(monkeypatch):
    fake_trained(monkeypatch, 0x1802)
    lines = []
    figures = model.train("tt", "header.sp", None, "train", log=lines.append)
    assert figures["training_status"] == 0x1802
    assert lines == ["model: training warning: STROBE_CLIPPED byte 0, STROBE_CLIPPED byte 1, codes kept"]


def test_train_clean_logs_nothing(monkeypatch):
    fake_trained(monkeypatch, 0x2)
    lines = []
    assert model.train("tt", "header.sp", None, "train", log=lines.append)["training_status"] == 2
    assert lines == []


def test_train_warning_goes_to_stderr_by_default(monkeypatch, capsys):
    fake_trained(monkeypatch, 0x1002)
    model.train("tt", "header.sp", None, "train")
    captured = capsys.readouterr()
    assert "STROBE_CLIPPED byte 1" in captured.err and captured.out == ""


@pytest.mark.parametrize("word, message", [
    (0x402, "training failed: RECENTRE_FAIL "),
    (0x1812, "training failed: STROBE_FAIL byte 0 "),
    (0x82, "training failed: STROBE_FAIL byte 1 "),
    (0x3, "training failed: BUSY "),
    (0x0, "training failed: DONE clear "),
    (0x800, "training failed: DONE clear "),
    (0x6, "training failed: ZQ_TIMEOUT "),
    (0x2002, "unused bit 13"),
    (2.5, "not a whole number"),
    (float("nan"), "not a whole number"),
    (-2, "outside"),
])
def test_train_refuses_failures_and_garble(monkeypatch, word, message):
    fake_trained(monkeypatch, word)
    with pytest.raises(model.ModelError, match=message):
        model.train("tt", "header.sp", None, "train", log=lambda text: None)


@pytest.mark.parametrize("word, line", [(0x1802, "training status: DONE, STROBE_CLIPPED byte 0, STROBE_CLIPPED byte 1"),
                                        (0x402, "training status: DONE, RECENTRE_FAIL")])
def test_bench_prints_the_status_by_name(monkeypatch, capsys, tmp_path, word, line):
    fake_trained(monkeypatch, word)
    monkeypatch.setattr(model.ngrun, "bench_setup", lambda run, default, corner: (tmp_path, "header.sp", None))
    monkeypatch.setattr(sys, "argv", ["model.py", "--corner", "tt"])
    model.main()
    lines = capsys.readouterr().out.splitlines()
    assert line in lines and " = " not in line
    assert f"training_status = {word}" in lines
    assert model.parse("\n".join(lines))["training_status"] == word
    assert lines[-3:] == ["miss: case strobe_firm_copy: lag 8.2 ps", "lag_cases = 3", "lag_case_failures = 1"]


def test_bench_refuses_a_garbled_status(monkeypatch, tmp_path):
    fake_trained(monkeypatch, 0x8002)
    monkeypatch.setattr(model.ngrun, "bench_setup", lambda run, default, corner: (tmp_path, "header.sp", None))
    monkeypatch.setattr(sys, "argv", ["model.py", "--corner", "tt"])
    with pytest.raises(SystemExit, match="unused bit 15"):
        model.main()
