"""Known-answer tests of benches/func.py (deck text and figures)."""
import math

import numpy as np
import pytest

import func
import meas

POLES = ((0.546e6, 0.71), (0.943e6, 2.94))
VDD = 1.62


def chebyshev(f, fc_scale):
    s = 2j * math.pi * np.asarray(f, dtype=float) / fc_scale
    h = np.ones_like(s)
    for f0, q in POLES:
        w0 = 2 * math.pi * f0
        h = h * w0 * w0 / (s * s + s * w0 / q + w0 * w0)
    return h


def record(scales, pad=(0.85, 0.85), step=2e-9):
    """vi, vo and tp with each window's filter scaled in frequency by scales[k]."""
    t = np.arange(0, func.STOP_S + step / 2, step)
    vi = (func.TONE_V * np.sin(2 * math.pi * func.TONE_HZ * t)
          + func.SKIRT_V * np.sin(2 * math.pi * func.SKIRT_HZ * t))
    vo = np.zeros_like(t)
    tp = np.zeros_like(t)
    for k, (t0, t1) in enumerate(func.WINDOWS_S):
        sel = (t >= t0 - 1e-6) & (t <= t1 + 1e-6)
        for amp, freq, gpad in ((func.TONE_V, func.TONE_HZ, pad[0]),
                                (func.SKIRT_V, func.SKIRT_HZ, pad[1])):
            h = chebyshev([freq], scales[k])[0]
            wave = amp * abs(h) * np.sin(2 * math.pi * freq * t[sel] + np.angle(h))
            vo[sel] += wave
            tp[sel] += gpad * wave
    w = {"time": t, "vi": vi, "vo": vo, "tp": tp, "supply": np.full_like(t, VDD)}
    for k, net in enumerate(func.PIN_NETS):
        w[f"pin_{net}"] = np.where(t < func.LOADS_S[1], func.word(func.CODES[0])[k],
                                   func.word(func.CODES[1])[k]) * VDD
    return w


def ideal_fc():
    f = np.logspace(5, 7, 20001)
    g = 20 * np.log10(np.abs(chebyshev(f, 1.0)))
    peak = int(np.argmax(g))
    return f[peak + int(np.argmax(g[peak:] < g[peak] - 3))]


def test_trim_law():
    assert func.trim_law(0) == pytest.approx(0.678)
    assert func.trim_law(15) == pytest.approx(1.368)
    assert func.trim_law(10) / func.trim_law(5) == pytest.approx(1.2533, abs=1e-4)


def test_law_ratio_reads_zero_error():
    law = func.trim_law(func.CODES[1]) / func.trim_law(func.CODES[0])
    figs = func.figures(record((1.1, 1.1 / law)))
    assert figs["trim_ratio"] == pytest.approx(law, rel=1e-3)
    assert figs["trim_err_pct"] == pytest.approx(0.0, abs=0.1)
    assert figs["fc_first_mhz"] == pytest.approx(1.1 * ideal_fc() / 1e6, rel=2e-3)


def test_codes_in_either_order_and_reset():
    law = func.trim_law(func.CODES[1]) / func.trim_law(func.CODES[0])
    swapped = func.figures(record((0.9, 0.9 * law)))
    assert swapped["trim_err_pct"] == pytest.approx((1 / law ** 2 - 1) * 100, abs=0.2)
    held = func.figures(record((1.0, 1.0)))
    assert held["trim_err_pct"] == pytest.approx((1 / law - 1) * 100, abs=0.2)


def test_gain_and_pads():
    figs = func.figures(record((1.0, 0.8), pad=(0.5, 2.0)))
    want = 20 * math.log10(abs(chebyshev([func.TONE_HZ], 0.8)[0]))
    assert figs["gain_db"] == pytest.approx(want, abs=1e-3)
    assert figs["pad_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert figs["pad_skirt_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-3)


def test_pins_at_the_rails():
    assert func.figures(record((1.0, 0.8)))["pin_err_mv"] == pytest.approx(0.0, abs=1e-6)


def test_pin_at_one_volt_and_held_word():
    w = record((1.0, 0.8))
    high = func.word(func.CODES[1]).index(1)
    net = f"pin_{func.PIN_NETS[high]}"
    w[net] = np.where(w["time"] > func.LOADS_S[1], 1.0, w[net])
    assert func.figures(w)["pin_err_mv"] == pytest.approx((VDD - 1.0) * 1e3, rel=1e-3)
    w = record((1.0, 0.8))
    low = func.word(func.CODES[0]).index(0)
    net = f"pin_{func.PIN_NETS[low]}"
    w[net] = np.where(w["time"] < func.LOADS_S[1], 0.3, w[net])
    assert func.figures(w)["pin_err_mv"] == pytest.approx(300.0, rel=1e-3)
    w = record((1.0, 1.0))
    for k, net in enumerate(func.PIN_NETS):
        w[f"pin_{net}"] = np.full_like(w["time"], VDD * (1 if k in (0, 4) else 0))
    assert func.figures(w)["pin_err_mv"] == pytest.approx(VDD * 1e3, rel=1e-3)


def test_missing_or_garbled_record_fails():
    w = record((1.0, 0.8))
    del w["tp"]
    with pytest.raises(meas.MeasureError):
        func.figures(w)
    w = record((1.0, 0.8))
    w["vo"][100] = np.nan
    with pytest.raises(meas.MeasureError):
        func.figures(w)
    w = record((1.0, 0.8))
    n = int(np.count_nonzero(w["time"] < 40e-6))
    w = {k: v[:n] for k, v in w.items()}
    with pytest.raises(meas.MeasureError):
        func.figures(w)
    w = record((1.0, 0.8))
    del w["pin_ten"]
    with pytest.raises(meas.MeasureError):
        func.figures(w)


def test_silent_pads_fail():
    w = record((1.0, 0.8), pad=(0.0, 0.0))
    with pytest.raises(meas.MeasureError):
        func.figures(w)


def test_word_and_waveform():
    assert func.word(5) == [0, 1, 0, 1, 0, 1, 0, 1, 1, 1]
    assert func.word(10, tsel=0, ten=0) == [1, 0, 1, 0, 1, 0, 1, 0, 0, 0]
    assert func.pwl([(0, 1), (2e-6, 0)]) == "pwl(0 {vdd*1} 2e-06 {vdd*1} 2.001e-06 {vdd*0})"


def test_environment_loses_only_the_held_sources():
    env = func.environment()
    heads = [ln.split()[0] for ln in env.splitlines() if ln.split()]
    assert not any(h in heads for h in ("V13", "V20", "Vtsel", "Vten"))
    assert all(h in heads for h in ("R13", "R20", "Rtsel", "Rten", "Vdd", "XDUT"))


def test_logic_drives_the_pins_at_vdd():
    text = func.logic()
    assert "sim_args=[\"ctl\"]" in text and "simulation=\"ivlng\"" in text
    assert "out_low=0 out_high={vdd}" in text
    out = next(ln for ln in text.splitlines() if ln.startswith("Aout"))
    assert out.split("[")[2].split("]")[0].split() == [
        "s13", "s12", "s11", "s10", "s23", "s22", "s21", "s20", "stsel", "sten"]


def test_cosim_messages_are_caught():
    bad = "Instance: actl   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0."
    assert func.COSIM_RE.search(bad)
    assert func.COSIM_RE.search("ctl: Unable to open input file.")
    assert not func.COSIM_RE.search("Reducing trtol to 1 for xspice 'A' devices\n"
                                    "Doing analysis at TEMP = 27.000000\n")
