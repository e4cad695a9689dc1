"""Supply energy over a time window."""

import numpy as np

from .wave import check, finite


def energy(t, current, voltage, t_start, t_stop):
    """Energy in joules drawn from a supply between t_start and t_stop.

    current is the current flowing from the supply into the circuit, positive
    when the supply delivers power. ngspice's i(vsource) is the current into
    the source's + node, so a supply that delivers power shows a negative
    i(v). Pass -i(v) here. Power is integrated by the trapezoidal rule, with
    the window edges interpolated.
    """
    t, current, voltage = check(t, current, voltage)
    t_start, t_stop = finite(t_start, "t_start"), finite(t_stop, "t_stop")
    if t_start >= t_stop:
        raise ValueError(f"t_start {t_start:.4g} s is not before t_stop {t_stop:.4g} s")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(
            f"window {t_start:.4g} to {t_stop:.4g} s leaves the waveform "
            f"({t[0]:.4g} to {t[-1]:.4g} s)")

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    power = np.interp(times, t, current) * np.interp(times, t, voltage)
    return float(np.sum((power[1:] + power[:-1]) * np.diff(times)) / 2)


def per_bit(joules, bits):
    """Energy per bit."""
    joules = finite(joules, "energy")
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits <= 0:
        raise ValueError(f"bit count must be a positive integer, not {bits!r}")
    return joules / bits
