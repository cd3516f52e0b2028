#-------------------------------------------------------------------------------------------
# test_ngspice.py           Batch ngspice runs and their failures
#-------------------------------------------------------------------------------------------
import shutil

import pytest

from ibacs import MeasureError, ngspice


def _need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: this test cannot run")


def test_good_deck_returns_log(tmp_path):
    _need_ngspice()
    deck = tmp_path / "ok.sp"
    deck.write_text("* ok\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    log = ngspice.run(deck, tmp_path)
    assert "v(a) = 1.000000e+00" in log
    assert (tmp_path / "ok.log").read_text() == log


def test_failed_measure_is_an_error(tmp_path):
    _need_ngspice()
    deck = tmp_path / "meas.sp"
    deck.write_text("* meas\nv1 a 0 pulse(0 1 1n 1n 1n 5n 20n)\nr1 a 0 1k\n.control\ntran 0.1n 10n\n"
                    "meas tran t when v(a)=2 rise=1\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="failed"):
        ngspice.run(deck, tmp_path)


def test_broken_deck_is_an_error(tmp_path):
    _need_ngspice()
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\nx1 a 0 nosuchsubckt\n.control\nop\n.endc\n.end\n")
    with pytest.raises(MeasureError):
        ngspice.run(deck, tmp_path)


def test_last_values_take_the_last_and_refuse_a_missing_name():
    log = "gain0 = 0.5\nnoise\ngain0 = 0.7\ngain1 = -2e-3\n"
    assert ngspice.last_values(log, ["gain0", "gain1"]) == {"gain0": 0.7, "gain1": -2e-3}
    with pytest.raises(MeasureError, match="gain2 is missing"):
        ngspice.last_values(log, ["gain2"])


def test_parameters_go_before_the_first_control_only():
    body = "r1 a 0 {r}\n.control\nop\n.endc\n.control\n.endc\n"
    out = ngspice.with_params(body, {"r": "2k", "c": "{vdd*1}"})
    assert out == "r1 a 0 {r}\n.param r=2k c={vdd*1}\n.control\nop\n.endc\n.control\n.endc\n"


def test_bench_body_reads_the_cosim_view_in(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/ibacs_phase_cosim.sp").write_text(".model m d_cosim(simulation=\"$ROOT/x.so\")\n")
    (tmp_path / "benches/a.sp").write_text("* title\n.include $ROOT/cells/ibacs_phase_cosim.sp\n.include $ROOT/y.sp\n")
    body = ngspice.bench_body(tmp_path, "a.sp")
    assert body == f".model m d_cosim(simulation=\"{tmp_path}/x.so\")\n\n.include {tmp_path}/y.sp\n"
    assert "$ROOT" not in body and "* title" not in body


def test_trim_params_set_each_bit_least_significant_first():
    params = ngspice.trim_params((0, 31, 16, 5))
    assert len(params) == 20
    assert [params[f"t0{b}"] for b in range(5)] == ["{vdd*0}"] * 5
    assert [params[f"t1{b}"] for b in range(5)] == ["{vdd*1}"] * 5
    assert [params[f"t2{b}"] for b in range(5)] == ["{vdd*0}"] * 4 + ["{vdd*1}"]
    assert [params[f"t3{b}"] for b in range(5)] == ["{vdd*1}", "{vdd*0}", "{vdd*1}", "{vdd*0}", "{vdd*0}"]


@pytest.mark.parametrize("codes", [(16, 16, 16), (16, 16, 16, 32), (-1, 16, 16, 16)])
def test_trim_params_refuse_a_wrong_code(codes):
    with pytest.raises(MeasureError, match="trim codes"):
        ngspice.trim_params(codes)
