#!/usr/bin/env python3
#-------------------------------------------------------------------------------------------
# records.py                Long model records: linearity, spectrum, trim
#-------------------------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ibacs import MeasureError, cli, model_params, spectrum  # noqa: E402

SOURCES = [ROOT / "model/ibacs_model_tb.sv", ROOT / "model/ibacs_model.sv", ROOT / "rtl/ibacs_phase.sv"]
FULL_SCALE_V = 0.4      # differential input, peak to peak
BITS = 6
SAMPLES = 4096
TONES = {"240": 983, "480": 1967}   # bins in SAMPLES, odd: every branch sees every phase
TIMEOUT_S = 1800


#---- simulation ------------------------------------------------------------------------------
def simulate(folder, record, params, extra=()):
    """Icarus run of the model harness; returns rows (branch, tag, time_ps, volts)."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model_tb.vvp"
    call(["iverilog", "-g2012", "-o", image, *SOURCES], folder / "iverilog.log")
    out = folder / f"{record}.txt"
    args = [f"+record={record}", f"+out={out}", *extra, *model_params.plusargs(params)]
    call(["vvp", "-n", image, *args], folder / f"{record}.log")
    rows = np.loadtxt(out, ndmin=2)
    if rows.shape[0] == 0 or rows.shape[1] != 4:
        raise MeasureError(f"{out}: no samples")
    return rows


def call(command, log):
    try:
        done = subprocess.run([str(c) for c in command], stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"{command[0]}: {error}")
    log.write_text(done.stdout)
    if done.returncode != 0 or "FATAL" in done.stdout:
        cli.note(done.stdout[-2000:])
        raise MeasureError(f"{command[0]} failed (log {log})")


def quiet(params):
    """The parameters with the noise off, for the static records."""
    return params | {"noise_vin_rms_mv": 0.0}


def by_tag(rows, branch):
    mine = rows[(rows[:, 0] == branch) & (rows[:, 1] >= 0)]
    return {int(tag): value for tag, value in zip(mine[:, 1], mine[:, 3])}


#---- records ---------------------------------------------------------------------------------
def linearity(folder, params):
    """Static transfer of each branch, noise off: INL against its own best line."""
    rows = simulate(folder, "linearity", quiet(params))
    levels = 129
    vin = -FULL_SCALE_V / 2 + FULL_SCALE_V * np.arange(levels) / (levels - 1)
    figures, slopes, offsets, pooled_in, pooled_out = [], [], [], [], []
    for k in range(4):
        held = by_tag(rows, k)
        if sorted(held) != list(range(levels)):
            raise MeasureError(f"branch {k}: {len(held)} of {levels} levels recorded")
        vout = np.array([held[i] for i in range(levels)])
        slope, offset = np.polyfit(vin, vout, 1)
        lsb = slope * FULL_SCALE_V / 2 ** BITS
        figures.append((f"inl{k}_lsb", np.max(np.abs(vout - slope * vin - offset)) / lsb))
        slopes.append(slope)
        offsets.append(offset / lsb)
        pooled_in.append(vin)
        pooled_out.append(vout)
    vin_all, vout_all = np.concatenate(pooled_in), np.concatenate(pooled_out)
    slope, offset = np.polyfit(vin_all, vout_all, 1)
    lsb = slope * FULL_SCALE_V / 2 ** BITS
    return figures + [
        ("inl_lsb", max(value for _, value in figures)),
        ("inl_interleaved_lsb", np.max(np.abs(vout_all - slope * vin_all - offset)) / lsb),
        ("gain_spread_pct", 100 * (max(slopes) - min(slopes)) / np.mean(slopes)),
        ("offset_spread_lsb", max(offsets) - min(offsets)),
    ]


def tone(folder, params, name, bins):
    rows = simulate(folder / name, "spectrum", params, [f"+cycles={bins}", f"+length={SAMPLES}"])
    rows = rows[np.argsort(rows[:, 2])]
    if rows.shape[0] < SAMPLES:
        raise MeasureError(f"{name}: {rows.shape[0]} of {SAMPLES} samples recorded")
    rows = rows[:SAMPLES]
    spacing = np.diff(rows[:, 2])
    if np.max(np.abs(spacing - 1000.0)) > 0.5:
        raise MeasureError(f"{name}: samples not 1 ns apart")
    if not np.array_equal(rows[:, 0], (rows[0, 0] + np.arange(SAMPLES)) % 4):
        raise MeasureError(f"{name}: branches out of order")
    x = rows[:, 3]
    return [
        (f"fin_{name}_mhz", 1e3 * bins / SAMPLES),
        (f"sndr_{name}_db", spectrum.sndr_db(x, bins)),
        (f"sfdr_{name}_dbc", spectrum.sfdr_dbc(x, bins)),
    ]


def spectra(folder, params):
    """Coherent 4096-sample records, 400 mVpp, four branches interleaved, noise on."""
    figures = []
    for name, bins in TONES.items():
        figures += tone(folder, params, name, bins)
    return figures


def trim(folder, params):
    """Each branch's gain from +-100 mV held levels at codes 0..31, noise off."""
    rows = simulate(folder, "trim", quiet(params))
    figures, steps_all = [], []
    for k in range(4):
        held = by_tag(rows, k)
        if sorted(held) != list(range(64)):
            raise MeasureError(f"branch {k}: {len(held)} of 64 levels recorded")
        gains = np.array([(held[2 * c + 1] - held[2 * c]) / 0.2 for c in range(32)])
        steps = 100 * np.diff(gains) / gains[16]
        steps_all.append(steps)
        figures += [
            (f"gain{k}_code16", gains[16]),
            (f"step{k}_pct", np.mean(steps)),
            (f"range{k}_low_pct", 100 * (gains[0] / gains[16] - 1)),
            (f"range{k}_high_pct", 100 * (gains[31] / gains[16] - 1)),
        ]
    steps = np.concatenate(steps_all)
    return figures + [("step_min_pct", np.min(steps)), ("step_max_pct", np.max(steps))]


RECORDS = {"linearity": linearity, "spectrum": spectra, "trim": trim}


def main(argv=None):
    parser = cli.Parser(description="Long records of the real-number model (Icarus).")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--params", default="", help="the model's parameter file")
    parser.add_argument("--folder", default=str(ROOT / "build/model"))
    args = parser.parse_args(argv)
    params = model_params.read(args.params) if args.params else {}
    cli.note(f"model record {args.record}, parameters {args.params or 'the model defaults'}")
    return RECORDS[args.record](pathlib.Path(args.folder) / args.record, params)


if __name__ == "__main__":
    sys.exit(cli.run(main))
