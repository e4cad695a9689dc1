"""STATUS words by flag name."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import status  # noqa: E402

POSITIONS = [(0, "BUSY"), (1, "DONE"), (2, "ZQ_TIMEOUT"), (3, "ZQ_RANGE"),
             (4, "STROBE_FAIL byte 0"), (5, "VREF_FAIL byte 0"), (6, "WORD_FAIL byte 0"),
             (7, "STROBE_FAIL byte 1"), (8, "VREF_FAIL byte 1"), (9, "WORD_FAIL byte 1"),
             (10, "RECENTRE_FAIL"), (11, "STROBE_CLIPPED byte 0"), (12, "STROBE_CLIPPED byte 1")]


# Known words

def test_clipped_both_bytes_in_either_form():
    assert status.names(0x1802) == ["DONE", "STROBE_CLIPPED byte 0", "STROBE_CLIPPED byte 1"]
    assert status.names(1536, "flags") == ["STROBE_CLIPPED byte 0", "STROBE_CLIPPED byte 1"]
    assert status.names(0x1802 >> 2, "flags") == status.names(0x1800)


def test_a_float_figure_reads_as_its_word():
    assert status.names(6.0) == ["DONE", "ZQ_TIMEOUT"]


@pytest.mark.parametrize("bit, name", POSITIONS)
def test_each_status_bit_alone(bit, name):
    assert status.names(1 << bit) == [name]


@pytest.mark.parametrize("bit, name", POSITIONS[2:])
def test_each_flags_bit_alone(bit, name):
    assert status.names(1 << (bit - 2), "flags") == [name]


def test_the_two_bytes_stay_apart():
    assert status.names(1 << 11) == ["STROBE_CLIPPED byte 0"]
    assert status.names(1 << 12) == ["STROBE_CLIPPED byte 1"]
    assert status.names(1 << 4) == ["STROBE_FAIL byte 0"]
    assert status.names(1 << 7) == ["STROBE_FAIL byte 1"]


def test_zero_and_done_alone():
    assert status.names(0) == []
    assert status.text(status.names(0)) == "none"
    assert status.names(2) == ["DONE"]
    assert status.split(["DONE"], finished=True) == ([], [])
    assert status.names(0, "flags") == []


# Failures and warnings

def test_clipped_is_a_warning():
    flags = status.names(0x1802)
    assert status.split(flags, finished=True) == ([], ["STROBE_CLIPPED byte 0", "STROBE_CLIPPED byte 1"])
    assert status.text(flags) == "DONE, STROBE_CLIPPED byte 0, STROBE_CLIPPED byte 1"
    assert status.clipped(flags) == 1


@pytest.mark.parametrize("word, clipped", [(0x802, 1), (0x1002, 1), (0x2, 0), (0x402, 0)])
def test_clipped_of_either_byte(word, clipped):
    assert status.clipped(status.names(word)) == clipped


@pytest.mark.parametrize("bit, name", [position for position in POSITIONS if position[0] not in (1, 11, 12)])
def test_every_other_flag_fails(bit, name):
    failures, warnings = status.split(status.names(0x2 | 1 << bit), finished=True)
    assert failures == [name] and warnings == []


def test_done_clear_fails_only_when_finished_is_asked():
    assert status.split(status.names(0x800), finished=True) == (["DONE clear"], ["STROBE_CLIPPED byte 0"])
    assert status.split(status.names(0x200, "flags")) == ([], ["STROBE_CLIPPED byte 0"])


def test_an_unknown_name_fails():
    with pytest.raises(ValueError, match="no flag named"):
        status.split(["DONE", "STROBE_CLIPPED"])


# Garbled words

@pytest.mark.parametrize("word, form", [
    (float("nan"), "status"),
    (float("inf"), "status"),
    (-2, "status"),
    (3.5, "status"),
    ("2", "status"),
    (None, "status"),
    (True, "status"),
    (0x2002, "status"),
    (0x8002, "status"),
    (0x10002, "status"),
    (1 << 11, "flags"),
    (1 << 14, "flags"),
    (-1, "flags"),
    (2, "status >> 2"),
])
def test_garbled_words_fail(word, form):
    with pytest.raises(ValueError):
        status.names(word, form)
