"""Bit decisions and eye height of a sampled waveform."""

import numpy as np

from .wave import check, finite

SEARCH_STEPS = 125


def sample(t, v, t0, ui, n, threshold):
    """Decide n bits from v at t0 + k*ui, k = 0..n-1.

    A bit is 1 when the interpolated value is above threshold and 0 otherwise.
    """
    t, v = check(t, v)
    t0, ui, threshold = finite(t0, "t0"), finite(ui, "ui"), finite(threshold, "threshold")
    if ui <= 0:
        raise ValueError(f"ui must be positive, not {ui}")
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise ValueError(f"bit count must be a positive integer, not {n!r}")

    instants = t0 + ui * np.arange(n)
    if instants[0] < t[0] or instants[-1] > t[-1]:
        raise ValueError(
            f"sampling instants {instants[0]:.4g} to {instants[-1]:.4g} s leave the waveform "
            f"({t[0]:.4g} to {t[-1]:.4g} s)")
    return [int(value > threshold) for value in np.interp(instants, t, v)]


def _window_extremes(t, v, starts, stops):
    """Minimum and maximum of v over each [start, stop], window edges interpolated."""
    low = np.interp(starts, t, v)
    high = np.interp(stops, t, v)
    minimum, maximum = np.minimum(low, high), np.maximum(low, high)
    first = np.searchsorted(t, starts, side="left")
    last = np.searchsorted(t, stops, side="right")
    for index, (begin, end) in enumerate(zip(first, last)):
        if end > begin:
            inside = v[begin:end]
            minimum[index] = min(minimum[index], inside.min())
            maximum[index] = max(maximum[index], inside.max())
    return minimum, maximum


def _height(t, v, ones, starts, width):
    minimum, maximum = _window_extremes(t, v, starts, starts + width)
    return minimum[ones].min() - maximum[~ones].max()


def eye_height(t, v, bits, t_first, ui, window=0.3, center=None):
    """Vertical eye opening over a window of window*ui around center in each bit.

    Bit k occupies [t_first + k*ui, t_first + (k+1)*ui), with the channel's
    delay already in t_first. The height is the lowest one minus the highest
    zero inside the windows, and is negative for a closed eye. center is the
    window's phase in the UI (0 to ui). With center=None we try phases on a
    grid of ui/125 (1 ps at 8 Gb/s) and keep the best. If several phases tie,
    the middle of that run is returned, so a flat eye is not pushed to one side.
    Phases whose windows leave the waveform are not tried.
    Returns (height, center).
    """
    t, v = check(t, v)
    t_first, ui, window = finite(t_first, "t_first"), finite(ui, "ui"), finite(window, "window")
    if ui <= 0:
        raise ValueError(f"ui must be positive, not {ui}")
    if not 0 < window <= 1:
        raise ValueError(f"window must be in (0, 1], not {window}")
    pattern = np.asarray(bits)
    if pattern.ndim != 1 or pattern.size == 0 or pattern.dtype.kind not in "biu" \
            or not np.all((pattern == 0) | (pattern == 1)):
        raise ValueError("bits must be a non-empty list of 0 and 1")
    ones = pattern == 1
    if ones.all() or not ones.any():
        raise ValueError("bits need at least one 1 and one 0 to form an eye")

    width = window * ui
    bit_starts = t_first + ui * np.arange(pattern.size) - width / 2

    def fits(phase):
        return bit_starts[0] + phase >= t[0] and bit_starts[-1] + phase + width <= t[-1]

    if center is not None:
        center = finite(center, "center")
        if not 0 <= center <= ui:
            raise ValueError(f"center must lie in 0 to ui, not {center}")
        if not fits(center):
            raise ValueError("eye windows leave the waveform")
        return float(_height(t, v, ones, bit_starts + center, width)), center

    phases = [phase for phase in np.linspace(0, ui, SEARCH_STEPS + 1) if fits(phase)]
    if not phases:
        raise ValueError("no eye window phase fits inside the waveform")
    heights = np.array([_height(t, v, ones, bit_starts + phase, width) for phase in phases])

    tolerance = 1e-9 * (v.max() - v.min())
    best = int(np.argmax(heights))
    at_best = heights >= heights[best] - tolerance
    start = end = best
    while start > 0 and at_best[start - 1]:
        start -= 1
    while end + 1 < len(phases) and at_best[end + 1]:
        end += 1
    chosen = (start + end) // 2
    return float(heights[chosen]), float(phases[chosen])
