"""Reading the model bench's figures."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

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
