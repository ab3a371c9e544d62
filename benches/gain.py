#!/usr/bin/env python3
"""CULMEN bench `gain`: the four gain steps of biquad 1 at the held trim code.

The trim is searched once at the 0 dB step (27 C, 1.8 V, the corner's process, as bench
filter does) and held at every step. At the run's supply and temperature we take the AC
response from the source's EMF (100 Ohm per side) to the output and the input-referred
noise at each step. The input impedance at 100 kHz gives the step error from a source of
50 and of 200 Ohm per side too.
A transient gives the THD of a 200 kHz tone at 0.8 Vppd
out of the 18 dB step. Biquad 2 comes from its extracted layout where signoff
lists it.
"""
from __future__ import annotations

import math
import re
import sys

import numpy as np

import meas
import spicerun
import filter as filter_bench

STEPS = (0, 1, 2, 3)
STEP_DB = 20 * math.log10(2)
REF_HZ = 100e3
TONE_HZ = 200e3
OUT_PEAK_V = 0.4
MISMATCH_RE = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\b", re.M)
THD_START_S = 10e-6
THD_PERIODS = 4
BENCH_SOURCE_OHM = 100.0
OTHER_SOURCES_OHM = (50.0, 200.0)


def responses(code: int) -> dict[int, dict]:
    """AC from the source's EMF at every step in one run, then the input-referred noise of
    each step in a run of its own (ngspice numbers the plots of repeated noise analyses
    unpredictably)."""
    params = f".param code1={code} code2={code} tsel=1 ten=0\nVd d 0 dc 0 ac 1"
    an = []
    for step in STEPS:
        an += [f"alterparam gstep = {step}", "reset",
               "ac dec 100 1k 20meg",
               "let vo = v(voutp) - v(voutn)",
               "let vi = v(vinp) - v(vinn)",
               "let vs = v(d)",
               f"wrdata ac{step}.txt vo vi vs"]
    spicerun.run("steps", filter_bench.deck(f"gain steps at code {code}", params, "\n".join(an)),
                 [f"ac{step}.txt" for step in STEPS])
    for step in STEPS:
        an = [f"alterparam gstep = {step}", "reset",
              "noise v(voutp,voutn) vd dec 50 1k 20meg",
              "setplot noise1",
              f"wrdata noise{step}.txt inoise_spectrum"]
        spicerun.run(f"noise{step}", filter_bench.deck(f"noise at gain step {step}, code {code}",
                                                       params, "\n".join(an)),
                     [f"noise{step}.txt"])
    d = spicerun.workdir()
    out = {}
    for step in STEPS:
        ac = meas.read_wrdata(d / f"ac{step}.txt")
        f = np.real(ac["frequency"])
        h = ac["vo"] / ac["vs"]
        fig = meas.lowpass_figures(f, h)
        fig["ref_db"] = float(np.interp(math.log10(REF_HZ), np.log10(f), meas.db(np.abs(h))))
        fig["zin_ohm"] = input_impedance(f, ac["vi"], ac["vs"], BENCH_SOURCE_OHM)
        fig["pin_db"] = float(np.interp(math.log10(REF_HZ), np.log10(f),
                                        meas.db(np.abs(ac["vo"] / ac["vi"]))))
        nz = meas.read_wrdata(d / f"noise{step}.txt")
        fig["noise"] = meas.integrated_noise(np.real(nz["frequency"]),
                                             np.real(nz["inoise_spectrum"]), 10e3, 1e6)
        out[step] = fig
    return out


def input_impedance(f, vi, vs, source_ohm: float) -> float:
    """Differential input resistance (Ohm) at REF_HZ from the pins' voltage vi and the
    EMF vs behind source_ohm per side: Zin = 2 Rs vi/(vs - vi)."""
    f = np.real(np.asarray(f))
    vi, vs = np.asarray(vi), np.asarray(vs)
    if f.size < 2 or not (f[0] <= REF_HZ <= f[-1]):
        raise meas.MeasureError(f"the response does not span {REF_HZ:g} Hz")
    z = 2 * source_ohm * vi / (vs - vi)
    zr = float(np.interp(math.log10(REF_HZ), np.log10(f), np.real(z)))
    if not (math.isfinite(zr) and zr > 0):
        raise meas.MeasureError(f"input resistance {zr!r} is not positive")
    return zr


