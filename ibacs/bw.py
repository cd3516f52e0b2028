#-------------------------------------------------------------------------------------------
# bw.py                     Tracking bandwidth from several simultaneous tones
#-------------------------------------------------------------------------------------------
import argparse
import math

import numpy as np

from . import MeasureError
from . import edges, wave
from .cli import note, Parser, run


# aliased frequency, in [0, fs/2]
def alias(f, fs):
    return abs(f - round(f / fs) * fs)


# A tone on the k fs/2 grid aliases to DC or Nyquist and reads an amplitude that depends
# on its phase: each alias must stand more than one bin from those and from the others.
def check_tones(tones, fs, nsamples):
    if len(tones) < 3:
        raise MeasureError(f"{len(tones)} tone(s); a one-pole fit needs at least 3")
    bin_hz = fs / nsamples
    aliases = [alias(f, fs) for f in tones]
    for f, folded in zip(tones, aliases):
        if f <= 0:
            raise MeasureError(f"tone {f:g} Hz is not positive")
        if folded <= bin_hz or folded >= fs / 2 - bin_hz:
            raise MeasureError(
                f"tone {f:g} Hz aliases to {folded:g} Hz, within one bin ({bin_hz:g} Hz) "
                f"of {'DC' if folded <= bin_hz else 'fs/2'}: its amplitude would "
                f"depend on its phase")
    for i in range(len(tones)):
        for j in range(i + 1, len(tones)):
            if abs(aliases[i] - aliases[j]) <= bin_hz:
                raise MeasureError(
                    f"tones {tones[i]:g} Hz and {tones[j]:g} Hz alias to "
                    f"{aliases[i]:g} Hz and {aliases[j]:g} Hz, within one bin of each other")
    return aliases


# Joint least squares: DC and a cos, sin pair a tone, at the true tone frequencies and
# the sample times (the same as at the aliases).
def tone_amplitudes(t_s, x, tones):
    t_s = np.asarray(t_s, dtype=float)
    x = np.asarray(x, dtype=float)
    t_relative = t_s - t_s[0]
    columns = [np.ones_like(t_relative)]
    for f in tones:
        columns += [np.cos(2 * np.pi * f * t_relative), np.sin(2 * np.pi * f * t_relative)]
    basis = np.column_stack(columns)
    if x.size < basis.shape[1] + 1:
        raise MeasureError(f"{x.size} samples for {basis.shape[1]} fit parameters")
    coefficients, _, rank, singular = np.linalg.lstsq(basis, x, rcond=None)
    if rank < basis.shape[1] or singular[-1] / singular[0] < 1e-6:
        raise MeasureError("tone fit is ill-conditioned (tones too close)")
    residual = x - basis @ coefficients
    amplitudes = np.hypot(coefficients[1::2], coefficients[2::2])
    return amplitudes, float(coefficients[0]), float(np.sqrt(np.mean(residual ** 2)))


# |H| = A0 / sqrt(1 + (f/f3)^2): 1/|H|^2 is linear in f^2, intercept 1/A0^2,
# slope 1/(A0 f3)^2. Returns (A0, f3).
def one_pole(frequencies, amplitudes):
    f_squared = np.asarray(frequencies, dtype=float) ** 2
    y = 1.0 / np.asarray(amplitudes, dtype=float) ** 2
    slope, intercept = np.polyfit(f_squared, y, 1)
    if not slope > 0:
        raise MeasureError(f"no roll-off: 1/|H|^2 does not rise with f^2 "
                           f"(slope {slope:.4g})")
    if not intercept > 0:
        raise MeasureError(f"response does not fit a one pole "
                           f"(intercept 1/A0^2 = {intercept:.4g} not positive)")
    return 1.0 / math.sqrt(intercept), math.sqrt(intercept / slope)


# The hold gate's first fall after each ck fall, within one period.
def hold_instants(ck_falls, gate_falls, fs, name):
    gate_falls = np.asarray(gate_falls, dtype=float)
    holds = []
    for fall in ck_falls:
        later = gate_falls[(gate_falls > fall) & (gate_falls < fall + 1 / fs)]
        if later.size == 0:
            raise MeasureError(f"{name} does not fall within a period of the ck fall at "
                               f"{fall * 1e9:.4f} ns")
        holds.append(later[0])
    return np.array(holds)


# Samples on ck falls after settle, each read read_delay later as vop - von. With a hold
# gate, each sample is timed from that gate's first fall after the ck fall instead: Rank-1
# holds 0.33 to 0.78 ns after the ck fall over the corners, so no fixed delay reads it in hold
# at every corner.
def measure(path, fs, tones, settle, nsamples, read_delay, hold_gate=None):
    if not (fs > 0 and nsamples >= 4 and read_delay >= 0):
        raise MeasureError("fs must be positive, nsamples >= 4, read-delay >= 0")
    check_tones(tones, fs, nsamples)
    waves = wave.read(path, ["ck", "vop", "von"] + ([hold_gate] if hold_gate else []))
    t = waves["time"]
    falls = edges.edges_at_mid(t, waves["ck"], "fall")
    falls = falls[falls > settle]
    if falls.size < nsamples:
        raise MeasureError(f"only {falls.size} ck falls after settle, need "
                           f"{nsamples} (record truncated)")
    falls = falls[:nsamples]
    if hold_gate:
        falls = hold_instants(falls, edges.edges_at_mid(t, waves[hold_gate], "fall"), fs, hold_gate)
    reads = falls + read_delay
    if reads[-1] > t[-1]:
        raise MeasureError(f"last read at {reads[-1] * 1e9:.4f} ns is past the end "
                           f"of the waveform (record truncated)")
    x = np.interp(reads, t, waves["vop"] - waves["von"])
    amplitudes, dc, rms = tone_amplitudes(falls, x, tones)
    if np.any(amplitudes <= 0):
        raise MeasureError("a tone reads zero amplitude")
    a0, f3 = one_pole(tones, amplitudes)
    model = a0 / np.sqrt(1 + (np.asarray(tones) / f3) ** 2)
    note(f"bw: {nsamples} samples from {falls[0] * 1e9:.4f} ns, dc {dc:.4g} V, "
         f"fit rms residual {rms:.3g} V, A0 {a0:.5g} V, worst one-pole misfit "
         f"{np.max(np.abs(amplitudes / model - 1)) * 100:.3g} %")
    figures = [("f3db_ghz", f3 / 1e9)]
    figures += [(f"amp_{i}", a) for i, a in enumerate(amplitudes)]
    figures += [(f"droop_db_{i}", 20 * math.log10(a / a0)) for i, a in enumerate(amplitudes)]
    return figures


def _tone_list(text):
    try:
        return [float(x) for x in text.split(",") if x.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of frequencies: {text!r}") from None


def main(argv=None):
    parser = Parser(prog="python3 -m ibacs.bw",
                    description="Tracking bandwidth from several tones.")
    parser.add_argument("wave")
    parser.add_argument("--fs", type=float, default=1e9, help="sample rate, Hz")
    parser.add_argument("--tones", type=_tone_list, required=True,
                        help="comma-separated tone frequencies, Hz")
    parser.add_argument("--settle", type=float, required=True, help="s")
    parser.add_argument("--nsamples", type=int, default=32)
    parser.add_argument("--read-delay", type=float, required=True, help="s")
    parser.add_argument("--hold-gate", help="column of the gate whose fall starts the hold")
    args = parser.parse_args(argv)
    return measure(args.wave, args.fs, args.tones, args.settle, args.nsamples, args.read_delay,
                   args.hold_gate)


if __name__ == "__main__":
    raise SystemExit(run(main))
