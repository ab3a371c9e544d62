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
