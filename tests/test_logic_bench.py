"""Short tests of the logic bench's reading of the model's output."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"


def output(name):
    return (CASES / f"logic_{name}.txt").read_text()


def test_good_output_gives_its_figures():
    figures, misses = logic.parse(output("good"))
    assert figures == {"failures": 2, "zq_open_timeouts": 1, "zq_pinned_training_word_clocks": 3218,
                       "cases": 5}


def test_failed_cases_are_listed_in_order():
    _, misses = logic.parse(output("good"))
    assert misses == [("read_fifo_bursts", "byte 1 word 3 got 0f35, expected 1e6a"),
                      ("known_word_search", "no match at any bit-slip")]


@pytest.mark.parametrize("name", ["no_failures", "garbled", "empty", "error", "uncounted",
                                  "no_cases", "twice", "bad_case", "no_pinned_count",
                                  "pinned_count_garbled"])
def test_bad_output_raises(name):
    with pytest.raises(logic.LogicBenchError):
        logic.parse(output(name))
