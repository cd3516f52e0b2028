#!/usr/bin/env python3
#-------------------------------------------------------------------------------------------
# model.py                  Model parameters from block runs, against transistors
#-------------------------------------------------------------------------------------------
"""Rows model_gain, model_trim and model_sndr. Figures: gain_err_pct, trim_err_pct,
sndr_480_db, model_gain<k>, circuit_gain<k>, model_gain0_code<c>, circuit_gain0_code<c> and
every key of the model's parameter file."""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ibacs import MeasureError, model_fit, model_params, ngspice, spectrum  # noqa: E402

#---- stimulus ------------------------------------------------------------------------------
VD1, VD2 = 0.1, 0.2          # Rank-1 held levels, differential V
STEP = 0.2                   # whole-circuit and model DC step, +100 mV to -100 mV
READ_HI, READ_LO = 30e-9, 41e-9
FS = 1e9
RECORD = 1024                # samples in the model's tone record
CYCLES = 491                 # coherent: 479.49 MHz, prime to the record
SETTLE = 30e-9
SEED = 1
TRIM_CODES = (0, 31)         # branch 0's codes for row model_trim, the others at 16
STEP_CODE = 20               # the trim procedure's second read
# The mismatch deck's own 4 ps step limit, checked: with 20 ps its gains read 1.9 % high at tt.
STEP_LIMIT = "tran 20p 47n 0 4p"
SOURCES = ["model/ibacs_model.sv", "rtl/ibacs_phase.sv", "benches/model_tb.sv"]


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def finite(name, value):
    if not math.isfinite(value):
        fail(f"{name} is not finite ({value})")
    return value


#---- ngspice runs --------------------------------------------------------------------------
def simulate(run, name, params=None, names=()):
    """Run benches/NAME with the corner's header and netlist; return the last value of each name."""
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    stdcell = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        body = ngspice.bench_body(ROOT, name)
        if params:
            body = ngspice.with_params(body, {key: value if isinstance(value, str) else f"{value:.9g}"
                                              for key, value in params.items()})
        log = ngspice.run_bench(folder / f"model_{run}.sp", f"model {run}", header,
                                os.environ["SIGNOFF_NETLIST"], stdcell, body)
        values = ngspice.last_values(log, names)
    except MeasureError as error:
        fail(f"run {run}: {error}")
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"run {run}: {seconds:.0f} s of CPU", file=sys.stderr)
    return {key: finite(f"{run} {key}", value) for key, value in values.items()}


#---- Rank-1 --------------------------------------------------------------------------------
def rank1():
    wave = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "model_v1.txt"
    wave.unlink(missing_ok=True)
    names = ["y_p1", "y_m1", "y_p2", "y_m2", "r1_cm_v", "r1_feedthrough"]
    v = simulate("r1", "model_r1.sp", {"vd1": VD1, "vd2": VD2}, names)
    if not wave.is_file():
        fail("the Rank-1 run wrote no output waveform for the Rank-2 run")

    gain, a3, offset = model_fit.held_cubic(v["y_p1"], v["y_m1"], v["y_p2"], v["y_m2"], VD1, VD2)
    return {"r1_gain": gain, "r1_offset_mv": 1e3 * offset, "r1_a3": a3,
            "r1_feedthrough": v["r1_feedthrough"], "r1_cm_v": v["r1_cm_v"]}, v


