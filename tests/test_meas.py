"""Known-answer tests of benches/meas.py."""
import math

import numpy as np
import pytest

import meas

F = np.logspace(3, 7.5, 2000)


def lp2(f, f0, q, gain=1.0):
    s = 1j * f / f0
    return gain / (s * s + s / q + 1)


def butter1(f, fc):
    return 1 / (1 + 1j * f / fc)


def test_lowpass_first_order_known_answer():
    r = meas.lowpass_figures(F, butter1(F, 1e6))
    # -3.000 dB (not -3.01) of a first-order pole lies at sqrt(10^0.3 - 1) fc
    assert r["fc"] == pytest.approx(1e6 * math.sqrt(10 ** 0.3 - 1), rel=1e-4)
    # first order at 5 MHz: 10 log10(26) = 14.15 dB
    assert r["atten_db"] == pytest.approx(14.15, abs=0.02)
    # ripple to 0.9 fc of a first order is its droop there
    x = 0.9 * math.sqrt(10 ** 0.3 - 1)
    assert r["ripple_db"] == pytest.approx(10 * math.log10(1 + x * x), abs=0.01)


def test_lowpass_peaked_uses_peak_reference():
    # Q = 2: 6.02 dB of peaking near f0; -3 dB below the peak lies above f0
    h = lp2(F, 1e6, 2.0)
    r = meas.lowpass_figures(F, h)
    assert r["peak_db"] == pytest.approx(20 * math.log10(2 / math.sqrt(1 - 1 / 16)), abs=0.02)
    g = 20 * np.log10(abs(lp2(np.array([r["fc"]]), 1e6, 2.0)[0]))
    assert g == pytest.approx(r["peak_db"] - 3, abs=0.01)
    assert r["fc"] > 1e6
    # ripple up to 0.9 fc includes the whole peak
    assert r["ripple_db"] == pytest.approx(r["peak_db"], abs=0.05)


def test_lowpass_garbled():
    with pytest.raises(meas.MeasureError):
        meas.lowpass_figures(F[:5], butter1(F[:5], 1e6))
    bad = butter1(F, 1e6)
    bad[10] = np.nan
    with pytest.raises(meas.MeasureError):
        meas.lowpass_figures(F, bad)
    with pytest.raises(meas.MeasureError):
        meas.lowpass_figures(F[::-1], butter1(F, 1e6)[::-1])
    with pytest.raises(meas.MeasureError):   # never falls 3 dB
        meas.lowpass_figures(F, np.ones_like(F))


@pytest.mark.parametrize("f0,q", [(0.546e6, 0.71), (0.943e6, 2.94)])
def test_f0_q_known(f0, q):
    h = lp2(F, f0, q, gain=0.8)            # a flat gain must cancel
    f0m, qm = meas.f0_q(F, h)
    assert f0m == pytest.approx(f0, rel=1e-3)
    assert qm == pytest.approx(q, rel=2e-3)


def test_f0_q_sign_of_phase_error():
    # an extra lag (a pole at 30 MHz) moves the -90 degree point down, not up
    h = lp2(F, 0.546e6, 0.71) * butter1(F, 30e6)
    f0m, _ = meas.f0_q(F, h)
    assert f0m < 0.546e6
    with pytest.raises(meas.MeasureError):
        meas.f0_q(F, butter1(F, 1e6))     # a first order never reaches -90


def test_integrated_noise_white():
    # 10 nV/rtHz over 10 kHz..1 MHz: 10n * sqrt(990e3) = 9.95 uV
    d = np.full_like(F, 10e-9)
    assert meas.integrated_noise(F, d, 10e3, 1e6) == pytest.approx(9.95e-6, rel=1e-3)
    d2 = np.where(F < 1e5, 20e-9, 10e-9)
    # the louder band must count more: unequal halves in both orders
    lo = meas.integrated_noise(F, d2, 10e3, 1e5)
    hi = meas.integrated_noise(F, d2, 1e5, 1e6)
    assert lo > 20e-9 * math.sqrt(85e3) and hi < 10.5e-9 * math.sqrt(900e3)
    with pytest.raises(meas.MeasureError):
        meas.integrated_noise(F, d, 100, 1e6)      # below the sweep


