import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))

import plot_margin  # noqa: E402

GOOD = """scan code 0: nearer -12.5 ps (left -12.5 right 80.0, sampler 2), estimate 0.000 UI
scan code 4: nearer 3.1 ps (left 3.1 right 71.4, sampler 1), estimate 0.000 UI
other output
"""


def test_reads_left_and_right_in_order():
    points = plot_margin.parse_scan(GOOD)
    assert points == [(0, -12.5, 80.0, 0.0), (4, 3.1, 71.4, 0.0)]


def test_garbled_scan_line_fails():
    with pytest.raises(ValueError, match="cannot read"):
        plot_margin.parse_scan(GOOD + "scan code 8: nearer 5 ps\n")


def test_no_points_fail():
    with pytest.raises(ValueError):
        plot_margin.parse_scan("nothing here\n")


def test_codes_out_of_order_fail():
    lines = GOOD.splitlines()
    with pytest.raises(ValueError, match="ascending"):
        plot_margin.parse_scan("\n".join([lines[1], lines[0]]))
