import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))

import wireload  # noqa: E402


def lane_figures(**changes):
    values = {name: 1.0 for name, _, _ in wireload.FIGURES}
    values["training_status"] = 2
    values.update(changes)
    return values


def test_shift_is_doubled_minus_base(tmp_path):
    base = {corner: lane_figures(write_eye_height_mv=100.0, read_strobe_margin_ps=40.0) for corner in wireload.CORNERS}
    doubled = {corner: lane_figures(write_eye_height_mv=96.5, read_strobe_margin_ps=41.0) for corner in wireload.CORNERS}
    text = wireload.record(base, doubled, "base run", "command")
    eye = [line for line in text.splitlines() if line.startswith("write eye height, schematic") and " ss " in line]
    assert len(eye) == 1
    words = eye[0].split()
    assert words[-3:] == ["100", "96.5", "-3.5"]
    margin = [line for line in text.splitlines() if line.startswith("read strobe margin, worst") and " tt " in line]
    assert margin[0].split()[-1] == "+1"


def test_missing_file_fails(tmp_path):
    with pytest.raises(wireload.WireloadError):
        wireload.figures(tmp_path / "figures.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text("{write_eye_height_mv: 100")
    with pytest.raises(wireload.WireloadError):
        wireload.figures(path)


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "figures.json"
    values = lane_figures()
    del values["read_strobe_margin_ps"]
    path.write_text(json.dumps(values))
    with pytest.raises(wireload.WireloadError, match="read_strobe_margin_ps"):
        wireload.figures(path)


def test_missing_comparison_is_shown_not_invented(tmp_path):
    path = tmp_path / "figures.json"
    values = lane_figures(write_eye_height_mv=-18.8)
    del values["write_eye_model_error_pct"]
    path.write_text(json.dumps(values))
    doubled = wireload.figures(path)
    base = {corner: lane_figures() for corner in wireload.CORNERS}
    text = wireload.record(base, {corner: doubled for corner in wireload.CORNERS}, "base", "command")
    rows = [line for line in text.splitlines() if line.startswith("model against schematic, write eye")]
    assert len(rows) == 3 and all("none" in row and "not positive" in row for row in rows)


def test_status_is_named_at_each_load():
    base = {corner: lane_figures() for corner in wireload.CORNERS}
    doubled = {corner: lane_figures(training_status=0x1002 if corner == "ss" else 2) for corner in wireload.CORNERS}
    lines = wireload.record(base, doubled, "base", "command").splitlines()
    assert "  ss  0.15 fF  DONE" in lines
    assert "  ss  0.3 fF   DONE, STROBE_CLIPPED byte 1" in lines


@pytest.mark.parametrize("word", [None, 0x8002, 2.5])
def test_missing_or_garbled_status_fails(tmp_path, word):
    path = tmp_path / "figures.json"
    values = lane_figures()
    if word is None:
        del values["training_status"]
    else:
        values["training_status"] = word
    path.write_text(json.dumps(values))
    with pytest.raises(wireload.WireloadError, match="training_status"):
        wireload.figures(path)
