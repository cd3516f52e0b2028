"""Branch gains of the four-way demultiplexer.

From DC levels: each branch's differential output is read at two DC
inputs a step ``dv`` apart; the branch gain is the output step over
``dv``.

``dev_pct`` is branch 0's gain less the four-branch mean, in % of that
mean, times sqrt(4/3): for independent branch gains of spread sigma,
``g0 - mean`` has spread sigma * sqrt(3/4), so the factor makes the figure
an estimate of one branch's own deviation.

Command line::

    python3 -m ibacs.gain FILE [--ref REF_FILE] [--dv DV]

FILE holds ``name = value`` lines as ngspice ``print`` or ``.meas`` writes
them (other lines are ignored). Names read, for branch k = 0..3:
``o<k>p_hi``, ``o<k>n_hi`` (outputs at the high DC input), ``o<k>p_lo``,
``o<k>n_lo`` (at the low DC input), and ``dv`` (input step, V) unless
``--dv`` is given. Figures: ``branch_gain_<k>``, ``gain_dev_pct`` and,
with ``--ref`` (a file of the same names, e.g. the typical corner),
``gain_drift_pct``.
"""

import math
import re

import numpy as np

from . import MeasureError
from .cli import Parser, run

NBRANCH = 4
_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


def branch_gains(levels_plus, levels_minus, dv):
    """Per-branch gain: (output at high input - output at low input) / dv."""
    hi = np.asarray(levels_plus, dtype=float)
    lo = np.asarray(levels_minus, dtype=float)
    if hi.shape != lo.shape or hi.ndim != 1 or hi.size == 0:
        raise MeasureError("high and low level lists differ in length")
    if not (dv != 0 and math.isfinite(dv)):
        raise MeasureError(f"input step dv = {dv} is not usable")
    return (hi - lo) / dv


def dev_pct(gains):
    """Branch 0's gain less the mean, in % of the mean, times sqrt(4/3)."""
    g = np.asarray(gains, dtype=float)
    if g.size < 2:
        raise MeasureError("gain deviation needs at least two branches")
    mean = float(np.mean(g))
    if mean == 0:
        raise MeasureError("mean branch gain is zero")
    return (g[0] - mean) / mean * 100.0 * math.sqrt(g.size / (g.size - 1))


def drift_pct(gains, ref_gains):
    """Worst branch |g / g_ref - 1|, in %."""
    g = np.asarray(gains, dtype=float)
    r = np.asarray(ref_gains, dtype=float)
    if g.shape != r.shape or g.size == 0:
        raise MeasureError("gain and reference lists differ in length")
    if np.any(r == 0):
        raise MeasureError("a reference gain is zero")
    return float(np.max(np.abs(g / r - 1.0))) * 100.0


def read_values(path, names):
    """``{name: value}`` for each of ``names`` from a file of ``name = value`` lines."""
    want = {n.lower(): n for n in names}
    found = {}
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        for line_no, line in enumerate(fh, 1):
            m = _LINE.match(line)
            if not m or m.group(1).lower() not in want:
                continue
            key = m.group(1).lower()
            try:
                val = float(m.group(2))
            except ValueError:
                raise MeasureError(f"{path}: line {line_no}: value of {key} "
                                   f"'{m.group(2)}' is not a number") from None
            if not math.isfinite(val):
                raise MeasureError(f"{path}: line {line_no}: {key} = {val}")
            if key in found:
                raise MeasureError(f"{path}: {key} given twice")
            found[key] = val
    missing = [n for n in want if n not in found]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return {want[k]: v for k, v in found.items()}


def gains_from_file(path, dv=None):
    names = [f"o{k}{s}_{lvl}" for k in range(NBRANCH) for s in "pn"
             for lvl in ("hi", "lo")]
    if dv is None:
        names.append("dv")
    v = read_values(path, names)
    hi = [v[f"o{k}p_hi"] - v[f"o{k}n_hi"] for k in range(NBRANCH)]
    lo = [v[f"o{k}p_lo"] - v[f"o{k}n_lo"] for k in range(NBRANCH)]
    return branch_gains(hi, lo, v["dv"] if dv is None else dv)


def main(argv=None):
    ap = Parser(prog="python3 -m ibacs.gain",
                                 description="Branch gains from DC levels.")
    ap.add_argument("file")
    ap.add_argument("--ref", help="file of reference levels (same names)")
    ap.add_argument("--dv", type=float, help="input step, V (else read 'dv')")
    a = ap.parse_args(argv)
    g = gains_from_file(a.file, a.dv)
    figs = [(f"branch_gain_{k}", g[k]) for k in range(NBRANCH)]
    figs.append(("gain_dev_pct", dev_pct(g)))
    if a.ref:
        figs.append(("gain_drift_pct", drift_pct(g, gains_from_file(a.ref, a.dv))))
    return figs


if __name__ == "__main__":
    raise SystemExit(run(main))