def step_error_from(res: dict[int, dict], source_ohm: float) -> float:
    """Worst step error (dB) from the EMF of a source of source_ohm per side, from each
    step's gain at the pins and its input resistance."""
    gains = {k: res[k]["pin_db"] + meas.db(res[k]["zin_ohm"] / (res[k]["zin_ohm"] + 2 * source_ohm))
             for k in STEPS}
    return float(max((gains[k] - gains[0] - k * STEP_DB for k in STEPS[1:]), key=abs))


def step_figures(res: dict[int, dict]) -> dict[str, float]:
    """Worst step error against 6.02 dB a step, worst cutoff shift against the 0 dB
    step's (signed), worst ripple."""
    if sorted(res) != list(STEPS):
        raise meas.MeasureError("a gain step is missing")
    base = res[0]
    errs = [res[k]["ref_db"] - base["ref_db"] - k * STEP_DB for k in STEPS[1:]]
    shifts = [(res[k]["fc"] / base["fc"] - 1) * 100 for k in STEPS[1:]]
    return {
        "step_err_db": max(errs, key=abs),
        "fc_shift_pct": max(shifts, key=abs),
        "ripple_db": max(res[k]["ripple_db"] for k in STEPS),
    }


def thd(tag: str, code: int, step: int) -> float:
    """THD of a 200 kHz tone set for 0.8 Vppd at the output: an AC point of the same
    circuit gives the source's gain to the output (the 100 Ohm source resistance takes
    0.8 dB at the 18 dB step's 1 kOhm input), and the tone's amplitude is set from it."""
    stop = THD_START_S + THD_PERIODS / TONE_HZ
    an = [f"alterparam gstep = {step}", "reset",
          f"ac lin 1 {TONE_HZ:g} {TONE_HZ:g}",
          f"let peak = {OUT_PEAK_V:g} / abs(v(voutp) - v(voutn))",
          f'echo "tonepeak $&peak"',
          f"alter @vd[sin] = [ 0 $&peak {TONE_HZ:g} 0 0 0 ]",
          f"tran 10n {stop:.9g} 0 10n",
          "let vo = v(voutp) - v(voutn)",
          f"wrdata {tag}.txt vo"]
    text = filter_bench.deck(f"THD at gain step {step}, code {code}",
                             f".param code1={code} code2={code} tsel=1 ten=0\n"
                             f"Vd d 0 dc 0 ac 1 sin(0 0.01 {TONE_HZ:g} 0 0 0)\n"
                             ".options reltol=1e-4",
                             "\n".join(an))
    spicerun.run(tag, text, [f"{tag}.txt"])
    w = meas.read_wrdata(spicerun.workdir() / f"{tag}.txt")
    t, vo = np.real(w["time"]), np.real(w["vo"])
    amp = meas.tone(t, vo, TONE_HZ, THD_START_S, THD_PERIODS)[0]
    if abs(amp / OUT_PEAK_V - 1) > 0.05:
        raise meas.MeasureError(f"{tag}: the tone is {2 * amp:.3f} Vppd at the output, not 0.8")
    return meas.thd_dbc(t, vo, TONE_HZ, THD_START_S, THD_PERIODS, 7)


def main() -> int:
    try:
        code, _ = filter_bench.search()
        res = responses(code)
        figs = {"code": code, **step_figures(res)}
        for k in STEPS:
            figs[f"gain{k}_db"] = res[k]["ref_db"]
            figs[f"fc{k}_mhz"] = res[k]["fc"] / 1e6
            figs[f"ripple{k}_db"] = res[k]["ripple_db"]
            figs[f"noise{k}_uvrms"] = res[k]["noise"] * 1e6
            figs[f"zin{k}_ohm"] = res[k]["zin_ohm"]
        for rs in OTHER_SOURCES_OHM:
            figs[f"step_err_rs{rs:.0f}_db"] = step_error_from(res, rs)
        figs["noise18_uvrms"] = res[3]["noise"] * 1e6
        # a mismatch sample is run for its step error alone
        if not MISMATCH_RE.search(spicerun.header()):
            figs["thd_dbc"] = thd("thd18", code, 3)
        figs["op_fallbacks"] = len(spicerun.FALLBACKS)
    except (meas.MeasureError, spicerun.SpiceError, OSError, ValueError, KeyError) as e:
        print(f"gain: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    if meas.emit("gain", figs):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