def test_tone_and_thd():
    t = np.linspace(0, 20e-6, 20001)
    x = 0.4 * np.sin(2 * math.pi * 200e3 * t) + 0.004 * np.sin(2 * math.pi * 600e3 * t)
    a = meas.tone(t, x, 200e3, 10e-6, 2, 3)
    assert a[0] == pytest.approx(0.4, rel=1e-3)
    assert a[2] == pytest.approx(0.004, rel=1e-2)
    assert meas.thd_dbc(t, x, 200e3, 10e-6, 2) == pytest.approx(-40.0, abs=0.1)
    with pytest.raises(meas.MeasureError):
        meas.tone(t, x, 200e3, 15e-6, 2)          # record too short


@pytest.mark.parametrize("vos", [1.5e-3, -0.2e-3])
def test_dc_level_of_a_coarse_record(vos):
    # 40 ns points that miss the window's edges by 13 ns: the tone must not leak in
    t = np.arange(0, 61e-6, 40e-9) + 13e-9
    x = vos + 0.4 * np.sin(2 * math.pi * 200e3 * t + 0.3) + 0.01 * np.sin(2 * math.pi * 400e3 * t)
    assert meas.dc_level(t, x, 200e3, 40e-6, 4) == pytest.approx(vos, abs=5e-6)
    assert meas.dc_level(t, x, 200e3, 40e-6, 1) == pytest.approx(vos, abs=5e-6)


def test_dc_level_garbled():
    t = np.linspace(0, 20e-6, 2001)
    x = np.sin(2 * math.pi * 200e3 * t)
    with pytest.raises(meas.MeasureError):
        meas.dc_level(t, x, 200e3, 10e-6, 4)          # record too short
    with pytest.raises(meas.MeasureError):
        meas.dc_level(t, x, 200e3, 0.0, 0)            # no whole period
    x[5] = np.nan
    with pytest.raises(meas.MeasureError):
        meas.dc_level(t, x, 200e3, 0.0, 2)


def test_overshoot_rising_and_falling():
    t = np.linspace(0, 1e-6, 2001)
    ts = 0.1e-6
    w, z = 2 * math.pi * 50e6, 0.5
    wd = w * math.sqrt(1 - z * z)
    tt = np.clip(t - ts, 0, None)
    resp = 1 - np.exp(-z * w * tt) * (np.cos(wd * tt) + z / math.sqrt(1 - z * z) * np.sin(wd * tt))
    expect = 100 * math.exp(-math.pi * z / math.sqrt(1 - z * z))   # 16.3 %
    up = 0.5 + 0.05 * resp
    down = 0.5 - 0.05 * resp
    assert meas.overshoot_pct(t, up, ts) == pytest.approx(expect, rel=0.02)
    assert meas.overshoot_pct(t, down, ts) == pytest.approx(expect, rel=0.02)
    with pytest.raises(meas.MeasureError):
        meas.overshoot_pct(t, np.full_like(t, 0.5), ts)


def test_settle_time():
    t = np.linspace(0, 20e-6, 2001)
    y = 0.9 + 0.5 * np.exp(-t / 2e-6)
    # 0.5 exp(-t/2u) = 0.02 -> t = 2u ln 25 = 6.44 us
    assert meas.settle_time(t, y, 0.9, 0.02) == pytest.approx(2e-6 * math.log(25), rel=1e-3)
    with pytest.raises(meas.MeasureError):
        meas.settle_time(t, y + 0.1, 0.9, 0.02)   # ends outside the band



def _stepped_tone(freq, a1, a2, tau, t_step, t_end, phase=0.3, dc=0.0):
    t = np.linspace(0, t_end, int(round(t_end * 500 * freq)) + 1)
    after = np.clip(t - t_step, 0, None)
    rise = 1 - np.exp(-after / tau) if tau > 0 else (t >= t_step).astype(float)
    amp = a1 + (a2 - a1) * np.where(t >= t_step, rise, 0.0)
    return t, amp * np.sin(2 * math.pi * freq * t + phase) + dc


def test_envelope_of_a_steady_tone():
    t, x = _stepped_tone(200e3, 0.3, 0.3, 0.0, 10e-6, 40e-6, dc=0.5)
    centres, amps = meas.envelope(t, x, 200e3, 5e-6, 35e-6)
    assert centres[0] == pytest.approx(5e-6 + 2.5e-6, abs=1e-9)
    assert centres[1] - centres[0] == pytest.approx(5e-6 / 64, rel=1e-9)
    assert np.all(np.abs(amps - 0.3) < 1e-4)


