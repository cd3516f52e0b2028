#-------------------------------------------------------------------------------------------
# test_record.py            Record analysis on synthetic waveforms
#-------------------------------------------------------------------------------------------
import numpy as np
import pytest

import synth
from conftest import figures, run_module
from ibacs import MeasureError, record

FS, N, CYCLES, AMP = 1e9, 128, 31, 0.2


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rec")
    made = {}
    for name, options in {
        "hd3": dict(hd3_dbc=-45.0),
        "branch2": dict(gains=(2, 1, 1, 1)),
        "gain2": dict(amp=2 * AMP),
        "rot3": dict(c=3, offsets=(0.004, -0.002, 0.0, 0.001)),
        "swapped": dict(order=(0, 1, 3, 2)),
        "truncated": dict(t_end=100e-9),
        "late_close": dict(g_off=540e-12, gl_off=550e-12),
        "overlap": dict(g_on=-600e-12, gl_on=-590e-12),
        "last_ph_past_end": dict(ph_off=470e-12, t_end=143.96e-9),
        "lost_ph": dict(ph_off=470e-12, t_end=143.96e-9, drop_ph=100),
        "late_rank1": dict(hold=680e-12, track=1180e-12, g_on=700e-12, gl_on=710e-12,
                           g_off=950e-12, gl_off=960e-12, ph_off=970e-12),
        "late_rank1_close": dict(hold=680e-12, track=1180e-12, g_on=700e-12, gl_on=710e-12,
                                 g_off=1200e-12, gl_off=1210e-12, ph_off=1220e-12),
        "rank1": dict(rank1=dict(g=0.6, c1=0.15, c3=-2.0)),
        "rank1_linear": dict(rank1=dict(g=0.6, c1=0.15, c3=0.0)),
        "rank1_double": dict(amp=2 * AMP, rank1=dict(g=0.6, c1=0.15, c3=-2.0 / 4)),
    }.items():
        path = folder / f"{name}.txt"
        fin, settle = synth.record(path, fs=FS, nsamples=N, cycles=CYCLES, **options)
        made[name] = (path, fin, settle)
    return made


def args(record_case, amp_in=AMP, **extra):
    path, fin, settle = record_case
    arguments = [path, "--fin", repr(fin), "--fs", FS, "--settle", settle, "--nsamples", N,
                 "--read-delay", 1.5e-9, "--amp-in", amp_in]
    for key, value in extra.items():
        arguments += [f"--{key.replace('_', '-')}", value]
    return arguments


def test_third_harmonic_reads_back(records, run_main):
    status, out, err = run_main(record, args(records["hd3"]))
    assert status == 0, err
    found = figures(out)
    assert found["sfdr_dbc"] == pytest.approx(45.0, abs=1e-5)   # 9-digit wrdata text
    assert found["hd3_dbc"] == pytest.approx(-45.0, abs=1e-5)
    assert found["gain"] == pytest.approx(1.0, abs=1e-6)
    assert found["window_gap_ps"] == pytest.approx(610.0, abs=1e-3)
    assert found["close_track_ps"] == pytest.approx(70.0, abs=1e-3)


def test_one_branch_gain_of_two_is_caught(records, run_main):
    status, out, err = run_main(record, args(records["branch2"]))
    assert status == 0, err
    found = figures(out)
    assert found["branch_gain_0"] == pytest.approx(2.0, rel=1e-6)
    assert found["branch_gain_1"] == pytest.approx(1.0, rel=1e-6)
    assert found["max_err_lsb"] > 10.0
    # (2 - 1.25) / 1.25 * 100 * sqrt(4/3)
    assert found["branch_gain_dev_pct"] == pytest.approx(60 * np.sqrt(4 / 3), rel=1e-6)


def test_whole_record_gain_of_two(records, run_main):
    status, out, err = run_main(record, args(records["gain2"]))
    assert status == 0, err
    found = figures(out)
    assert found["gain"] == pytest.approx(2.0, rel=1e-6)
    assert found["max_err_lsb"] < 1e-3


