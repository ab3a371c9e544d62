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


def record(scales, pad=(0.85, 0.85), step=2e-9, step_gain=4.0, tau=0.0,
           offset=1e-3, hd2=0.0,
           source_db=(0.11, 0.21, 0.42, 0.83)):
    """vi, vo and tp with each window's filter scaled in frequency by scales[k]; then the
    small tone whose amplitude follows each
    gain load under it with time constant tau (step 10 gives step_gain over step 00, each
    further step 6.02 dB), with a second harmonic of hd2 from the trim load on. The source's
    EMF stands source_db[step] above the pins at each held step."""
    t = np.arange(0, func.STOP_S + step / 2, step)
    loud = t < func.QUIET_S
    vi = np.where(loud, func.TONE_V * np.sin(2 * math.pi * func.TONE_HZ * t)
                  + func.SKIRT_V * np.sin(2 * math.pi * func.SKIRT_HZ * t), 0.0)
    vo = np.full_like(t, offset)
    tp = np.zeros_like(t)
    for k, (t0, t1) in enumerate(func.WINDOWS_S):
        sel = (t >= t0 - 1e-6) & (t <= t1 + 1e-6)
        for amp, freq, gpad in ((func.TONE_V, func.TONE_HZ, pad[0]),
                                (func.SKIRT_V, func.SKIRT_HZ, pad[1])):
            h = chebyshev([freq], scales[k])[0]
            wave = amp * abs(h) * np.sin(2 * math.pi * freq * t[sel] + np.angle(h))
            vo[sel] += wave
            tp[sel] += gpad * wave
    on = t >= func.TONE_ON_S
    phase = 2 * math.pi * func.TONE_HZ * (t - func.TONE_ON_S)
    in_amp = np.where(t >= func.UP_S, func.STEP_TONE_V / 2, func.STEP_TONE_V)
    vi[on] = in_amp[on] * np.sin(phase[on])
    h = chebyshev([func.TONE_HZ], scales[1])[0]
    gains = {0: 1.0, 1: 2.0, 2: step_gain, 3: 2 * step_gain}
    gain = np.ones_like(t)
    for t0, strobe, _, held in func.loads():
        if strobe != "ld_gain" or t0 < func.STEP_S:
            continue
        after = t >= t0
        start = gain[np.searchsorted(t, t0) - 1]
        target = gains[2 * held[-2] + held[-1]]
        decay = np.exp(-(t - t0) / tau) if tau > 0 else np.zeros_like(t)
        gain[after] = target + (start - target) * decay[after]
    wave = in_amp * abs(h) * gain
    vo[on] += wave[on] * np.sin(phase[on] + np.angle(h))
    distorted = on & (t >= func.TRIM_LOAD_S)
    vo[distorted] += hd2 * wave[distorted] * np.sin(2 * (phase[distorted] + np.angle(h)))
    w = {"time": t, "vi": vi, "vo": vo, "tp": tp, "supply": np.full_like(t, VDD)}
    times = np.array([t0 for t0, *_ in func.loads()])
    words = np.array([held for *_, held in func.loads()])
    held = words[np.clip(np.searchsorted(times, t, side="right") - 1, 0, None)]
    steps = 2 * held[:, -2] + held[:, -1]
    w["vs"] = vi * 10 ** (np.asarray(source_db)[steps] / 20)
    for k, net in enumerate(func.PIN_NETS):
        w[f"pin_{net}"] = held[:, k] * VDD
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
    w[net] = np.where((w["time"] > func.LOADS_S[1]) & (w["time"] < func.TRIM_LOAD_S), 1.0, w[net])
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
    del w["vs"]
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
    assert func.word(5) == [0, 1, 0, 1, 0, 1, 0, 1, 1, 1, 0, 0]
    assert func.word(10, tsel=0, ten=0, step=2) == [1, 0, 1, 0, 1, 0, 1, 0, 0, 0, 1, 0]
    assert func.word(10, step=1)[-2:] == [0, 1]
    assert func.pwl([(0, 1), (2e-6, 0)]) == "pwl(0 {vdd*1} 2e-06 {vdd*1} 2.001e-06 {vdd*0})"


def test_environment_loses_only_the_held_sources(tmp_path, monkeypatch):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt culmen_bq2 vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    env = func.environment()
    heads = [ln.split()[0] for ln in env.splitlines() if ln.split()]
    assert not any(h in heads for h in ("V13", "V20", "Vtsel", "Vten", "Vg1", "Vg0"))
    assert all(h in heads for h in ("R13", "R20", "Rtsel", "Rten", "Rg1", "Rg0", "Vdd", "XDUT"))


