"""Known-answer tests of benches/glitch.py (schedule, deck text and figures)."""
import numpy as np
import pytest

import func
import glitch
import meas

VDD = 1.62


def spike(t, t0, peak, width=0.5e-6):
    x = np.clip((t - t0) / width, 0, None)
    return peak * x * np.exp(1 - x)


def record(peaks=(4e-3, -6e-3), cm_peaks=(20e-3, -30e-3), shift=0.0, step=5e-9):
    """A record with a spike after each change, the output moving by `shift` after the first
    change and back after the second (0.3 us time constant), and every pin at the rail of
    the word held."""
    t = np.arange(0, glitch.STOP_S + step / 2, step)
    vo = np.full_like(t, 1e-3)
    cm = np.full_like(t, 0.9)
    (t1, _), (t2, _) = glitch.GLITCHES
    def settle(t0):
        return np.where(t >= t0, 1 - np.exp(-np.clip(t - t0, 0, None) / 0.3e-6), 0.0)
    vo += shift * (settle(t1) - settle(t2))
    for (t0, _), peak, peak_cm in zip(glitch.GLITCHES, peaks, cm_peaks):
        vo += spike(t, t0, peak)
        cm += spike(t, t0, peak_cm)
    times = np.array([t0 for t0, *_ in glitch.loads()])
    words = np.array([held for *_, held in glitch.loads()])
    reset = func.word(8, 0, 0, 0)
    k = np.searchsorted(times, t, side="right") - 1
    held = np.where(k[:, None] < 0, reset, words[np.clip(k, 0, None)])
    w = {"time": t, "vo": vo, "cm": cm, "supply": np.full_like(t, VDD)}
    for i, net in enumerate(func.PIN_NETS):
        w[f"pin_{net}"] = held[:, i] * VDD
    return w


def test_schedule():
    loads = glitch.loads()
    assert [s for _, s, _, _ in loads] == ["ld", "ld_gain", "ld_gain"]
    # code 10 held with step 00, then 11, then 00; the decoy fields turned over
    assert loads[0][3] == func.word(10, 1, 1, 0) and loads[0][2][-2:] == [1, 1]
    assert loads[1][3][-2:] == [1, 1] and loads[1][3][:10] == func.word(10)[:10]
    assert loads[1][2][:10] == func.word(5, 0, 0)[:10]
    assert loads[2][3] == func.word(10, 1, 1, 0)
    assert loads[0][0] < glitch.GLITCHES[0][0] < glitch.GLITCHES[1][0] < glitch.STOP_S


def test_pin_windows_hold_before_each_change():
    windows = glitch.pin_windows()
    assert len(windows) == 3
    ends = [t for t, _ in glitch.GLITCHES] + [glitch.STOP_S]
    for ((t0, t1), _), end, prev in zip(windows, ends, [glitch.LOAD_S] + ends):
        assert prev < t0 < t1 < end
    assert windows[1][1][-2:] == [1, 1] and windows[2][1][-2:] == [0, 0]


def test_glitch_known_answer_and_sign():
    figs = glitch.figures(record((4e-3, -6e-3)))
    assert figs["glitch_mv"] == pytest.approx(6.0, rel=1e-3)
    assert figs["glitch_cm_mv"] == pytest.approx(30.0, rel=1e-3)
    figs = glitch.figures(record((-7e-3, 2e-3)))
    assert figs["glitch_mv"] == pytest.approx(7.0, rel=1e-3)
    assert glitch.figures(record((0.0, 0.0)))["glitch_mv"] == pytest.approx(0.0, abs=1e-6)
    assert glitch.figures(record())["pin_err_mv"] == pytest.approx(0.0, abs=1e-6)


def test_offset_shift_counts_in_full():
    figs = glitch.figures(record((0.0, 0.0), shift=9e-3))
    assert figs["glitch_mv"] == pytest.approx(9.0, rel=1e-3)
    figs = glitch.figures(record((0.0, 0.0), shift=-9e-3))
    assert figs["glitch_mv"] == pytest.approx(9.0, rel=1e-3)


def test_pin_at_one_volt():
    w = record()
    w["pin_g1"] = np.where(w["pin_g1"] > 0, 1.0, 0.0)
    assert glitch.figures(w)["pin_err_mv"] == pytest.approx((VDD - 1.0) * 1e3, rel=1e-3)


def test_missing_or_short_record_fails():
    w = record()
    del w["cm"]
    with pytest.raises(meas.MeasureError):
        glitch.figures(w)
    w = record()
    short = w["time"] < glitch.GLITCHES[1][0] + 2e-6
    with pytest.raises(meas.MeasureError):
        glitch.figures({k: v[short] for k, v in w.items()})


def test_deck_runs_the_register_and_no_tone(monkeypatch):
    monkeypatch.setattr(glitch.spicerun, "header", lambda: "* header")
    monkeypatch.setattr(glitch.spicerun, "cells", lambda: "* cells")
    monkeypatch.setattr(glitch.func, "environment", lambda: "* environment")
    text = glitch.deck()
    assert "Vld_gain lld_gain 0 pwl(" in text and "d_cosim" in text
    assert "Vd d 0 0" in text and " sin(" not in text
    assert f"tran 10n {glitch.STOP_S:.9g} 0 10n" in text
    assert "wrdata glitch.txt vo cm supply" in text
