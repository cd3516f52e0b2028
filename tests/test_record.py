import numpy as np
import pytest

import synth
from conftest import figures, run_module
from ibacs import MeasureError, record

FS, N, CYC, AMP = 1e9, 128, 31, 0.2


@pytest.fixture(scope="module")
def recs(tmp_path_factory):
    """Synthetic records: path and settle time by name."""
    d = tmp_path_factory.mktemp("rec")
    out = {}
    for name, kw in {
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
    }.items():
        p = d / f"{name}.txt"
        fin, settle = synth.record(p, fs=FS, nsamples=N, cycles=CYC, **kw)
        out[name] = (p, fin, settle)
    return out


def args(rec, amp_in=AMP, **extra):
    p, fin, settle = rec
    a = [p, "--fin", repr(fin), "--fs", FS, "--settle", settle, "--nsamples", N,
         "--read-delay", 1.5e-9, "--amp-in", amp_in]
    for k, v in extra.items():
        a += [f"--{k.replace('_', '-')}", v]
    return a


def test_third_harmonic_reads_back(recs, run_main):
    rc, out, err = run_main(record, args(recs["hd3"]))
    assert rc == 0, err
    f = figures(out)
    assert f["sfdr_dbc"] == pytest.approx(45.0, abs=1e-5)   # 9-digit wrdata text
    assert f["hd3_dbc"] == pytest.approx(-45.0, abs=1e-5)
    assert f["gain"] == pytest.approx(1.0, abs=1e-6)
    assert f["window_gap_ps"] == pytest.approx(610.0, abs=1e-3)
    assert f["close_track_ps"] == pytest.approx(70.0, abs=1e-3)


def test_one_branch_gain_of_two_is_caught(recs, run_main):
    rc, out, err = run_main(record, args(recs["branch2"]))
    assert rc == 0, err
    f = figures(out)
    assert f["branch_gain_0"] == pytest.approx(2.0, rel=1e-6)
    assert f["branch_gain_1"] == pytest.approx(1.0, rel=1e-6)
    assert f["max_err_lsb"] > 10.0
    # (2 - 1.25) / 1.25 * 100 * sqrt(4/3)
    assert f["branch_gain_dev_pct"] == pytest.approx(60 * np.sqrt(4 / 3), rel=1e-6)


def test_whole_record_gain_of_two(recs, run_main):
    rc, out, err = run_main(record, args(recs["gain2"]))
    assert rc == 0, err
    f = figures(out)
    assert f["gain"] == pytest.approx(2.0, rel=1e-6)
    assert f["max_err_lsb"] < 1e-3


def test_rotated_order_and_branch_offsets(recs, run_main):
    rc, out, err = run_main(record, args(recs["rot3"]))
    assert rc == 0, err
    f = figures(out)
    assert f["branch_offset_mv_max"] == pytest.approx(4.0, abs=1e-4)
    assert f["branch_offset_spread_mv"] == pytest.approx(6.0, abs=1e-4)
    assert "(n + 3) mod 4" in err


def test_swapped_branch_order_is_an_error(recs, run_main):
    rc, out, err = run_main(record, args(recs["swapped"]))
    assert rc != 0 and out == ""
    assert "branch order" in err


def test_truncated_record_fails(recs, run_main):
    rc, out, err = run_main(record, args(recs["truncated"]))
    assert rc != 0 and out == ""
    assert "truncated" in err


def test_truncated_file_fails(recs, tmp_path, run_main):
    src = recs["hd3"][0].read_text().splitlines(keepends=True)
    p = tmp_path / "cut.txt"
    p.write_text("".join(src[:-1]) + src[-1][:30])   # last row cut mid-line
    rc, out, err = run_main(record, args((p,) + recs["hd3"][1:]))
    assert rc != 0 and out == "" and "fields" in err


def test_window_closing_after_rank1_track_fails(recs):
    rc, out, err = run_module("ibacs.record", args(recs["late_close"]))
    assert rc != 0 and out == ""
    assert "close_track_ps" in err and "after Rank-1 enters track" in err


def test_overlapping_windows_fail(recs):
    rc, out, err = run_module("ibacs.record", args(recs["overlap"]))
    assert rc != 0 and out == ""
    assert "window_gap_ps" in err and "overlap" in err
    assert "close_track_ps" not in err


