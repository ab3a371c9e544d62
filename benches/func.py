#!/usr/bin/env python3
"""CULMEN bench `func`: the whole circuit with its pins driven by culmen_ctl.

The register (rtl/culmen_ctl.sv) runs in Icarus through XSPICE d_cosim. After reset the
bench loads trim code 5 into both biquads (tsel 1, ten 1, gain step 00), then its
complement 10, so every trim pin switches. Two tones pass through the filter meanwhile:
200 kHz in the passband and 1.9 MHz on the skirt. From each code's window we read the
200 kHz gain, the cutoff that the skirt tone gives on the specification's shape, the pads
against the filter output and the logic pins against the rails of the loaded word.

Then the tones stop and, at code 10, a smaller 200 kHz tone starts, and the step goes
from 00 to 10 while it runs, as the receiver's gain control does: we read how the output's
amplitude settles and the gain at step 10 against step 00. The tone then halves as the
step goes to 11, so the output stays at 0.8 Vppd, and code 5 is loaded under it: the THD
of four periods from 10 us after that load shows how fast the banks' bits that turned on
or off come to rest. Last, the step goes down from 11 to 10 and, after
going back up, from 11 to 00, and we read how the output settles after each. The glitch
of a step with no signal is bench glitch's, whose short record runs over mismatch samples.

The gain step loads on its own strobe ld_gain, the trims, tsel and ten on ld. Every load
presents the other strobe's fields turned over on the data pins, so a field taken on the
wrong strobe shows at the pins and in the gains. Biquad 2 comes from its extracted layout
where signoff lists it.
"""
from __future__ import annotations

import math
import re
import subprocess
import sys

import numpy as np

import meas
import spicerun

sys.path.insert(0, str(spicerun.ROOT / "design"))
import predistort  # noqa: E402

TONE_HZ = 200e3
SKIRT_HZ = 1.9e6
TONE_V = 0.4
SKIRT_V = 0.2
CODES = (5, 10)

CLOCK_S = 1e-6
RESET_END_S = 1.2e-6
LOADS_S = (2.5e-6, 31.5e-6)
WINDOWS_S = ((20e-6, 30e-6), (50e-6, 60e-6))

# gain steps at code 10: both tones stop at QUIET_S, a zero crossing of each, and the small
# tone starts at TONE_ON_S at step 00, the first of STEP_PAIR
QUIET_S = 60e-6
TONE_ON_S = 60.5e-6
# 0.2 Vppd in gives 0.8 Vppd out at step 10
STEP_TONE_V = 0.1
STEP_S = 67.5e-6
STEP_PAIR = (0b00, 0b10)
SETTLE_TOL = 0.01

# at step 11 the tone halves (a zero crossing) and code 5 is loaded under it; then the
# step goes down twice, with a way back up to 11 between
UP_S = 90.5e-6
TRIM_LOAD_S = 100.5e-6
TRIM_LOAD_CODE = 5
THD_WAIT_S = 10e-6
THD_PERIODS = 4
DOWNS = ((130.5e-6, 0b10), (165.5e-6, 0b00))
REUP_S = 150.5e-6
STOP_S = 185.5e-6

RTL = "rtl/culmen_ctl.sv"
COMPILED = "ctl"
PINS = ("13", "12", "11", "10", "23", "22", "21", "20", "tsel", "ten", "g1", "g0")
PIN_NETS = ("t1_3", "t1_2", "t1_1", "t1_0", "t2_3", "t2_2", "t2_1", "t2_0", "tsel", "ten",
            "g1", "g0")

# The co-simulation's own complaints come as XSPICE instance messages. A missing or
# wrong compiled file gives only a warning and a run that hangs, so any of them stops
# the run at once.
COSIM_RE = re.compile(r"mismatched XSPICE/co-simulator|unable to open input file"
                      r"|^\s*Instance: \S+\s+Message:", re.I | re.M)


def trim_law(code: int) -> float:
    """Integrating capacitance over C_nom at a trim code."""
    return predistort.C_FIXED_SHARE + predistort.C_UNIT_SHARE * code


def environment() -> str:
    """The bench environment without its held logic-pin sources; the 1 kOhm pin
    resistors stay and the logic drives their far ends (s13 ... sten)."""
    kept, dropped = [], []
    for ln in spicerun.environment().splitlines():
        tok = ln.split()
        if tok and tok[0].upper() in {f"V{p.upper()}" for p in PINS}:
            dropped.append(tok[0])
            continue
        kept.append(ln)
    if len(dropped) != len(PINS):
        raise spicerun.SpiceError(f"the environment holds {len(dropped)} held pin sources, "
                                  f"expected {len(PINS)}")
    return "\n".join(kept)