def test_logic_drives_the_pins_at_vdd():
    text = func.logic()
    assert "sim_args=[\"ctl\"]" in text and "simulation=\"ivlng\"" in text
    assert "out_low=0 out_high={vdd}" in text
    out = next(ln for ln in text.splitlines() if ln.startswith("Aout"))
    assert out.split("[")[2].split("]")[0].split() == [
        "s13", "s12", "s11", "s10", "s23", "s22", "s21", "s20", "stsel", "sten", "sg1", "sg0"]
    # culmen_ctl's ports in order: clk rst_n ld ld_gain and 12 data bits in, 12 bits out
    ctl = next(ln for ln in text.splitlines() if ln.startswith("Actl"))
    inputs, outputs = (part.split("]")[0].split() for part in ctl.split("[")[1:3])
    assert inputs[:4] == ["clk", "rst_n", "ld", "ld_gain"] and len(inputs) == 4 + 12
    assert len(outputs) == 12


def test_cosim_messages_are_caught():
    bad = "Instance: actl   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0."
    assert func.COSIM_RE.search(bad)
    assert func.COSIM_RE.search("ctl: Unable to open input file.")
    assert not func.COSIM_RE.search("Reducing trtol to 1 for xspice 'A' devices\n"
                                    "Doing analysis at TEMP = 27.000000\n")


