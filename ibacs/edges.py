#-------------------------------------------------------------------------------------------
# edges.py                  Edge times of gate and clock waveforms
#-------------------------------------------------------------------------------------------
import numpy as np

from . import MeasureError


# mid level, (min + max) / 2
def mid(v):
    v = np.asarray(v, dtype=float)
    if v.size == 0:
        raise MeasureError("mid level of an empty waveform")
    return 0.5 * (float(np.min(v)) + float(np.max(v)))


# Crossings are interpolated linearly. A sample exactly on the level keeps the side of the
# sample before it, so a waveform that only touches the level makes no crossing.
def crossings(t, v, level, direction):
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and value arrays differ in shape")
    side = np.sign(v - level)
    off_level = np.nonzero(side)[0]
    if off_level.size < 2:
        return np.empty(0)

    # one crossing a change of side
    sides = side[off_level]
    change = np.nonzero(sides[1:] != sides[:-1])[0]
    want = 1.0 if direction == "rise" else -1.0
    change = change[sides[change + 1] == want]
    before = off_level[change]          # last sample strictly on the old side
    after = before + 1
    fraction = (level - v[before]) / (v[after] - v[before])
    return t[before] + fraction * (t[after] - t[before])


def edges_at_mid(t, v, direction):
    return crossings(t, v, mid(v), direction)


# Signed skew t_b - t_a of each edge of t_a (from 'after' on) to its nearest edge of t_b.
# The pairing must be one to one.
def skew(t_a, t_b, after=None):
    t_a = np.asarray(t_a, dtype=float)
    t_b = np.asarray(t_b, dtype=float)
    if after is not None:
        t_a = t_a[t_a >= after]
    if t_a.size == 0:
        raise MeasureError("no reference edge to measure skew from")
    if t_b.size == 0:
        raise MeasureError("no edge to measure skew to")
    j = np.searchsorted(t_b, t_a)
    low = np.clip(j - 1, 0, t_b.size - 1)
    high = np.clip(j, 0, t_b.size - 1)
    pick = np.where(np.abs(t_b[low] - t_a) <= np.abs(t_b[high] - t_a), low, high)
    if np.unique(pick).size != pick.size:
        raise MeasureError("edges do not pair one to one (an edge is missing)")
    return t_b[pick] - t_a