def pwl(points: list[tuple[float, int]]) -> str:
    """A logic waveform at 0 / vdd with 1 ns edges: (time, level) steps from level at 0."""
    out = [f"0 {{vdd*{points[0][1]}}}"]
    for t, level in points[1:]:
        out.append(f"{t:.9g} {{vdd*{1 - level}}} {t + 1e-9:.9g} {{vdd*{level}}}")
    return "pwl(" + " ".join(out) + ")"


def word(code: int, tsel: int = 1, ten: int = 1, step: int = 0) -> list[int]:
    """d_trim1, d_trim2 (MSB first), d_tsel, d_ten, d_gain (MSB first)."""
    bits = [(code >> k) & 1 for k in (3, 2, 1, 0)]
    return bits + bits + [tsel, ten, (step >> 1) & 1, step & 1]


def events() -> list[tuple[float, str, int]]:
    """Every load in time order: its clock edge, its strobe and the code or step it loads."""
    out = [(t, "ld", code) for t, code in zip(LOADS_S, CODES)]
    out += [(STEP_S, "ld_gain", STEP_PAIR[1]), (UP_S, "ld_gain", 0b11),
            (TRIM_LOAD_S, "ld", TRIM_LOAD_CODE), (DOWNS[0][0], "ld_gain", DOWNS[0][1]),
            (REUP_S, "ld_gain", 0b11), (DOWNS[1][0], "ld_gain", DOWNS[1][1])]
    return sorted(out)


def loads() -> list[tuple[float, str, list[int], list[int]]]:
    """Every load: its clock edge, its strobe, the word on the data pins and the word the
    register holds after it. From reset the register holds 1000, tsel 0, ten 0, step 00."""
    code, tsel, ten, step = 8, 0, 0, 0
    out = []
    for t, strobe, value in events():
        if strobe == "ld":
            code, tsel, ten = value, 1, 1
            data = word(code, step=3 - step)
        else:
            step = value
            data = word(15 - code, 1 - tsel, 1 - ten, step)
        out.append((t, strobe, data, word(code, tsel, ten, step)))
    return out


def logic(schedule: list[tuple[float, str, list[int], list[int]]] | None = None) -> str:
    """The register's stimuli and the register, for the loads of `schedule` (func's own
    by default)."""
    lines = ["* control logic: stimuli at 0 / vdd through adc_bridge, culmen_ctl in Icarus,",
             "* dac_bridge from 0 to vdd into the pin resistors",
             f"Vclk lclk 0 pulse(0 {{vdd}} {CLOCK_S / 2:.9g} 1n 1n {CLOCK_S / 2 - 1e-9:.9g} {CLOCK_S:.9g})",
             f"Vrst lrst 0 {pwl([(0, 0), (RESET_END_S, 1)])}"]
    schedule = loads() if schedule is None else schedule
    for strobe in ("ld", "ld_gain"):
        pulses = [(0, 0)]
        for t, which, _, _ in schedule:
            if which == strobe:
                pulses += [(t - 0.3e-6, 1), (t + 0.3e-6, 0)]
        lines.append(f"V{strobe} l{strobe} 0 {pwl(pulses)}")
    data = []
    for i in range(len(PINS)):
        steps = [(0, schedule[0][2][i])]
        for t, _, bits, _ in schedule[1:]:
            if bits[i] != steps[-1][1]:
                steps.append((t - 0.4e-6, bits[i]))
        lines.append(f"Vdata{i} ldata{i} 0 {pwl(steps)}")
        data.append(f"ldata{i}")
    analog_in = ["lclk", "lrst", "lld", "lld_gain"] + data
    digital_in = ["clk", "rst_n", "ld", "ld_gain"] + [f"data{i}" for i in range(len(data))]
    digital_out = [f"q{p}" for p in PINS]
    lines += [
        f"Ain [{' '.join(analog_in)}] [{' '.join(digital_in)}] logic_in",
        f"Actl [{' '.join(digital_in)}] [{' '.join(digital_out)}] culmen_ctl",
        f"Aout [{' '.join(digital_out)}] [{' '.join('s' + p for p in PINS)}] logic_out",
        ".model logic_in adc_bridge in_low={0.35*vdd} in_high={0.65*vdd}"
        " rise_delay=100p fall_delay=100p",
        "* clock to output of a register flop",
        f".model culmen_ctl d_cosim simulation=\"ivlng\" sim_args=[\"{COMPILED}\"] delay=400p",
        ".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}"
        " t_rise=1n t_fall=1n",
    ]
    return "\n".join(lines)


