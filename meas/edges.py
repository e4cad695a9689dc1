"""Threshold crossings of a sampled waveform."""

import numpy as np

from .wave import check, finite


def crossings(t, v, level, direction=0):
    """Times where v crosses level, linearly interpolated between samples.

    direction is +1 for rising crossings, -1 for falling ones and 0 for both.
    A sample lying exactly on the level counts as below it, so a waveform that
    rises onto the level and stays there has not crossed yet.
    """
    t, v = check(t, v)
    level = finite(level, "level")
    if direction not in (-1, 0, 1):
        raise ValueError(f"direction must be -1, 0 or +1, not {direction!r}")

    offset = v - level
    above = offset > 0
    change = above[1:] != above[:-1]
    if direction == 1:
        change &= above[1:]
    elif direction == -1:
        change &= above[:-1]
    index = np.nonzero(change)[0]

    before, after = offset[index], offset[index + 1]
    fraction = before / (before - after)
    return t[index] + fraction * (t[index + 1] - t[index])
