"""Waveform measurements for the pumdq lane."""

from . import edges, energy, eye, prbs, strobe, wave

__all__ = ["edges", "energy", "eye", "prbs", "strobe", "wave"]
