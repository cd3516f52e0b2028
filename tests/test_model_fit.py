#-------------------------------------------------------------------------------------------
# test_model_fit.py         Model parameters from held levels and transfers
#-------------------------------------------------------------------------------------------
import numpy as np
import pytest

from ibacs import MeasureError, model_fit


def stage(x, gain, a3, offset=0.0):
    u = np.asarray(x, dtype=float) + offset
    return gain * (u - a3 * u ** 3)


def test_held_cubic_reads_back_exactly():
    levels = stage([0.1, -0.1, 0.2, -0.2], 0.76, 0.99)
    gain, a3, offset = model_fit.held_cubic(*levels, 0.1, 0.2)
    assert gain == pytest.approx(0.76, rel=1e-12)
    assert a3 == pytest.approx(0.99, rel=1e-12)
    assert offset == pytest.approx(0.0, abs=1e-15)


def test_held_cubic_offset_and_factor_two():
    levels = stage([0.1, -0.1, 0.2, -0.2], 0.76, 0.99, offset=-0.005)
    gain, a3, offset = model_fit.held_cubic(*levels, 0.1, 0.2)
    assert offset == pytest.approx(-0.005, rel=0.02)
    assert gain == pytest.approx(0.76, rel=0.002)
    doubled, _, _ = model_fit.held_cubic(*(2 * levels), 0.1, 0.2)
    assert doubled == pytest.approx(2 * gain, rel=1e-12)


def test_held_cubic_refuses_swapped_levels_and_bad_inputs():
    y_p1, y_m1, y_p2, y_m2 = stage([0.1, -0.1, 0.2, -0.2], 0.76, 0.99)
    with pytest.raises(MeasureError):
        model_fit.held_cubic(y_m1, y_p1, y_m2, y_p2, 0.1, 0.2)
    with pytest.raises(MeasureError):
        model_fit.held_cubic(y_p1, y_m1, y_p2, y_m2, 0.2, 0.1)
    with pytest.raises(MeasureError):
        model_fit.held_cubic(y_p1, float("nan"), y_p2, y_m2, 0.1, 0.2)


def test_transfer_cubic_and_its_limits():
    x = np.linspace(-0.15, 0.15, 33)
    gain, a3 = model_fit.transfer_cubic(x, stage(x, 0.88, -0.28) + 0.003 * x ** 2)
    assert gain == pytest.approx(0.88, rel=1e-9)
    assert a3 == pytest.approx(-0.28, rel=1e-6)
    with pytest.raises(MeasureError):
        model_fit.transfer_cubic(x[:8], stage(x[:8], 0.88, 0.0))
    with pytest.raises(MeasureError):
        model_fit.transfer_cubic(x[17:], stage(x[17:], 0.88, 0.0))
    with pytest.raises(MeasureError):
        model_fit.transfer_cubic(x, -stage(x, 0.88, 0.0))


def test_held_gain_removes_the_cubic_and_catches_a_swap():
    v_hi, v_lo = 0.0716, -0.0801
    y_hi, y_lo = stage([v_hi, v_lo], 0.873, -0.28, offset=0.0013)
    gain, offset = model_fit.held_gain(y_hi, y_lo, v_hi, v_lo, -0.28)
    assert gain == pytest.approx(0.873, rel=0.002)
    assert offset == pytest.approx(0.0013, rel=0.05)
    with pytest.raises(MeasureError):
        model_fit.held_gain(y_lo, y_hi, v_hi, v_lo, -0.28)


def test_first_after_and_worst_error_in_either_order():
    reads = [(0, 33.8e-9, 0.5), (0, 29.8e-9, 0.1), (1, 30.8e-9, 0.2), (0, 44.8e-9, -0.5)]
    assert model_fit.first_after(reads, 0, 30e-9) == 0.5
    assert model_fit.first_after(list(reversed(reads)), 0, 41e-9) == -0.5
    with pytest.raises(MeasureError):
        model_fit.first_after(reads, 2, 30e-9)
    assert model_fit.worst_error_pct([0.98, 1.0], [1.0, 1.0]) == pytest.approx(2.0)
    assert model_fit.worst_error_pct([1.0, 0.98], [1.0, 1.0]) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        model_fit.worst_error_pct([1.0, 1.0], [1.0])
    with pytest.raises(MeasureError):
        model_fit.worst_error_pct([1.0], [0.0])
