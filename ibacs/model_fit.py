#-------------------------------------------------------------------------------------------
# model_fit.py              Model parameters from held levels and transfers
#-------------------------------------------------------------------------------------------
"""The model's stage law is y = g (u - a3 u^3) with u = x + offset, on differential volts.

``held_cubic`` solves g and a3 exactly from the odd parts of four held levels (inputs +-x1,
+-x2) and takes the offset from the even part at x1, to first order in the offset.
``transfer_cubic`` fits a swept transfer with a cubic (even terms absorbed). ``held_gain``
refers a stage's output step to its input step, its cubic removed. ``first_after`` picks a
branch's first held read after a time, as the mismatch deck reads; ``worst_error_pct`` is
the worst branch of |model / circuit - 1| in %.
"""

import math

import numpy as np

from . import MeasureError


def _finite(*values):
    if not all(math.isfinite(v) for v in values):
        raise MeasureError(f"a value is not finite: {values}")


def held_cubic(y_p1, y_m1, y_p2, y_m2, x1, x2):
    """(g, a3, offset) from held outputs at inputs +x1, -x1, +x2, -x2."""
    _finite(y_p1, y_m1, y_p2, y_m2, x1, x2)
    if not 0 < x1 < x2:
        raise MeasureError(f"input levels {x1}, {x2} must satisfy 0 < x1 < x2")
    h1, h2 = (y_p1 - y_m1) / 2, (y_p2 - y_m2) / 2
    if not (h1 > 0 and h2 > 0):
        raise MeasureError(f"held steps {2 * h1:.4g}, {2 * h2:.4g} V are not positive (levels swapped?)")
    ratio = h2 / h1
    denominator = x2 ** 3 - ratio * x1 ** 3
    if denominator == 0:
        raise MeasureError("held levels give no cubic term")
    a3 = (x2 - ratio * x1) / denominator
    linear = x1 - a3 * x1 ** 3
    if not linear > 0:
        raise MeasureError(f"cubic term {a3:.4g} /V^2 folds the transfer below {x1} V")
    gain = h1 / linear
    even = (y_p1 + y_m1) / 2
    offset = even / (gain * (1 - 3 * a3 * x1 ** 2))
    return gain, a3, offset


def transfer_cubic(x, y):
    """(g, a3) of y against x over a sweep that spans both signs."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or x.size < 9:
        raise MeasureError(f"a sweep of {x.size} points; a cubic fit needs 9 or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("the sweep holds a value that is not finite")
    if not (x.min() < 0 < x.max()):
        raise MeasureError("the sweep does not span zero")
    p3, _, p1, _ = np.polyfit(x, y, 3)
    if not p1 > 0:
        raise MeasureError(f"the transfer's slope {p1:.4g} is not positive")
    return float(p1), float(-p3 / p1)


def held_gain(y_hi, y_lo, v_hi, v_lo, a3):
    """(g, offset) of a stage whose input steps v_lo -> v_hi and output y_lo -> y_hi."""
    _finite(y_hi, y_lo, v_hi, v_lo, a3)
    step = (v_hi - v_lo) - a3 * (v_hi ** 3 - v_lo ** 3)
    if not step > 0:
        raise MeasureError(f"input step {v_hi - v_lo:.4g} V is not positive")
    gain = (y_hi - y_lo) / step
    if not gain > 0:
        raise MeasureError(f"held gain {gain:.4g} is not positive (levels swapped?)")
    offset = (y_hi + y_lo) / (2 * gain) - (v_hi + v_lo) / 2
    return gain, offset


def first_after(reads, branch, time):
    """Value of branch's first read after time; reads are (branch, time, value), any order."""
    later = sorted((t, y) for k, t, y in reads if k == branch and t > time)
    if not later:
        raise MeasureError(f"no read of branch {branch} after {time * 1e9:g} ns")
    return later[0][1]


def worst_error_pct(model, circuit):
    """Worst branch of |model / circuit - 1|, in %."""
    model, circuit = list(model), list(circuit)
    if len(model) != len(circuit) or not model:
        raise MeasureError(f"{len(model)} model gains against {len(circuit)} circuit gains")
    _finite(*model, *circuit)
    if not all(c > 0 for c in circuit):
        raise MeasureError(f"a circuit gain is not positive: {circuit}")
    return max(abs(m / c - 1) for m, c in zip(model, circuit)) * 100
