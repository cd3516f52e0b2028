"""Edge times of gate and clock waveforms.

Crossings are found by linear interpolation between the two samples that
straddle the level. A sample lying exactly on the level keeps the side of
the sample before it, so a waveform that only touches the level makes no
crossing and a waveform that passes through it makes exactly one.
"""

import numpy as np

from . import MeasureError


def mid(v):
    """Mid level of a gate waveform: (min + max) / 2."""
    v = np.asarray(v, dtype=float)
    if v.size == 0:
        raise MeasureError("mid level of an empty waveform")
    return 0.5 * (float(np.min(v)) + float(np.max(v)))


def crossings(t, v, level, direction):
    """Times where ``v`` crosses ``level`` going ``'rise'`` or ``'fall'``."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and value arrays differ in shape")
    side = np.sign(v - level)
    nz = np.nonzero(side)[0]
    if nz.size < 2:
        return np.empty(0)
    # Sides of the samples strictly off the level, in order; a change of
    # side between consecutive such samples is one crossing.
    s = side[nz]
    change = np.nonzero(s[1:] != s[:-1])[0]
    want = 1.0 if direction == "rise" else -1.0
    change = change[s[change + 1] == want]
    i0 = nz[change]          # last sample strictly on the old side
    i1 = i0 + 1              # next sample (on the level or past it)
    frac = (level - v[i0]) / (v[i1] - v[i0])
    return t[i0] + frac * (t[i1] - t[i0])


def edges_at_mid(t, v, direction):
    """Crossings of the waveform's own mid level."""
    return crossings(t, v, mid(v), direction)


def skew(t_a, t_b, after=None):
    """Signed skew ``t_b - t_a`` of each edge in ``t_a`` to its nearest edge in ``t_b``.

    ``t_a`` and ``t_b`` are edge times (e.g. from ``crossings``); only the
    edges of ``t_a`` at or after ``after`` are used. Each edge of ``t_b``
    may pair with one edge of ``t_a`` only; a pairing that is not one to
    one is an error.
    """
    t_a = np.asarray(t_a, dtype=float)
    t_b = np.asarray(t_b, dtype=float)
    if after is not None:
        t_a = t_a[t_a >= after]
    if t_a.size == 0:
        raise MeasureError("no reference edge to measure skew from")
    if t_b.size == 0:
        raise MeasureError("no edge to measure skew to")
    j = np.searchsorted(t_b, t_a)
    lo = np.clip(j - 1, 0, t_b.size - 1)
    hi = np.clip(j, 0, t_b.size - 1)
    pick = np.where(np.abs(t_b[lo] - t_a) <= np.abs(t_b[hi] - t_a), lo, hi)
    if np.unique(pick).size != pick.size:
        raise MeasureError("edges do not pair one to one (an edge is missing)")
    return t_b[pick] - t_a
