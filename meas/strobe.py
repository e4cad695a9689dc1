"""Strobe timing margins against the eye edges at a sampler input."""

import numpy as np

from .edges import crossings
from .wave import check, finite


def margins(t, vdiff, strobe_times, ui):
    """Smallest distance from each strobe instant back and forward to an eye edge.

    vdiff is the sampler's differential input (inp - inn) and strobe_times are
    that sampler's strobe instants. For each instant, left is the time since
    the last zero crossing of vdiff in the preceding ui and right the time to
    the next zero crossing in the following ui. An instant with no crossing on
    one side does not count for that side. Returns (left, right), each the
    smallest over all instants.
    """
    t, vdiff = check(t, vdiff)
    ui = finite(ui, "ui")
    if ui <= 0:
        raise ValueError(f"ui must be positive, not {ui}")
    strobes = np.asarray(strobe_times, dtype=float).ravel()
    if strobes.size == 0:
        raise ValueError("no strobe instants")
    if not np.all(np.isfinite(strobes)):
        raise ValueError("strobe instants contain NaN or infinity")
    if strobes.min() < t[0] or strobes.max() > t[-1]:
        raise ValueError(
            f"strobe instants {strobes.min():.4g} to {strobes.max():.4g} s leave the waveform "
            f"({t[0]:.4g} to {t[-1]:.4g} s)")

    edges = crossings(t, vdiff, 0.0)
    lefts, rights = [], []
    for strobe in strobes:
        before = edges[(edges <= strobe) & (edges >= strobe - ui)]
        after = edges[(edges >= strobe) & (edges <= strobe + ui)]
        if before.size:
            lefts.append(strobe - before.max())
        if after.size:
            rights.append(after.min() - strobe)

    if not lefts or not rights:
        side = "before" if not lefts else "after"
        raise ValueError(f"no zero crossing of vdiff within one ui {side} any strobe instant")
    return float(min(lefts)), float(min(rights))


def margin(left, right):
    """Margin of a sampler: the nearer of its two eye edges."""
    return min(left, right)
