#!/usr/bin/env python3
"""CULMEN bench `stability`: every OTA's loop gains in place, and the pad buffers' step.

Loop gains are taken in the whole filter (bias, both biquads, test path off) at trim
codes 0 and 15, by Middlebrook's double injection (benches/meas.py, loop_gain):
- differential: the loop is broken at the OTA's output pins, between the OTA and the
  RC network it drives (a DM voltage source in series, a DM current into the OTA side);
- common mode: the CMFB loop is broken inside the OTA, between the CMFB's output diode
  (net vsk) and the output sinks' gates (XM6P, XM6N).
The break sources are added to copies of the cell text made in the run folder; they
carry no signal (0 V, 0 A) but the one being measured.  Figures: pm_bq1a_deg (biquad 1,
first OTA) ... pm_bq2b_deg, the worse of codes 0 and 15; pm_cm_deg, the worst CM margin
of the four OTAs; pm_bq1a_18db_deg and pm_bq1b_18db_deg, biquad 1's at the 18 dB gain
step; and buf_overshoot_pct, the worse pad buffer's overshoot of a 50 mV
step (mux in the path, 20 pF pads).  Biquad 2 comes from its extracted layout where signoff lists it, the rest from the
schematics.
"""
from __future__ import annotations

import pathlib
import re
import sys

import numpy as np

import meas
import spicerun

PLACES = {  # figure: (biquad, OTA instance, its output nets)
    "bq1a": ("bq1", "X1", ("o1p", "o1n")),
    "bq1b": ("bq1", "X2", ("outp", "outn")),
    "bq2a": ("bq2", "X1", ("o1p", "o1n")),
    "bq2b": ("bq2", "X2", ("outp", "outn")),
}
GAIN_PLACES = ("bq1a", "bq1b")
# a biquad's output ports are nets of the top level inside the whole filter
PORT_NETS = {("bq1", "outp"): "xdut.m1p", ("bq1", "outn"): "xdut.m1n",
             ("bq2", "outp"): "voutp", ("bq2", "outn"): "voutn"}
CMFB_NET = "vsk"
CMFB_LOADS = ("XM6P", "XM6N")


def ota_copy(place: str) -> str:
    """The place's OTA cell as culmen_ota_PLACE with its CMFB loop broken at vsk (sources
    idle)."""
    cell = spicerun.ota_of(*PLACES[place][:2])
    text = (spicerun.ROOT / "cells" / f"{cell}.spice").read_text()
    text = re.sub(rf"\b{cell}\b", f"culmen_ota_{place}", text)
    out, n = [], 0
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0].upper() in CMFB_LOADS:
            if CMFB_NET not in tok[1:]:
                raise spicerun.SpiceError(f"{tok[0]} has no gate on {CMFB_NET}")
            tok = [f"{CMFB_NET}_b" if t == CMFB_NET else t for t in tok]
            ln, n = " ".join(tok), n + 1
        if ln.lower().startswith(".ends"):
            out += [f"Vzc {CMFB_NET}_b {CMFB_NET} dc 0 ac 0", f"Izc 0 {CMFB_NET} dc 0 ac 0"]
        out.append(ln)
    if n != len(CMFB_LOADS):
        raise spicerun.SpiceError("the OTA's CMFB loads were not found: the CM break needs them")
    return "\n".join(out) + "\n"


def biquad_copy(bq: str) -> str:
    """culmen_bqN with each OTA's outputs broken (sources idle) and its own OTA copy."""
    text = (spicerun.ROOT / "cells" / f"culmen_{bq}.spice").read_text()
    out = []
    found = 0
    for ln in text.splitlines():
        tok = ln.split()
        for fig, (b, inst, (op, on)) in PLACES.items():
            if b == bq and tok and tok[0] == inst and tok[-1] in spicerun.OTA_CELLS:
                if tok[5:7] != [op, on]:
                    raise spicerun.SpiceError(f"{bq} {inst}: outputs are not {op} {on}")
                tok[5:7] = [op + "_d", on + "_d"]
                tok[-1] = f"culmen_ota_{fig}"
                ln = " ".join(tok)
                ln += (f"\nVz{inst}p {op} {op}_d dc 0 ac 0\nVz{inst}n {on} {on}_d dc 0 ac 0"
                       f"\nIz{inst}p 0 {op}_d dc 0 ac 0\nIz{inst}n 0 {on}_d dc 0 ac 0")
                found += 1
        out.append(ln)
    if found != 2:
        raise spicerun.SpiceError(f"{bq}: found {found} OTA instances, expected 2")
    return "\n".join(out) + "\n"


# biquad 2 is drawn: its extracted netlist is flat, with the OTAs' inner nets named
# x1_*, x2_*, so its breaks are made on nets rather than on instance lines
FLAT_STOP = {"ap", "an", "bp", "bn", "o1p", "o1n"}


