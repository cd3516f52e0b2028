#-------------------------------------------------------------------------------------------
# plots.py                  Datasheet curves from a sign-off run
#-------------------------------------------------------------------------------------------
import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from ibacs import MeasureError, ngspice, record, spectrum  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
TONES_GHZ = [0.09375, 1.21875, 1.40625, 2.15625, 3.28125]  # bench bw's tones (signoff/ibacs.toml)
RECORD = dict(fin=242.1875e6, fs=1e9, settle=30e-9, nsamples=128, read_delay=1.5e-9, amp_in=0.2)


def figures(log, names):
    try:
        return ngspice.last_values(log.read_text(), names)
    except MeasureError as error:
        sys.exit(f"plots: {log}: {error}")


#---- tracking response ----------------------------------------------------------------------
def tracking(spec, out):
    fig, axis = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    for corner in CORNERS:
        values = figures(spec / "bw" / corner / "post.log",
                         ["f3db_ghz"] + [f"droop_db_{k}" for k in range(len(TONES_GHZ))])
        droop = [values[f"droop_db_{k}"] for k in range(len(TONES_GHZ))]
        axis.plot(TONES_GHZ, droop, "o-", label=f"{corner}, {values['f3db_ghz']:.2f} GHz")
    axis.axhline(-3, color="grey", lw=0.8, ls="--")
    axis.set_xscale("log")
    axis.set_xlabel("input frequency (GHz)")
    axis.set_ylabel("held-sample response (dB)")
    axis.set_title("Tracking response, Rank-1 extracted (bench bw)", fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


#---- held-sample spectrum -------------------------------------------------------------------
def held_samples(path):
    columns = ["ck"] + [f"ph{k}" for k in range(4)] + [f"out{k}{side}" for k in range(4) for side in "pn"]
    from ibacs import wave
    waves = wave.read(path, columns)
    ph = [waves[f"ph{k}"] for k in range(4)]
    outputs = [waves[f"out{k}p"] - waves[f"out{k}n"] for k in range(4)]
    ck_falls, samples = record.collect(waves["time"], waves["ck"], ph, outputs, RECORD["read_delay"])
    chosen = record.select(ck_falls, samples, RECORD["settle"], RECORD["nsamples"])
    return np.array([sample.value for sample in chosen])


def held_spectrum(spec, corner, out):
    x = held_samples(spec / "record" / corner / "wave.txt")
    n = len(x)
    signal_bin = record.coherent_bin(RECORD["fin"], RECORD["fs"], n)
    power = spectrum.powers(x)
    carrier = power[spectrum.fold(signal_bin, n)]
    frequency = np.arange(len(power)) * RECORD["fs"] / n / 1e6
    level = 10 * np.log10(np.maximum(power / carrier, 1e-12))
    fig, axis = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    axis.vlines(frequency[1:], -120, level[1:], lw=1.2)
    axis.set_ylim(-90, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    sfdr = spectrum.sfdr_dbc(x, signal_bin)
    axis.set_title(f"128 held samples, {corner}: SFDR {sfdr:.1f} dBc (bench record)", fontsize=9)
    axis.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


#---- branch gains over the mismatch seeds ---------------------------------------------------
def branch_gains(spec, out):
    folders = sorted((spec / "mismatch").glob("tt_sample_*"), key=lambda p: int(p.name.split("_")[-1]))
    if not folders:
        sys.exit(f"plots: no mismatch samples under {spec / 'mismatch'}")
    gains = np.array([[figures(folder / "run.log", [f"gain{k}" for k in range(4)])[f"gain{k}"]
                       for k in range(4)] for folder in folders])
    deviation = 100 * (gains / gains.mean(axis=1, keepdims=True) - 1)
    seeds = np.arange(1, len(folders) + 1)
    fig, axis = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    for k in range(4):
        axis.plot(seeds, deviation[:, k], "o", ms=3, label=f"branch {k}")
    axis.axhline(0, color="grey", lw=0.8)
    axis.set_xlabel("mismatch seed")
    axis.set_ylabel("gain less the four-branch mean (%)")
    sigma = np.std(deviation[:, 0] * np.sqrt(4 / 3), ddof=1)
    axis.set_title(f"Branch gains before trim, tt, {len(folders)} seeds (bench mismatch)", fontsize=9)
    axis.text(0.02, 0.95, f"branch 0 sigma x sqrt(4/3): {sigma:.2f} %", transform=axis.transAxes, fontsize=7, va="top")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, ncol=4, loc="lower center")
    axis.set_ylim(-12, 12)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from a sign-off run's folder.")
    parser.add_argument("run", help="the run's folder, for example build/signoff/ibacs")
    parser.add_argument("--out", default=str(ROOT / "doc/plots"))
    parser.add_argument("--worst", default="tt", help="the corner of the second spectrum")
    arguments = parser.parse_args()
    spec = pathlib.Path(arguments.run) / "spec"
    out = pathlib.Path(arguments.out)
    tracking(spec, out / "tracking.png")
    held_spectrum(spec, "tt", out / "spectrum_tt.png")
    held_spectrum(spec, arguments.worst, out / f"spectrum_{arguments.worst}.png")
    branch_gains(spec, out / "branch_gains.png")


if __name__ == "__main__":
    main()