def test_rotated_order_and_branch_offsets(records, run_main):
    status, out, err = run_main(record, args(records["rot3"]))
    assert status == 0, err
    found = figures(out)
    assert found["branch_offset_mv_max"] == pytest.approx(4.0, abs=1e-4)
    assert found["branch_offset_spread_mv"] == pytest.approx(6.0, abs=1e-4)
    assert "(n + 3) mod 4" in err


def test_swapped_branch_order_is_an_error(records, run_main):
    status, out, err = run_main(record, args(records["swapped"]))
    assert status != 0 and out == ""
    assert "branch order" in err


def test_truncated_record_fails(records, run_main):
    status, out, err = run_main(record, args(records["truncated"]))
    assert status != 0 and out == ""
    assert "truncated" in err


def test_truncated_file_fails(records, tmp_path, run_main):
    source = records["hd3"][0].read_text().splitlines(keepends=True)
    path = tmp_path / "cut.txt"
    path.write_text("".join(source[:-1]) + source[-1][:30])   # last row cut mid-line
    status, out, err = run_main(record, args((path,) + records["hd3"][1:]))
    assert status != 0 and out == "" and "fields" in err


def test_window_closing_after_rank1_track_fails(records):
    status, out, err = run_module("ibacs.record", args(records["late_close"]))
    assert status != 0 and out == ""
    assert "close_track_ps" in err and "after Rank-1 enters track" in err


def test_overlapping_windows_fail(records):
    status, out, err = run_module("ibacs.record", args(records["overlap"]))
    assert status != 0 and out == ""
    assert "window_gap_ps" in err and "overlap" in err
    assert "close_track_ps" not in err


def test_last_phase_fall_past_the_end_is_skipped(records, run_main):
    # The run ends after the last window closes and before its PH fall (slow corner).
    status, out, err = run_main(record, args(records["last_ph_past_end"]))
    assert status == 0, err
    found = figures(out)
    assert found["close_track_ps"] == pytest.approx(70.0, abs=1e-3)
    assert found["max_err_lsb"] == pytest.approx(0.0, abs=1e-4)


def test_phase_fall_missing_inside_the_record_fails(records):
    # Strobe of sample 100 lost: its held value is never read.
    status, out, err = run_module("ibacs.record", args(records["lost_ph"]))
    assert status != 0 and out == ""
    assert "missing" in err


def test_rank1_latency_past_half_a_period(records, run_main):
    # Rank-1 holds from 680 ps after the ck fall to 1180 ps; the window closes at 950 ps.
    status, out, err = run_main(record, args(records["late_rank1"]))
    assert status == 0, err
    assert figures(out)["close_track_ps"] == pytest.approx(230.0, abs=1e-3)


def test_rank1_latency_close_in_track_fails(records):
    status, out, err = run_module("ibacs.record", args(records["late_rank1_close"]))
    assert status != 0 and out == ""
    assert "close_track_ps" in err and "after Rank-1 enters track" in err


def test_incoherent_or_shared_factor_refused(records, run_main):
    path, fin, settle = records["hd3"]
    for bad_fin in (fin * 1.001, 32 * FS / N):
        status, out, err = run_main(record, args((path, bad_fin, settle)))
        assert status != 0 and out == "" and "error:" in err


def _window(branch, t_open, t_close):
    return record.Window(branch, t_open, t_close, "cascode")


def test_window_gap_worst_in_either_order():
    a = [_window(0, 0.0, 1.0), _window(1, 1.5, 2.0), _window(2, 2.2, 3.0)]  # gaps 0.5, 0.2
    b = [_window(0, 0.0, 1.0), _window(1, 1.2, 2.0), _window(2, 2.5, 3.0)]  # gaps 0.2, 0.5
    for windows in (a, b, list(reversed(a)), list(reversed(b))):
        gap, _, _ = record.window_gap(windows, settle=-1.0, t_end=10.0)
        assert gap == pytest.approx(0.2)