def broken_flat(netlist: str, cell: str = "culmen_bq2") -> str:
    """The flat biquad with each OTA's outputs and CMFB broken as in biquad_copy and
    ota_copy (sources idle)."""
    for fig, (bq, inst, (op, on)) in PLACES.items():
        if f"culmen_{bq}" != cell:
            continue
        inner = inst.lower() + "_"
        for n in (op, on):
            netlist = spicerun.split_net(netlist, cell, n, inner, FLAT_STOP)
        vsk = inner + CMFB_NET
        netlist, count = spicerun.rewire(
            netlist, cell,
            lambda nets, model, vsk=vsk, outs=(op + "_d", on + "_d"):
                "fet" in model and nets[1] == vsk and nets[0] in outs,
            1, vsk + "_b")
        if count < 2:
            raise spicerun.SpiceError(f"{cell} {inst}: the CMFB sinks were not found")
        netlist = spicerun.add_lines(netlist, cell, [
            f"Vz{inst}p {op} {op}_d dc 0 ac 0", f"Vz{inst}n {on} {on}_d dc 0 ac 0",
            f"Iz{inst}p 0 {op}_d dc 0 ac 0", f"Iz{inst}n 0 {on}_d dc 0 ac 0",
            f"Vzc_{inst} {vsk}_b {vsk} dc 0 ac 0", f"Izc_{inst} 0 {vsk} dc 0 ac 0"])
    return netlist


def cm_names(bq: str, inst: str, flat: bool) -> tuple[str, str, str, str]:
    """CMFB break of one OTA: voltage source, current source, driver net, load net."""
    if flat:
        pre, tag = f"xdut.x{bq}", f"_{inst.lower()}"
        vsk = f"{pre}.{inst.lower()}_{CMFB_NET}"
        return f"v.{pre}.vzc{tag}", f"i.{pre}.izc{tag}", vsk, vsk + "_b"
    ota = f"xdut.x{bq}.{inst.lower()}"
    return f"v.{ota}.vzc", f"i.{ota}.izc", f"{ota}.{CMFB_NET}", f"{ota}.{CMFB_NET}_b"


def loop_deck(code: int, step: int = 0, places=tuple(PLACES)) -> str:
    netlist = pathlib.Path(spicerun.env("SIGNOFF_NETLIST")).read_text()
    flat = {bq for bq in ("bq1", "bq2") if spicerun.is_flat(netlist, f"culmen_{bq}")}
    for bq in ("bq1", "bq2"):
        if bq in flat:
            netlist = broken_flat(netlist, f"culmen_{bq}")
        elif spicerun.defines(netlist, f"culmen_{bq}"):
            netlist = spicerun.drop_subckt(netlist, f"culmen_{bq}")
    parts = [f"* CULMEN stability bench: loop gains at code {code}, gain step {step}",
             spicerun.header(), netlist]
    parts += [ota_copy(p) for p in PLACES]
    parts += [biquad_copy(bq) for bq in ("bq1", "bq2") if bq not in flat]
    parts += [(spicerun.ROOT / "cells" / "culmen.spice").read_text(),
              f".param code1={code} code2={code} tsel=1 ten=0", "Vd d 0 dc 0",
              spicerun.environment()]
    ctl = ["set wr_singlescale", "set wr_vecnames"]
    if step:
        ctl += [f"alterparam gstep = {step}", "reset"]
    sweep = "ac dec 40 10 1g"
    for fig in places:
        bq, inst, (op, on) = PLACES[fig]
        pre = f"xdut.x{bq}"
        vzp, vzn = f"@v.{pre}.vz{inst.lower()}p", f"@v.{pre}.vz{inst.lower()}n"
        izp, izn = f"@i.{pre}.iz{inst.lower()}p", f"@i.{pre}.iz{inst.lower()}n"
        x = f"v({pre}.{op}_d) - v({pre}.{on}_d)"
        yp = PORT_NETS.get((bq, op), f"{pre}.{op}")
        yn = PORT_NETS.get((bq, on), f"{pre}.{on}")
        y = f"v({yp}) - v({yn})"
        ctl += [f"alter {vzp}[acmag] = 0.5", f"alter {vzn}[acmag] = 0.5",
                f"alter {vzn}[acphase] = 180", sweep,
                f"let vx = {x}", f"let vy = {y}", f"wrdata dm_{fig}_v.txt vx vy",
                f"alter {vzp}[acmag] = 0", f"alter {vzn}[acmag] = 0",
                f"alter {izp}[acmag] = 0.5", f"alter {izn}[acmag] = 0.5",
                f"alter {izn}[acphase] = 180", sweep,
                # DM current through the series sources, + to - terminal
                f"let iv = i(v.{pre}.vz{inst.lower()}p) - i(v.{pre}.vz{inst.lower()}n)",
                f"wrdata dm_{fig}_i.txt iv",
                f"alter {izp}[acmag] = 0", f"alter {izn}[acmag] = 0"]
        vzc, izc, drive, load = cm_names(bq, inst, bq in flat)
        ctl += [f"alter @{vzc}[acmag] = 1", sweep,
                f"let vx = v({drive})", f"let vy = v({load})",
                f"wrdata cm_{fig}_v.txt vx vy",
                f"alter @{vzc}[acmag] = 0", f"alter @{izc}[acmag] = 1", sweep,
                f"let iv = i({vzc})", f"wrdata cm_{fig}_i.txt iv",
                f"alter @{izc}[acmag] = 0"]
    return "\n".join(parts + [".control"] + ctl + [".endc", ".end"]) + "\n"


