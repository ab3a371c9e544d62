#!/usr/bin/env python3
"""CULMEN bench `startup`: supply ramp 0 -> vdd in 10 us, worst of the preset cases.

The whole filter (bias with its constant-gm core, both biquads at code 8, test path off)
starts from the zero state (uic: every capacitor uncharged, so the constant-gm core
starts at zero current) with the cases of review R7 and of the start-up case of the
core:
  out0_vcm_early   every OTA output preset to 0 V, vcm present from t = 0
  out0_vcm_late    outputs at 0 V, vcm rising from 10 to 11 us (after vdd)
  outvdd_vcm_early every OTA output preset to vdd
  outvdd_vcm_late  outputs at vdd, vcm late
  core0            the core's gate nets preset to their zero-current levels (NMOS gate
                   ncore at 0 V, PMOS gate pcore at vdd), outputs free, vcm early
settle_us: the time from the start of the ramp after which every OTA output CM stays
within 20 mV of vcm AND every input-pair tail current stays within 5% of its value in
the operating point (a separate DC solution at the same corner), to the end of a 40 us
record; the worst case.  A case that never settles fails the bench.  Schematic figures.
"""
from __future__ import annotations

import math
import pathlib
import re
import sys

import numpy as np

import meas as M
import spicerun as S

T_STOP = 40e-6
OUTS = {  # OTA: (p net, n net) in the whole filter
    "bq1a": ("xdut.xbq1.o1p", "xdut.xbq1.o1n"),
    "bq1b": ("xdut.m1p", "xdut.m1n"),
    "bq2a": ("xdut.xbq2.o1p", "xdut.xbq2.o1n"),
    "bq2b": ("voutp", "voutn"),
}
TAILS = {"bq1a": "xdut.xbq1.x1", "bq1b": "xdut.xbq1.x2",
         "bq2a": "xdut.xbq2.x1", "bq2b": "xdut.xbq2.x2"}
CASES = {  # name: (output preset, vcm late, core preset)
    "out0_vcm_early": ("0", False, False),
    "out0_vcm_late": ("0", True, False),
    "outvdd_vcm_early": ("vdd", False, False),
    "outvdd_vcm_late": ("vdd", True, False),
    "core0": (None, False, True),
}


def ota_with_tail_probe() -> str:
    """culmen_ota with a 0 V source in series with the tail's drain (XMTAIL)."""
    text = (S.ROOT / "cells" / "culmen_ota.spice").read_text()
    out, n = [], 0
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0].upper() == "XMTAIL":
            drain = tok[1]
            tok[1] = drain + "_tp"
            ln = " ".join(tok) + f"\nVtail {drain} {drain}_tp 0"
            n += 1
        out.append(ln)
    if n != 1:
        raise S.SpiceError("the OTA has no single XMTAIL: the tail probe needs it")
    return "\n".join(out) + "\n"


def base(title: str, vdd: float) -> list[str]:
    netlist = pathlib.Path(S.env("SIGNOFF_NETLIST")).read_text()
    # the listed culmen_ota is replaced by the probed copy (the same devices)
    netlist = re.sub(r"(?ims)^\.subckt\s+culmen_ota\b.*?^\.ends\b[^\n]*\n", "", netlist)
    if ".subckt culmen_ota " in netlist.lower():
        raise S.SpiceError("could not replace culmen_ota")
    env = S.environment()
    return [f"* CULMEN startup bench: {title}", S.header(), netlist, ota_with_tail_probe(),
            *((S.ROOT / "cells" / f"{c}.spice").read_text() for c in ("culmen_bq1", "culmen_bq2",
                                                                     "culmen")),
            ".param code1=8 code2=8 tsel=1 ten=0", "Vd d 0 dc 0", env]


def tails_op(vdd: float) -> dict[str, float]:
    lines = base("operating point", vdd) + [".control", "op"]
    for k, inst in TAILS.items():
        lines.append(f"let it = i(v.{inst}.vtail)")
        lines.append(f"echo \"tailop {k} $&it\"")
    lines += [".endc", ".end"]
    log = S.run("startup_op", "\n".join(lines) + "\n", [])
    out = {}
    for ln in log.splitlines():
        p = ln.split()
        if len(p) == 3 and p[0] == "tailop":
            out[p[1]] = float(p[2])
    if sorted(out) != sorted(TAILS) or any(not (v > 0) for v in out.values()):
        raise M.MeasureError(f"operating-point tail currents missing or not positive: {out}")
    return out


def case_deck(name: str, vdd: float) -> str:
    preset, vcm_late, core = CASES[name]
    text = "\n".join(base(name, vdd))
    # supply ramp and (late) vcm replace the environment's fixed sources
    text, n1 = re.subn(r"(?m)^Vdd vdd 0 \{vdd\}$", f"Vdd vdd 0 pwl(0 0 10u {vdd:g})", text)
    vcm = "pwl(0 0 10u 0 11u 0.9)" if vcm_late else "0.9"
    text, n2 = re.subn(r"(?m)^Vcmr vcmr 0 0\.9$", f"Vcmr vcmr 0 {vcm}", text)
    if n1 != 1 or n2 != 1:
        raise S.SpiceError("the environment's vdd or vcm source was not found")
    ic = []
    if preset is not None:
        level = "0" if preset == "0" else f"{vdd:g}"
        for p, n in OUTS.values():
            ic.append(f".ic v({p})={level} v({n})={level}")
    if core:
        ic.append(f".ic v(xdut.xbias.ncore)=0 v(xdut.xbias.pcore)={vdd:g}")
    saves = ["time"]
    lets = []
    for k, (p, n) in OUTS.items():
        lets.append(f"let cm_{k} = (v({p}) + v({n}))/2 - v(vcm)")
        saves.append(f"cm_{k}")
    for k, inst in TAILS.items():
        lets.append(f"let it_{k} = i(v.{inst}.vtail)")
        saves.append(f"it_{k}")
    ctl = [".control", "set wr_singlescale", "set wr_vecnames",
           f"tran 20n {T_STOP:g} 0 20n uic", *lets,
           f"wrdata {name}.txt {' '.join(saves[1:])}", ".endc", ".end"]
    return text + "\n" + "\n".join(ic + ctl) + "\n"


def settle(name: str, op: dict[str, float], vdd: float) -> float:
    S.run(name, case_deck(name, vdd), [f"{name}.txt"])
    w = M.read_wrdata(S.workdir() / f"{name}.txt")
    t = w["time"]
    worst = 0.0
    for k in OUTS:
        worst = max(worst, M.settle_time(t, w[f"cm_{k}"], 0.0, 0.020))
    for k in TAILS:
        worst = max(worst, M.settle_time(t, w[f"it_{k}"], op[k], 0.05 * op[k]))
    return worst


def main() -> int:
    figs = {}
    try:
        vdd = float(S.env("SIGNOFF_VDD"))
        op = tails_op(vdd)
        for k, v in op.items():
            figs[f"tail_{k}_ua"] = v * 1e6
        for name in CASES:
            figs[f"settle_{name}_us"] = settle(name, op, vdd) * 1e6
        figs["settle_us"] = max(v for k, v in figs.items() if k.startswith("settle_"))
    except (M.MeasureError, S.SpiceError, OSError, ValueError, KeyError) as e:
        print(f"startup: {type(e).__name__}: {e}", file=sys.stderr)
        for k, v in figs.items():
            print(f"# before the failure: {k} {v:.4g}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        if not math.isfinite(v):
            print(f"startup: {k} is not finite", file=sys.stderr)
            return 1
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
