#!/usr/bin/env python3
#-------------------------------------------------------------------------------------------
# bench_times.py            Core and wall minutes of each bench run
#-------------------------------------------------------------------------------------------
"""Each run of a sign-off folder is one single-threaded process: a deck's
run.log.cmd (a command bench's command.log.cmd) is written as it starts and its
run.log (command.log) last as it ends, so the difference is the run's wall time
and also the core time it held. Prints one line a bench: runs, core-minutes
(the sum), longest run, and the bench's wall span from its first start to its
last end."""

import argparse
import sys
from pathlib import Path


def runs(spec):
    """(bench, run folder, start, end) for every run under spec/BENCH/..."""
    out = []
    starts = sorted(spec.glob("*/**/run.log.cmd")) + sorted(spec.glob("*/**/command.log.cmd"))
    for cmd in starts:
        log = cmd.with_suffix("")
        if not log.exists():
            raise SystemExit(f"bench_times: {cmd.parent} has no run.log (run did not end)")
        bench = cmd.relative_to(spec).parts[0]
        out.append((bench, cmd.parent, cmd.stat().st_mtime, log.stat().st_mtime))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a signoff output folder, e.g. build/signoff/ibacs")
    args = parser.parse_args(argv)
    spec = Path(args.folder) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"bench_times: no spec folder under {args.folder}")
    found = runs(spec)
    if not found:
        raise SystemExit(f"bench_times: no runs under {spec}")

    print(f"{'bench':<12} {'runs':>5} {'core-min':>9} {'longest-min':>12} {'span-min':>9}")
    total = 0.0
    for bench in sorted({b for b, *_ in found}):
        mine = [(s, e) for b, _, s, e in found if b == bench]
        core = sum(e - s for s, e in mine) / 60
        longest = max(e - s for s, e in mine) / 60
        span = (max(e for _, e in mine) - min(s for s, _ in mine)) / 60
        total += core
        print(f"{bench:<12} {len(mine):>5} {core:>9.1f} {longest:>12.1f} {span:>9.1f}")
    print(f"{'total':<12} {len(found):>5} {total:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
