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
