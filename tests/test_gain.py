#-------------------------------------------------------------------------------------------
# test_gain.py              Branch gains, deviation and drift
#-------------------------------------------------------------------------------------------
import math
import os

import pytest

from conftest import CASES, figures, run_module
from ibacs import MeasureError, gain


def test_dev_and_drift_formulas():
    g = [1.1, 1.0, 1.0, 0.9]
    assert gain.dev_pct(g) == pytest.approx(10.0 * math.sqrt(4 / 3))
    assert gain.drift_pct(g, [1.0] * 4) == pytest.approx(10.0)
    assert list(gain.branch_gains([0.5, 0.4], [-0.5, -0.4], 1.0)) == [1.0, 0.8]


def test_drift_worst_in_either_order():
    a, b = [1.02, 0.95, 1.0, 1.0], [0.95, 1.02, 1.0, 1.0]
    assert gain.drift_pct(a, [1.0] * 4) == pytest.approx(5.0)
    assert gain.drift_pct(b, [1.0] * 4) == pytest.approx(5.0)


def test_gain_cli_from_levels():
    status, out, err = run_module("ibacs.gain", [os.path.join(CASES, "gain_levels.txt"),
                                             "--ref", os.path.join(CASES, "gain_levels_ref.txt")])
    assert status == 0, err
    found = figures(out)
    g = [1.81, 1.78, 1.80, 1.82]
    assert [found[f"branch_gain_{k}"] for k in range(4)] == pytest.approx(g, rel=1e-9)
    assert found["gain_dev_pct"] == pytest.approx(gain.dev_pct(g), rel=1e-9)
    assert found["gain_drift_pct"] == pytest.approx((1.82 / 1.8 - 1) * 100, rel=1e-9)


def test_gain_cli_missing_name_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("".join(open(os.path.join(CASES, "gain_levels.txt")).readlines()[:-1]))
    status, out, err = run_module("ibacs.gain", [path])
    assert status != 0 and out == "" and "o3n_lo" in err


def test_gain_file_bad_value_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(open(os.path.join(CASES, "gain_levels.txt")).read()
                 .replace("o1p_hi = 6.445000e-01", "o1p_hi = failed"))
    with pytest.raises(MeasureError, match="o1p_hi"):
        gain.gains_from_file(path)
