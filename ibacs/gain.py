#-------------------------------------------------------------------------------------------
# gain.py                   Branch gains from held DC levels
#-------------------------------------------------------------------------------------------
import math
import re

import numpy as np

from . import MeasureError
from .cli import Parser, run

BRANCHES = 4
_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


# output step over input step dv
def branch_gains(levels_plus, levels_minus, dv):
    high = np.asarray(levels_plus, dtype=float)
    low = np.asarray(levels_minus, dtype=float)
    if high.shape != low.shape or high.ndim != 1 or high.size == 0:
        raise MeasureError("high and low level lists differ in length")
    if not (dv != 0 and math.isfinite(dv)):
        raise MeasureError(f"input step dv = {dv} is not usable")
    return (high - low) / dv


# Branch 0 less the mean, in % of the mean. For independent branches of spread sigma,
# g0 - mean spreads by sigma sqrt(3/4): the factor sqrt(4/3) gives one branch's own.
def dev_pct(gains):
    g = np.asarray(gains, dtype=float)
    if g.size < 2:
        raise MeasureError("gain deviation needs at least two branches")
    mean = float(np.mean(g))
    if mean == 0:
        raise MeasureError("mean branch gain is zero")
    return (g[0] - mean) / mean * 100.0 * math.sqrt(g.size / (g.size - 1))


# worst branch |g / g_ref - 1|, %
def drift_pct(gains, ref_gains):
    g = np.asarray(gains, dtype=float)
    reference = np.asarray(ref_gains, dtype=float)
    if g.shape != reference.shape or g.size == 0:
        raise MeasureError("gain and reference lists differ in length")
    if np.any(reference == 0):
        raise MeasureError("a reference gain is zero")
    return float(np.max(np.abs(g / reference - 1.0))) * 100.0


# name = value lines, as ngspice print and meas write them; other lines are ignored.
def read_values(path, names):
    want = {name.lower(): name for name in names}
    found = {}
    with open(path, "r", encoding="ascii", errors="replace") as handle:
        for line_number, line in enumerate(handle, 1):
            match = _LINE.match(line)
            if not match or match.group(1).lower() not in want:
                continue
            key = match.group(1).lower()
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: line {line_number}: value of {key} "
                                   f"'{match.group(2)}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: line {line_number}: {key} = {value}")
            if key in found:
                raise MeasureError(f"{path}: {key} given twice")
            found[key] = value
    missing = [name for name in want if name not in found]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return {want[key]: value for key, value in found.items()}


# o<k>p_hi, o<k>n_hi, o<k>p_lo, o<k>n_lo and dv
def gains_from_file(path, dv=None):
    names = [f"o{k}{side}_{level}" for k in range(BRANCHES) for side in "pn"
             for level in ("hi", "lo")]
    if dv is None:
        names.append("dv")
    values = read_values(path, names)
    high = [values[f"o{k}p_hi"] - values[f"o{k}n_hi"] for k in range(BRANCHES)]
    low = [values[f"o{k}p_lo"] - values[f"o{k}n_lo"] for k in range(BRANCHES)]
    return branch_gains(high, low, values["dv"] if dv is None else dv)


def main(argv=None):
    parser = Parser(prog="python3 -m ibacs.gain",
                    description="Branch gains from DC levels.")
    parser.add_argument("file")
    parser.add_argument("--ref", help="file of reference levels (same names)")
    parser.add_argument("--dv", type=float, help="input step, V (else read 'dv')")
    args = parser.parse_args(argv)
    g = gains_from_file(args.file, args.dv)
    figures = [(f"branch_gain_{k}", g[k]) for k in range(BRANCHES)]
    figures.append(("gain_dev_pct", dev_pct(g)))
    if args.ref:
        figures.append(("gain_drift_pct", drift_pct(g, gains_from_file(args.ref, args.dv))))
    return figures


if __name__ == "__main__":
    raise SystemExit(run(main))
