#-------------------------------------------------------------------------------------------
# spectrum.py               Coherent spectrum and sine fits of a record
#-------------------------------------------------------------------------------------------
import math
from typing import NamedTuple

import numpy as np

from . import MeasureError


class _FitTuple(NamedTuple):
    amplitude: float
    phase:     float
    offset:    float
    residual:  float     # rms of x less the fitted sine


# x[i] ~ amplitude cos(2 pi cycles i / n + phase) + offset; unpacks as the four fields.
class Fit(_FitTuple):

    def __new__(cls, amplitude, phase, offset, residual, cycles, n):
        self = super().__new__(cls, amplitude, phase, offset, residual)
        self.cycles = float(cycles)
        self.n = int(n)
        return self

    # fitted sine at indices
    def curve(self, index=None):
        i = np.arange(self.n) if index is None else np.asarray(index, dtype=float)
        return (self.amplitude * np.cos(2 * np.pi * self.cycles * i / self.n
                                        + self.phase) + self.offset)


# bin k folded into 0..n/2
def fold(k, n):
    k = int(k) % n
    return n - k if k > n // 2 else k


# One-sided bin powers of a coherent record, no window: 2 |X[k]|^2 / n^2 inside,
# |X[k]|^2 / n^2 at DC and n/2, so a sine of amplitude A has A^2 / 2.
def powers(x):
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


# Three-parameter fit at a known frequency: cycles in n samples (the bin if coherent).
def sine_fit(x, cycles, n=None):
    x = np.asarray(x, dtype=float)
    n = x.size if n is None else int(n)
    if x.size != n:
        raise MeasureError(f"record has {x.size} samples, expected {n}")
    if n < 4:
        raise MeasureError(f"record of {n} samples is too short for a sine fit")
    w = 2 * np.pi * cycles * np.arange(n) / n
    basis = np.column_stack([np.cos(w), np.sin(w), np.ones(n)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, x, rcond=None)
    if rank < 3:
        raise MeasureError(f"sine fit at {cycles} cycles in {n} samples is singular")
    a, b, c = coefficients
    residual = x - basis @ coefficients
    # a cos w + b sin w = A cos(w + phi) with A = hypot(a, b), phi = atan2(-b, a)
    return Fit(float(math.hypot(a, b)), float(math.atan2(-b, a)), float(c),
               float(np.sqrt(np.mean(residual ** 2))), float(cycles), n)


# carrier over the largest other bin, DC excluded, dB
def sfdr_dbc(x, signal_bin):
    x = np.asarray(x, dtype=float)
    p = powers(x)
    k = _carrier(p, signal_bin, x.size)
    others = np.delete(p[1:], k - 1)
    spur = float(np.max(others))
    return 10 * math.log10(p[k] / spur) if spur > 0 else math.inf


# carrier over all other bins, DC excluded, dB
def sndr_db(x, signal_bin):
    x = np.asarray(x, dtype=float)
    p = powers(x)
    k = _carrier(p, signal_bin, x.size)
    noise = float(np.sum(np.delete(p[1:], k - 1)))
    return 10 * math.log10(p[k] / noise) if noise > 0 else math.inf


# harmonic at its aliased bin over the carrier, dB
def harmonic_dbc(x, signal_bin, order):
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
    return harmonic_dbc(x, signal_bin, 3)


# Worst |x - fit| in 6-bit LSBs of full_scale; by default the input tone is full scale,
# twice the fitted amplitude.
def max_err_lsb(x, fit, full_scale=None):
    x = np.asarray(x, dtype=float)
    if x.size != fit.n:
        raise MeasureError(f"record has {x.size} samples, fit has {fit.n}")
    span = 2.0 * fit.amplitude if full_scale is None else float(full_scale)
    if not span > 0:
        raise MeasureError(f"full scale {span} is not positive")
    return float(np.max(np.abs(x - fit.curve()))) / (span / 64.0)
