"""Tests of benches/model.py: the model's netlist from the cells and the alpha error."""
import re

import pytest

import model
import predistort

TT = {"r_end": predistort.R_END, "r_per_um": predistort.R_PER_UM, "ca": predistort.CA,
      "cp": predistort.CP}


def test_netlist_from_cells():
    text = model.netlist()
    assert re.findall(r"(?m)^N\S+ .* (amp_\w+)$", text) == ["amp_bq1a", "amp_bq1b", "amp_bq2a", "amp_bq2b"]
    bq1 = text[text.index(".subckt culmen_bq1_model"):text.index(".ends culmen_bq1_model")]
    bq2 = text[text.index(".subckt culmen_bq2_model"):text.index(".ends culmen_bq2_model")]
    assert len(re.findall(r"(?m)^Cw", bq1)) == 8          # biquad 1's wire loads
    assert not re.findall(r"(?m)^Cw", bq2)                # biquad 2 is drawn
    for part in (bq1, bq2):
        assert len(re.findall(r"(?m)^CB\S+ .*\{code\*", part)) == 4
        assert len(re.findall(r"(?m)^CC", part)) == 4
    # every resistor segment of the cell, none of the OTA's pins on a bias net
    cell = (model.spicerun.ROOT / "cells" / "culmen_bq2.spice").read_text()
    assert len(re.findall(r"(?m)^R", bq2)) == len(re.findall(r"(?m)^X.* sky130_fd_pr__res_high_po_1p41 ", cell))
    assert "N1 ap an o1p o1n vcm amp_bq2a" in bq2
    assert re.search(r"(?m)^Cwm1p m1p 0 150f$", text)


def test_netlist_refuses_unknown_line():
    cell = (model.spicerun.ROOT / "cells" / "culmen_bq1.spice").read_text()
    bad = cell.replace("Cwap ap vss 30f", "Lwap ap vss 1n")
    with pytest.raises(model.NetlistError):
        model.biquad_model("bq1", bad)
    one_ota = "\n".join(ln for ln in cell.splitlines() if not ln.startswith("X2 "))
    with pytest.raises(model.NetlistError):
        model.biquad_model("bq1", one_ota)


def _fit(place, scale=1.0):
    return {"gbp_mhz": predistort.AMPS[place]["gbp_hz"] * scale / 1e6}


def test_alpha_error_known():
    code = predistort.CODE_NOM
    assert model.alpha_error_pct("bq2b", _fit("bq2b"), TT, code) == pytest.approx(0.0, abs=1e-6)
    assert model.alpha_error_pct("bq2b", _fit("bq2b", 1.1), TT, code) == pytest.approx(10.0, rel=1e-6)
    assert model.alpha_error_pct("bq1a", _fit("bq1a", 0.9), TT, code) == pytest.approx(-10.0, rel=1e-6)
    # one code up is one bank unit more: +4.6% of C_nom
    assert model.alpha_error_pct("bq1b", _fit("bq1b"), TT, code + 1) == pytest.approx(4.6, abs=0.05)
    assert model.alpha_error_pct("bq1b", _fit("bq1b"), TT, code - 1) == pytest.approx(-4.6, abs=0.05)
    # a corner 10% higher in every R
    hot = dict(TT, r_end=1.1 * TT["r_end"], r_per_um=1.1 * TT["r_per_um"])
    assert model.alpha_error_pct("bq2a", _fit("bq2a"), hot, code) == pytest.approx(10.0, rel=1e-6)


def test_amp_card_units():
    fit = {"gbp_mhz": 13.7, "a0_db": 80.0, "fz_mhz": 23.8, "fp2_mhz": 41.9, "ro_ohm": 1073.0,
           "rdc_kohm": 33.5, "lo_uh": 0.406, "cin_pf": 0.741}
    card = model.amp_card("bq1a", fit, {"vsat": 1.6, "p": 3.5}, {"sw": 1e-16, "fcorner": 2e4, "ef": 1.1})
    assert card.startswith(".model amp_bq1a culmen_amp ")
    for key, val in (("gbp", 13.7e6), ("a0", 1e4), ("rdc", 33.5e3), ("lo", 0.406e-6),
                     ("cin", 0.741e-12), ("vsat", 1.6), ("knee", 3.5), ("fcorner", 2e4), ("ef", 1.1)):
        assert float(re.search(rf" {key}=(\S+)", card).group(1)) == pytest.approx(val, rel=1e-5)


def test_committed_netlist_is_current():
    committed = (model.spicerun.ROOT / "model" / "culmen_model.spice").read_text()
    assert committed == model.netlist(), "run python3 benches/model.py --netlist model/culmen_model.spice"


def test_amp_card_refuses_active_output():
    fit = {"gbp_mhz": 13.7, "a0_db": 80.0, "fz_mhz": 23.8, "fp2_mhz": 41.9, "ro_ohm": 1073.0,
           "rdc_kohm": 33.5, "lo_uh": -0.1, "cin_pf": 0.741}
    with pytest.raises(model.meas.MeasureError):
        model.amp_card("bq1a", fit, {"vsat": 1.6, "p": 3.5}, {"sw": 1e-16, "fcorner": 2e4, "ef": 1.0})
    fit.update(lo_uh=0.4, rdc_kohm=0.9)
    with pytest.raises(model.meas.MeasureError):
        model.amp_card("bq1a", fit, {"vsat": 1.6, "p": 3.5}, {"sw": 1e-16, "fcorner": 2e4, "ef": 1.0})
