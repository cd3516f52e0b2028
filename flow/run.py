#!/usr/bin/env python3
#-------------------------------------------------------------------------------------------
# run.py                    Phase logic through ORFS, slack and violations
#-------------------------------------------------------------------------------------------
import argparse
import json
import math
import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
DESIGN = "ihp-sg13g2/ibacs_phase/base"


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def figure(path, key):
    if not path.is_file():
        fail(f"{path} is missing")
    try:
        value = json.loads(path.read_text())[key]
    except (ValueError, KeyError):
        fail(f"{path} holds no readable {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{path}: {key} is {value!r}, not a number")
    return value


def main():
    parser = argparse.ArgumentParser(description="Run ORFS on the phase logic and print its figures.")
    parser.add_argument("--work", help="ORFS's WORK_HOME (default $SIGNOFF_DIR/orfs, else build/flow)")
    parser.add_argument("--cores", type=int, default=2, help="ORFS's NUM_CORES")
    args = parser.parse_args()

    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    flow_home = pathlib.Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        fail(f"no ORFS Makefile under {flow_home}")

    if args.work:
        work = pathlib.Path(args.work).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = ROOT / "build/flow"

    #---- run ------------------------------------------------------------------------------
    # Always from scratch: results left from an older run must never be read as this one's.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "make.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={flow_home}",
               f"WORK_HOME={work}", f"NUM_CORES={args.cores}", "all"]
    start = time.monotonic()
    with log.open("w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        print("".join(log.read_text(errors="replace").splitlines(True)[-30:]), file=sys.stderr)
        fail(f"ORFS exited {status}, see {log}")

    #---- figures --------------------------------------------------------------------------
    logs = work / "logs" / DESIGN
    setup = figure(logs / "6_report.json", "finish__timing__setup__ws")
    hold = figure(logs / "6_report.json", "finish__timing__hold__ws")
    violations = figure(logs / "5_2_route.json", "detailedroute__route__drc_errors")

    # The router's report is empty when clean; a missing one means the route did not finish.
    report = work / "reports" / DESIGN / "5_route_drc.rpt"
    if not report.is_file():
        fail(f"{report} is missing")
    if violations == 0 and report.stat().st_size > 0:
        fail(f"{report} lists violations that 5_2_route.json does not count")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {wall:.1f}")


if __name__ == "__main__":
    main()
