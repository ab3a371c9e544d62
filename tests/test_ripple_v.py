"""Tests of benches/ripple_v.py's netlist edit, RQ mapping, centring and table (its runs need signoff)."""
import math

import numpy as np
import pytest

import meas
import predistort
import ripple_v as rv
import spicerun

X = np.round(np.arange(0.90, 1.1001, 0.01), 4)


def v_shape(bottom=1.0, floor=0.5, above=6.5, below=2.7, x=X):
    return [floor + (above * (v - bottom) if v > bottom else below * (bottom - v)) for v in x]


def test_rq_lines_scale():
    text = (spicerun.ROOT / "cells" / "culmen_bq2.spice").read_text()
    out = rv.scalable(text)
    lines = [ln for ln in out.splitlines() if ln.startswith("Xrq")]
    assert len(lines) == 4 and all("l={rq_scale*" in ln for ln in lines)
    expr = lines[0].split("l={", 1)[1].rstrip("}")
    length = lambda scale: eval(expr, {}, {"rq_scale": scale})  # noqa: E731
    ohm = lambda l_um: predistort.R_END + predistort.R_PER_UM * l_um  # noqa: E731
    original = float(next(ln for ln in text.splitlines() if ln.startswith("Xrqp_0")).split("l=")[1])
    assert length(1.0) == pytest.approx(original, abs=1e-5)
    assert ohm(length(1.1)) == pytest.approx(1.1 * ohm(original), rel=1e-6)
    assert "Xrinp_0 inp rinp_1 vss sky130_fd_pr__res_high_po_1p41 l=22.849" in out


def test_rq_lines_missing():
    with pytest.raises(meas.MeasureError):
        rv.scalable("Xrinp_0 inp rinp_1 vss sky130_fd_pr__res_high_po_1p41 l=22.849\n")
    with pytest.raises(meas.MeasureError):
        rv.scalable("Xrqp_0 o1p rqp_1 vss sky130_fd_pr__res_high_po_1p41 l=31.226\n")


def test_rq_scales_follow_the_model():
    scales = rv.rq_scales([rv.AS_SOLVED, 0.92, 1.04])
    assert scales[0] == 1.0
    # Q moves about 1.44 times as much as RQ: the scale is neither the factor nor 1
    for factor, scale in zip((0.92, 1.04), scales[1:]):
        assert (scale - 1) / (factor / rv.AS_SOLVED - 1) == pytest.approx(1 / 1.44, rel=0.05)
    assert scales[1] < 1 < scales[2]


def test_spread_known_answers():
    x = X
    sigma = 0.01
    # a straight line: mean on the line, sigma its slope times the Q sigma (cut at 4 sigma)
    mean, sd = rv.spread(x, 0.5 + 2.0 * (x - 1), 1.0, sigma)
    assert mean == pytest.approx(0.5, abs=1e-9)
    assert sd == pytest.approx(0.02, rel=2e-3)
    # a symmetric V at its bottom: mean sigma sqrt(2/pi) times the slope
    mean, sd = rv.spread(x, 0.5 + 3.0 * np.abs(x - 1), 1.0, sigma)
    assert mean == pytest.approx(0.5 + 0.03 * math.sqrt(2 / math.pi), rel=2e-3)
    assert sd == pytest.approx(0.03 * math.sqrt(1 - 2 / math.pi), rel=5e-3)
    with pytest.raises(meas.MeasureError):
        rv.spread(x, 0.5 + 0 * x, 0.93, sigma)
    with pytest.raises(meas.MeasureError):
        rv.spread(x, 0.5 + 0 * x, 1.0, 0.0)


def test_symmetric_v_centres_at_its_bottom():
    best = rv.centre({"tt": (X, v_shape(bottom=1.0, above=4.0, below=4.0))}, {"tt": 0.0145})
    assert best["centre"] == pytest.approx(1.0, abs=rv.CENTRE_STEP)
    best = rv.centre({"tt": (X, v_shape(bottom=0.99, above=4.0, below=4.0))}, {"tt": 0.0145})
    assert best["centre"] == pytest.approx(0.99, abs=rv.CENTRE_STEP)


def test_lopsided_v_centres_on_its_gentle_side():
    steep_above = rv.centre({"tt": (X, v_shape(above=6.5, below=2.7))}, {"tt": 0.0145})
    assert steep_above["centre"] < 1.0 - 0.003
    steep_below = rv.centre({"tt": (X, v_shape(above=2.7, below=6.5))}, {"tt": 0.0145})
    assert steep_below["centre"] > 1.0 + 0.003
    assert steep_above["centre"] - 1 == pytest.approx(1 - steep_below["centre"], abs=rv.CENTRE_STEP)


