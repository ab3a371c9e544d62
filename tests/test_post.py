"""Known-answer tests of benches/post.py (operating-point fallbacks)."""
import numpy as np
import pytest

import meas
import post

HEAD = "\nNote: Compatibility modes selected: hs a\n\nCircuit: * run at tt, 1.8 v, 27 c\n\n"
FALLBACK = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting source stepping\nWarning: source stepping failed\n"
            "Note: Transient op started\nNote: Transient op finished successfully\n")


def test_clean_log_counts_zero():
    assert post.op_fallbacks(HEAD + "Doing analysis at TEMP = 27.000000\n") == 0


def test_each_fallback_counted_once():
    assert post.op_fallbacks(HEAD + FALLBACK) == 1
    assert post.op_fallbacks(HEAD + FALLBACK + "ac done\n" + FALLBACK) == 2


def test_gmin_stepping_alone_is_no_fallback():
    log = HEAD + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert post.op_fallbacks(log) == 0


def test_log_without_a_run_fails():
    with pytest.raises(meas.MeasureError):
        post.op_fallbacks("")
    with pytest.raises(meas.MeasureError):
        post.op_fallbacks("Note: Transient op started\n")


def test_missing_log_fails(tmp_path):
    with pytest.raises(meas.MeasureError):
        post.fallbacks(tmp_path)


def test_log_file_read(tmp_path):
    (tmp_path / "run.log").write_text(HEAD + FALLBACK)
    assert post.fallbacks(tmp_path) == {"op_fallbacks": 1}