def test_gain_step_known_answer():
    # from the source: the 12 dB step's 2 kOhm input takes 0.42 dB, the 0 dB step's 0.11
    figs = func.figures(record((1.0, 0.8), step_gain=4.0))
    assert figs["gain_step_db"] == pytest.approx(20 * math.log10(4.0) - 0.31, abs=1e-3)
    figs = func.figures(record((1.0, 0.8), step_gain=4.0, source_db=(0.0,) * 4))
    assert figs["gain_step_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-3)
    h = abs(chebyshev([func.TONE_HZ], 0.8)[0])
    assert figs["step_out_vppd"] == pytest.approx(2 * func.STEP_TONE_V * 4.0 * h, rel=1e-4)
    # a step down reads negative
    down = func.figures(record((1.0, 0.8), step_gain=0.25))
    assert down["gain_step_db"] == pytest.approx(-20 * math.log10(4.0) - 0.31, abs=1e-3)


def test_step_settle_known_answer():
    # An instant step reads settled half a period (2.5 us) on, give or take the part of
    # the window near the tone's zero crossings.
    instant = func.figures(record((1.0, 0.8), tau=0.0))["step_settle_us"]
    assert 1.5 < instant < 3.0
    # From 1 to 4 with tau = 2 us the amplitude is within 1% after tau ln 75 = 8.63 us;
    # the one-period window adds about 0.5 us.
    slow = func.figures(record((1.0, 0.8), tau=2e-6))["step_settle_us"]
    assert slow == pytest.approx(2 * math.log(75) + 0.5, abs=0.5)


def test_step_never_settling_fails():
    w = record((1.0, 0.8), tau=0.0)
    late = (w["time"] > func.UP_S - 3e-6) & (w["time"] < func.UP_S)
    w["vo"][late] *= 1.05
    with pytest.raises(meas.MeasureError):
        func.figures(w)


def test_gain_pins_checked_at_vdd():
    for net in ("g1", "g0"):
        w = record((1.0, 0.8))
        w[f"pin_{net}"] = np.zeros_like(w["time"])
        assert func.figures(w)["pin_err_mv"] == pytest.approx(VDD * 1e3, rel=1e-3)


def test_timeline():
    # tones stop at a zero crossing of both, windows hold whole periods, and the loads
    # come in order on rising clock edges, the small tone starting at the first step
    for freq in (func.TONE_HZ, func.SKIRT_HZ):
        assert func.QUIET_S * freq == pytest.approx(round(func.QUIET_S * freq), abs=1e-9)
    assert func.WINDOWS_S[1][1] <= func.QUIET_S < func.TONE_ON_S < func.STEP_S
    held = {t: h for t, _, _, h in func.loads()}
    before = max(t for t in held if t < func.STEP_S)
    assert 2 * held[before][-2] + held[before][-1] == func.STEP_PAIR[0]
    assert func.STEP_PAIR[1] == 0b10
    times = [t for t, *_ in func.loads()]
    assert times == sorted(times) and len(set(times)) == len(times)
    # the tone halves at a zero crossing, and the THD window ends before the first step down
    assert (func.UP_S - func.TONE_ON_S) * func.TONE_HZ * 2 == pytest.approx(
        round((func.UP_S - func.TONE_ON_S) * func.TONE_HZ * 2), abs=1e-9)
    assert (func.UP_S < func.TRIM_LOAD_S
            and func.TRIM_LOAD_S + func.THD_WAIT_S + func.THD_PERIODS / func.TONE_HZ <= func.DOWNS[0][0]
            < func.REUP_S < func.DOWNS[1][0] < func.STOP_S)
    for t in times:
        assert (t / func.CLOCK_S - 0.5) == pytest.approx(round(t / func.CLOCK_S - 0.5), abs=1e-9)


def test_stimulus_sources():
    lines = func.stimulus().splitlines()
    assert [ln.split()[0] for ln in lines] == ["Vd", "Vdstop", "Vskirt", "Vskirtstop", "Vstep",
                                               "Vhalf"]
    assert lines[0].split()[1] == "d" and lines[-1].split()[2] == "0"
    assert "sin(0 -0.4 200000 6e-05 0 0)" in lines[1]
    assert "sin(0 -0.2 1.9e+06 6e-05 0 0)" in lines[3]
    assert "sin(0 0.1 200000 6.05e-05 0 0)" in lines[4]
    assert "sin(0 -0.05 200000 9.05e-05 0 0)" in lines[5]


def test_loads_turn_the_other_strobe_over():
    loads = func.loads()
    held = {t: h for t, _, _, h in loads}
    # the trims' loads present the held step turned over, the gain's loads the held trims,
    # tsel and ten turned over; the register holds what its own strobe took
    first = loads[0]
    assert first[1] == "ld" and first[2] == func.word(5, step=3) and first[3] == func.word(5)
    step = next(x for x in loads if x[0] == func.STEP_S)
    assert step[1] == "ld_gain" and step[2] == func.word(5, 0, 0, 2)
    assert step[3] == func.word(10, step=2)
    trim = next(x for x in loads if x[0] == func.TRIM_LOAD_S)
    assert trim[1] == "ld" and trim[2] == func.word(5, step=0) and trim[3] == func.word(5, step=3)
    assert held[func.DOWNS[1][0]] == func.word(5, step=0)
    strobes = [x[1] for x in loads]
    assert strobes.count("ld") == 3 and strobes.count("ld_gain") == 5


def test_pins_catch_a_field_taken_on_the_wrong_strobe():
    # the register takes the decoy trims at the first gain load: code 5 shows where 10 is held
    w = record((1.0, 0.8))
    t = w["time"]
    wrong = (t >= func.STEP_S) & (t < func.TRIM_LOAD_S)
    for k, net in enumerate(func.PIN_NETS[:8]):
        w[f"pin_{net}"] = np.where(wrong, func.word(5)[k] * VDD, w[f"pin_{net}"])
    assert func.figures(w)["pin_err_mv"] == pytest.approx(VDD * 1e3, rel=1e-3)


def test_down_steps_and_trim_load_known_answers():
    # From 8 to 4 and from 8 to 1 with tau = 1 us: within 1% after tau ln 100 = 4.6 us and
    # tau ln 700 = 6.55 us, the one-period window adding about 0.5 us
    figs = func.figures(record((1.0, 0.8), tau=1e-6))
    assert figs["down10_settle_us"] == pytest.approx(math.log(100) + 0.5, abs=0.6)
    assert figs["down00_settle_us"] == pytest.approx(math.log(700) + 0.5, abs=0.6)
    assert figs["down_settle_us"] == figs["down00_settle_us"]
    h = abs(chebyshev([func.TONE_HZ], 0.8)[0])
    assert figs["down10_out_vppd"] == pytest.approx(2 * 0.05 * 4.0 * h, rel=1e-3)
    assert figs["down00_out_vppd"] == pytest.approx(2 * 0.05 * h, rel=1e-3)
    assert figs["trim_load_out_vppd"] == pytest.approx(2 * 0.05 * 8.0 * h, rel=1e-3)
    for hd2, dbc in ((1e-2, -40.0), (1e-3, -60.0)):
        figs = func.figures(record((1.0, 0.8), hd2=hd2))
        assert figs["trim_load_thd_dbc"] == pytest.approx(dbc, abs=0.01)


def test_ngspice_gets_the_benchs_time(monkeypatch):
    import re
    import spicerun
    seen = {}

    def run(name, text, outputs, timeout=None, stop_on=None):
        seen["timeout"], seen["stop_on"] = timeout, stop_on
        raise spicerun.SpiceError("deck only")

    monkeypatch.setattr(func, "compile_rtl", lambda: None)
    monkeypatch.setattr(func, "deck", lambda: "")
    monkeypatch.setattr(func.spicerun, "run", run)
    assert func.main() == 1
    assert seen["stop_on"] is func.COSIM_RE
    # inside the bench's minutes in signoff/culmen.toml, and longer than spicerun's default
    toml = (spicerun.ROOT / "signoff" / "culmen.toml").read_text()
    minutes = int(re.search(r'name = "func"\n(?:[^\n]*\n)*?minutes = (\d+)', toml).group(1))
    assert 1500 < seen["timeout"] < minutes * 60