def test_tone_settle_known():
    # slow rise from 0.1 to 0.4: within 1% after tau ln(0.3 / 0.004) = tau ln 75
    t, x = _stepped_tone(1e6, 0.1, 0.4, 10e-6, 20e-6, 200e-6)
    settle, final = meas.tone_settle(t, x, 1e6, 20e-6, 200e-6)
    assert final == pytest.approx(0.4, rel=1e-4)
    assert settle == pytest.approx(10e-6 * math.log(75), rel=0.01)
    # a fall from 0.4 to 0.1 reads the same way: tau ln(0.3 / 0.001)
    t, x = _stepped_tone(1e6, 0.4, 0.1, 5e-6, 20e-6, 200e-6)
    settle, final = meas.tone_settle(t, x, 1e6, 20e-6, 200e-6)
    assert final == pytest.approx(0.1, rel=1e-4)
    assert settle == pytest.approx(5e-6 * math.log(300), rel=0.01)
    # an instant step reads settled about half a period on (the window's centre)
    t, x = _stepped_tone(200e3, 0.1, 0.4, 0.0, 20e-6, 50e-6, phase=1.0, dc=0.01)
    settle, _ = meas.tone_settle(t, x, 200e3, 20e-6, 50e-6)
    assert 0.3 * 5e-6 < settle < 0.7 * 5e-6
    # no step: settled from the start
    t, x = _stepped_tone(200e3, 0.4, 0.4, 0.0, 20e-6, 50e-6)
    assert meas.tone_settle(t, x, 200e3, 20e-6, 50e-6)[0] == pytest.approx(0.0, abs=1e-12)


