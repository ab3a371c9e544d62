#!/usr/bin/env python3
"""Figures of the CULMEN deck benches, from the data their decks write.

Run by signoff after each run of a deck (post = "python3 benches/post.py BENCH"); reads
the deck's wrdata files in $SIGNOFF_DIR and prints `name = number` lines.  Any missing
file or measurement that fails exits non-zero, so the run fails rather than passing.
The command benches thd, thd_ends, testpath and power take their figures from here too.
"""
from __future__ import annotations

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import meas  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TONE_HZ = 200e3
# THD window: four periods from 10 us after the tone starts (the off trim bits are parked,
# so nothing in the circuit settles slower than the filter itself)
THD_START_S = 10e-6


def _dir() -> pathlib.Path:
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise meas.MeasureError("SIGNOFF_DIR is not set")
    return pathlib.Path(d)


def op_fallbacks(log: str) -> int:
    """Operating points that ngspice reached only through its transient fallback, from
    the deck's log.  A log without ngspice's circuit line is not a log of a run."""
    if not re.search(r"^Circuit:", log, re.M):
        raise meas.MeasureError("the log holds no ngspice run")
    return len(re.findall(r"^\s*Note: Transient op started", log, re.M))


def fallbacks(d: pathlib.Path) -> dict[str, float]:
    return {"op_fallbacks": op_fallbacks(meas.load_or_fail(d / "run.log"))}


def thd_figures(t, vo) -> dict[str, float]:
    """THD of the output over four periods from 10 us, its swing and its DC offset (mV)."""
    a = meas.tone(t, vo, TONE_HZ, THD_START_S, 4, 7)
    return {"thd_dbc": meas.thd_dbc(t, vo, TONE_HZ, THD_START_S, 4, 7),
            "vout_ppd": 2 * a[0], "vos_mv": 1e3 * meas.dc_level(t, vo, TONE_HZ, THD_START_S, 4)}


def thd(d: pathlib.Path, name: str = "thd.txt") -> dict[str, float]:
    w = meas.read_wrdata(d / name)
    return thd_figures(w["time"], w["vo"])


def offset(d: pathlib.Path) -> dict[str, float]:
    """Differential output offset (mV) at steps 00 and 11 from the operating points' single
    rows, and its shift from 00 to 11."""
    vos = []
    for name in ("offset.txt", "offset11.txt"):
        w = meas.read_wrdata(d / name)
        if "vo" not in w:
            raise meas.MeasureError(f"{name} has no vo")
        vo = np.atleast_1d(w["vo"])
        if vo.size != 1:
            raise meas.MeasureError(f"{name} holds {vo.size} rows of vo, not one operating point")
        vos.append(1e3 * float(vo[0]))
    return {"vos_mv": vos[0], "vos11_mv": vos[1], "vos_shift_mv": vos[1] - vos[0]}


def testpath(d: pathlib.Path) -> dict[str, float]:
    """Pole frequency and Q of each biquad read through the test path against its own
    nodes (architecture, bench testpath)."""
    r0 = meas.read_wrdata(d / "tp_sel0.txt")    # tsel 0: the pads carry biquad 1
    r1 = meas.read_wrdata(d / "tp_sel1.txt")    # tsel 1: the pads carry biquad 2's output
    f = np.real(r0["frequency"])
    if not np.allclose(f, np.real(r1["frequency"])):
        raise meas.MeasureError("the two sweeps differ")
    t0 = r0["tp"] / r0["vi"]
    t1 = r1["tp"] / r1["vi"]
    h1 = r0["m1"] / r0["vi"]
    h2 = r0["vo"] / r0["m1"]
    out = {}
    for name, via, own in (("bq1", t0, h1), ("bq2", t1 / t0, h2)):
        f0v, qv = meas.f0_q(f, via)
        f0i, qi = meas.f0_q(f, own)
        out[f"f0_{name}_mhz"] = f0i / 1e6
        out[f"q_{name}"] = qi
        out[f"f0_err_{name}_pct"] = abs(f0v / f0i - 1) * 100
        out[f"q_err_{name}_pct"] = abs(qv / qi - 1) * 100
    r7 = meas.read_wrdata(d / "tp_c7.txt")
    f0, q = meas.f0_q(np.real(r7["frequency"]), r7["vo"] / r7["m1"])
    f0d, qd = design_figures(ROOT / "cells" / "culmen_bq2.spice")
    out["f0_bq2_c7_mhz"] = f0 / 1e6
    out["q_bq2_c7"] = q
    out["f0_bq2_design_err_pct"] = (f0 / f0d - 1) * 100
    out["q_bq2_design_err_pct"] = (q / qd - 1) * 100
    return out


