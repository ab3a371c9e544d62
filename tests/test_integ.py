"""Tests of benches/integ.py: the in-place amplifier fit's per-side figures."""
import math

import numpy as np
import pytest

import integ
import meas

F = np.logspace(2, 8, 121)


def _data(ro_dm=2140.0, cin_port=0.371e-12):
    s = 2j * math.pi * F
    a = meas.amplifier_gain(s, 13.7e6, 4.87e4, 23.8e6, 42e6)
    fp1 = 13.7e6 / 4.87e4
    zo = ro_dm + (67e3 - ro_dm) / (1 + s / (2 * math.pi * fp1)) + s * 0.81e-6
    return {"f": F, "a": a, "zo": zo, "yin": s * cin_port}


def test_fit_place_per_side():
    r = integ.fit_place(_data())
    assert r["gbp_mhz"] == pytest.approx(13.7, rel=1e-3)
    assert r["a0_db"] == pytest.approx(20 * math.log10(4.87e4), abs=0.01)
    assert r["ro_ohm"] == pytest.approx(1070.0, rel=1e-3)      # half the DM port's
    assert r["lo_uh"] == pytest.approx(0.405, rel=1e-3)
    assert r["cin_pf"] == pytest.approx(0.742, rel=1e-3)       # twice the DM port's


def test_fit_place_garbled():
    d = _data()
    d["yin"] = -d["yin"]                      # a negative capacitance is no OTA input
    with pytest.raises(meas.MeasureError):
        integ.fit_place(d)
    d = _data()
    d["zo"] = d["zo"][:50]
    with pytest.raises(meas.MeasureError):
        integ.fit_place(d)


def test_probed_copy_brings_out_every_pin():
    text = integ.probed_copy("bq2")
    for inst in ("x1", "x2"):
        for kind, side in (("i", "p"), ("i", "n"), ("o", "p"), ("o", "n")):
            assert f"Vq{inst}{kind}{side} " in text
        assert f"Iq{inst}p 0 " in text and f"Iq{inst}n 0 " in text
    assert "X1 vdd vss ap_q an_q o1p_q o1n_q " in text
    assert "X2 vdd vss bp_q bn_q outp_q outn_q " in text


def test_fit_place_output_band():
    d = _data()
    s = 2j * math.pi * F
    # an output pole a decade off the gain's shows below 10 kHz only
    d["zo"] = 2140.0 + (67e3 - 2140.0) / (1 + s / (2 * math.pi * 2.81e3)) + s * 0.81e-6
    with pytest.raises(meas.MeasureError):
        integ.fit_place(d)
    r = integ.fit_place(d, from_hz=1e5)
    assert r["ro_ohm"] == pytest.approx(1070.0, rel=2e-2)


def test_first_ota_guess_replaced():
    env = integ.schematic_nodesets((integ.spicerun.ROOT / "benches" / "env_culmen.inc").read_text())
    assert "v(xdut.xbq1.x1.d1)=0.56 v(xdut.xbq1.x1.d2)=0.56 v(xdut.xbq1.x1.s)=0.31" in env
    assert "v(xdut.xbq1.x2.d1)=0.66" in env and "v(xdut.xbq2.x1.d1)=0.66" in env
    with pytest.raises(integ.spicerun.SpiceError):
        integ.schematic_nodesets(".nodeset v(xdut.xbq1.x1.d1)=0.66\n")
