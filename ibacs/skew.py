#-------------------------------------------------------------------------------------------
# skew.py                   Cascode-off to load-off skew of a branch
#-------------------------------------------------------------------------------------------
import numpy as np

from . import edges, wave
from .cli import note, Parser, run


# Load-off time less cascode-off time: positive when the cascode turns off first.
def off_skew(t, g, gl, settle=None):
    cascode_off = edges.edges_at_mid(t, g, "fall")
    load_off = edges.edges_at_mid(t, gl, "rise")
    return edges.skew(cascode_off, load_off, after=settle)


def main(argv=None):
    parser = Parser(prog="python3 -m ibacs.skew",
                    description="Cascode-off to load-off edge skew.")
    parser.add_argument("wave")
    parser.add_argument("--branch", type=int, required=True, choices=range(4))
    parser.add_argument("--settle", type=float, required=True, help="s")
    args = parser.parse_args(argv)
    k = args.branch
    waves = wave.read(args.wave, [f"g{k}", f"gl{k}"])
    skews = off_skew(waves["time"], waves[f"g{k}"], waves[f"gl{k}"], args.settle)
    note(f"skew: branch {k}, {skews.size} edge pairs after settle")
    return [("off_skew_ps_min", float(np.min(skews)) * 1e12),
            ("off_skew_ps_max", float(np.max(skews)) * 1e12),
            ("off_skew_ps_absmax", float(np.max(np.abs(skews))) * 1e12)]


if __name__ == "__main__":
    raise SystemExit(run(main))