def stimulus() -> str:
    """The tones in series into node d. Each stops at QUIET_S through a source of opposite
    sign that starts there, the small tone starts at TONE_ON_S, and a source of half its
    amplitude and opposite sign halves it at UP_S."""
    return "\n".join([
        f"Vd d d1 dc 0 sin(0 {TONE_V:g} {TONE_HZ:g} 0 0 0)",
        f"Vdstop d1 d2 dc 0 sin(0 {-TONE_V:g} {TONE_HZ:g} {QUIET_S:.9g} 0 0)",
        f"Vskirt d2 d3 dc 0 sin(0 {SKIRT_V:g} {SKIRT_HZ:g} 0 0 0)",
        f"Vskirtstop d3 d4 dc 0 sin(0 {-SKIRT_V:g} {SKIRT_HZ:g} {QUIET_S:.9g} 0 0)",
        f"Vstep d4 d5 dc 0 sin(0 {STEP_TONE_V:g} {TONE_HZ:g} {TONE_ON_S:.9g} 0 0)",
        f"Vhalf d5 0 dc 0 sin(0 {-STEP_TONE_V / 2:g} {TONE_HZ:g} {UP_S:.9g} 0 0)",
    ])


def deck() -> str:
    return "\n".join([
        "* CULMEN func bench: the whole circuit, its pins driven by culmen_ctl",
        spicerun.header(),
        spicerun.cells(),
        environment(),
        logic(),
        stimulus(),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save vdd d vinp vinn voutp voutn tpp tpn " + " ".join(PIN_NETS),
        f"tran 10n {STOP_S:.9g} 0 10n",
        "let vi = v(vinp) - v(vinn)",
        "let vs = v(d)",
        "let vo = v(voutp) - v(voutn)",
        "let tp = v(tpp) - v(tpn)",
        "let supply = v(vdd)",
        *[f"let pin_{n} = v({n})" for n in PIN_NETS],
        "wrdata func.txt vi vs vo tp supply " + " ".join(f"pin_{n}" for n in PIN_NETS),
        ".endc",
        ".end",
    ]) + "\n"


def compile_rtl() -> None:
    d = spicerun.workdir()
    (d / COMPILED).unlink(missing_ok=True)
    p = subprocess.run(["iverilog", "-g2012", "-o", COMPILED, str(spicerun.ROOT / RTL)],
                       cwd=d, capture_output=True, text=True, timeout=120)
    if p.returncode != 0 or not (d / COMPILED).is_file():
        raise spicerun.SpiceError(f"iverilog failed: {p.stdout}{p.stderr}".strip())


def window_figures(w: dict, t0: float, t1: float) -> dict[str, float]:
    """Gains of both tones over one window: input pins to output, source EMF to output
    (the 200 kHz tone), and output to pads (dB)."""
    span = t1 - t0
    out = {}
    for key, freq in (("tone", TONE_HZ), ("skirt", SKIRT_HZ)):
        periods = round(span * freq)
        if abs(periods - span * freq) > 1e-6:
            raise meas.MeasureError(f"the window does not hold whole periods of {freq:g} Hz")
        amp = {v: meas.tone(w["time"], w[v], freq, t0, periods)[0] for v in ("vi", "vs", "vo", "tp")}
        if min(amp.values()) <= 0:
            raise meas.MeasureError(f"no {freq:g} Hz tone in the window")
        out[f"{key}_db"] = 20 * math.log10(amp["vo"] / amp["vi"])
        out[f"{key}_src_db"] = 20 * math.log10(amp["vo"] / amp["vs"])
        out[f"{key}_pad_db"] = 20 * math.log10(amp["tp"] / amp["vo"])
    out["fc_hz"] = meas.cutoff_from_excess(out["skirt_db"] - out["tone_db"], SKIRT_HZ,
                                           ref_hz=TONE_HZ, drop_db=0.0)
    return out


def pin_error(w: dict, t0: float, t1: float, levels: list[int]) -> float:
    """Largest distance (V) of a logic pin's mean over the window from the rail of its
    loaded level."""
    t = w["time"]
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 16 or t[-1] < t1:
        raise meas.MeasureError("too few points in the window for the pins")

    def mean(v):
        return float(np.trapezoid(v[sel], t[sel]) / (t[sel][-1] - t[sel][0]))

    vdd = mean(w["supply"])
    if vdd <= 0:
        raise meas.MeasureError("no supply in the record")
    return max(abs(mean(w[f"pin_{n}"]) - vdd * level) for n, level in zip(PIN_NETS, levels))