DESIGN_RE = re.compile(r"^\* design at C_nom, tt: f0 ([0-9.]+) MHz at -90 degrees, Q ([0-9.]+) ",
                       re.M)


def design_figures(cell: pathlib.Path) -> tuple[float, float]:
    """f0 (Hz) and Q that design/predistort.py wrote into a biquad's generated part."""
    m = DESIGN_RE.search(meas.load_or_fail(cell))
    if not m:
        raise meas.MeasureError(f"{cell.name} holds no design figures")
    return float(m.group(1)) * 1e6, float(m.group(2))


def settled_power(path: pathlib.Path) -> tuple[float, float]:
    """Supply power (W) and current (A) from the mean vdd current over the last 10 us of
    a settled run."""
    w = meas.read_wrdata(path)
    t, i = w["time"], w["idd"]
    vdd = float(np.mean(w["vdd"]))
    sel = t >= t[-1] - 10e-6
    if np.count_nonzero(sel) < 16:
        raise meas.MeasureError(f"{path.name}: too few points in the settled window")
    iavg = np.trapezoid(i[sel], t[sel]) / (t[sel][-1] - t[sel][0])
    return vdd * iavg, iavg


def power(d: pathlib.Path) -> dict[str, float]:
    """Power at gain step 00 and at 11, where the first OTA's bias boost is on."""
    p0, i0 = settled_power(d / "power.txt")
    p3, i3 = settled_power(d / "power18.txt")
    return {"power_mw": p0 * 1e3, "idd_ua": i0 * 1e6, "power18_mw": p3 * 1e3, "idd18_ua": i3 * 1e6}


STEP_DB = 20 * np.log10(2)


def step_errors(gains: dict[int, float]) -> dict[str, float]:
    """Each gain step (dB) against the 0 dB step less 6.02 dB a step, and the worst of
    them with its sign (step_err_db)."""
    if sorted(gains) != [0, 1, 2, 3]:
        raise meas.MeasureError(f"gain steps {sorted(gains)}, not 0 to 3")
    if not all(np.isfinite(g) for g in gains.values()):
        raise meas.MeasureError("a step's gain is not finite")
    errs = {k: gains[k] - gains[0] - k * STEP_DB for k in (1, 2, 3)}
    out = {f"step{k}_err_db": e for k, e in errs.items()}
    out["step_err_db"] = max(errs.values(), key=abs)
    return out


def steps(d: pathlib.Path) -> dict[str, float]:
    """Gain from the source's EMF at each step, from one AC point a step."""
    gains = {}
    for k in range(4):
        w = meas.read_wrdata(d / f"steps{k}.txt")
        h = np.atleast_1d(w["vo"] / w["vs"])
        if h.size != 1:
            raise meas.MeasureError(f"steps{k}.txt holds {h.size} points, not one")
        gains[k] = float(20 * np.log10(abs(h[0])))
    out = step_errors(gains)
    out.update({f"gain{k}_db": g for k, g in gains.items()})
    return out


BENCHES = {"steps": steps, "offset": offset, "power": power, "op": fallbacks}


def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: post.py " + "|".join(BENCHES), file=sys.stderr)
        return 2
    try:
        d = _dir()
        figs = BENCHES[argv[1]](d)
        figs.update(fallbacks(d))
    except (meas.MeasureError, KeyError, ValueError, ZeroDivisionError) as e:
        print(f"post {argv[1]}: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    if meas.emit(f"post {argv[1]}", figs):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
