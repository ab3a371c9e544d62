"""Tests of bench gain's figures: the input resistance, the step error from other sources
and the worst step."""
import math

import numpy as np
import pytest

import gain
import meas


def _ac(rin_ohm, rs_ohm=100.0):
    """The pins' voltage and the EMF of a purely resistive input of rin_ohm (differential)
    behind rs_ohm per side."""
    f = np.logspace(3, 7, 41)
    vs = np.ones(f.size, dtype=complex)
    vi = vs * rin_ohm / (rin_ohm + 2 * rs_ohm)
    return f, vi, vs


def test_input_impedance_known():
    f, vi, vs = _ac(2000.0)
    assert gain.input_impedance(f, vi, vs, 100.0) == pytest.approx(2000.0, rel=1e-9)
    # the same pins' voltage read as behind 50 Ohm halves the answer
    assert gain.input_impedance(f, vi, vs, 50.0) == pytest.approx(1000.0, rel=1e-9)


def test_input_impedance_garbled():
    f, vi, vs = _ac(2000.0)
    with pytest.raises(meas.MeasureError):
        gain.input_impedance(f[:1], vi[:1], vs[:1], 100.0)
    with pytest.raises(meas.MeasureError):
        gain.input_impedance(f[21:], vi[21:], vs[21:], 100.0)     # starts above 100 kHz
    with pytest.raises(meas.MeasureError):
        gain.input_impedance(f, -vi, vs, 100.0)                   # negative resistance


def _steps(rin_ohm, pin_db):
    return {k: {"zin_ohm": rin_ohm[k], "pin_db": pin_db[k]} for k in gain.STEPS}


def test_step_error_from_sources():
    # ideal pins (6.02 dB a step) on 16, 8, 4, 2 kOhm differential: from 100 Ohm per side
    # the 18 dB step loses 20 log(2200/2000) - 20 log(16200/16000) = 0.72 dB
    rin = [16000.0, 8000.0, 4000.0, 2000.0]
    pin = [k * gain.STEP_DB for k in gain.STEPS]
    res = _steps(rin, pin)
    expect = 20 * math.log10(2000 / 2200) - 20 * math.log10(16000 / 16200)
    assert gain.step_error_from(res, 100.0) == pytest.approx(expect, abs=1e-9)
    assert gain.step_error_from(res, 100.0) == pytest.approx(-0.720, abs=0.005)
    assert gain.step_error_from(res, 0.0) == pytest.approx(0.0, abs=1e-12)
    # a larger source takes more
    assert gain.step_error_from(res, 200.0) < gain.step_error_from(res, 50.0) < 0


def test_step_error_picks_the_largest_magnitude_either_sign():
    rin = [16000.0] * 4
    for errs in ((0.1, -0.3, 0.2), (-0.1, 0.3, -0.2)):
        pin = [0.0] + [k * gain.STEP_DB + e for k, e in zip((1, 2, 3), errs)]
        assert gain.step_error_from(_steps(rin, pin), 100.0) == pytest.approx(errs[1], abs=1e-9)


def test_step_figures_worst_and_missing_step():
    base = {"ref_db": 0.0, "fc": 1.0e6, "ripple_db": 0.5}
    res = {0: base,
           1: {"ref_db": gain.STEP_DB + 0.05, "fc": 1.01e6, "ripple_db": 0.6},
           2: {"ref_db": 2 * gain.STEP_DB - 0.1, "fc": 0.985e6, "ripple_db": 0.7},
           3: {"ref_db": 3 * gain.STEP_DB + 0.02, "fc": 1.0e6, "ripple_db": 0.4}}
    figs = gain.step_figures(res)
    assert figs["step_err_db"] == pytest.approx(-0.1)
    assert figs["fc_shift_pct"] == pytest.approx(-1.5)
    assert figs["ripple_db"] == pytest.approx(0.7)
    del res[2]
    with pytest.raises(meas.MeasureError):
        gain.step_figures(res)
