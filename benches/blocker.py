#!/usr/bin/env python3
"""CULMEN bench `blocker`: a 5 MHz blocker against a 200 kHz wanted tone at every gain step."""
from __future__ import annotations

import math
import sys
from concurrent.futures import ThreadPoolExecutor

import meas
import spicerun
import filter as filter_bench

STEPS = (0, 1, 2, 3)
WANTED_HZ = 200e3
BLOCKER_HZ = 5e6
FULL_SCALE_V = 0.386
BELOW_DB = 30.0
# 20 us from 10 us holds four wanted periods and exactly 100 blocker periods
START_S = 10e-6
PERIODS = 4
STOP_S = START_S + PERIODS / WANTED_HZ
# 40 points a blocker period. At 2.5 ns (tt, steps 0 and 3) the changes with each step's
# own blocker moved by under 0.001 dB, and the 0 dB blocker's at 18 dB by 0.04 dB of 3.6.
STEP_S = 5e-9
# The eleven records are eleven ngspice runs of one thread each, four at a time: one after
# another they took some 15 minutes a corner in a full sign-off run, the longest command.
WORKERS = 4


def levels(step: int, blocker_step: int) -> tuple[float, float]:
    """Wanted and blocker peaks (V differential) with the blocker at the full-scale input
    of gain step blocker_step and the wanted tone 30 dB under it."""
    blocker = FULL_SCALE_V / 2 ** blocker_step
    return blocker * 10 ** (-BELOW_DB / 20), blocker


def cases(step: int) -> dict[str, tuple[float, float]]:
    """Runs at one step: the wanted tone alone, then with the step's own blocker and, above
    0 dB, with the 0 dB step's blocker."""
    # One run without the blocker serves both blocker levels, since each change is taken
    # as a gain. The wanted tone stays under 0.1 V peak at the output, and at 18 dB (tt) the
    # gains at its two levels differ by 0.0001 dB.
    own = levels(step, step)
    out = {"alone": (own[0], 0.0), "own": own}
    if step:
        out["top"] = levels(step, 0)
    return out


def deck(step: int, code: int, tag: str) -> str:
    """One record at one step: case `tag` of cases(step)."""
    wanted, blocker = cases(step)[tag]
    an = ["save voutp voutn", f"alterparam gstep = {step}", "reset",
          f"tran {STEP_S:g} {STOP_S:.9g} 0 {STEP_S:g}",
          "let vo = v(voutp) - v(voutn)",
          f"wrdata {tag}{step}.txt vo"]
    params = (f".param code1={code} code2={code} tsel=1 ten=0\n"
              f"Vd d db dc 0 sin(0 {wanted:.6g} {WANTED_HZ:g} 0 0 0)\n"
              f"Vb db 0 dc 0 sin(0 {blocker:.6g} {BLOCKER_HZ:g} 0 0 0)")
    return filter_bench.deck(f"blocker at gain step {step}, code {code}, {tag}", params,
                             "\n".join(an))


def change_db(t, x, wanted_v, t_ref, x_ref, wanted_ref_v) -> float:
    """Gain to the wanted tone with the blocker against the gain without it (dB), each over
    the window from START_S, each run's output amplitude over its own input amplitude."""
    if not (wanted_v > 0 and wanted_ref_v > 0):
        raise meas.MeasureError("input amplitudes must be positive")
    a = meas.tone(t, x, WANTED_HZ, START_S, PERIODS)[0]
    a_ref = meas.tone(t_ref, x_ref, WANTED_HZ, START_S, PERIODS)[0]
    if not (a > 0 and a_ref > 0):
        raise meas.MeasureError("no wanted tone at the output")
    return 20 * math.log10((a / wanted_v) / (a_ref / wanted_ref_v))


def largest(changes: dict[int, float]) -> float:
    """The change of largest magnitude over the steps, signed."""
    if sorted(changes) != list(STEPS):
        raise meas.MeasureError("a gain step is missing")
    if not all(math.isfinite(v) for v in changes.values()):
        raise meas.MeasureError("a change is not finite")
    return max(changes.values(), key=abs)


def record(step: int, code: int, tag: str) -> dict:
    spicerun.run(f"blocker_{tag}{step}", deck(step, code, tag), [f"{tag}{step}.txt"])
    return meas.read_wrdata(spicerun.workdir() / f"{tag}{step}.txt")


def run_steps(code: int) -> dict[int, dict[str, float]]:
    """{step: {case: change (dB)}} from every step's records, run side by side."""
    runs = [(step, tag) for step in STEPS for tag in cases(step)]
    spicerun.workdir()
    with ThreadPoolExecutor(WORKERS) as pool:
        done = dict(zip(runs, pool.map(lambda r: record(r[0], code, r[1]), runs)))
    out = {}
    for step in STEPS:
        tags = cases(step)
        ref = done[(step, "alone")]
        out[step] = {tag: change_db(done[(step, tag)]["time"], done[(step, tag)]["vo"],
                                    tags[tag][0], ref["time"], ref["vo"], tags["alone"][0])
                     for tag in tags if tag != "alone"}
    return out


def main() -> int:
    try:
        code, _ = filter_bench.search()
        own, top = {}, {}
        for step, res in run_steps(code).items():
            own[step] = res["own"]
            top[step] = res.get("top", res["own"])
        figs = {"code": code, "change_db": largest(own), "change_0db_blocker_db": largest(top)}
        for step in STEPS:
            figs[f"change_step{step}_db"] = own[step]
        for step in STEPS:
            figs[f"change_0db_blocker_step{step}_db"] = top[step]
        figs["op_fallbacks"] = len(spicerun.FALLBACKS)
    except (meas.MeasureError, spicerun.SpiceError, OSError, ValueError, KeyError) as e:
        print(f"blocker: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    if meas.emit("blocker", figs):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