def test_worst_corner_picked_in_both_orders():
    low, high = v_shape(bottom=1.0, floor=0.5), v_shape(bottom=1.0, floor=0.7)
    for curves in ({"tt": (X, low), "ss_cold": (X, high)}, {"ss_cold": (X, high), "tt": (X, low)}):
        best = rv.centre(curves, {"tt": 0.0145, "ss_cold": 0.0145})
        assert best["worst_corner"] == "ss_cold"
        assert best["worst_db"] == pytest.approx(best["corners"]["ss_cold"]["worst_db"])
        assert best["worst_db"] > best["corners"]["tt"]["worst_db"]
    for curves in ({"tt": (X, high), "ss_cold": (X, low)}, {"ss_cold": (X, low), "tt": (X, high)}):
        assert rv.centre(curves, {"tt": 0.0145, "ss_cold": 0.0145})["worst_corner"] == "tt"


def test_two_corners_meet_between_their_bottoms():
    # ss_cold's V sits 1.7% of Q higher: the centre lies between the corners' own centres
    curves = {"tt": (X, v_shape(bottom=1.0)), "ss_cold": (X, v_shape(bottom=1.0 - 0.017))}
    sigmas = {"tt": 0.0145, "ss_cold": 0.0145}
    own = {k: rv.centre({k: curves[k]}, {k: sigmas[k]})["centre"] for k in curves}
    best = rv.centre(curves, sigmas)
    assert own["ss_cold"] + 0.005 < best["centre"] < own["tt"] - 0.005
    assert best["corners"]["tt"]["worst_db"] == pytest.approx(best["corners"]["ss_cold"]["worst_db"],
                                                               abs=0.01)
    assert not best["edge"]


def test_centre_refuses_bad_curves():
    with pytest.raises(meas.MeasureError):
        rv.centre({"tt": (X, v_shape())}, {"tt": 0.05})           # sweep too narrow
    with pytest.raises(meas.MeasureError):
        rv.centre({"tt": (X, v_shape())}, {"ss_cold": 0.0145})
    bad = v_shape()
    bad[3] = float("nan")
    with pytest.raises(meas.MeasureError):
        rv.centre({"tt": (X, bad)}, {"tt": 0.0145})
    with pytest.raises(meas.MeasureError):
        rv.centre({"tt": (list(X[:3]) + [X[2]], [0.5] * 4)}, {"tt": 0.0145})


def write_run(root, corners=("tt", "ss_cold"), offset=0.017, garble=None):
    factors = [0.86, 0.88, 0.90, 0.92, 0.94, 0.96, 0.97, rv.AS_SOLVED, 0.99, 1.0,
               1.01, 1.02, 1.04, 1.06, 1.08]
    for corner in corners:
        folder = root / "spec" / "ripple_v" / corner
        folder.mkdir(parents=True)
        q_gain = 1.0 + (offset if corner == "ss_cold" else 0.0)
        lines = [",".join(rv.COLUMNS)]
        for factor in factors:
            scale = 1.0 if factor == rv.AS_SOLVED else 1 + (factor / rv.AS_SOLVED - 1) / 1.44
            q = 2.94 * rv.AS_SOLVED * (1 + 1.44 * (scale - 1)) * q_gain
            x = q / 2.94
            ripple = v_shape(floor=0.54, x=[x])[0]
            lines.append(f"{corner},7,{factor},{scale!r},{ripple!r},1.0e6,{q!r},0.92e6")
        if garble and corner == garble:
            lines[3] = lines[3].replace(",7,", ",seven,")
        (folder / "ripple_v.csv").write_text("\n".join(lines) + "\n")


def test_trough_span():
    x = [0.95, 0.96, 0.97, 0.98, 0.99, 1.0]
    assert rv.trough(x, [0.60, 0.555, 0.552, 0.550, 0.561, 0.70], 0.01) == (0.96, 0.98)
    assert rv.trough(x, [0.50, 0.505, 0.52, 0.53, 0.54, 0.55], 0.01) == (0.95, 0.96)


def test_table_from_run(tmp_path):
    write_run(tmp_path / "run")
    out = tmp_path / "ripple_v.md"
    rv.table(tmp_path / "run", out, "make ripple-v")
    text = out.read_text()
    assert text.startswith("<!-- generated by benches/ripple_v.py")
    assert (tmp_path / "ripple_v.png").stat().st_size > 1000
    assert "| ss_cold | 1.45% |" in text
    assert "least ripple of the sweep is 0.540 dB, at a relative Q of 1.0000" in text
    centre = float(text.rsplit("The centre is ", 1)[1].split(",", 1)[0])
    assert 0.97 < centre < 0.99


def test_table_garbled_or_missing(tmp_path):
    with pytest.raises(meas.MeasureError):
        rv.table(tmp_path, tmp_path / "r.md", "x")
    write_run(tmp_path / "one", corners=("tt",))
    with pytest.raises(meas.MeasureError):
        rv.table(tmp_path / "one", tmp_path / "r.md", "x")
    write_run(tmp_path / "garbled", garble="ss_cold")
    with pytest.raises(meas.MeasureError):
        rv.table(tmp_path / "garbled", tmp_path / "r.md", "x")
    write_run(tmp_path / "short")
    path = tmp_path / "short" / "spec" / "ripple_v" / "ss_cold" / "ripple_v.csv"
    path.write_text("\n".join(path.read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(meas.MeasureError):
        rv.table(tmp_path / "short", tmp_path / "r.md", "x")
    assert not (tmp_path / "r.md").exists()
