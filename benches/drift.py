#!/usr/bin/env python3
"""drift: gain drift over supply and temperature, trim set once at 27 C, 1.2 V (row gain_drift).

Command bench, once per corner, from the project's root. It reuses the DC-level deck of the
mismatch bench (benches/mismatch.sp: +-100 mV held levels, each branch read 1.5 ns after its
strobe) with SIGNOFF_HEADER and SIGNOFF_NETLIST:

1. reference: this corner's process (and passives) at 27 C and 1.2 V, every branch at code 16;
2. trim solve: a branch whose gain is more than half a step from the four-branch mean gets a
   second reference run at code 20, which gives each branch's step; codes are then
   16 + round((mean - g_k) / step_k), checked by a third run. With no mismatch the branches agree
   within half a step and keep code 16;
3. this corner (its vdd and temperature) at the solved codes.
Printed: gain_drift_pct = worst branch |g_corner / g_reference - 1| in %, each branch's codes and
gains, and each branch's cascode-off to load-off skew at both conditions (review R4).
At the trim condition itself (27 C, 1.2 V) the corner run is the reference run.
"""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ibacs import MeasureError, ngspice  # noqa: E402

STEP_GUESS = 0.005  # gain per code, used only to decide whether a branch needs a trim solve


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def header(temp=None, vdd=None):
    text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if temp is not None:
        text, n = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", text)
        text, m = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
        if n != 1 or m != 1:
            fail("the header's .temp or .param vdd line is not where it was expected")
    return text


def run(name, head, codes):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    body = (ROOT / "benches/mismatch.sp").read_text().split("\n", 1)[1]
    # The cosim view names its library by $ROOT, which only the sign-off tool fills in: read it in here.
    cosim = (ROOT / "cells/ibacs_phase_cosim.sp").read_text().replace("$ROOT", str(ROOT))
    body = body.replace(".include $ROOT/cells/ibacs_phase_cosim.sp", cosim).replace("$ROOT", str(ROOT))
    if "$ROOT" in body or "ibacs_phase.so" not in body:
        fail("the mismatch deck no longer includes the cosim view as expected")
    params = " ".join(f"t{k}{b}={{vdd*{(codes[k] >> b) & 1}}}" for k in range(4) for b in range(5))
    body = body.replace(".control", f".param {params}\n.control", 1)  # the last .param wins
    deck = folder / f"drift_{name}.sp"
    stdcell = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    deck.write_text(f"* drift {name}\n{head}\n.include {os.environ['SIGNOFF_NETLIST']}\n.include {stdcell}\n{body}")
    try:
        log = ngspice.run(deck, folder)
    except MeasureError as error:
        fail(f"run {name}: {error}")
    values = {}
    for key in [f"gain{k}" for k in range(4)] + [f"skew{k}_ps" for k in range(4)]:
        found = re.findall(rf"(?m)^{key}\s*=\s*(\S+)", log)
        if not found:
            fail(f"run {name}: {key} is missing from the log")
        values[key] = float(found[-1])
    return [values[f"gain{k}"] for k in range(4)], [values[f"skew{k}_ps"] for k in range(4)]


def main():
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    reference = header(27, 1.2)
    codes = [16] * 4
    g16, skew_ref = run("ref16", reference, codes)
    mean = sum(g16) / 4
    gains_ref = g16
    if any(abs(g / mean - 1) > STEP_GUESS / 2 for g in g16):
        g20, _ = run("ref20", reference, [20] * 4)
        steps = [(b - a) / 4 for a, b in zip(g16, g20)]
        if any(s <= 0 for s in steps):
            fail(f"trim does not raise the gain: steps {steps}")
        codes = [max(0, min(31, 16 + round((mean - g) / s))) for g, s in zip(g16, steps)]
        for k, s in enumerate(steps):
            print(f"trim_step{k}_pct = {100 * s / g16[k]:.6g}")
        gains_ref, skew_ref = run("ref_trimmed", reference, codes)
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
    drift = max(abs(g / r - 1) for g, r in zip(gains, gains_ref)) * 100
    print(f"gain_drift_pct = {drift:.6g}")


if __name__ == "__main__":
    main()
