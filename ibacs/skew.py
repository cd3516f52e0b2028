"""Skew between a branch's cascode-off and load-off edges.

A Rank-2 branch closes when its cascode gate ``g<k>`` falls through its
mid level (cascode off) and its load gate ``gl<k>`` rises through its mid
level (load off). The skew is ``t(load off) - t(cascode off)`` for each
cascode-off edge after the settling time, paired with the nearest load-off
edge: positive when the cascode turns off first.

Command line::

    python3 -m ibacs.skew WAVE --branch K --settle T

Figures: ``off_skew_ps_min``, ``off_skew_ps_max`` (signed), and
``off_skew_ps_absmax``.
"""


import numpy as np

from . import edges, wave
from .cli import note, Parser, run


def off_skew(t, g, gl, settle=None):
    """Signed skews (s) of load-off after cascode-off, one per cascode-off edge."""
    cas_off = edges.edges_at_mid(t, g, "fall")
    load_off = edges.edges_at_mid(t, gl, "rise")
    return edges.skew(cas_off, load_off, after=settle)


def main(argv=None):
    ap = Parser(prog="python3 -m ibacs.skew",
                                 description="Cascode-off to load-off edge skew.")
    ap.add_argument("wave")
    ap.add_argument("--branch", type=int, required=True, choices=range(4))
    ap.add_argument("--settle", type=float, required=True, help="s")
    a = ap.parse_args(argv)
    k = a.branch
    w = wave.read(a.wave, [f"g{k}", f"gl{k}"])
    s = off_skew(w["time"], w[f"g{k}"], w[f"gl{k}"], a.settle)
    note(f"skew: branch {k}, {s.size} edge pairs after settle")
    return [("off_skew_ps_min", float(np.min(s)) * 1e12),
            ("off_skew_ps_max", float(np.max(s)) * 1e12),
            ("off_skew_ps_absmax", float(np.max(np.abs(s))) * 1e12)]


if __name__ == "__main__":
    raise SystemExit(run(main))
