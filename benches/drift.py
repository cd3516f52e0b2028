#!/usr/bin/env python3
#-------------------------------------------------------------------------------------------
# drift.py                  Gain drift over supply and temperature, trim at 27 C
#-------------------------------------------------------------------------------------------
import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ibacs import MeasureError, ngspice  # noqa: E402

STEP_GUESS = 0.005  # gain a code; only decides whether a branch needs a trim solve
SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "PDK_ROOT")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


# this corner's header, or at temp and vdd
def header(temp=None, vdd=None):
    text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if temp is not None:
        text, temps = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", text)
        text, supplies = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
        if temps != 1 or supplies != 1:
            fail("the header's .temp or .param vdd line is not where it was expected")
    return text


# The mismatch bench's DC-level deck at the given trim codes: (gains, skews).
def run(name, head, codes):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    names = [f"gain{k}" for k in range(4)] + [f"skew{k}_ps" for k in range(4)]
    stdcell = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    try:
        body = ngspice.bench_body(ROOT, "mismatch.sp")
        if "ibacs_phase.so" not in body:
            fail("the mismatch deck no longer includes the cosim view as expected")
        body = ngspice.with_params(body, ngspice.trim_params(codes))
        log = ngspice.run_bench(folder / f"drift_{name}.sp", f"drift {name}", head,
                                os.environ["SIGNOFF_NETLIST"], stdcell, body)
        values = ngspice.last_values(log, names)
    except MeasureError as error:
        fail(f"run {name}: {error}")
    return [values[f"gain{k}"] for k in range(4)], [values[f"skew{k}_ps"] for k in range(4)]


def main():
    argparse.ArgumentParser(description="Gain drift of each branch over this corner's supply and "
                            "temperature, trimmed at 27 C and 1.2 V (command bench).").parse_args()
    for name in SIGNOFF:
        if not os.environ.get(name):
            fail(f"{name} is not set (run by signoff)")
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])

    #---- reference and trim solve ---------------------------------------------------------
    # A branch more than half a step from the mean gets a run at code 20 for its step; the
    # solved codes are checked by a third run.
    reference = header(27, 1.2)
    codes = [16] * 4
    gains_16, skew_ref = run("ref16", reference, codes)
    mean = sum(gains_16) / 4
    gains_ref = gains_16
    if any(abs(g / mean - 1) > STEP_GUESS / 2 for g in gains_16):
        gains_20, _ = run("ref20", reference, [20] * 4)
        steps = [(gain_20 - gain_16) / 4 for gain_16, gain_20 in zip(gains_16, gains_20)]
        if any(step <= 0 for step in steps):
            fail(f"trim does not raise the gain: steps {steps}")
        codes = [max(0, min(31, 16 + round((mean - g) / step))) for g, step in zip(gains_16, steps)]
        for k, step in enumerate(steps):
            print(f"trim_step{k}_pct = {100 * step / gains_16[k]:.6g}")
        gains_ref, skew_ref = run("ref_trimmed", reference, codes)

    #---- this corner ----------------------------------------------------------------------
    at_reference = abs(temp - 27) < 0.01 and abs(vdd - 1.2) < 1e-6
    gains, skew = (gains_ref, skew_ref) if at_reference else run("corner", header(), codes)
    if at_reference:
        print("this corner is the trim condition: its run is the reference run", file=sys.stderr)
    for k in range(4):
        print(f"code{k} = {codes[k]}")
        print(f"gain_ref{k} = {gains_ref[k]:.6g}")
        print(f"gain{k} = {gains[k]:.6g}")
        print(f"skew{k}_ps = {skew[k]:.6g}")
        print(f"skew_ref{k}_ps = {skew_ref[k]:.6g}")
    drift = max(abs(g / g_ref - 1) for g, g_ref in zip(gains, gains_ref)) * 100
    print(f"gain_drift_pct = {drift:.6g}")
    print(f"trim_spread_pct = {100 * (max(gains_ref) - min(gains_ref)) / (sum(gains_ref) / 4):.6g}")


if __name__ == "__main__":
    main()
