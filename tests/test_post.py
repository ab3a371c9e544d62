"""Known-answer tests of benches/post.py (operating-point fallbacks)."""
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
    assert post.offset(tmp_path) == {"vos_mv": pytest.approx(-2.5)}
    (tmp_path / "offset.txt").write_text(" vdd vo\n 1.8 -2.5e-03\n 1.8 1e-3\n")
    with pytest.raises(meas.MeasureError):
        post.offset(tmp_path)                       # a sweep, not one operating point
    (tmp_path / "offset.txt").write_text(" vdd vx\n 1.8 -2.5e-03\n")
    with pytest.raises(KeyError):
        post.offset(tmp_path)
    (tmp_path / "offset.txt").unlink()
    with pytest.raises(meas.MeasureError):
        post.offset(tmp_path)