def pin_windows() -> list[tuple[tuple[float, float], list[int]]]:
    """Windows for the pins and the word held over each: both codes, code 10 at step 10
    before the step up, then code 5 at step 11 after the trim load and at step 00 at the
    end, so that every pin is seen at both rails and after loads on both strobes."""
    held = {t: after for t, _, _, after in loads()}

    def before(t_next: float, span: float) -> tuple[float, float]:
        return (t_next - span - 0.5e-6, t_next - 0.5e-6)

    return [(WINDOWS_S[0], held[LOADS_S[0]]), (WINDOWS_S[1], held[LOADS_S[1]]),
            (before(UP_S, 10e-6), held[STEP_S]),
            (before(DOWNS[0][0], 10e-6), held[TRIM_LOAD_S]),
            ((STOP_S - 10e-6, STOP_S), held[DOWNS[1][0]])]


def step_figures(w: dict) -> dict[str, float]:
    """The step under the tone: its settling, output level and gain from the source's EMF
    over the last two periods before the step up to 11."""
    t = w["time"]
    settle, out_amp = meas.tone_settle(t, w["vo"], TONE_HZ, STEP_S, UP_S, final_periods=2,
                                       tol=SETTLE_TOL)
    in_amp = meas.tone(t, w["vs"], TONE_HZ, UP_S - 2 / TONE_HZ, 2)[0]
    if in_amp <= 0:
        raise meas.MeasureError("no tone at the source after the step")
    return {
        "step_gain_db": 20 * math.log10(out_amp / in_amp),
        "step_out_vppd": 2 * out_amp,
        "step_settle_us": settle * 1e6,
    }


def load_figures(w: dict) -> dict[str, float]:
    """THD of four periods from 10 us after the trim load at step 11, the output's level
    there, and the settling after each step down under the tone (worst of the two), each
    down-step read up to the next load."""
    t, vo = w["time"], w["vo"]
    start = TRIM_LOAD_S + THD_WAIT_S
    if start + THD_PERIODS / TONE_HZ > DOWNS[0][0]:
        raise meas.MeasureError("the THD window runs into the first step down")
    out = {"trim_load_thd_dbc": meas.thd_dbc(t, vo, TONE_HZ, start, THD_PERIODS, 7),
           "trim_load_out_vppd": 2 * meas.tone(t, vo, TONE_HZ, start, THD_PERIODS)[0]}
    ends = (REUP_S, STOP_S)
    settles = []
    for (t_down, step), t_end in zip(DOWNS, ends):
        settle, amp = meas.tone_settle(t, vo, TONE_HZ, t_down, t_end, final_periods=2,
                                       tol=SETTLE_TOL)
        settles.append(settle * 1e6)
        out[f"down{step:02b}_settle_us"] = settle * 1e6
        out[f"down{step:02b}_out_vppd"] = 2 * amp
    out["down_settle_us"] = max(settles)
    return out


def figures(w: dict) -> dict[str, float]:
    """Figures of the two code windows (the 200 kHz gain and the pads from the second, at
    step 00), of the gain steps at code 10, and of the trim load and the steps down."""
    for key in ("time", "vi", "vs", "vo", "tp", "supply", *(f"pin_{n}" for n in PIN_NETS)):
        if key not in w:
            raise meas.MeasureError(f"the record has no {key}")
    first, second = (window_figures(w, *span) for span in WINDOWS_S)
    pins = max(pin_error(w, *span, levels) for span, levels in pin_windows())
    steps = step_figures(w)
    steps.update(load_figures(w))
    ratio = first["fc_hz"] / second["fc_hz"]
    law = trim_law(CODES[1]) / trim_law(CODES[0])
    return {
        "gain_db": second["tone_db"],
        "gain_first_db": first["tone_db"],
        "fc_first_mhz": first["fc_hz"] / 1e6,
        "fc_second_mhz": second["fc_hz"] / 1e6,
        "trim_ratio": ratio,
        "trim_err_pct": (ratio / law - 1) * 100,
        "pad_db": second["tone_pad_db"],
        "pad_skirt_db": second["skirt_pad_db"],
        "pin_err_mv": pins * 1e3,
        "gain_step_db": steps["step_gain_db"] - second["tone_src_db"],
        **steps,
    }


# ngspice's own limit, just inside the 50 minutes that signoff/culmen.toml gives bench func,
# so that a run that does not end is reported as ngspice's time-out (doc/failures.md, item
# 88: spicerun's 1500 s default stopped the record on a slower host).
NGSPICE_TIMEOUT_S = 48 * 60


def main() -> int:
    try:
        compile_rtl()
        spicerun.run("func", deck(), ["func.txt"], timeout=NGSPICE_TIMEOUT_S, stop_on=COSIM_RE)
        figs = figures(meas.read_wrdata(spicerun.workdir() / "func.txt"))
        figs["op_fallbacks"] = len(spicerun.FALLBACKS)
    except (meas.MeasureError, spicerun.SpiceError, OSError, ValueError, KeyError) as e:
        print(f"func: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    if meas.emit("func", figs):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
