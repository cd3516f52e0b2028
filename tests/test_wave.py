#-------------------------------------------------------------------------------------------
# test_wave.py              Waveform reader and its refusals
#-------------------------------------------------------------------------------------------
import os

import numpy as np
import pytest

from conftest import CASES, run_module
from ibacs import wave


def case(name):
    return os.path.join(CASES, name)


def test_reads_columns_case_insensitive_and_v_form():
    waves = wave.read(case("wave_good.txt"), ["CK", "ph0"])
    assert set(waves) == {"time", "CK", "ph0"}
    assert np.allclose(waves["time"], [0, 1e-11, 2e-11, 3e-11])
    assert np.allclose(waves["ph0"], [0, 0, 1.2, 1.2])   # written as v(ph0)


def test_missing_file_fails():
    with pytest.raises(wave.WaveError, match="no such file"):
        wave.read(case("no_such_wave.txt"))


def test_missing_column_fails():
    with pytest.raises(wave.WaveError, match="ph3 absent"):
        wave.read(case("wave_good.txt"), ["ck", "ph3"])


def test_garbled_row_fails():
    with pytest.raises(wave.WaveError, match="line 3.*not a finite number"):
        wave.read(case("wave_garbled.txt"))


def test_truncated_row_fails():
    with pytest.raises(wave.WaveError, match="line 4 has 2 fields"):
        wave.read(case("wave_short_row.txt"))


def test_header_missing_fails():
    with pytest.raises(wave.WaveError, match="header missing"):
        wave.read(case("wave_no_header.txt"))


def test_time_not_increasing_fails():
    with pytest.raises(wave.WaveError, match="not strictly increasing"):
        wave.read(case("wave_time_back.txt"))


def test_too_few_rows_and_empty_fail():
    with pytest.raises(wave.WaveError, match="need at least 2"):
        wave.read(case("wave_one_row.txt"))
    with pytest.raises(wave.WaveError, match="empty"):
        wave.read(case("wave_empty.txt"))


@pytest.mark.parametrize("name", ["no_such_wave.txt", "wave_garbled.txt",
                                  "wave_short_row.txt"])
def test_cli_bad_wave_prints_no_figure(name):
    status, out, err = run_module("ibacs.record", [case(name), "--fin", "1e8",
                                               "--settle", "0", "--amp-in", "0.2"])
    assert status != 0 and out == "" and err.startswith("error: ")


def test_cli_missing_column_prints_no_figure():
    status, out, err = run_module("ibacs.bw", [case("wave_good.txt"), "--tones",
                                           "1e8,2e8,3e8", "--settle", "0",
                                           "--read-delay", "1e-10"])
    assert status != 0 and out == ""
    assert "vop" in err and err.startswith("error: ")
