#-------------------------------------------------------------------------------------------
# test_model_params.py      Model parameter files and plusargs
#-------------------------------------------------------------------------------------------
import os

import pytest

from conftest import CASES
from ibacs import MeasureError, model_params


def case(name):
    return os.path.join(CASES, name)


def test_read_back_and_plusargs():
    params = model_params.read(case("model_params_good.txt"))
    assert params == {"vdd": 1.2, "r1_gain": 0.76612, "r2_gain0": 0.7641, "r2_offset0_mv": -0.15}
    assert model_params.plusargs(params) == ["+vdd=1.2", "+r1_gain=0.76612", "+r2_gain0=0.7641",
                                             "+r2_offset0_mv=-0.15"]


def test_write_then_read(tmp_path):
    params = {key: 0.5 + index for index, key in enumerate(model_params.KEYS)}
    path = model_params.write(tmp_path / "p.txt", params, "every key")
    assert model_params.read(path) == params


@pytest.mark.parametrize("name, words", [
    ("model_params_unknown.txt", "line 2: unknown key 'r1_gian'"),
    ("model_params_garbled.txt", "line 2: expected 'key value'"),
    ("model_params_no_value.txt", "line 1: expected 'key value'"),
    ("model_params_missing.txt", "not found"),
])
def test_bad_file_fails(name, words):
    with pytest.raises(MeasureError, match=words):
        model_params.read(case(name))


def test_unknown_or_infinite_value_refused():
    with pytest.raises(MeasureError, match="unknown key"):
        model_params.plusargs({"r1_gian": 0.7})
    with pytest.raises(MeasureError, match="not finite"):
        model_params.plusargs({"r1_gain": float("nan")})
