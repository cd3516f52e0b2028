#-------------------------------------------------------------------------------------------
# model_params.py           Model parameter files and plusargs
#-------------------------------------------------------------------------------------------
"""A parameter file holds one 'key value' pair a line ('#' starts a comment). The model reads
each key as a plusarg (+key=value); a key it does not name, or a value that is not a plain
number, is refused here, since $value$plusargs would pass either without a word."""

import math
import pathlib
import re

from . import MeasureError

KEYS = ["vdd", "r1_gain", "r1_offset_mv", "r1_tau_ps", "r1_a3", "r1_feedthrough", "r1_cm_v",
        "r2_gain0", "r2_gain1", "r2_gain2", "r2_gain3", "r2_offset0_mv", "r2_offset1_mv",
        "r2_offset2_mv", "r2_offset3_mv", "r2_tau_ps", "r2_a3", "r2_trim_step_pct", "r2_cm_v",
        "noise_vin_rms_mv", "seed"]

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def check(params, where="parameters"):
    for key, value in params.items():
        if key not in KEYS:
            raise MeasureError(f"{where}: unknown key '{key}'")
        if not math.isfinite(value):
            raise MeasureError(f"{where}: {key} is not finite ({value})")
    return params


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"parameter file {path} not found")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or not NUMBER.fullmatch(words[1]):
            raise MeasureError(f"{path} line {number}: expected 'key value', read '{line}'")
        if words[0] not in KEYS:
            raise MeasureError(f"{path} line {number}: unknown key '{words[0]}'")
        params[words[0]] = float(words[1])
    return params


def write(path, params, title):
    check(params, str(path))
    lines = [f"# {title}", *(f"{key:<18} {params[key]:.9g}" for key in KEYS if key in params)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return path


def plusargs(params):
    return [f"+{key}={value:.9g}" for key, value in check(dict(params)).items()]
