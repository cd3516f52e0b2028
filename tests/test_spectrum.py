#-------------------------------------------------------------------------------------------
# test_spectrum.py          Coherent spectrum and sine fit
#-------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ibacs import MeasureError, spectrum

N, BIN = 128, 31


def tone(hd3_dbc=None, amp=0.2, phase=0.7, offset=0.01):
    th = 2 * np.pi * BIN * np.arange(N) / N + phase
    h3 = 0.0 if hd3_dbc is None else 10 ** (hd3_dbc / 20)
    return amp * (np.cos(th) + h3 * np.cos(3 * th + 0.4)) + offset


def test_known_third_harmonic_reads_back_exactly():
    x = tone(-45.0)
    assert spectrum.sfdr_dbc(x, BIN) == pytest.approx(45.0, abs=1e-6)
    assert spectrum.hd3_dbc(x, BIN) == pytest.approx(-45.0, abs=1e-6)
    assert spectrum.sndr_db(x, BIN) == pytest.approx(45.0, abs=1e-6)


def test_sine_fit_recovers_parameters():
    x = tone(None, amp=0.2, phase=0.7, offset=0.01)
    amplitude, phase, offset, residual = spectrum.sine_fit(x, BIN, N)
    assert amplitude == pytest.approx(0.2, rel=1e-12)
    assert phase == pytest.approx(0.7, abs=1e-12)
    assert offset == pytest.approx(0.01, abs=1e-12)
    assert residual < 1e-12


def test_max_err_lsb_in_six_bit_lsbs():
    x = tone(None, amp=0.2)
    fit = spectrum.sine_fit(x, BIN, N)
    y = x.copy()
    y[17] += 0.4 / 64 * 1.5                 # 1.5 LSB of a 0.4 V full scale
    assert spectrum.max_err_lsb(y, fit) == pytest.approx(1.5, rel=1e-9)
    assert spectrum.max_err_lsb(y, fit, full_scale=0.8) == pytest.approx(0.75, rel=1e-9)


def test_worst_spur_picked_in_either_order():
    n = np.arange(N)
    base = tone(None, offset=0.0)
    a = base + 1e-3 * np.cos(2 * np.pi * 5 * n / N) + 3e-3 * np.cos(2 * np.pi * 40 * n / N)
    b = base + 3e-3 * np.cos(2 * np.pi * 5 * n / N) + 1e-3 * np.cos(2 * np.pi * 40 * n / N)
    want = 20 * math.log10(0.2 / 3e-3)
    assert spectrum.sfdr_dbc(a, BIN) == pytest.approx(want, abs=1e-9)
    assert spectrum.sfdr_dbc(b, BIN) == pytest.approx(want, abs=1e-9)


def test_signal_on_dc_or_nyquist_refused():
    with pytest.raises(MeasureError):
        spectrum.sfdr_dbc(tone(), 64)
