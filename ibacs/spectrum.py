"""Coherent spectrum and sine fits of a sampled record.

The record ``x[0..n-1]`` holds an integer number of input cycles, so the
DFT needs no window and the carrier lies in one bin. Bin powers are
one-sided: ``P[k] = 2 |X[k]|^2 / n^2`` for ``0 < k < n/2`` and
``|X[k]|^2 / n^2`` at DC and at n/2; a full-scale sine of amplitude A
thus has power A^2 / 2.
"""

import math
from typing import NamedTuple

import numpy as np

from . import MeasureError


class _FitTuple(NamedTuple):
    amplitude: float
    phase: float
    offset: float
    residual: float      # rms of x minus the fitted sine


class Fit(_FitTuple):
    """``x[i] ~ amplitude * cos(2 pi cycles i / n + phase) + offset``.

    Unpacks as (amplitude, phase, offset, residual); ``cycles`` and ``n``
    are attributes.
    """

    def __new__(cls, amplitude, phase, offset, residual, cycles, n):
        self = super().__new__(cls, amplitude, phase, offset, residual)
        self.cycles = float(cycles)
        self.n = int(n)
        return self

    def curve(self, idx=None):
        """The fitted sine at sample indices ``idx`` (default 0..n-1)."""
        i = np.arange(self.n) if idx is None else np.asarray(idx, dtype=float)
        return (self.amplitude * np.cos(2 * np.pi * self.cycles * i / self.n
                                        + self.phase) + self.offset)


def fold(k, n):
    """Bin ``k`` (any integer) folded into 0..n/2."""
    k = int(k) % n
    return n - k if k > n // 2 else k


def powers(x):
    """One-sided bin powers of a real record, bins 0..n//2."""
    x = np.asarray(x, dtype=float)
    n = x.size
    if n < 4:
        raise MeasureError(f"record of {n} samples is too short")
    p = np.abs(np.fft.rfft(x)) ** 2 / n ** 2
    p[1:] *= 2.0
    if n % 2 == 0:
        p[-1] /= 2.0
    return p


def _carrier(p, signal_bin, n):
    k = fold(signal_bin, n)
    if k == 0 or (n % 2 == 0 and k == n // 2):
        raise MeasureError(f"signal bin {signal_bin} folds onto DC or n/2")
    return k


def sine_fit(x, cycles, n=None):
    """Three-parameter least-squares sine fit at a known frequency.

    ``cycles`` is the number of input cycles in ``n`` samples (the bin for
    a coherent record). Returns a ``Fit``.
    """
    x = np.asarray(x, dtype=float)
    n = x.size if n is None else int(n)
    if x.size != n:
        raise MeasureError(f"record has {x.size} samples, expected {n}")
    if n < 4:
        raise MeasureError(f"record of {n} samples is too short for a sine fit")
    w = 2 * np.pi * cycles * np.arange(n) / n
    basis = np.column_stack([np.cos(w), np.sin(w), np.ones(n)])
    coef, _, rank, _ = np.linalg.lstsq(basis, x, rcond=None)
    if rank < 3:
        raise MeasureError(f"sine fit at {cycles} cycles in {n} samples is singular")
    a, b, c = coef
    resid = x - basis @ coef
    # a cos w + b sin w = A cos(w + phi) with A = hypot(a, b), phi = atan2(-b, a)
    return Fit(float(math.hypot(a, b)), float(math.atan2(-b, a)), float(c),
               float(np.sqrt(np.mean(resid ** 2))), float(cycles), n)


def sfdr_dbc(x, signal_bin):
    """Carrier power over the largest other bin (DC excluded), in dB."""
    x = np.asarray(x, dtype=float)
    p = powers(x)
    k = _carrier(p, signal_bin, x.size)
    others = np.delete(p[1:], k - 1)
    spur = float(np.max(others))
    return 10 * math.log10(p[k] / spur) if spur > 0 else math.inf


def sndr_db(x, signal_bin):
    """Carrier power over the power of all other bins (DC excluded), in dB."""
    x = np.asarray(x, dtype=float)
    p = powers(x)
    k = _carrier(p, signal_bin, x.size)
    noise = float(np.sum(np.delete(p[1:], k - 1)))
    return 10 * math.log10(p[k] / noise) if noise > 0 else math.inf


def harmonic_dbc(x, signal_bin, order):
    """Power of harmonic ``order`` (at its aliased bin) relative to the carrier, in dB."""
    x = np.asarray(x, dtype=float)
    n = x.size
    p = powers(x)
    k = _carrier(p, signal_bin, n)
    h = fold(order * signal_bin, n)
    if h == 0 or h == k:
        raise MeasureError(f"harmonic {order} of bin {signal_bin} aliases onto "
                           f"{'DC' if h == 0 else 'the carrier'} in {n} samples")
    return 10 * math.log10(p[h] / p[k]) if p[h] > 0 else -math.inf


def hd3_dbc(x, signal_bin):
    """Third harmonic relative to the carrier, in dB (negative)."""
    return harmonic_dbc(x, signal_bin, 3)


def max_err_lsb(x, fit, full_scale=None):
    """Worst |x - fitted sine| in 6-bit LSBs (LSB = full_scale / 64).

    ``full_scale`` defaults to twice the fitted amplitude: the input tone
    is full scale.
    """
    x = np.asarray(x, dtype=float)
    if x.size != fit.n:
        raise MeasureError(f"record has {x.size} samples, fit has {fit.n}")
    span = 2.0 * fit.amplitude if full_scale is None else float(full_scale)
    if not span > 0:
        raise MeasureError(f"full scale {span} is not positive")
    return float(np.max(np.abs(x - fit.curve()))) / (span / 64.0)
