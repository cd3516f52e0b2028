#!/usr/bin/env python3
#-------------------------------------------------------------------------------------------
# bench_times.py            Core and wall minutes of each bench run
#-------------------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path


# Each run is one single-threaded process: its run.log.cmd (command.log.cmd) is written as
# it starts and its run.log (command.log) as it ends, so the two times give its wall and
# core time alike.
def runs(spec):
    found = []
    starts = sorted(spec.glob("*/**/run.log.cmd")) + sorted(spec.glob("*/**/command.log.cmd"))
    for command in starts:
        log = command.with_suffix("")
        if not log.exists():
            raise SystemExit(f"bench_times: {command.parent} has no run.log (run did not end)")
        bench = command.relative_to(spec).parts[0]
        found.append((bench, command.parent, command.stat().st_mtime, log.stat().st_mtime))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Runs, core-minutes, longest run and wall span of each bench.")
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
    for bench in sorted({name for name, *_ in found}):
        mine = [(start, end) for name, _, start, end in found if name == bench]
        core = sum(end - start for start, end in mine) / 60
        longest = max(end - start for start, end in mine) / 60
        span = (max(end for _, end in mine) - min(start for start, _ in mine)) / 60
        total += core
        print(f"{bench:<12} {len(mine):>5} {core:>9.1f} {longest:>12.1f} {span:>9.1f}")
    print(f"{'total':<12} {len(found):>5} {total:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