def test_design_figures_read_and_garbled(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text("* design at C_nom, tt: f0 0.9171 MHz at -90 degrees, Q 3.0091 = |H(f0)|/|H(0)|\n")
    f0, q = post.design_figures(cell)
    assert f0 == pytest.approx(0.9171e6) and q == pytest.approx(3.0091)
    cell.write_text("* design at C_nom, tt: f0 MHz\n")
    with pytest.raises(meas.MeasureError):
        post.design_figures(cell)
    with pytest.raises(meas.MeasureError):
        post.design_figures(tmp_path / "missing.spice")


def test_offset_known_and_garbled(tmp_path):
    (tmp_path / "offset.txt").write_text(" vdd vo\n 1.8 -2.5e-03\n")
    (tmp_path / "offset11.txt").write_text(" vdd vo\n 1.8 4.0e-03\n")
    assert post.offset(tmp_path) == {"vos_mv": pytest.approx(-2.5), "vos11_mv": pytest.approx(4.0),
                                     "vos_shift_mv": pytest.approx(6.5)}
    (tmp_path / "offset.txt").write_text(" vdd vo\n 1.8 4.0e-03\n")
    (tmp_path / "offset11.txt").write_text(" vdd vo\n 1.8 -2.5e-03\n")
    assert post.offset(tmp_path)["vos_shift_mv"] == pytest.approx(-6.5)   # 11 less 00
    (tmp_path / "offset.txt").write_text(" vdd vo\n 1.8 -2.5e-03\n 1.8 1e-3\n")
    with pytest.raises(meas.MeasureError):
        post.offset(tmp_path)                       # a sweep, not one operating point
    (tmp_path / "offset.txt").write_text(" vdd vx\n 1.8 -2.5e-03\n")
    with pytest.raises(meas.MeasureError):
        post.offset(tmp_path)
    (tmp_path / "offset.txt").write_text(" vdd vo\n 1.8 -2.5e-03\n")
    (tmp_path / "offset11.txt").unlink()
    with pytest.raises(meas.MeasureError):
        post.offset(tmp_path)


def _write_steps(d, gains_db, phase=0.3):
    for k, g in enumerate(gains_db):
        h = 10 ** (g / 20) * complex(np.cos(phase), np.sin(phase))
        (d / f"steps{k}.txt").write_text(
            "frequency frequency vo vo vs vs\n"
            f"1.0e5 0 {h.real:.12e} {h.imag:.12e} 1.0 0.0\n")


def test_steps_known_answer(tmp_path):
    six = post.STEP_DB
    _write_steps(tmp_path, [0.5, 0.5 + six, 0.5 + 2 * six - 0.2, 0.5 + 3 * six + 0.1])
    figs = post.steps(tmp_path)
    assert figs["step1_err_db"] == pytest.approx(0.0, abs=1e-9)
    assert figs["step2_err_db"] == pytest.approx(-0.2, abs=1e-9)
    assert figs["step3_err_db"] == pytest.approx(0.1, abs=1e-9)
    assert figs["step_err_db"] == pytest.approx(-0.2, abs=1e-9)
    assert figs["gain3_db"] == pytest.approx(0.6 + 3 * six, abs=1e-9)


def test_steps_crossed_decode_reads_six_db():
    # steps 01 and 10 swapped: 12 dB at 01 and 6 dB at 10
    six = post.STEP_DB
    figs = post.step_errors({0: 0.0, 1: 2 * six, 2: six, 3: 3 * six})
    assert figs["step_err_db"] == pytest.approx(six)
    figs = post.step_errors({0: 0.0, 1: six, 2: 2 * six + 0.3, 3: 3 * six - 0.4})
    assert figs["step_err_db"] == pytest.approx(-0.4)
    figs = post.step_errors({0: 0.0, 1: six, 2: 2 * six - 0.3, 3: 3 * six + 0.4})
    assert figs["step_err_db"] == pytest.approx(0.4)


def test_steps_missing_and_garbled(tmp_path):
    with pytest.raises(meas.MeasureError):
        post.step_errors({0: 0.0, 1: 6.0, 3: 18.0})
    with pytest.raises(meas.MeasureError):
        post.step_errors({0: 0.0, 1: float("nan"), 2: 12.0, 3: 18.0})
    _write_steps(tmp_path, [0.0, 6.0, 12.0, 18.0])
    (tmp_path / "steps2.txt").unlink()
    with pytest.raises(meas.MeasureError):
        post.steps(tmp_path)
    _write_steps(tmp_path, [0.0, 6.0, 12.0, 18.0])
    (tmp_path / "steps1.txt").write_text("frequency frequency vo vo vs vs\n1e5 0 x 0 1 0\n")
    with pytest.raises(meas.MeasureError):
        post.steps(tmp_path)


W = 2 * np.pi * 200e3


def _write_thd(path, t, vo):
    rows = "\n".join(f"{a:.9e} {b:.9e}" for a, b in zip(t, vo))
    path.write_text(f"time vo\n{rows}\n")


def test_thd_known_answer_from_10_us(tmp_path):
    t = np.arange(0, 30e-6 + 1e-9, 40e-9)
    vo = 1.5e-3 + 0.4 * np.sin(W * t) + 0.004 * np.sin(3 * W * t + 0.2)
    # a burst of second harmonic that ends at 10 us lies outside the window
    vo = vo + np.where(t < 10e-6, 0.04 * np.sin(2 * W * t), 0.0)
    _write_thd(tmp_path / "thd.txt", t, vo)
    figs = post.thd(tmp_path)
    assert figs["thd_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figs["vout_ppd"] == pytest.approx(0.8, rel=1e-3)
    assert figs["vos_mv"] == pytest.approx(1.5, abs=0.01)


def test_thd_named_record_missing_and_short(tmp_path):
    t = np.arange(0, 30e-6 + 1e-9, 40e-9)
    _write_thd(tmp_path / "ends_c0_s3.txt", t, 0.4 * np.sin(W * t) + 0.04 * np.sin(2 * W * t))
    assert post.thd(tmp_path, "ends_c0_s3.txt")["thd_dbc"] == pytest.approx(-20.0, abs=0.05)
    with pytest.raises(meas.MeasureError):
        post.thd(tmp_path)                                  # no thd.txt
    short = t[t < 25e-6]
    _write_thd(tmp_path / "thd.txt", short, 0.4 * np.sin(W * short))
    with pytest.raises(meas.MeasureError):
        post.thd(tmp_path)                                  # four periods from 10 us need 30 us


def _write_power(path, idd_settled, vdd=1.8):
    t = np.arange(0, 40e-6 + 1e-9, 20e-9)
    idd = np.where(t < 25e-6, 5e-3, idd_settled)            # start-up current, then settled
    rows = "\n".join(f"{a:.9e} {b:.9e} {vdd:.9e}" for a, b in zip(t, idd))
    path.write_text(f"time idd vdd\n{rows}\n")


def test_power_known_answer_both_steps(tmp_path):
    _write_power(tmp_path / "power.txt", 1.5e-3)
    _write_power(tmp_path / "power18.txt", 1.75e-3)
    figs = post.power(tmp_path)
    assert figs["power_mw"] == pytest.approx(2.7, rel=1e-6)
    assert figs["idd_ua"] == pytest.approx(1500.0, rel=1e-6)
    assert figs["power18_mw"] == pytest.approx(3.15, rel=1e-6)
    assert figs["idd18_ua"] == pytest.approx(1750.0, rel=1e-6)


def test_power_missing_step_or_short_record_fails(tmp_path):
    _write_power(tmp_path / "power.txt", 1.5e-3)
    with pytest.raises(meas.MeasureError):
        post.power(tmp_path)
    (tmp_path / "power18.txt").write_text("time idd vdd\n0 1e-3 1.8\n1e-6 1e-3 1.8\n")
    with pytest.raises(meas.MeasureError):
        post.power(tmp_path)


def _lowpass(f, f0, q, k=1.0):
    s = 1j * np.asarray(f) / f0
    return k / (s * s + s / q + 1)


def _write_ac(path, f, **cols):
    names = " ".join(f"{n} {n}" for n in cols)
    rows = "\n".join(" ".join(f"{c.real:.12e} {c.imag:.12e}" for c in (fi, *vals))
                     for fi, *vals in zip(f, *cols.values()))
    path.write_text(f"frequency frequency {names}\n{rows}\n")


def test_testpath_known_answer(tmp_path):
    f = np.logspace(3, np.log10(20e6), 861).astype(complex)
    vi = np.ones_like(f)
    m1 = _lowpass(f, 0.5e6, 0.75, 1.5)
    vo = _lowpass(f, 0.9e6, 3.0) * m1
    pads = 0.85                                   # the buffers, flat
    _write_ac(tmp_path / "tp_sel0.txt", f, tp=pads * m1, vi=vi, m1=m1, vo=vo)
    # at tsel 1 the pads read a biquad 2 whose f0 is 1% high and Q 2% low
    _write_ac(tmp_path / "tp_sel1.txt", f, tp=pads * _lowpass(f, 0.909e6, 2.94) * m1, vi=vi,
              m1=m1, vo=vo)
    f0d, qd = post.design_figures(post.ROOT / "cells" / "culmen_bq2.spice")
    _write_ac(tmp_path / "tp_c7.txt", f, m1=m1, vo=_lowpass(f, 1.005 * f0d, 0.98 * qd) * m1)
    figs = post.testpath(tmp_path)
    assert figs["f0_bq1_mhz"] == pytest.approx(0.5, rel=1e-3)
    assert figs["q_bq1"] == pytest.approx(0.75, rel=1e-3)
    assert figs["f0_err_bq1_pct"] == pytest.approx(0.0, abs=0.02)
    assert figs["q_err_bq1_pct"] == pytest.approx(0.0, abs=0.05)
    assert figs["f0_bq2_mhz"] == pytest.approx(0.9, rel=1e-3)
    assert figs["f0_err_bq2_pct"] == pytest.approx(1.0, abs=0.02)
    assert figs["q_err_bq2_pct"] == pytest.approx(2.0, abs=0.05)
    assert figs["f0_bq2_design_err_pct"] == pytest.approx(0.5, abs=0.02)
    assert figs["q_bq2_design_err_pct"] == pytest.approx(-2.0, abs=0.05)


def test_testpath_missing_run_fails(tmp_path):
    f = np.logspace(3, np.log10(20e6), 101).astype(complex)
    one = np.ones_like(f)
    _write_ac(tmp_path / "tp_sel0.txt", f, tp=one, vi=one, m1=one, vo=one)
    with pytest.raises(meas.MeasureError):
        post.testpath(tmp_path)
