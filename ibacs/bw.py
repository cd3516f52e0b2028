"""Tracking bandwidth of a sampler from several simultaneous tones.

The sampler's input carries several tones of equal amplitude at once; the
sampler takes ``nsamples`` samples on ``ck`` falls after the settling
time, each read ``read_delay`` after its fall as ``vop - von``. A joint
least-squares fit of DC plus a cos/sin pair per tone (at the tone's true
frequency, at the measured ``ck`` fall times, which is the same as at its
aliased frequency) gives each tone's amplitude. A one-pole response
``|H(f)| = A0 / sqrt(1 + (f/f3)^2)`` is fitted by linear regression of
``1/|H|^2`` on ``f^2``: intercept ``1/A0^2``, slope ``1/(A0 f3)^2``.

Tones must stand more than one bin (fs/nsamples) from DC and from fs/2
after aliasing, and more than one bin from each other: a tone on the
k*fs/2 grid aliases to DC or Nyquist and reads an amplitude that depends
on its phase.

Command line::

    python3 -m ibacs.bw WAVE --fs 1e9 --tones f0,f1,... --settle T
        --nsamples 32 --read-delay D

Figures: ``f3db_ghz``, and per tone i (0-based, in the order given)
``amp_<i>`` (V, differential) and ``droop_db_<i>`` (20 log10(amp_i / A0)).
"""

import argparse
import math

import numpy as np

from . import MeasureError
from . import edges, wave
from .cli import note, Parser, run


def alias(f, fs):
    """Aliased frequency of ``f`` sampled at ``fs``, in [0, fs/2]."""
    return abs(f - round(f / fs) * fs)


def check_tones(tones, fs, nsamples):
    if len(tones) < 3:
        raise MeasureError(f"{len(tones)} tone(s); a one-pole fit needs at least 3")
    bin_hz = fs / nsamples
    fa = [alias(f, fs) for f in tones]
    for f, a in zip(tones, fa):
        if f <= 0:
            raise MeasureError(f"tone {f:g} Hz is not positive")
        if a <= bin_hz or a >= fs / 2 - bin_hz:
            raise MeasureError(
                f"tone {f:g} Hz aliases to {a:g} Hz, within one bin ({bin_hz:g} Hz) "
                f"of {'DC' if a <= bin_hz else 'fs/2'}: its amplitude would "
                f"depend on its phase")
    for i in range(len(tones)):
        for j in range(i + 1, len(tones)):
            if abs(fa[i] - fa[j]) <= bin_hz:
                raise MeasureError(
                    f"tones {tones[i]:g} Hz and {tones[j]:g} Hz alias to "
                    f"{fa[i]:g} Hz and {fa[j]:g} Hz, within one bin of each other")
    return fa


def tone_amplitudes(t_s, x, tones):
    """Joint least-squares amplitudes of ``tones`` in samples ``x`` at times ``t_s``."""
    t_s = np.asarray(t_s, dtype=float)
    x = np.asarray(x, dtype=float)
    tr = t_s - t_s[0]
    cols = [np.ones_like(tr)]
    for f in tones:
        cols += [np.cos(2 * np.pi * f * tr), np.sin(2 * np.pi * f * tr)]
    basis = np.column_stack(cols)
    if x.size < basis.shape[1] + 1:
        raise MeasureError(f"{x.size} samples for {basis.shape[1]} fit parameters")
    coef, _, rank, sv = np.linalg.lstsq(basis, x, rcond=None)
    if rank < basis.shape[1] or sv[-1] / sv[0] < 1e-6:
        raise MeasureError("tone fit is ill-conditioned (tones too close)")
    resid = x - basis @ coef
    amps = np.hypot(coef[1::2], coef[2::2])
    return amps, float(coef[0]), float(np.sqrt(np.mean(resid ** 2)))


def one_pole(freqs, amps):
    """Fit ``A0 / sqrt(1 + (f/f3)^2)``; returns (A0, f3)."""
    f2 = np.asarray(freqs, dtype=float) ** 2
    y = 1.0 / np.asarray(amps, dtype=float) ** 2
    slope, icpt = np.polyfit(f2, y, 1)
    if not slope > 0:
        raise MeasureError(f"no roll-off: 1/|H|^2 does not rise with f^2 "
                           f"(slope {slope:.4g})")
    if not icpt > 0:
        raise MeasureError(f"response does not fit a one pole "
                           f"(intercept 1/A0^2 = {icpt:.4g} not positive)")
    return 1.0 / math.sqrt(icpt), math.sqrt(icpt / slope)


def measure(path, fs, tones, settle, nsamples, read_delay):
    if not (fs > 0 and nsamples >= 4 and read_delay >= 0):
        raise MeasureError("fs must be positive, nsamples >= 4, read-delay >= 0")
    check_tones(tones, fs, nsamples)
    w = wave.read(path, ["ck", "vop", "von"])
    t = w["time"]
    falls = edges.edges_at_mid(t, w["ck"], "fall")
    falls = falls[falls > settle]
    if falls.size < nsamples:
        raise MeasureError(f"only {falls.size} ck falls after settle, need "
                           f"{nsamples} (record truncated)")
    falls = falls[:nsamples]
    tr = falls + read_delay
    if tr[-1] > t[-1]:
        raise MeasureError(f"last read at {tr[-1] * 1e9:.4f} ns is past the end "
                           f"of the waveform (record truncated)")
    x = np.interp(tr, t, w["vop"] - w["von"])
    amps, dc, rms = tone_amplitudes(falls, x, tones)
    if np.any(amps <= 0):
        raise MeasureError("a tone reads zero amplitude")
    a0, f3 = one_pole(tones, amps)
    model = a0 / np.sqrt(1 + (np.asarray(tones) / f3) ** 2)
    note(f"bw: {nsamples} samples from {falls[0] * 1e9:.4f} ns, dc {dc:.4g} V, "
         f"fit rms residual {rms:.3g} V, A0 {a0:.5g} V, worst one-pole misfit "
         f"{np.max(np.abs(amps / model - 1)) * 100:.3g} %")
    figs = [("f3db_ghz", f3 / 1e9)]
    figs += [(f"amp_{i}", a) for i, a in enumerate(amps)]
    figs += [(f"droop_db_{i}", 20 * math.log10(a / a0)) for i, a in enumerate(amps)]
    return figs


def _tone_list(s):
    try:
        return [float(x) for x in s.split(",") if x.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of frequencies: {s!r}") from None


def main(argv=None):
    ap = Parser(prog="python3 -m ibacs.bw",
                                 description="Tracking bandwidth from several tones.")
    ap.add_argument("wave")
    ap.add_argument("--fs", type=float, default=1e9, help="sample rate, Hz")
    ap.add_argument("--tones", type=_tone_list, required=True,
                    help="comma-separated tone frequencies, Hz")
    ap.add_argument("--settle", type=float, required=True, help="s")
    ap.add_argument("--nsamples", type=int, default=32)
    ap.add_argument("--read-delay", type=float, required=True, help="s")
    a = ap.parse_args(argv)
    return measure(a.wave, a.fs, a.tones, a.settle, a.nsamples, a.read_delay)


if __name__ == "__main__":
    raise SystemExit(run(main))
