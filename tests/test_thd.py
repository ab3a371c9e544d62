"""Tests of benches/thd.py: the trim's ends, their worst and their deck."""
import math
import re

import numpy as np
import pytest

import meas
import thd

W = 2 * math.pi * 200e3


def figs(thd_dbc, vout_ppd=0.8):
    return {"thd_dbc": thd_dbc, "vout_ppd": vout_ppd, "vos_mv": 0.0}


def test_ends_known_answer():
    cases = {(0, 0): figs(-60.0), (15, 0): figs(-70.0), (0, 3): figs(-65.0), (15, 3): figs(-75.0)}
    out = thd.ends_figures(cases)
    assert out == {"thd_c0_s0_dbc": -60.0, "thd_c15_s0_dbc": -70.0, "thd_c0_s3_dbc": -65.0,
                   "thd_c15_s3_dbc": -75.0, "thd_ends_dbc": -60.0}


@pytest.mark.parametrize("worst", [(0, 0), (15, 0), (0, 3), (15, 3)])
def test_ends_worst_whichever_case(worst):
    cases = {k: figs(-70.0 - 3 * i) for i, k in enumerate(thd.ENDS)}
    cases[worst] = figs(-52.5)
    assert thd.ends_figures(cases)["thd_ends_dbc"] == -52.5
    # and the other way round: the best alone stands out
    cases = {k: figs(-52.5 - i) for i, k in enumerate(thd.ENDS)}
    cases[worst] = figs(-80.0)
    assert thd.ends_figures(cases)["thd_ends_dbc"] == max(
        v["thd_dbc"] for k, v in cases.items() if k != worst)


def test_ends_missing_case_or_lost_tone_fails():
    cases = {k: figs(-70.0) for k in thd.ENDS}
    del cases[(15, 3)]
    with pytest.raises(meas.MeasureError):
        thd.ends_figures(cases)
    cases = {k: figs(-70.0) for k in thd.ENDS}
    cases[(0, 3)] = figs(-80.0, vout_ppd=0.4)          # half the swing reads too clean
    with pytest.raises(meas.MeasureError):
        thd.ends_figures(cases)
    cases[(0, 3)] = {"thd_dbc": -80.0}
    with pytest.raises(KeyError):
        thd.ends_figures(cases)


def fake_run(levels):
    """A stand-in for ngspice: for each wrdata line of the deck it writes a record of the
    output whose tone follows the input peak and gain step set before it, with a third
    harmonic at levels[(code, step)] dBc."""
    def run(name, text, outputs):
        params, written = {}, []
        for line in text.splitlines():
            m = re.match(r"alterparam (\w+) = (\S+)", line)
            if m:
                params[m.group(1)] = m.group(2)
            m = re.match(r"wrdata (\S+) vo$", line)
            if m:
                code, step = int(params["code1"]), int(params["gstep"])
                assert params["code2"] == params["code1"]
                amp = 0.4 * float(params["peak"]) * 2 ** step / thd.TONE_PEAK_V
                t = np.arange(0, thd.STOP_S + 1e-9, thd.STEP_S)
                h3 = amp * 10 ** (levels[(code, step)] / 20)
                vo = amp * np.sin(W * t) + h3 * np.sin(3 * W * t)
                rows = "\n".join(f"{a:.9e} {b:.9e}" for a, b in zip(t, vo))
                (thd.spicerun.workdir() / m.group(1)).write_text(f"time vo\n{rows}\n")
                written.append(m.group(1))
        assert sorted(written) == sorted(outputs)
        return "Circuit: fake\n"
    return run


def test_ends_deck_runs_each_case_at_its_level(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(thd.filter_bench, "deck", lambda title, params, analysis: analysis)
    levels = {(0, 0): -61.0, (15, 0): -72.0, (0, 3): -58.0, (15, 3): -77.0}
    monkeypatch.setattr(thd.spicerun, "run", fake_run(levels))
    out = thd.ends()
    for (code, step), level in levels.items():
        assert out[f"thd_c{code}_s{step}_dbc"] == pytest.approx(level, abs=0.05)
    assert out["thd_ends_dbc"] == pytest.approx(-58.0, abs=0.05)


def test_ends_deck_sets_peak_after_step(monkeypatch):
    seen = {}

    def deck(title, params, analysis):
        seen["params"], seen["analysis"] = params, analysis
        raise meas.MeasureError("deck only")

    monkeypatch.setattr(thd.filter_bench, "deck", deck)
    with pytest.raises(meas.MeasureError):
        thd.ends()
    a = seen["analysis"].splitlines()
    peaks = [float(ln.split("=")[1]) for ln in a if ln.startswith("alterparam peak")]
    assert peaks == pytest.approx([0.386, 0.386, 0.386 / 8, 0.386 / 8])
    # each case resets the circuit after its parameters, just before its transient
    assert a.count("reset") == 4
    assert all(a[i - 1] == "reset" for i, ln in enumerate(a) if ln.startswith("tran"))
    assert "{peak}" in seen["params"] and "ten=1" in seen["params"]


def test_usage():
    assert thd.main(["--ends", "x"]) == 2
