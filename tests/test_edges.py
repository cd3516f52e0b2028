#-------------------------------------------------------------------------------------------
# test_edges.py             Edge crossings and skew
#-------------------------------------------------------------------------------------------
import numpy as np
import pytest

from ibacs import edges, skew


def test_crossings_interpolate_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert np.allclose(edges.crossings(t, v, 0.25, "rise"), [0.25])
    assert np.allclose(edges.crossings(t, v, 0.25, "fall"), [2.75])
    assert edges.mid(v) == 0.5


def test_sample_on_level_counts_once_and_touch_not_at_all():
    t = np.arange(6.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0, 0.5])   # level 0.5 hit exactly
    assert np.allclose(edges.crossings(t, v, 0.5, "rise"), [1.0])
    assert np.allclose(edges.crossings(t, v, 0.5, "fall"), [3.0])
    touch = np.array([0.0, 0.5, 0.0, 0.0])
    assert edges.crossings(np.arange(4.0), touch, 0.5, "rise").size == 0


def test_bad_direction_refused():
    with pytest.raises(ValueError):
        edges.crossings([0, 1], [0, 1], 0.5, "up")


def test_skew_pairs_nearest_and_is_signed():
    a = np.array([1.0, 5.0, 9.0])
    b = np.array([1.02, 4.97, 9.01])
    assert np.allclose(edges.skew(a, b), [0.02, -0.03, 0.01])
    assert np.allclose(edges.skew(a, b, after=4.0), [-0.03, 0.01])


def test_off_skew_of_branch_gates():
    t = np.arange(0, 40) * 1.0
    g = np.where((t % 10) < 5, 1.2, 0.0)       # cascode off at 4.5, 14.5, 24.5, 34.5
    gl = np.where(((t - 2) % 10) < 5, 0.0, 1.2)  # load off two steps later
    skews = skew.off_skew(t, g, gl, settle=10)
    assert np.allclose(skews, 2.0)
