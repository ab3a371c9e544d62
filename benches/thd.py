#!/usr/bin/env python3
"""CULMEN bench `thd`: THD of a 200 kHz tone at 0.8 Vppd output, at the held trim code.

The trim is searched as bench filter does and held; the whole circuit then runs with the
buffers on (tsel 1, ten 1) at the run's supply and temperature.  With --ends it runs the
trim's ends instead (bench thd_ends), codes 0 and 15 in both words at steps 00 and 11.
"""
from __future__ import annotations

import sys

import meas
import post
import spicerun
import filter as filter_bench

# 0.8 Vppd at the output with the designed +0.3 dB at 200 kHz; a step of 18 dB takes an
# eighth of it, as bench gain does
TONE_PEAK_V = 0.386
# 125 points a period: within 0.05 dB of a 5 ns step at tt and ff_hot
STEP_S = 40e-9
STOP_S = 30e-6
ENDS = ((0, 0), (15, 0), (0, 3), (15, 3))
SWING_TOL = 0.2


def transient(tag: str) -> list[str]:
    return [f"tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g}",
            "let vo = v(voutp) - v(voutn)",
            f"wrdata {tag}.txt vo"]


def stimulus(code: int, peak: float) -> str:
    return "\n".join([f".param code1={code} code2={code} tsel=1 ten=1 peak={peak:g}",
                      f"Vd d 0 dc 0 sin(0 {{peak}} {post.TONE_HZ:g} 0 0 0)",
                      ".options reltol=1e-4",
                      ".save v(voutp) v(voutn)"])


def held() -> dict[str, float]:
    code, _ = filter_bench.search()
    text = filter_bench.deck(f"THD at code {code}", stimulus(code, TONE_PEAK_V),
                             "\n".join(transient("thd")))
    spicerun.run("thd", text, ["thd.txt"])
    return {"code": code, **post.thd(spicerun.workdir())}


def case_name(code: int, step: int) -> str:
    return f"c{code}_s{step}"


def ends_figures(cases: dict[tuple[int, int], dict[str, float]]) -> dict[str, float]:
    """Each end's THD and the worst of them (thd_ends_dbc).  Every case must be there and
    carry its 0.8 Vppd, so a run that lost its tone does not read as clean."""
    if sorted(cases) != sorted(ENDS):
        raise meas.MeasureError(f"trim ends {sorted(cases)}, not {sorted(ENDS)}")
    out = {}
    for (code, step), figs in sorted(cases.items(), key=lambda kv: ENDS.index(kv[0])):
        if abs(figs["vout_ppd"] / 0.8 - 1) > SWING_TOL:
            raise meas.MeasureError(f"code {code}, step {step}: the output is "
                                    f"{figs['vout_ppd']:.3f} Vppd, not 0.8")
        out[f"thd_{case_name(code, step)}_dbc"] = figs["thd_dbc"]
    out["thd_ends_dbc"] = max(out.values())
    return out


def ends() -> dict[str, float]:
    lines = []
    for code, step in ENDS:
        lines += [f"alterparam code1 = {code}",
                  f"alterparam code2 = {code}",
                  f"alterparam gstep = {step}",
                  f"alterparam peak = {TONE_PEAK_V / 2 ** step:g}",
                  "reset",
                  *transient(f"ends_{case_name(code, step)}")]
    text = filter_bench.deck("THD at the trim's ends", stimulus(0, TONE_PEAK_V), "\n".join(lines))
    spicerun.run("ends", text, [f"ends_{case_name(c, s)}.txt" for c, s in ENDS])
    d = spicerun.workdir()
    return ends_figures({(c, s): post.thd(d, f"ends_{case_name(c, s)}.txt") for c, s in ENDS})


def main(argv: list[str]) -> int:
    if argv not in ([], ["--ends"]):
        print("usage: thd.py [--ends]", file=sys.stderr)
        return 2
    name = "thd_ends" if argv else "thd"
    try:
        figs = ends() if argv else held()
        figs["op_fallbacks"] = len(spicerun.FALLBACKS)
    except (meas.MeasureError, spicerun.SpiceError, OSError, ValueError, KeyError) as e:
        print(f"{name}: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    return 1 if meas.emit(name, figs) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