def test_close_track_worst_in_either_order():
    holds = np.array([0.0, 1.0, 2.0])
    starts = np.array([0.5, 1.5, 2.5])
    w_a = [_window(0, 0.1, 0.40), _window(1, 1.1, 1.30)]   # margins 0.10, 0.20
    w_b = [_window(0, 0.1, 0.30), _window(1, 1.1, 1.40)]   # margins 0.20, 0.10
    for windows in (w_a, w_b, w_a[::-1], w_b[::-1]):
        margin, _, _ = record.close_track(windows, starts, holds, -1.0)
        assert margin == pytest.approx(0.10)


def test_coherent_bin_rules():
    assert record.coherent_bin(31e9 / 128, 1e9, 128) == 31
    with pytest.raises(MeasureError, match="share a factor"):
        record.coherent_bin(32e9 / 128, 1e9, 128)
    with pytest.raises(MeasureError, match="not an integer"):
        record.coherent_bin(31.01e9 / 128, 1e9, 128)


def test_skew_cli_on_branch_gates(records):
    path, _, settle = records["hd3"]
    status, out, err = run_module("ibacs.skew", [path, "--branch", 2, "--settle", settle])
    assert status == 0, err
    found = figures(out)
    assert found["off_skew_ps_min"] == pytest.approx(10.0, abs=1e-3)   # load off 10 ps later
    assert found["off_skew_ps_max"] == pytest.approx(10.0, abs=1e-3)


def test_usage_error_prints_no_figure(records):
    path, fin, settle = records["hd3"]
    status, out, err = run_module("ibacs.record", [path, "--fin", fin, "--settle", settle])
    assert status != 0 and out == "" and err.startswith("error: ") and "--amp-in" in err


#---- Rank-1's tracked and held transfers ---------------------------------------------------
# Held: (g + c1) u + c3 u^3 of the input u at the close, so its fundamental is
# (g + c1) A + 3/4 c3 A^3 and its third harmonic, all from the increment, c3 A^3 / 4.
def rank1_expected(g, c1, c3, amp):
    first = (g + c1) * amp + 0.75 * c3 * amp ** 3
    third = abs(c3) * amp ** 3 / 4
    return first / amp, 20 * np.log10(third / first)


def test_rank1_gains_and_increment_read_back(records, run_main):
    status, out, err = run_main(record, args(records["rank1"], rank1_lead=100e-12))
    assert status == 0, err
    found = figures(out)
    held_gain, hd3 = rank1_expected(0.6, 0.15, -2.0, AMP)
    assert found["r1_tracked_gain"] == pytest.approx(0.6, rel=1e-6)
    assert found["r1_held_gain"] == pytest.approx(held_gain, rel=1e-6)
    assert found["r1_held_hd3_dbc"] == pytest.approx(hd3, abs=0.01)
    assert found["r1_increment_hd3_dbc"] == pytest.approx(hd3, abs=0.01)


def test_rank1_linear_increment_has_no_third(records, run_main):
    status, out, err = run_main(record, args(records["rank1_linear"], rank1_lead=100e-12))
    assert status == 0, err
    found = figures(out)
    assert found["r1_held_gain"] == pytest.approx(0.75, rel=1e-6)
    assert found["r1_increment_hd3_dbc"] < -150


def test_rank1_input_twice_as_large_keeps_the_gains(records, run_main):
    status, out, err = run_main(record, args(records["rank1_double"], amp_in=2 * AMP,
                                             rank1_lead=100e-12))
    assert status == 0, err
    found = figures(out)
    held_gain, hd3 = rank1_expected(0.6, 0.15, -0.5, 2 * AMP)
    assert found["r1_tracked_gain"] == pytest.approx(0.6, rel=1e-6)
    assert found["r1_held_gain"] == pytest.approx(held_gain, rel=1e-6)
    assert found["r1_held_hd3_dbc"] == pytest.approx(hd3, abs=0.01)


def test_rank1_columns_missing_fail(records, run_main):
    status, out, err = run_main(record, args(records["hd3"], rank1_lead=100e-12))
    assert status != 0 and out == ""
    assert "v1" in err


def test_rank1_lead_past_a_period_fails(records, run_main):
    status, out, err = run_main(record, args(records["rank1"], rank1_lead=1.2e-9))
    assert status != 0 and out == ""
    assert "within one period" in err
