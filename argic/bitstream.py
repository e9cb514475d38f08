# ------------------------------------------------------------------------------------------------
# bitstream.py   late changes of the comparator's bit
# ------------------------------------------------------------------------------------------------
"""A change of BS more than `window` after the last decision edge is a flip with nothing driving it, a
numerical one in simulation or a disturbed latch on silicon. P1A falls alone at the release of reset, where
the first decision is made, so its falls count as decision edges too."""

import numpy as np

from .vectors import checked

# ---- defaults ----------------------------------------------------------------------------------
WINDOW_S = 1e-6


def _falls(t, v, level):
    """Times at which v falls through level (linear interpolation between points)."""
    above = v > level
    idx = np.nonzero(above[:-1] & ~above[1:])[0]
    return _cross(t, v, level, idx)


def _cross(t, v, level, idx):
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _changes(t, v, level):
    """Times at which v crosses level in either direction."""
    above = v > level
    idx = np.nonzero(above[:-1] != above[1:])[0]
    return _cross(t, v, level, idx)


def late_changes(t, bs, p1, p1a, vdd, window=WINDOW_S, start=None):
    """Changes of BS (crossings of vdd/2) more than `window` s after the last fall of P1 or P1A.

    Returns (count, times).  Changes before `start` (default: the first decision edge) are not judged: BS is
    held at 0 in reset.  Raises ValueError on a garbled record or one with no decision edge."""
    t = checked("t", t)
    n = len(t)
    bs, p1, p1a = (checked(name, x, n) for name, x in (("bs", bs), ("p1", p1), ("p1a", p1a)))
    if np.any(np.diff(t) <= 0):
        raise ValueError("t is not increasing")
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, not {vdd!r}")
    edges = np.sort(np.concatenate([_falls(t, p1, vdd / 2), _falls(t, p1a, vdd / 2)]))
    if len(edges) == 0:
        raise ValueError("no fall of P1 or P1A in the record: no decision to judge against")
    start = edges[0] if start is None else start
    late = []
    for tc in _changes(t, bs, vdd / 2):
        if tc < start:
            continue
        before = edges[edges <= tc]
        if len(before) == 0 or tc - before[-1] > window:
            late.append(tc)
    return len(late), late
