"""Known-answer tests of benches/blocker.py."""
import math

import numpy as np
import pytest

import blocker
import meas


def record(wanted, residue=0.0, step=5e-9):
    """Output with the wanted tone of the given peak, a 5 MHz residue and a start-up
    transient that has died out by the window."""
    t = np.arange(0, blocker.STOP_S + step / 2, step)
    x = (wanted * np.sin(2 * math.pi * blocker.WANTED_HZ * t + 0.4)
         + residue * np.sin(2 * math.pi * blocker.BLOCKER_HZ * t + 1.1)
         + 0.05 * np.exp(-t / 1e-6))
    return t, x


def test_levels():
    wanted, block = blocker.levels(3, 3)
    assert block == pytest.approx(0.386 / 8)
    assert 20 * math.log10(block / wanted) == pytest.approx(30.0)
    wanted, block = blocker.levels(3, 0)
    assert block == pytest.approx(0.386)
    assert wanted == pytest.approx(0.386 * 10 ** -1.5)


def test_cases_per_step():
    assert set(blocker.cases(0)) == {"alone", "own"}
    c = blocker.cases(2)
    assert c["alone"] == (c["own"][0], 0.0)
    assert c["top"][1] == pytest.approx(0.386)


def test_change_known_answer_and_sign():
    t, x = record(0.11, residue=0.02)
    t_ref, x_ref = record(0.10)
    up = blocker.change_db(t, x, 1e-3, t_ref, x_ref, 1e-3)
    assert up == pytest.approx(20 * math.log10(1.1), abs=2e-3)     # +0.83 dB
    down = blocker.change_db(t_ref, x_ref, 1e-3, t, x, 1e-3)
    assert down == pytest.approx(-up, abs=1e-9)


def test_change_scales_by_input():
    # eight times the input and eight times the output: the gain has not changed
    t, x = record(0.8 * 1.05, residue=0.05)
    t_ref, x_ref = record(0.1)
    assert blocker.change_db(t, x, 8e-3, t_ref, x_ref, 1e-3) == pytest.approx(
        20 * math.log10(1.05), abs=2e-3)


def test_change_garbled():
    t, x = record(0.1)
    with pytest.raises(meas.MeasureError):
        blocker.change_db(t, x, 0.0, t, x, 1e-3)
    with pytest.raises(meas.MeasureError):
        blocker.change_db(t, np.zeros_like(x), 1e-3, t, x, 1e-3)
    short = t < 25e-6
    with pytest.raises(meas.MeasureError):
        blocker.change_db(t[short], x[short], 1e-3, t, x, 1e-3)
    bad = x.copy()
    bad[100] = np.nan
    with pytest.raises(meas.MeasureError):
        blocker.change_db(t, x, 1e-3, t, bad, 1e-3)


def test_largest_keeps_sign_either_order():
    assert blocker.largest({0: 0.1, 1: -0.6, 2: 0.3, 3: 0.5}) == -0.6
    assert blocker.largest({0: 0.1, 1: 0.6, 2: 0.3, 3: -0.5}) == 0.6
    assert blocker.largest({0: 0.5, 1: -0.2, 2: 0.1, 3: 0.0}) == 0.5
    assert blocker.largest({0: 0.0, 1: 0.1, 2: -0.2, 3: 0.5}) == 0.5


def test_largest_garbled():
    with pytest.raises(meas.MeasureError):
        blocker.largest({0: 0.1, 1: 0.2, 3: 0.3})
    with pytest.raises(meas.MeasureError):
        blocker.largest({0: 0.1, 1: math.nan, 2: 0.2, 3: 0.3})


def test_deck_holds_one_case_at_its_levels(monkeypatch):
    monkeypatch.setattr(blocker.spicerun, "header", lambda **kw: "* header")
    monkeypatch.setattr(blocker.spicerun, "cells", lambda: "* cells")
    monkeypatch.setattr(blocker.spicerun, "environment", lambda: "* environment")
    text = blocker.deck(2, 9, "top")
    assert "alterparam gstep = 2" in text
    assert text.count("tran ") == 1
    assert "Vb db 0 dc 0 sin(0 0.386 5e+06" in text
    assert f"Vd d db dc 0 sin(0 {0.386 * 10 ** -1.5:.6g} 200000" in text
    assert "wrdata top2.txt" in text
    alone = blocker.deck(1, 9, "alone")
    assert "Vb db 0 dc 0 sin(0 0 5e+06" in alone
    assert f"sin(0 {0.386 / 2 * 10 ** -1.5:.6g} 200000" in alone
    with pytest.raises(KeyError):
        blocker.deck(0, 9, "top")