def test_last_phase_fall_past_the_end_is_skipped(recs, run_main):
    # The run ends after the last window closes and before its PH fall (slow corner).
    rc, out, err = run_main(record, args(recs["last_ph_past_end"]))
    assert rc == 0, err
    f = figures(out)
    assert f["close_track_ps"] == pytest.approx(70.0, abs=1e-3)
    assert f["max_err_lsb"] == pytest.approx(0.0, abs=1e-4)


def test_phase_fall_missing_inside_the_record_fails(recs):
    # Strobe of sample 100 lost: its held value is never read.
    rc, out, err = run_module("ibacs.record", args(recs["lost_ph"]))
    assert rc != 0 and out == ""
    assert "missing" in err


def test_rank1_latency_past_half_a_period(recs, run_main):
    # Rank-1 holds from 680 ps after the ck fall to 1180 ps; the window closes at 950 ps.
    rc, out, err = run_main(record, args(recs["late_rank1"]))
    assert rc == 0, err
    assert figures(out)["close_track_ps"] == pytest.approx(230.0, abs=1e-3)


def test_rank1_latency_close_in_track_fails(recs):
    rc, out, err = run_module("ibacs.record", args(recs["late_rank1_close"]))
    assert rc != 0 and out == ""
    assert "close_track_ps" in err and "after Rank-1 enters track" in err


def test_incoherent_or_shared_factor_refused(recs, run_main):
    p, fin, settle = recs["hd3"]
    for bad_fin in (fin * 1.001, 32 * FS / N):
        rc, out, err = run_main(record, args((p, bad_fin, settle)))
        assert rc != 0 and out == "" and "error:" in err


def _win(branch, t_open, t_close):
    return record.Window(branch, t_open, t_close, "cascode")


def test_window_gap_worst_in_either_order():
    a = [_win(0, 0.0, 1.0), _win(1, 1.5, 2.0), _win(2, 2.2, 3.0)]  # gaps 0.5, 0.2
    b = [_win(0, 0.0, 1.0), _win(1, 1.2, 2.0), _win(2, 2.5, 3.0)]  # gaps 0.2, 0.5
    for wins in (a, b, list(reversed(a)), list(reversed(b))):
        gap, _, _ = record.window_gap(wins, settle=-1.0, t_end=10.0)
        assert gap == pytest.approx(0.2)


def test_close_track_worst_in_either_order():
    holds = np.array([0.0, 1.0, 2.0])
    starts = np.array([0.5, 1.5, 2.5])
    w_a = [_win(0, 0.1, 0.40), _win(1, 1.1, 1.30)]   # margins 0.10, 0.20
    w_b = [_win(0, 0.1, 0.30), _win(1, 1.1, 1.40)]   # margins 0.20, 0.10
    for wins in (w_a, w_b, w_a[::-1], w_b[::-1]):
        m, _, _ = record.close_track(wins, starts, holds, -1.0)
        assert m == pytest.approx(0.10)


def test_coherent_bin_rules():
    assert record.coherent_bin(31e9 / 128, 1e9, 128) == 31
    with pytest.raises(MeasureError, match="share a factor"):
        record.coherent_bin(32e9 / 128, 1e9, 128)
    with pytest.raises(MeasureError, match="not an integer"):
        record.coherent_bin(31.01e9 / 128, 1e9, 128)


def test_skew_cli_on_branch_gates(recs):
    p, _, settle = recs["hd3"]
    rc, out, err = run_module("ibacs.skew", [p, "--branch", 2, "--settle", settle])
    assert rc == 0, err
    f = figures(out)
    assert f["off_skew_ps_min"] == pytest.approx(10.0, abs=1e-3)   # load off 10 ps later
    assert f["off_skew_ps_max"] == pytest.approx(10.0, abs=1e-3)


def test_usage_error_prints_no_figure(recs):
    p, fin, settle = recs["hd3"]
    rc, out, err = run_module("ibacs.record", [p, "--fin", fin, "--settle", settle])
    assert rc != 0 and out == "" and err.startswith("error: ") and "--amp-in" in err