def test_tone_settle_garbled():
    t, x = _stepped_tone(1e6, 0.1, 0.4, 30e-6, 20e-6, 100e-6)
    # still rising at the end: it reaches the band only close to the end
    assert meas.tone_settle(t, x, 1e6, 20e-6, 100e-6)[0] > 60e-6
    with pytest.raises(meas.MeasureError):       # a jump in the last period
        meas.tone_settle(t, np.where(t > 99e-6, 1.1 * x, x), 1e6, 20e-6, 100e-6)
    t, x = _stepped_tone(200e3, 0.1, 0.4, 0.0, 20e-6, 50e-6)
    with pytest.raises(meas.MeasureError):       # the record ends before t_end
        meas.tone_settle(t, x, 200e3, 20e-6, 60e-6)
    with pytest.raises(meas.MeasureError):       # too short after the step
        meas.tone_settle(t, x, 200e3, 42e-6, 50e-6)
    with pytest.raises(meas.MeasureError):       # no tone after the step
        meas.tone_settle(t, np.where(t > 20e-6, 0.2, x), 200e3, 20e-6, 50e-6)
    bad = x.copy()
    bad[len(bad) // 2] = np.nan
    with pytest.raises(meas.MeasureError):
        meas.tone_settle(t, bad, 200e3, 20e-6, 50e-6)


def test_glitch_known():
    t = np.linspace(0, 20e-6, 10001)
    x = np.full_like(t, 2e-3)
    u = np.clip((t - 5e-6) / 0.4e-6, 0, None)
    dip = -8e-3 * u * np.exp(1 - u)
    assert meas.glitch(t, x + dip, 5e-6, 20e-6, 1e-6) == pytest.approx(8e-3, rel=1e-3)
    assert meas.glitch(t, x - dip, 5e-6, 20e-6, 1e-6) == pytest.approx(8e-3, rel=1e-3)
    # a DC shift of 3 mV at the change counts in full
    shifted = np.where(t >= 5e-6 + 1e-6, x + 3e-3, x)
    assert meas.glitch(t, shifted, 5e-6, 20e-6, 1e-6) == pytest.approx(3e-3, rel=1e-6)
    # the glitch before the change and the next event at t_end are left out
    early = x + np.where(np.abs(t - 3e-6) < 1e-7, 0.05, 0.0) + np.where(t >= 20e-6, 0.05, 0.0)
    assert meas.glitch(t, early, 5e-6, 20e-6, 1e-6) == pytest.approx(0.0, abs=1e-12)


def test_glitch_garbled():
    t = np.linspace(0, 20e-6, 10001)
    x = np.zeros_like(t)
    with pytest.raises(meas.MeasureError):
        meas.glitch(t, x, 5e-6, 25e-6, 1e-6)      # past the record's end
    with pytest.raises(meas.MeasureError):
        meas.glitch(t, x, 5e-6, 5.5e-6, 1e-6)     # settled window before the change
    bad = x.copy()
    bad[100] = np.inf
    with pytest.raises(meas.MeasureError):
        meas.glitch(t, bad, 5e-6, 20e-6, 1e-6)

def _shape_measure(fcs, ref=100e3):
    """A filter of the specification's shape at the cutoff fcs[code]: its gains (dB) at
    ref and at the target, as the tester reads them."""
    def measure_at(target):
        def measure(code):
            scale = fcs[code] / meas._ideal_fc()
            g = meas._ideal_db([ref, target], scale)
            return float(g[0]) - 0.1, float(g[1]) - 0.1      # a flat loss must cancel
        return measure
    return measure_at


BASE = [1.30e6 * 0.96 ** c for c in range(16)]


def test_cutoff_from_excess_known():
    tgt = 1.015e6
    for fc in (0.95e6, 1.0e6, 1.08e6):
        g100, gt = _shape_measure([fc])(tgt)(0)
        assert meas.cutoff_from_excess(gt - (g100 - 2.59), tgt) == pytest.approx(fc, rel=1e-6)
    # a higher reading means a higher cutoff
    assert meas.cutoff_from_excess(1.0, tgt) > meas.cutoff_from_excess(-1.0, tgt)


def test_sar_decides_by_frequency_either_side_of_boundary():
    # the boundary between codes 7 and 8 in frequency is their geometric mean
    edge = math.sqrt(BASE[7] * BASE[8])
    for tgt, expect in ((edge * 1.002, 7), (edge * 0.998, 8)):
        code, trials = meas.sar_search(_shape_measure(BASE)(tgt), tgt)
        assert code == expect
        assert 7 in dict(trials) and 8 in dict(trials)
    # same near a low code, where the dB table is steepest
    edge = math.sqrt(BASE[1] * BASE[2])
    assert meas.sar_search(_shape_measure(BASE)(edge * 1.002), edge * 1.002)[0] == 1
    assert meas.sar_search(_shape_measure(BASE)(edge * 0.998), edge * 0.998)[0] == 2


def test_sar_by_frequency_differs_from_by_db():
    # codes 5 and 6 at +3.0% and -2.8% of the target: 6 is nearer in frequency, while
    # its reading is farther in dB (the shape gives fewer dB a percent above the target)
    tgt = 1.0146e6
    fcs = [tgt * 1.030 * 1.06 ** (5 - c) if c <= 5 else tgt * 0.972 * 0.94 ** (c - 6)
           for c in range(16)]
    code, trials = meas.sar_search(_shape_measure(fcs)(tgt), tgt)
    ex = dict(trials)
    assert abs(ex[5]) < abs(ex[6])
    assert code == 6


def test_sar_extremes():
    tgt = 1.015e6
    assert meas.sar_search(_shape_measure([1.9e6] * 16)(tgt), tgt)[0] == 15
    assert meas.sar_search(_shape_measure([0.6e6] * 16)(tgt), tgt)[0] == 0


def test_sar_garbled_table():
    with pytest.raises(meas.MeasureError):
        meas.sar_search(lambda c: (float("nan"), 0.0), 1.015e6)
    with pytest.raises(meas.MeasureError):
        meas.sar_search(lambda c: (None, -3.0), 1.015e6)
    # a reading far outside the filter's shape cannot give a cutoff
    with pytest.raises(meas.MeasureError):
        meas.cutoff_from_excess(40.0, 1.015e6)
    with pytest.raises(meas.MeasureError):
        meas.cutoff_from_excess(float("inf"), 1.015e6)


def test_read_wrdata(tmp_path):
    p = tmp_path / "d.txt"
    # ngspice's AC layout: a complex vector's name stands over both of its columns
    p.write_text(" frequency v(b) v(b) v(a) v(a)\n 1e3 0.9 -0.06 1 0\n 1e4 0.5 -0.5 1 0\n")
    d = meas.read_wrdata(p)
    assert d["v(b)"][1] == pytest.approx(0.5 - 0.5j)
    assert d["v(a)"][0] == pytest.approx(1.0 + 0j)
    assert d["frequency"][1] == pytest.approx(1e4)
    p.write_text(" time v(a)\n 0 1\n 1e-9 2\n")
    assert list(meas.read_wrdata(p)["v(a)"]) == [1.0, 2.0]
    p.write_text(" time v(a)\n 0 x\n")
    with pytest.raises(meas.MeasureError):
        meas.read_wrdata(p)
    with pytest.raises(meas.MeasureError):
        meas.read_wrdata(tmp_path / "none.txt")


def two_pole_loop(f, t0, f1, f2):
    s = 1j * f
    return t0 / ((1 + s / f1) * (1 + s / f2))


def test_phase_margin_two_pole():
    # T0 = 1000, poles at 1 kHz and 10 MHz: unity near 1 MHz x ...; compute exactly
    f = np.logspace(1, 9, 8001)
    t = two_pole_loop(f, 1000, 1e3, 10e6)
    pm, fu = meas.phase_margin(f, t)
    exact_ph = -math.degrees(math.atan(fu / 1e3) + math.atan(fu / 10e6))
    assert abs(abs(two_pole_loop(np.array([fu]), 1000, 1e3, 10e6)[0]) - 1) < 1e-3
    assert pm == pytest.approx(180 + exact_ph, abs=0.05)
    # a second pole closer in must give less margin (order check, both ways)
    pm2, _ = meas.phase_margin(f, two_pole_loop(f, 1000, 1e3, 2e6))
    assert pm2 < pm
    with pytest.raises(meas.MeasureError):
        meas.phase_margin(f, 0.5 * np.ones_like(f))


def test_phase_margin_double_integrator_loop():
    # T = w1 (s + wz) / s^2 (two integrators, a zero): phase starts at -180 and rises;
    # at crossover the margin is atan(fu/fz), positive
    f = np.logspace(1, 9, 8001)
    s = 1j * f
    t = 1e6 * (s + 1e5) / (s * s)
    pm, fu = meas.phase_margin(f, t)
    assert pm == pytest.approx(math.degrees(math.atan(fu / 1e5)), abs=0.1)
    # an unstable loop reads a negative margin
    pm_bad, _ = meas.phase_margin(f, 1e6 * 1e5 / (s * s) * (1 / (1 + s / 1e5)))
    assert pm_bad < 0


def test_loop_gain_double_injection_known():
    # driver: -A from the load's input through Ro; load R1 then R2 to ground.
    # True return ratio A R2/(Ro+R1+R2) = 10/3 with A = 10 and 1 kOhm each; the two
    # injections of ngspice on that loop gave vx=-0.846154, vy=0.153846 (voltage run)
    # and i(vz)=-0.0769231 with 1 A into x (current run, solved by hand).
    t = meas.loop_gain([-0.8461538462], [0.1538461538], [-0.0769230769])
    assert t[0].real == pytest.approx(10 / 3, rel=1e-6)
    # the voltage ratio alone would read 5.5: the loading must be taken out
    assert -(-0.8461538462) / 0.1538461538 == pytest.approx(5.5, rel=1e-6)
    with pytest.raises(meas.MeasureError):
        meas.loop_gain([1.0], [0.0], [1.0])
    with pytest.raises(meas.MeasureError):
        meas.loop_gain([1.0, 2.0], [1.0], [1.0])


def test_emit_prints_or_fails(capsys):
    assert meas.emit("b", {"a_db": 1.5, "n": 3}) == 0
    assert capsys.readouterr().out.splitlines() == ["a_db = 1.5", "n = 3"]
    assert meas.emit("b", {"a_db": 1.0, "x": float("nan")}) == 1
    assert capsys.readouterr().out == ""      # nothing printed when a figure is bad


FA = np.logspace(2, 8, 121)


@pytest.mark.parametrize("fz", [23.6e6, -30e6])
def test_fit_amplifier_known(fz):
    s = 2j * math.pi * FA
    a = meas.amplifier_gain(s, 13.2e6, 4.9e4, fz, 43e6)
    r = meas.fit_amplifier(FA, a)
    assert r["gbp_hz"] == pytest.approx(13.2e6, rel=1e-3)
    assert r["a0"] == pytest.approx(4.9e4, rel=1e-3)
    assert r["fz_hz"] == pytest.approx(fz, rel=1e-2)        # sign kept: LHP +, RHP -
    assert r["fp2_hz"] == pytest.approx(43e6, rel=1e-2)


def test_fit_amplifier_garbled():
    s = 2j * math.pi * FA
    a = meas.amplifier_gain(s, 13.2e6, 4.9e4, 23.6e6, 43e6)
    bad = a.copy()
    bad[40] = np.nan
    with pytest.raises(meas.MeasureError):
        meas.fit_amplifier(FA, bad)
    with pytest.raises(meas.MeasureError):
        meas.fit_amplifier(FA[:6], a[:6])
    # three more poles near the band: not this model
    with pytest.raises(meas.MeasureError):
        meas.fit_amplifier(FA, a / (1 + s / (2 * math.pi * 3e6)) ** 3)


def test_fit_output_known():
    s = 2j * math.pi * FA
    fp1 = 270.0
    z = 2140 + (67e3 - 2140) / (1 + s / (2 * math.pi * fp1)) + s * 0.81e-6
    r = meas.fit_output(FA, z, fp1)
    assert r["ro_ohm"] == pytest.approx(2140, rel=1e-4)
    assert r["rdc_ohm"] == pytest.approx(67e3, rel=1e-4)
    assert r["lo_h"] == pytest.approx(0.81e-6, rel=1e-4)
    with pytest.raises(meas.MeasureError):
        meas.fit_output(FA, z * (1 + s / (2 * math.pi * 1e6)), fp1)   # a pole in the band
    with pytest.raises(meas.MeasureError):
        meas.fit_output(FA, z, float("nan"))


def test_two_port_from_runs():
    a = 1e4 / (1 + 1j * FA / 1e3)
    zo = 2000 + 1j * FA * 1e-6
    vi1, io1 = np.full(FA.size, 1 + 1j), np.full(FA.size, 0.3 + 0j)
    vi2, io2 = np.full(FA.size, 0.1 + 0j), np.full(FA.size, 1 - 0.2j)
    r = meas.two_port_from_runs(vi1, a * vi1 - zo * io1, io1, vi2, a * vi2 - zo * io2, io2)
    assert np.allclose(r["a"], a) and np.allclose(r["zo"], zo)
    # swapped sign of the current: Zo comes out negated, not equal
    r2 = meas.two_port_from_runs(vi1, a * vi1 - zo * io1, -io1, vi2, a * vi2 - zo * io2, -io2)
    assert np.allclose(r2["zo"], -zo)
    with pytest.raises(meas.MeasureError):       # two runs of one excitation
        meas.two_port_from_runs(vi1, a * vi1, io1, 2 * vi1, 2 * a * vi1, 2 * io1)
    with pytest.raises(meas.MeasureError):
        meas.two_port_from_runs(vi1[:5], a * vi1, io1, vi2, a * vi2, io2)


def test_unit_fits_known():
    k = meas.unit_fits(2581.0, 9490.2, 0.20605e-12, 1.818e-12)
    assert k["r_per_um"] == pytest.approx(230.31, rel=1e-4)
    assert k["r_end"] == pytest.approx(277.9, rel=1e-3)
    assert k["ca"] == pytest.approx(2.0e-15, rel=1e-3)
    assert k["cp"] == pytest.approx(0.152e-15, rel=1e-2)


def test_unit_fits_order_and_garbled():
    # 40 um shorter than 10 um is no resistor
    with pytest.raises(meas.MeasureError):
        meas.unit_fits(9490.2, 2581.0, 0.20605e-12, 1.818e-12)
    with pytest.raises(meas.MeasureError):
        meas.unit_fits(2581.0, float("nan"), 0.20605e-12, 1.818e-12)
    with pytest.raises(meas.MeasureError):
        meas.unit_fits(2581.0, 9490.2, 0.20605e-12, -1.818e-12)


def test_rapp_shape():
    assert meas.rapp(0.01, 1.5, 4.0) == pytest.approx(0.01, rel=1e-6)
    assert meas.rapp(100.0, 1.5, 4.0) == pytest.approx(1.5, rel=1e-6)
    assert meas.rapp(-1.5, 1.5, 2.0) == pytest.approx(-1.5 / math.sqrt(2), rel=1e-9)


def test_fit_saturation_known():
    v = np.linspace(-300e-6, 300e-6, 601)
    r = meas.fit_saturation(v, meas.rapp(4.8e4 * (v - 5e-6), 1.6, 3.5))
    assert r["vsat"] == pytest.approx(1.6, rel=1e-3)
    assert r["p"] == pytest.approx(3.5, rel=1e-2)
    assert r["a0"] == pytest.approx(4.8e4, rel=1e-3)
    assert r["vos"] == pytest.approx(5e-6, abs=1e-8)
    # a halved swing is seen as such, and a softer knee
    r = meas.fit_saturation(v, meas.rapp(4.8e4 * v, 0.8, 2.0))
    assert r["vsat"] == pytest.approx(0.8, rel=5e-3)
    assert r["p"] == pytest.approx(2.0, rel=2e-2)


def test_fit_saturation_inverted_or_short_sweep_fails():
    v = np.linspace(-300e-6, 300e-6, 601)
    with pytest.raises(meas.MeasureError):
        meas.fit_saturation(v, -meas.rapp(4.8e4 * v, 1.6, 3.5))
    short = np.linspace(-10e-6, 10e-6, 41)
    with pytest.raises(meas.MeasureError):
        meas.fit_saturation(short, meas.rapp(4.8e4 * short, 1.6, 3.5))
    with pytest.raises(meas.MeasureError):
        # a dip in the knee is no saturation of this kind
        meas.fit_saturation(v, meas.rapp(4.8e4 * v, 1.6, 3.5)
                            * (1 - 0.3 * np.exp(-((np.abs(v) - 30e-6) / 10e-6) ** 2)))


def test_fit_flicker_known():
    f = np.logspace(2, 7, 101)
    r = meas.fit_flicker(f, np.sqrt(64e-18 * (1 + 20e3 / f)))
    assert math.sqrt(r["sw"]) == pytest.approx(8e-9, rel=1e-4)
    assert r["fcorner"] == pytest.approx(20e3, rel=1e-3)
    assert r["ef"] == pytest.approx(1.0, abs=1e-3)
    r = meas.fit_flicker(f, np.sqrt(64e-18 * (1 + (5e3 / f) ** 1.2)))
    assert r["fcorner"] == pytest.approx(5e3, rel=1e-3)
    assert r["ef"] == pytest.approx(1.2, abs=1e-3)


def test_fit_flicker_garbled():
    f = np.logspace(2, 7, 101)
    d = np.sqrt(64e-18 * (1 + 20e3 / f))
    with pytest.raises(meas.MeasureError):
        meas.fit_flicker(f[::-1], d)
    with pytest.raises(meas.MeasureError):
        meas.fit_flicker(f, d[:50])
    with pytest.raises(meas.MeasureError):                 # a rising density is no flicker floor
        meas.fit_flicker(f, np.sqrt(64e-18 * (1 + f / 1e5)))


def test_chi2_quantiles_at_99_degrees():
    assert meas.normal_quantile(0.975) == pytest.approx(1.959964, abs=1e-5)
    assert meas.chi2_quantile(0.025, 99) == pytest.approx(73.36, abs=0.05)
    assert meas.chi2_quantile(0.975, 99) == pytest.approx(128.42, abs=0.05)


def test_sigma_interval_known():
    lo, hi = meas.sigma_interval(2.00, 100)
    assert lo == pytest.approx(1.756, abs=0.002)
    assert hi == pytest.approx(2.324, abs=0.002)
    lo10, hi10 = meas.sigma_interval(2.00, 10)
    assert hi10 - lo10 > 2 * (hi - lo)            # fewer samples, wider bounds


def test_sigma_bounds_uses_n_minus_one():
    x = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    s, lo, hi = meas.sigma_bounds(x)
    assert s == pytest.approx(math.sqrt(2.5))
    assert lo < s < hi


def test_sigma_interval_garbled():
    for s, n in ((float("nan"), 100), (-1.0, 100), (2.0, 2), (2.0, 99.5)):
        with pytest.raises(meas.MeasureError):
            meas.sigma_interval(s, n)
    with pytest.raises(meas.MeasureError):
        meas.sigma_interval(2.0, 100, level=1.0)
    with pytest.raises(meas.MeasureError):
        meas.chi2_quantile(0.5, 0)
