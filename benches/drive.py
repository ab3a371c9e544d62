#!/usr/bin/env python3
"""CULMEN bench `drive`: biquad 1's second OTA at the THD row, peak output current
against its stage-2 bias.

The whole filter runs the thd bench's tone (code 8, 0.8 Vppd at the output, 200 kHz)
with 0 V probes on biquad 1's OTA pins (benches/integ.py) and one in the drain of the
stage-2 sink of that OTA (a copy of culmen_ota).  Stage 2 is class A: the output can sink
at most its bias, so iout_pk_ua over i2_ua is the margin that the gain split of biquad 1
spends.  Biquad 2 comes from its extracted layout where signoff lists it, the rest from the
schematics.
"""
from __future__ import annotations

import pathlib
import re
import sys

import numpy as np

import integ
import meas
import spicerun

TONE_HZ = 200e3
AMPLITUDE = 0.386       # differential input peak, as bench thd


def ota_copy() -> str:
    """culmen_ota as culmen_ota_q with a probe in the drain of its p-side sink."""
    text = (spicerun.ROOT / "cells" / "culmen_ota.spice").read_text()
    text = re.sub(r"\bculmen_ota\b", "culmen_ota_q", text)
    out, n = [], 0
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0] == "XM6P":
            tok[1] = "outp_s"
            ln = " ".join(tok) + "\nVs6 outp outp_s dc 0"
            n += 1
        out.append(ln)
    if n != 1:
        raise spicerun.SpiceError("the OTA's sink XM6P was not found")
    return "\n".join(out) + "\n"


def biquad_copy() -> str:
    text = integ.probed_copy("bq1")
    text, n = re.subn(r"^(X2 .*) culmen_ota$", r"\1 culmen_ota_q", text, flags=re.M)
    if n != 1:
        raise spicerun.SpiceError("biquad 1's second OTA was not found")
    return text


def deck() -> str:
    netlist = pathlib.Path(spicerun.env("SIGNOFF_NETLIST")).read_text()
    return "\n".join([
        "* CULMEN drive bench: biquad 1's second OTA at the THD tone",
        spicerun.header(), ota_copy(), biquad_copy(),
        spicerun.cells(netlist, provided=("culmen_bq1",)),
        ".param code1=8 code2=8 tsel=1 ten=1",
        f"Vd d 0 dc 0 sin(0 {AMPLITUDE} {TONE_HZ:g} 0 0 0)",
        spicerun.environment(),
        ".options reltol=1e-4",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "op",
        "let i2 = i(v.xdut.xbq1.x2.vs6)",
        'echo "sinkbias $&i2"',
        "tran 5n 60u 0 5n",
        "let ip = -i(v.xdut.xbq1.vqx2op)",
        "let in = -i(v.xdut.xbq1.vqx2on)",
        "wrdata drive.txt ip in",
        ".endc", ".end"]) + "\n"


def main() -> int:
    try:
        log = spicerun.run("drive", deck(), ["drive.txt"])
        m = re.search(r"^sinkbias\s+(\S+)", log, re.M)
        if not m:
            raise meas.MeasureError("no stage-2 bias in the log")
        i2 = abs(float(m.group(1)))
        w = meas.read_wrdata(spicerun.workdir() / "drive.txt")
        t = np.real(w["time"])
        sel = (t >= 40e-6) & (t <= 40e-6 + 4 / TONE_HZ)
        if np.count_nonzero(sel) < 64 or not i2 > 0:
            raise meas.MeasureError("record too short or no stage-2 bias")
        pk = max(float(np.max(np.abs(np.real(w["ip"][sel])))),
                 float(np.max(np.abs(np.real(w["in"][sel])))))
        figs = {"iout_pk_ua": pk * 1e6, "i2_ua": i2 * 1e6, "iout_ratio": pk / i2,
                "op_fallbacks": len(spicerun.FALLBACKS)}
    except (meas.MeasureError, spicerun.SpiceError, OSError, ValueError) as e:
        print(f"drive: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    if meas.emit("drive", figs):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