def margins(code: int, step: int = 0, places=tuple(PLACES)) -> dict[str, tuple[float, float]]:
    d = spicerun.workdir()
    files = [f"{m}_{fig}_{k}.txt" for fig in places for m in ("dm", "cm") for k in ("v", "i")]
    spicerun.run(f"loops_c{code}_g{step}", loop_deck(code, step, places), files)
    out = {}
    for fig in places:
        for m, inj in (("dm", 1.0), ("cm", 1.0)):
            v = meas.read_wrdata(d / f"{m}_{fig}_v.txt")
            i = meas.read_wrdata(d / f"{m}_{fig}_i.txt")
            f = np.real(v["frequency"])
            t = meas.loop_gain(v["vx"], v["vy"], i["iv"], inj)
            pm, fu = meas.phase_margin(f, t)
            out[f"{m}_{fig}"] = (pm, fu)
    return out


def buffer_deck() -> str:
    netlist = pathlib.Path(spicerun.env("SIGNOFF_NETLIST")).read_text()
    return "\n".join([
        "* CULMEN stability bench: pad buffers, 50 mV step through the mux into 20 pF",
        spicerun.header(), netlist,
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref 10u",
        "Rref vdd iref 10meg",
        "XB vdd 0 iref ibg1 ibg2 ibg3 ibg4 ib1 ib2 ib3 ib4 ibuf1 ibuf2 ibg5 culmen_bias",
        "* the OTAs' bias pins, loaded as an OTA would (diode-connected NMOS)",
        *[f"XL{n} {n} {n} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58"
          for n in ("ibg1", "ibg2", "ibg3", "ibg4", "ibg5", "ib1", "ib2", "ib3", "ib4")],
        "* biquad 2's outputs: 0.9 V CM sources, +-25 mV step (50 mV differential) at 2 us",
        "Vap ap 0 0.9",
        "Van an 0 0.9",
        "Vbp bp0 0 pwl(0 0.9 2u 0.9 2.001u 0.925)",
        "Vbn bn0 0 pwl(0 0.9 2u 0.9 2.001u 0.875)",
        "Rbp bp0 bp 200",
        "Rbn bn0 bn 200",
        "Vsel sel0 0 {vdd}",
        "Rsel sel0 tsel 1k",
        "Ven en0 0 {vdd}",
        "Ren en0 ten 1k",
        "XM vdd 0 ap an bp bn tmp tmn tsel ten culmen_tmux",
        "XBP vdd 0 tmp tpp ibuf1 ten culmen_fvf",
        "XBN vdd 0 tmn tpn ibuf2 ten culmen_fvf",
        "Cpp tpp 0 20p",
        "Cpn tpn 0 20p",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "tran 0.1n 4u 0 0.1n",
        "let vp = v(tpp)", "let vn = v(tpn)",
        "wrdata buffer.txt vp vn",
        ".endc", ".end"]) + "\n"


def main() -> int:
    figs = {}
    try:
        res = {c: margins(c) for c in (0, 15)}
        for fig in PLACES:
            figs[f"pm_{fig}_deg"] = min(res[c][f"dm_{fig}"][0] for c in res)
        figs["pm_cm_deg"] = min(res[c][f"cm_{fig}"][0] for c in res for fig in PLACES)
        for c in res:
            for key, (pm, fu) in sorted(res[c].items()):
                figs[f"{key}_c{c}_deg"] = pm
                figs[f"{key}_c{c}_fu_mhz"] = fu / 1e6
        # biquad 1 at the 18 dB step: its first OTA's feedback factor falls with the
        # input conductance, and the sections leave less of C1
        res18 = {c: margins(c, 3, GAIN_PLACES) for c in (0, 15)}
        for fig in GAIN_PLACES:
            figs[f"pm_{fig}_18db_deg"] = min(res18[c][f"dm_{fig}"][0] for c in res18)
            figs[f"pm_cm_{fig}_18db_deg"] = min(res18[c][f"cm_{fig}"][0] for c in res18)
            for c in res18:
                figs[f"dm_{fig}_18db_c{c}_fu_mhz"] = res18[c][f"dm_{fig}"][1] / 1e6
        spicerun.run("buffer", buffer_deck(), ["buffer.txt"])
        b = meas.read_wrdata(spicerun.workdir() / "buffer.txt")
        figs["buf_overshoot_pct"] = max(meas.overshoot_pct(b["time"], b["vp"], 2e-6),
                                        meas.overshoot_pct(b["time"], b["vn"], 2e-6))
        figs["op_fallbacks"] = len(spicerun.FALLBACKS)
    except (meas.MeasureError, spicerun.SpiceError, OSError, ValueError, KeyError) as e:
        print(f"stability: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    if meas.emit("stability", figs):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
