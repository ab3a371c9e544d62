#!/usr/bin/env python3
"""CULMEN bench `integ`: each OTA's amplifier fitted in place, for the predistortion solver.

The whole filter runs at the code where C = C_nom (design/predistort.py, CODE_NOM), with
each OTA's pins brought out through 0 V probes and an idle DM current source at its
outputs.  Two AC runs per OTA (the filter driven at its input; a current injected into
the OTA's outputs with the input quiet) give, at each frequency, the open-loop gain A and
the DM output impedance from vo = A vi - Zo io, and the input admittance from the probes.
Biquad 1's first OTA is fitted again at gain steps 1 to 3 (bq1a_stepN_*).
benches/meas.py (fit_amplifier, fit_output) fits them; the figures, per place bq1a (biquad
1, first OTA) ... bq2b, are the parameters that predistort.py holds.
"""
from __future__ import annotations

import pathlib
import re
import sys

import numpy as np

import meas
import spicerun

sys.path.insert(0, str(spicerun.ROOT / "design"))
import predistort  # noqa: E402

PLACES = {"bq1a": ("bq1", "X1"), "bq1b": ("bq1", "X2"),
          "bq2a": ("bq2", "X1"), "bq2b": ("bq2", "X2")}
SWEEP = "ac dec 20 100 100meg"
STEPS = (0, 1, 2, 3)


def probed_copy(bq: str) -> str:
    """culmen_bqN with 0 V probes on every OTA pin of the signal path and idle injectors
    at the OTA outputs."""
    text = (spicerun.ROOT / "cells" / f"culmen_{bq}.spice").read_text()
    out, found = [], 0
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0] in ("X1", "X2") and tok[-1] in spicerun.OTA_CELLS:
            inst = tok[0].lower()
            nets = tok[3:7]
            tok[3:7] = [n + "_q" for n in nets]
            ln = " ".join(tok)
            for n, kind in zip(nets, ("i", "i", "o", "o")):
                ln += f"\nVq{inst}{kind}{n[-1]} {n} {n}_q dc 0"
            for n in nets[2:]:
                ln += f"\nIq{inst}{n[-1]} 0 {n}_q dc 0 ac 0"
            found += 1
        out.append(ln)
    if found != 2:
        raise spicerun.SpiceError(f"{bq}: found {found} OTA instances, expected 2")
    return "\n".join(out) + "\n"


# Biquad 1's first OTA, probed at its pins, fell back to a transient operating point at
# ss_cold with its bias boost on (steps 10 and 11) from the environment's tt-level guess.
# Its boosted ss_cold levels converge at every corner and step, and so do guesses 20 mV
# either side of them.
FIRST_OTA_GUESS = {"d1": 0.56, "d2": 0.56, "s": 0.31, "fs": 0.28, "vbn": 1.32, "vrd": 0.81}


def schematic_nodesets(env: str) -> str:
    """The environment's nodesets name biquad 2's OTA nets as extracted (x1_d1); here biquad 2
    is its schematic (x1.d1). ngspice refuses a nodeset expression on a net that is missing.
    Biquad 1's first OTA takes FIRST_OTA_GUESS."""
    env = env.replace("xdut.xbq2.x1_", "xdut.xbq2.x1.").replace("xdut.xbq2.x2_", "xdut.xbq2.x2.")
    for node, level in FIRST_OTA_GUESS.items():
        env, n = re.subn(rf"v\(xdut\.xbq1\.x1\.{node}\)=[0-9.]+", f"v(xdut.xbq1.x1.{node})={level}", env)
        if n != 1:
            raise spicerun.SpiceError(f"the environment holds {n} guesses of xdut.xbq1.x1.{node}")
    return env