#---- track mode: poles and Rank-2 transfer ------------------------------------------------
def transfer(path):
    """Branch 0's output against Rank-1's output, from the track-mode sweep."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 3:
        fail(f"{path.name} holds no sweep")
    return model_fit.transfer_cubic(data[:, 1], data[:, 2])


def track(r1):
    sweep = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "model_r2_code16.txt"
    sweep.unlink(missing_ok=True)
    full_scale = abs(r1["r1_gain"] * (VD2 - r1["r1_a3"] * VD2 ** 3))
    v = simulate("track", "model_track.sp", {"xa": full_scale}, ["r1_tau_ps", "r2_tau_ps"])
    _, a3 = transfer(sweep)
    return {"r1_tau_ps": v["r1_tau_ps"], "r2_tau_ps": v["r2_tau_ps"], "r2_a3": a3}


#---- Rank-2 held gains and trim step -------------------------------------------------------
def held_rank2(run, code, names):
    return simulate(run, "model_r2.sp", ngspice.trim_params((code,) * 4), names)


def rank2(levels, a3):
    """Each branch fed with Rank-1's output: held gains at code 16 against Rank-1's held levels,
    and the trim step read again at code 20, as the trim procedure reads it."""
    vhi, vlo = levels["y_p1"], levels["y_m1"]
    names = [f"y{k}_{side}" for k in range(4) for side in ("hi", "lo")]
    v = held_rank2("r2", 16, names + [f"r2_cm{k}" for k in range(4)])
    v20 = held_rank2("r2_code20", STEP_CODE, names)
    params, steps = {}, []
    for k in range(4):
        gain, offset = model_fit.held_gain(v[f"y{k}_hi"], v[f"y{k}_lo"], vhi, vlo, a3)
        gain20, _ = model_fit.held_gain(v20[f"y{k}_hi"], v20[f"y{k}_lo"], vhi, vlo, a3)
        params[f"r2_gain{k}"] = gain
        params[f"r2_offset{k}_mv"] = 1e3 * offset
        steps.append(100 * (gain20 / gain - 1) / (STEP_CODE - 16))
    if not all(step > 0 for step in steps):
        fail(f"a higher trim code does not raise the held gain: steps {steps} %")
    params["r2_cm_v"] = sum(v[f"r2_cm{k}"] for k in range(4)) / 4
    params["r2_trim_step_pct"] = sum(steps) / 4
    return params


#---- noise estimate ------------------------------------------------------------------------
def noise():
    return {"noise_vin_rms_mv": simulate("noise", "noise.sp", None, ["vin_rms_mv"])["vin_rms_mv"]}


#---- whole circuit -------------------------------------------------------------------------
def circuit(codes=(16, 16, 16, 16)):
    if not re.search(rf"(?m)^{re.escape(STEP_LIMIT)}$", (ROOT / "benches/mismatch.sp").read_text()):
        fail(f"benches/mismatch.sp has no line '{STEP_LIMIT}'")
    run = "circuit" if codes == (16, 16, 16, 16) else "circuit_" + "_".join(map(str, codes))
    v = simulate(run, "mismatch.sp", ngspice.trim_params(codes), [f"gain{k}" for k in range(4)])
    return [v[f"gain{k}"] for k in range(4)]


#---- model ---------------------------------------------------------------------------------
def write_params(params, name="model_params.txt", note="from block runs"):
    path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / name
    return model_params.write(path, params, f"ibacs_model parameters, corner {os.environ['SIGNOFF_CORNER']}, {note}")


def compile_model():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    image = folder / "model.vvp"
    image.unlink(missing_ok=True)
    sources = [str(ROOT / source) for source in SOURCES]
    for source in sources:
        if not pathlib.Path(source).is_file():
            fail(f"{source} is missing")
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], capture_output=True, text=True)
    except OSError as error:
        fail(f"iverilog did not start: {error}")
    if done.returncode or not image.is_file():
        fail(f"iverilog failed: {(done.stderr or done.stdout).strip()[:400]}")
    return image


def held(image, params_path, *args):
    """Every held read of the model bench: (branch, PHk fall in s, value in V)."""
    try:
        plusargs = model_params.plusargs(model_params.read(params_path))
        done = subprocess.run(["vvp", "-n", str(image), *plusargs, *args],
                              capture_output=True, text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired, MeasureError) as error:
        fail(f"vvp did not finish: {error}")
    text = done.stdout + done.stderr
    if done.returncode or re.search(r"(?im)^(fatal|error)|\bFATAL\b", text):
        fail(f"the model run failed: {text.strip()[-400:]}")
    reads = [(int(k), float(t) * 1e-12, float(y)) for k, t, y in re.findall(r"(?m)^held (\d) (\S+) (\S+)$", done.stdout)]
    if not reads:
        fail("the model run printed no held sample")
    return reads


def model_gains(image, params_path, codes=(16, 16, 16, 16)):
    reads = held(image, params_path, "+stop=47", *(f"+trim{k}={code}" for k, code in enumerate(codes)))
    return [(model_fit.first_after(reads, k, READ_HI) - model_fit.first_after(reads, k, READ_LO)) / STEP
            for k in range(4)]


def model_sndr(image, params_path):
    if math.gcd(CYCLES, RECORD) != 1:
        fail("the tone record is not coherent")
    fin = CYCLES / RECORD * FS
    stop = (SETTLE + (RECORD + 8) / FS) * 1e9
    reads = sorted((t, y) for _, t, y in held(image, params_path, f"+fin={fin!r}", "+amplitude=0.2", f"+stop={stop:g}"))
    record = [(t, y) for t, y in reads if t > SETTLE][:RECORD]
    if len(record) < RECORD:
        fail(f"the tone record holds {len(record)} samples, not {RECORD}")
    gaps = np.diff([t for t, _ in record])
    if np.max(np.abs(gaps - 1 / FS)) > 50e-12:
        fail("the held samples are not one a clock period")
    return fin, finite("sndr", spectrum.sndr_db([y for _, y in record], CYCLES))


#---- bench ---------------------------------------------------------------------------------
def main():
    params = {"vdd": float(os.environ["SIGNOFF_VDD"])}
    r1, levels = rank1()
    params |= r1
    params |= track(r1)
    params |= rank2(levels, params["r2_a3"])
    params |= noise()
    params["seed"] = SEED
    for key in model_params.KEYS:
        finite(key, params[key])
    params_path = write_params(params)
    # ngspice's devices are silent in transient, so the gains are compared without the noise.
    quiet_path = write_params(params | {"noise_vin_rms_mv": 0.0}, "model_params_quiet.txt",
                              "from block runs, noise off for the gain comparison")

    image = compile_model()
    model = model_gains(image, quiet_path)
    fin, sndr = model_sndr(image, params_path)
    circuit_gains = circuit()
    trim_model, trim_circuit = [], []
    for code in TRIM_CODES:
        codes = (code, 16, 16, 16)
        trim_model.append(model_gains(image, quiet_path, codes)[0])
        trim_circuit.append(circuit(codes)[0])

    for key in model_params.KEYS:
        print(f"{key} = {params[key]:.6g}")
    for k in range(4):
        print(f"model_gain{k} = {model[k]:.6g}")
        print(f"circuit_gain{k} = {circuit_gains[k]:.6g}")
    print(f"fin_hz = {fin:.9g}")
    print(f"sndr_480_db = {sndr:.4g}")
    print(f"gain_err_pct = {model_fit.worst_error_pct(model, circuit_gains):.4g}")
    for code, model_gain, circuit_gain in zip(TRIM_CODES, trim_model, trim_circuit):
        print(f"model_gain0_code{code} = {model_gain:.6g}")
        print(f"circuit_gain0_code{code} = {circuit_gain:.6g}")
    print(f"trim_err_pct = {model_fit.worst_error_pct(trim_model, trim_circuit):.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        fail(str(error))
