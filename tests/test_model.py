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
    # every trim bank and MIM of the cells: biquad 1 has three C1 sections a side
    for part, banks in ((bq1, 10), (bq2, 4)):
        assert len(re.findall(r"(?m)^CB\S+ .*\{code\*", part)) == banks
        assert len(re.findall(r"(?m)^CC", part)) == banks
    # every resistor segment of the cell, none of the OTA's pins on a bias net
    cell = (model.spicerun.ROOT / "cells" / "culmen_bq2.spice").read_text()
    assert len(re.findall(r"(?m)^R", bq2)) == len(re.findall(r"(?m)^X.* sky130_fd_pr__res_high_po_1p41 ", cell))
    assert "N1 ap an o1p o1n vcm amp_bq2a" in bq2
    assert re.search(r"(?m)^Cwm1p m1p 0 150f$", text)


def _bq1():
    return model.biquad_model("bq1", (model.spicerun.ROOT / "cells" / "culmen_bq1.spice").read_text())


def test_gain_switches():
    bq1 = _bq1()
    assert bq1.splitlines()[0] == ".subckt culmen_bq1_model inp inn outp outn vcm code=7 gstep=0"
    assert ".subckt culmen_bq2_model inp inn outp outn vcm code=7\n" in model.netlist()
    # the fixed branch always on, branch 2 (2 x 17.04 um, sized from the source) on from
    # step 2 up at 16/34.08 of a unit's Ron
    assert "RSrinp_0 rinp_0 an {gsw_ron*1}" in bq1
    assert "RSrinp_2 rinp_2 an {gstep >= 2 ? gsw_ron*0.469484 : 1e+12}" in bq1
    assert "RSrinn_3 rinn_3 ap {gstep >= 3 ? gsw_ron*0.21692 : 1e+12}" in bq1
    # C1's section 1 (a T of two 22.41 um halves) stays in below step 1 only; from step 1
    # up it is parked and the T's midpoint is held at vcm
    assert "RS1p_s1a c1p_s1 h1p_s1 {gstep < 1 ? gsw_ron*0.713967 : 1e+12}" in bq1
    assert "RS1p_s1b h1p_s1 an {gstep < 1 ? gsw_ron*0.713967 : 1e+12}" in bq1
    assert "RH1p_s1 h1p_s1 vcm {gstep >= 1 ? gsw_ron*38.0952 : 1e+12}" in bq1
    assert "RP1p_s1 c1p_s1 o1p {gstep >= 1 ? 20000 : 1e+12}" in bq1
    assert len(re.findall(r"(?m)^RS", bq1)) == 20
    assert len(re.findall(r"(?m)^RH", bq1)) == 6
    assert len(re.findall(r"(?m)^RP", bq1)) == 6


def _value(bq1, name, gstep, ron=100.0):
    expr = re.search(rf"(?m)^{name} \S+ \S+ \{{(.*)\}}$", bq1).group(1)
    expr = re.sub(r"(.+) \? (.+) : (.+)", r"(\2 if \1 else \3)", expr)
    return eval(expr, {"gstep": gstep, "gsw_ron": ron})


@pytest.mark.parametrize("gstep", [0, 1, 2, 3])
def test_switch_on_and_off_at_step(gstep):
    bq1 = _bq1()
    for k in (1, 2, 3):
        branch = _value(bq1, f"RSrinp_{k}", gstep)
        section = _value(bq1, f"RS1n_s{k}a", gstep) + _value(bq1, f"RS1n_s{k}b", gstep)
        hold = _value(bq1, f"RH1n_s{k}", gstep)
        park = _value(bq1, f"RP1n_s{k}", gstep)
        assert (branch < 1e3) == (gstep >= k)
        assert (section < 1e3) == (gstep < k)
        assert min(branch, section) < 1e3 and max(branch, section) >= 1e12
        assert (hold < 1e12) == (park < 1e12) == (gstep >= k)
    assert _value(bq1, "RSrinp_3", 3) == pytest.approx(21.692)


def test_decode_left_out():
    bq1 = _bq1()
    cell = (model.spicerun.ROOT / "cells" / "culmen_bq1.spice").read_text()
    decode = [name for name in re.findall(r"(?m)^X(\S+) .* sky130_fd_pr__[pn]fet_01v8 ", cell)
              if not re.fullmatch(r"P1[pn]_s\d", name)]    # the sections' parks are modelled
    # the decode and the first OTA's bias boost (two steering switches and a diode)
    assert len(decode) == 16 + 3
    assert not [name for name in decode if re.search(rf"(?m)^\S{name} ", bq1)]
    assert "gain decode of the cell (16 devices) left out" in bq1
    assert "bias boost (3 devices) left out" in bq1
    assert "pfet" not in bq1 and "nfet" not in bq1


def test_netlist_refuses_unknown_device():
    cell = (model.spicerun.ROOT / "cells" / "culmen_bq1.spice").read_text()
    # a 1.8 V device on a signal net is not logic
    bad = cell.replace("XE1N e1 e1b vss vss", "XE1N o1p e1b vss vss")
    with pytest.raises(model.NetlistError):
        model.biquad_model("bq1", bad)
    # a switch whose gate is no gain line
    bad = cell.replace("XSrinp_1 rinp_1 e1 an", "XSrinp_1 rinp_1 tsel an")
    with pytest.raises(model.NetlistError):
        model.biquad_model("bq1", bad)
    # a device the model has no element for
    bad = cell.replace("XSrinp_1 rinp_1 e1 an vss sky130_fd_pr__nfet_03v3_nvt",
                       "XSrinp_1 rinp_1 e1 an vss sky130_fd_pr__nfet_g5v0d10v5")
    with pytest.raises(model.NetlistError):
        model.biquad_model("bq1", bad)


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


def test_alpha_figures_worst_by_magnitude_either_order():
    code = predistort.CODE_NOM
    fits = {p: _fit(p) for p in ("bq1a", "bq1b", "bq2a", "bq2b")}
    fits["bq1b"] = _fit("bq1b", 0.92)
    fits["bq2a"] = _fit("bq2a", 1.05)
    figs = model.alpha_figures(fits, TT, code)
    assert figs["alpha_err_worst_pct"] == pytest.approx(8.0, rel=1e-6)
    assert figs["bq1b_alpha_err_pct"] == pytest.approx(-8.0, rel=1e-6)
    fits["bq1b"], fits["bq2a"] = _fit("bq1b", 0.95), _fit("bq2a", 1.08)
    assert model.alpha_figures(fits, TT, code)["alpha_err_worst_pct"] == pytest.approx(8.0, rel=1e-6)
    del fits["bq2b"]
    with pytest.raises(KeyError):
        model.alpha_figures(fits, TT, code)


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


def test_park_switch_on_a_line_that_is_no_section_gate_fails():
    assert model.park_model("P1p_s2", ["c1p_s2", "e2b", "o1p"]) == \
        "RP1p_s2 c1p_s2 o1p {gstep >= 2 ? 20000 : 1e+12}"
    for gate in ("e2", "t3", "vdd"):
        with pytest.raises(model.NetlistError):
            model.park_model("P1p_s2", ["c1p_s2", gate, "o1p"])