def deck(code: int) -> str:
    netlist = pathlib.Path(spicerun.env("SIGNOFF_NETLIST")).read_text()
    # The solver's amplifiers are the schematic's; the drawn biquad's own shift is taken
    # by the solver's layout correction, so an extracted biquad is replaced here.
    copies = []
    for bq in ("bq1", "bq2"):
        if spicerun.defines(netlist, f"culmen_{bq}"):
            netlist = spicerun.drop_subckt(netlist, f"culmen_{bq}")
        copies.append(probed_copy(bq))
    parts = [f"* CULMEN integ bench: OTAs in place at code {code}", spicerun.header(), netlist,
             *copies, (spicerun.ROOT / "cells" / "culmen.spice").read_text(),
             f".param code1={code} code2={code} tsel=1 ten=0", "Vd d 0 dc 0 ac 1",
             schematic_nodesets(spicerun.environment())]
    ctl = ["set wr_singlescale", "set wr_vecnames"]

    def record(tag: str, places=tuple(PLACES)) -> list[str]:
        lines = [SWEEP]
        for place in places:
            bq, inst = PLACES[place]
            pre, x = f"xdut.x{bq}", inst.lower()
            ip, inn, op, on = (("ap", "an", "o1p", "o1n") if inst == "X1"
                               else ("bp", "bn", "outp", "outn"))
            lines += [
                f"let vi = v({pre}.{ip}_q) - v({pre}.{inn}_q)",
                f"let vo = v({pre}.{op}_q) - v({pre}.{on}_q)",
                f"let ii = (i(v.{pre}.vq{x}ip) - i(v.{pre}.vq{x}in)) / 2",
                f"let iq = -(i(v.{pre}.vq{x}op) - i(v.{pre}.vq{x}on)) / 2",
                f"wrdata {tag}_{place}.txt vi vo ii iq"]
        return lines

    ctl += record("drive")
    ctl += ["alter @vd[acmag] = 0"]
    for place, (bq, inst) in PLACES.items():
        pre, x = f"xdut.x{bq}", inst.lower()
        op, on = ("p", "n")
        src = [f"@i.{pre}.iq{x}{op}", f"@i.{pre}.iq{x}{on}"]
        ctl += [f"alter {src[0]}[acmag] = 0.5", f"alter {src[1]}[acmag] = 0.5",
                f"alter {src[1]}[acphase] = 180"]
        ctl += record(f"inj{place}")
        ctl += [f"alter {src[0]}[acmag] = 0", f"alter {src[1]}[acmag] = 0"]

    # biquad 1's first OTA again at each gain step, where its virtual ground sees more
    # input conductance and fewer sections of C1
    src = ["@i.xdut.xbq1.iqx1p", "@i.xdut.xbq1.iqx1n"]
    for step in STEPS[1:]:
        ctl += [f"alterparam gstep = {step}", "reset"]
        ctl += record(f"drive{step}", ("bq1a",))
        ctl += ["alter @vd[acmag] = 0", f"alter {src[0]}[acmag] = 0.5",
                f"alter {src[1]}[acmag] = 0.5", f"alter {src[1]}[acphase] = 180"]
        ctl += record(f"inj{step}bq1a", ("bq1a",))
    return "\n".join(parts + [".control"] + ctl + [".endc", ".end"]) + "\n"


def place_data(d: pathlib.Path, place: str, step: int = 0) -> dict[str, np.ndarray]:
    """A, Zo (DM) and Yin (DM) of one OTA at each frequency from its two runs."""
    tag = str(step) if step else ""
    a = meas.read_wrdata(d / f"drive{tag}_{place}.txt")
    b = meas.read_wrdata(d / f"inj{tag}{place}_{place}.txt")
    f = np.real(a["frequency"])
    # OTA output current: what leaves through the probe, less the injected 0.5 A
    io_a = a["iq"]
    io_b = b["iq"] - 0.5
    return {"f": f, **meas.two_port_from_runs(a["vi"], a["vo"], io_a, b["vi"], b["vo"], io_b),
            "yin": a["ii"] / a["vi"]}


def fit_place(data: dict[str, np.ndarray], from_hz: float = 100.0) -> dict[str, float]:
    """Per-side parameters of one OTA (half circuit: Ro and Lo half the DM port's, Cin
    twice the DM port's); gain and output impedance are fitted from from_hz up."""
    f = data["f"]
    a = meas.fit_amplifier(f, data["a"], f_lo=from_hz)
    z = meas.fit_output(f, data["zo"], a["gbp_hz"] / a["a0"], f_lo=from_hz)
    band = (f >= 1e5) & (f <= 1e7)
    if np.count_nonzero(band) < 4:
        raise meas.MeasureError("too few points for the input capacitance")
    cin = 2 * float(np.median(np.imag(data["yin"][band]) / (2 * np.pi * f[band])))
    if not cin > 0:
        raise meas.MeasureError("input capacitance not positive")
    return {"gbp_mhz": a["gbp_hz"] / 1e6, "a0_db": 20 * np.log10(a["a0"]),
            "fz_mhz": a["fz_hz"] / 1e6, "fp2_mhz": a["fp2_hz"] / 1e6,
            "ro_ohm": z["ro_ohm"] / 2, "rdc_kohm": z["rdc_ohm"] / 2e3, "lo_uh": z["lo_h"] / 2e-6,
            "cin_pf": cin * 1e12, "fit_err_np": a["fit_err_np"]}


def main() -> int:
    figs = {}
    try:
        outs = [f"{t}_{p}.txt" for p in PLACES for t in ("drive", f"inj{p}")]
        outs += [f"{t}_bq1a.txt" for s in STEPS[1:] for t in (f"drive{s}", f"inj{s}bq1a")]
        spicerun.run("integ", deck(predistort.CODE_NOM), outs)
        d = spicerun.workdir()
        for place in PLACES:
            for key, val in fit_place(place_data(d, place)).items():
                figs[f"{place}_{key}"] = float(val)
        for step in STEPS[1:]:
            for key, val in fit_place(place_data(d, "bq1a", step)).items():
                figs[f"bq1a_step{step}_{key}"] = float(val)
        figs["op_fallbacks"] = len(spicerun.FALLBACKS)
    except (meas.MeasureError, spicerun.SpiceError, OSError, ValueError, KeyError) as e:
        print(f"integ: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    if meas.emit("integ", figs):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
