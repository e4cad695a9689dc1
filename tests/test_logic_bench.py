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


def test_lag_output_needs_only_its_failures():
    figures, misses = logic.parse(output("lags_good"), logic.LAG_FIGURES)
    assert figures == {"failures": 1, "cases": 5}
    assert misses == [("strobe_firm_copy", "lag 8.2 ps, first run 12-60, status 0x0002")]
    with pytest.raises(logic.LogicBenchError):
        logic.parse(output("lags_good").replace("failures = 1\n", ""), logic.LAG_FIGURES)


def test_lag_cases_run_the_lags_case_with_the_corner_and_rzq(tmp_path, monkeypatch):
    seen = []

    def fake_run(binary, params, case, folder, extra=()):
        seen.append((case, tuple(extra)))
        return output("lags_good")
    monkeypatch.setattr(logic.model, "run", fake_run)
    figures, misses = logic.lag_cases(tmp_path / "pumdq_model", tmp_path / "ss.params", tmp_path, "ss", 242.4)
    assert figures == {"failures": 1, "cases": 5}
    assert seen == [("lags", ("+corner=ss", "+rzq=242.4"))]
    assert misses[0][0] == "strobe_firm_copy"
