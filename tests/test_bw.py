#-------------------------------------------------------------------------------------------
# test_bw.py                Tracking bandwidth: tone fit and refusals
#-------------------------------------------------------------------------------------------
import math

import pytest

import synth
from conftest import figures, run_module
from ibacs import MeasureError, bw

TONES = [0.23e9, 1.37e9, 2.11e9, 3.29e9, 4.45e9]   # aliases 0.23, 0.37, 0.11, 0.29, 0.45 GHz


@pytest.fixture(scope="module")
def sampler(tmp_path_factory):
    path = tmp_path_factory.mktemp("bw") / "bw.txt"
    settle = synth.one_pole_sampler(path, tones=TONES, f3=1.7e9, nsamples=32)
    return path, settle


def bw_args(sampler, tones):
    path, settle = sampler
    return [path, "--fs", 1e9, "--tones", ",".join(repr(f) for f in tones),
            "--settle", settle, "--nsamples", 32, "--read-delay", 0.2e-9]


def test_one_pole_bandwidth_from_off_grid_tones(sampler):
    status, out, err = run_module("ibacs.bw", bw_args(sampler, TONES))
    assert status == 0, err
    found = figures(out)
    assert found["f3db_ghz"] == pytest.approx(1.7, rel=0.01)
    assert found["amp_0"] == pytest.approx(0.1 / (1 + (0.23 / 1.7) ** 2) ** 0.5, rel=1e-3)
    assert found["droop_db_4"] == pytest.approx(-10 * math.log10(
        1 + (4.45 / 1.7) ** 2), abs=0.01)


@pytest.mark.parametrize("bad", [1.5e9, 2.0e9, 0.5e9])
def test_tones_on_half_rate_grid_refused(sampler, bad):
    status, out, err = run_module("ibacs.bw", bw_args(sampler, [0.23e9, bad, 2.11e9]))
    assert status != 0 and out == ""
    assert "within one bin" in err


def test_too_few_tones_and_shared_bin_refused():
    with pytest.raises(MeasureError, match="at least 3"):
        bw.check_tones([0.1e9, 0.2e9], 1e9, 32)
    with pytest.raises(MeasureError, match="each other"):
        bw.check_tones([0.1e9, 0.2e9, 1.21e9], 1e9, 32)


def test_flat_response_has_no_roll_off():
    with pytest.raises(MeasureError, match="no roll-off"):
        bw.one_pole([1e8, 2e8, 3e8], [0.1, 0.1, 0.1001])


def test_one_pole_fit_exact():
    f3, a0 = 1.7e9, 0.8
    frequencies = [1e8, 5e8, 1e9, 2e9]
    amplitudes = [a0 / (1 + (f / f3) ** 2) ** 0.5 for f in frequencies]
    a0_fit, f3_fit = bw.one_pole(frequencies, amplitudes)
    assert a0_fit == pytest.approx(a0, rel=1e-9) and f3_fit == pytest.approx(f3, rel=1e-9)


def test_hold_gate_times_the_reads(tmp_path):
    path = tmp_path / "late.txt"
    settle = synth.one_pole_sampler(path, tones=TONES, f3=1.7e9, nsamples=32,
                                     hold_delay=0.35e-9, zero_before_hold=True)
    args = [path, "--fs", 1e9, "--tones", ",".join(repr(f) for f in TONES),
            "--settle", settle, "--nsamples", 32, "--read-delay", 0.2e-9]
    status, out, err = run_module("ibacs.bw", args)      # reads before the hold: all zero
    assert status != 0 and out == ""
    status, out, err = run_module("ibacs.bw", args + ["--hold-gate", "gc"])
    assert status == 0, err
    assert figures(out)["f3db_ghz"] == pytest.approx(1.7, rel=0.01)


def test_hold_gate_missing_or_silent_fails(sampler, tmp_path):
    status, out, err = run_module("ibacs.bw", bw_args(sampler, TONES) + ["--hold-gate", "gd"])
    assert status != 0 and out == ""
    with pytest.raises(MeasureError, match="does not fall within a period"):
        bw.hold_instants([10e-9, 11e-9], [10.3e-9], 1e9, "gc")
