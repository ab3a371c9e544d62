#!/usr/bin/env python3
"""CULMEN bench `model`: the Verilog-A model of the filter against its transistors.

At the run's corner we find the held code with the production search (bench filter), fit
each OTA in place at that code (bench integ), read the kit's unit elements (units.sp),
the OTA's open-loop DC transfer (its saturation) and its input noise (ota.sp's set-up),
then run the transistor filter and the model (model/culmen_amp.va in a netlist made from
the cells) at that code and print both sets of figures.  Biquad 2 of the transistor
filter is its extracted layout where signoff lists it; the fitted amplifiers and the
model's R and C are the schematics'.

With --sweep it prints the model's cutoff and ripple at every code (make trim-sweep), with
--long the 1 ms THD records and the blocker (make thd-long), and with --netlist FILE it
writes the model's netlist alone.
"""
from __future__ import annotations

import math
import pathlib
import re
import shutil
import subprocess
import sys
import time

import numpy as np

import filter as filt
import integ
import meas
import spicerun

sys.path.insert(0, str(spicerun.ROOT / "design"))
import predistort  # noqa: E402

VA = spicerun.ROOT / "model" / "culmen_amp.va"
PLACE_OF = {("bq1", "X1"): "bq1a", ("bq1", "X2"): "bq1b",
            ("bq2", "X1"): "bq2a", ("bq2", "X2"): "bq2b"}
TONE_HZ = 200e3
TONE_PEAK = 0.386          # differential input peak, as bench thd
# A 10 ns step moved the transistors' THD by at most 0.004 dB against 5 ns at the three
# corners. THD is read over four periods from 10 us, as bench thd.
THD_STEP = 10e-9
THD_START_S = 10e-6
TOP_STEP = 3               # 18.06 dB
MODEL_NETS = {"m1p", "m1n", "voutp", "voutn"}


class NetlistError(ValueError):
    """A cell line the model's netlist does not know."""


# ---------------------------------------------------------------------------
# The model's netlist, made from the cells

def _param(tok: list[str], name: str, default: float | None = None) -> float:
    for t in tok:
        if t.lower().startswith(name + "="):
            return float(t.split("=", 1)[1])
    if default is not None:
        return default
    raise NetlistError(f"no {name}= in: {' '.join(tok)}")


def _mim(w: str, l: str) -> str:
    return f"(ca*{w}*{l} + cp*2*({w}+{l}))"


SWITCH_W_UM = 16.0
SWITCH_OFF_OHM = 1e12
LOGIC_NET = re.compile(r"(vdd|vss|g[01]|e[1-3]b?|xd\d+)")


def switch_model(name: str, nets: list[str], tok: list[str]) -> str:
    """A native gain switch as a resistor: the unit switch's Ron scaled by 16/w and 1/m
    while its gate is on at the step gstep, 1 TOhm while it is off."""
    ron = f"gsw_ron*{SWITCH_W_UM / (_param(tok, 'w') * _param(tok, 'm', 1.0)):.6g}"
    gate = nets[1]
    on = re.fullmatch(r"e([1-3])(b?)", gate)
    if gate == "vdd":
        value = ron
    elif on and on.group(2):
        value = f"gstep < {on.group(1)} ? {ron} : {SWITCH_OFF_OHM:g}"
    elif on:
        value = f"gstep >= {on.group(1)} ? {ron} : {SWITCH_OFF_OHM:g}"
    else:
        raise NetlistError(f"switch {name}: gate {gate} is not a gain line")
    return f"R{name} {nets[0]} {nets[2]} {{{value}}}"


PARK_ON_OHM = 20e3


def park_model(name: str, nets: list[str]) -> str:
    """A section's parking PMOS as a resistor: on (about its Ron at tt) while its gate line
    ekb is low, that is from step k up, 1 TOhm otherwise. It only defines the cut
    section's node, so its value does not enter the response."""
    on = re.fullmatch(r"e([1-3])b", nets[1])
    if not on:
        raise NetlistError(f"park switch {name}: gate {nets[1]} is not a section's gate line")
    return f"R{name} {nets[0]} {nets[2]} {{gstep >= {on.group(1)} ? {PARK_ON_OHM:g} : {SWITCH_OFF_OHM:g}}}"


BOOST_NET = re.compile(r"(ibg1|ibgb|ibgd|e2b?|vss)")


def is_boost(tok: list[str]) -> bool:
    """The first OTA's bias boost: its steering switches and the diode that takes the
    spare current below step 2. The model's amplifier card stands for the boost (bench
    model fits the first OTA again at the top step), so these are left out."""
    return (len(tok) > 5 and tok[5] == "sky130_fd_pr__nfet_01v8"
            and all(BOOST_NET.fullmatch(n) for n in tok[1:5])
            and any(n in ("ibgb", "ibgd") for n in tok[1:5]))


def is_logic(tok: list[str]) -> bool:
    """A 1.8 V gate of the gain decode: every pin on a logic net or a rail."""
    return (len(tok) > 5 and tok[5] in ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8")
            and all(LOGIC_NET.fullmatch(n) for n in tok[1:5]))


def biquad_model(bq: str, text: str) -> str:
    """One biquad of the model: the cell's OTAs as culmen_amp, its resistors and MIMs as
    ideal elements valued from the kit fits (r_end, r_per_um, ca, cp) and the trim code,
    its gain switches as resistors set by the step gstep."""
    out = []
    logic = 0
    boost = 0
    inside = False
    for ln in text.splitlines():
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".subckt":
            inside = True
            continue
        if head == ".ends":
            break
        if not inside:
            continue
        if tok[0].startswith("+"):
            raise NetlistError(f"{bq}: continued lines are not read: {ln}")
        nets = ["0" if n == "vss" else n for n in tok[1:]]
        if head[0] == "x" and tok[-1] in spicerun.OTA_CELLS:
            out.append(f"N{tok[0][1:]} {' '.join(nets[2:7])} amp_{PLACE_OF[(bq, tok[0])]}")
        elif head[0] == "x" and tok[4] == "sky130_fd_pr__res_high_po_1p41":
            out.append(f"R{tok[0][1:]} {nets[0]} {nets[1]} {{r_end + r_per_um*{_param(tok, 'l'):g}}}")
        elif head[0] == "x" and tok[3] == "sky130_fd_pr__cap_mim_m3_1":
            w, l = f"{_param(tok, 'w'):g}", f"{_param(tok, 'l'):g}"
            out.append(f"C{tok[0][1:]} {nets[0]} {nets[1]} {{{_mim(w, l)}}}")
        elif head[0] == "x" and tok[-3] == "culmen_trimbank":
            w, l = f"{_param(tok, 'wu'):g}", f"{_param(tok, 'lu'):g}"
            out.append(f"C{tok[0][1:]} {nets[0]} {nets[1]} {{code*{_mim(w, l)}}}")
        elif head[0] == "x" and len(tok) > 5 and tok[5] == "sky130_fd_pr__nfet_03v3_nvt":
            out.append(switch_model(tok[0][1:], nets, tok))
        elif head[0] == "x" and len(tok) > 5 and tok[5] == "sky130_fd_pr__pfet_01v8" \
                and re.fullmatch(r"[xX]P\w+_s\d", tok[0]):
            out.append(park_model(tok[0][1:], nets))
        elif head[0] == "x" and is_logic(tok):
            logic += 1
        elif head[0] == "x" and is_boost(tok):
            boost += 1
        elif head[0] == "c" and len(tok) == 4:
            out.append(" ".join([tok[0]] + nets[:2] + [tok[3]]))
        else:
            raise NetlistError(f"{bq}: line not modelled: {ln}")
    if sum(ln.startswith("N") for ln in out) != 2:
        raise NetlistError(f"{bq}: expected two OTAs")
    gain = any("gstep" in ln for ln in out)
    head = [f".subckt culmen_{bq}_model inp inn outp outn vcm code=7" + (" gstep=0" if gain else "")]
    if logic:
        # the decode is logic, so its outputs are gstep's comparisons in the switches
        head.append(f"* gain decode of the cell ({logic} devices) left out: the switches read gstep")
    if boost:
        head.append(f"* first OTA's bias boost ({boost} devices) left out: from step 2 up the deck "
                    "gives amp_bq1a the boosted fit")
    return "\n".join(head + out + [f".ends culmen_{bq}_model"])


def netlist(root: pathlib.Path = spicerun.ROOT) -> str:
    """The whole filter's model: both biquads and the wire loads between them."""
    parts = ["* CULMEN model netlist, generated by benches/model.py from cells/culmen_bq1.spice,\n"
             "* cells/culmen_bq2.spice and cells/culmen.spice: do not edit by hand\n"
             "* Needs .param r_end r_per_um ca cp gsw_ron and the models amp_bq1a, amp_bq1b,\n"
             "* amp_bq2a, amp_bq2b (culmen_amp, model/culmen_amp.va). gstep is the gain step, 0..3."]
    for bq in ("bq1", "bq2"):
        parts.append(biquad_model(bq, (root / "cells" / f"culmen_{bq}.spice").read_text()))
    top = [".subckt culmen_model vinp vinn voutp voutn vcm code1=7 code2=7 gstep=0",
           "XBQ1 vinp vinn m1p m1n vcm culmen_bq1_model code={code1} gstep={gstep}",
           "XBQ2 m1p m1n voutp voutn vcm culmen_bq2_model code={code2}"]
    for ln in (root / "cells" / "culmen.spice").read_text().splitlines():
        tok = ln.split()
        if tok and tok[0][0] in "cC" and tok[1] in MODEL_NETS:
            top.append(f"{tok[0]} {tok[1]} 0 {tok[3]}")
    top.append(".ends culmen_model")
    parts.append("\n".join(top))
    return "\n\n".join(parts) + "\n"


def amp_card(place: str, fit: dict, sat: dict, noise: dict) -> str:
    if not (fit["lo_uh"] >= 0 and fit["rdc_kohm"] * 1e3 > fit["ro_ohm"]):
        raise meas.MeasureError(f"{place}: output fit has no passive model (Lo {fit['lo_uh']:.3g} uH, "
                                f"Rdc {fit['rdc_kohm']:.3g} k, Ro {fit['ro_ohm']:.3g})")
    return (f".model amp_{place} culmen_amp gbp={fit['gbp_mhz'] * 1e6:.6g} "
            f"a0={10 ** (fit['a0_db'] / 20):.6g} fz={fit['fz_mhz'] * 1e6:.6g} "
            f"fp2={fit['fp2_mhz'] * 1e6:.6g} ro={fit['ro_ohm']:.6g} rdc={fit['rdc_kohm'] * 1e3:.6g} "
            f"lo={fit['lo_uh'] * 1e-6:.6g} cin={fit['cin_pf'] * 1e-12:.6g} "
            f"vsat={sat['vsat']:.6g} knee={sat['p']:.4g} sw={noise['sw']:.6g} "
            f"fcorner={noise['fcorner']:.6g} ef={noise['ef']:.4g}")


# ---------------------------------------------------------------------------
# Transistor runs

def units() -> dict[str, float]:
    text = (spicerun.ROOT / "benches" / "units.sp").read_text().splitlines()
    log = spicerun.run("units", "\n".join(["* CULMEN model bench: unit elements", spicerun.header(),
                                           *text[1:]]) + "\n", [])
    got = {}
    for name in ("r10_ohm", "r40_ohm", "c10x10_pf", "c30x30_pf", "gsw_ron_ohm"):
        m = re.search(rf"^{name} = (\S+)", log, re.M)
        if not m:
            raise meas.MeasureError(f"units: no {name} in the log")
        got[name] = float(m.group(1))
    kit = meas.unit_fits(got["r10_ohm"], got["r40_ohm"], got["c10x10_pf"] * 1e-12,
                         got["c30x30_pf"] * 1e-12)
    if not 0 < got["gsw_ron_ohm"] < 1e4:
        raise meas.MeasureError(f"units: switch Ron {got['gsw_ron_ohm']:g} Ohm")
    kit["gsw_ron"] = got["gsw_ron_ohm"]
    return kit


def _ota_setup(code: int) -> list[str]:
    """benches/ota.sp's circuit without its control part, the trim word at code."""
    lines = (spicerun.ROOT / "benches" / "ota.sp").read_text().splitlines()[1:]
    lines = lines[:next(i for i, ln in enumerate(lines) if ln.lower().startswith(".control"))]
    out = []
    for ln in lines:
        tok = ln.split()
        if tok and re.fullmatch(r"Vt[0-3]", tok[0]):
            bit = (code >> int(tok[0][2])) & 1
            ln = f"{tok[0]} {tok[1]} 0 {{vdd*{bit}}}"
        out.append(ln)
    return out


DC_DROP = re.compile(r"^(Vip|Ein|Cbp|Cbn|Rfp|Rfn|R[1-6][pn]|Cint[pn]|Cadc[pn])\s")


def ota_transfer(code: int) -> dict[str, float]:
    """The OTA's open-loop DC transfer, unloaded, through its saturation: a coarse sweep
    finds the crossing (a mismatch sample's offset), a fine one around it is fitted."""
    setup = [ln for ln in _ota_setup(code) if not DC_DROP.match(ln)]
    drive = ["Vos vos 0 0", "Vd d 0 0",
             "Ep inp vg vsum 0 0.5", "En inn vg vsum 0 -0.5", "Esum vsum 0 poly(2) d 0 vos 0 0 1 1"]
    ctl = [".options reltol=1e-5 vntol=1e-9",
           ".control", "set wr_singlescale", "set wr_vecnames",
           "dc Vd -20m 20m 200u",
           "let vod = v(outp) - v(outn)",
           "meas dc cross find v(d) when vod=0 cross=1",
           "alter Vos dc = $&cross",
           "dc Vd -300u 300u 2u",
           "let vod = v(outp) - v(outn)",
           "let vid = v(inp) - v(inn)",
           "wrdata otadc.txt vid vod",
           ".endc", ".end"]
    spicerun.run("otadc", "\n".join(["* CULMEN model bench: OTA DC transfer", spicerun.header(),
                                     spicerun.cells(), *setup, *drive, *ctl]) + "\n", ["otadc.txt"])
    w = meas.read_wrdata(spicerun.workdir() / "otadc.txt")
    return meas.fit_saturation(w["vid"], w["vod"])


def ota_noise(code: int) -> dict[str, float]:
    """White level (V^2/Hz, differential input), flicker corner and slope of the OTA in
    ota.sp's set-up.  Vip is set to 1 V AC so that the input it refers to is half the
    differential one."""
    setup = []
    for ln in _ota_setup(code):
        if ln.startswith("Vip "):
            ln = "Vip acp vg dc 0 ac 1"
        setup.append(ln)
    ctl = [".control", "set wr_singlescale", "set wr_vecnames",
           "noise v(outp,outn) Vip dec 20 100 10meg",
           "setplot noise1",
           "wrdata otanoise.txt inoise_spectrum",
           ".endc", ".end"]
    spicerun.run("otanoise", "\n".join(["* CULMEN model bench: OTA input noise", spicerun.header(),
                                        spicerun.cells(), *setup, *ctl]) + "\n", ["otanoise.txt"])
    w = meas.read_wrdata(spicerun.workdir() / "otanoise.txt")
    return meas.fit_flicker(np.real(w["frequency"]), 2 * np.real(w["inoise_spectrum"]))


def thd_of(w: dict[str, np.ndarray], periods: int = 4) -> float:
    return meas.thd_dbc(w["time"], w["vo"], TONE_HZ, THD_START_S, periods, 7)


def trans_ac(code: int) -> dict[int, dict[str, float]]:
    """The transistor filter's response (test path off) at the 0 dB step with its noise,
    and at the top step, in one run at the run's supply and temperature."""
    def ac(tag: str) -> list[str]:
        return ["ac dec 100 1k 20meg", "let vo = v(voutp) - v(voutn)",
                "let vi = v(vinp) - v(vinn)", f"wrdata {tag}.txt vo vi"]

    an = [*ac("trans_ac"),
          "noise v(voutp,voutn) vd dec 50 1k 20meg", "setplot noise1",
          "wrdata trans_noise.txt inoise_spectrum",
          f"alterparam gstep = {TOP_STEP}", "reset", *ac("trans_top_ac")]
    text = filt.deck(f"response at code {code}, steps 0 and {TOP_STEP}",
                     f".param code1={code} code2={code} tsel=1 ten=0\nVd d 0 dc 0 ac 1",
                     "\n".join(an))
    spicerun.run("trans", text, ["trans_ac.txt", "trans_noise.txt", "trans_top_ac.txt"])
    d = spicerun.workdir()
    out = {}
    for step, tag in ((0, "trans_ac"), (TOP_STEP, "trans_top_ac")):
        w = meas.read_wrdata(d / f"{tag}.txt")
        out[step] = meas.lowpass_figures(np.real(w["frequency"]), w["vo"] / w["vi"])
    nz = meas.read_wrdata(d / "trans_noise.txt")
    out[0]["noise"] = meas.integrated_noise(np.real(nz["frequency"]),
                                            np.real(nz["inoise_spectrum"]), 10e3, 1e6)
    return out


def trans_tran(tag: str, code: int, sources: list[str], stop: float = 30e-6,
               step: float = 5e-9, timeout: int = 1500) -> dict[str, np.ndarray]:
    """The transistor filter with bench thd's settings (buffers on, tsel = 1)."""
    text = "\n".join([
        "* CULMEN model bench: transistor transient", spicerun.header(), spicerun.cells(),
        f".param code1={code} code2={code} tsel=1 ten=1", spicerun.environment(),
        *tran_lines(tag, sources, stop, step), ".end"]) + "\n"
    spicerun.run(tag, text, [f"{tag}.txt"], timeout=timeout)
    return meas.read_wrdata(spicerun.workdir() / f"{tag}.txt")


# ---------------------------------------------------------------------------
# Model runs

def compile_model(d: pathlib.Path) -> pathlib.Path:
    if shutil.which("openvaf") is None:
        raise spicerun.SpiceError("openvaf is not installed")
    osdi = d / "culmen_amp.osdi"
    osdi.unlink(missing_ok=True)
    p = subprocess.run(["openvaf", str(VA), "-o", str(osdi)], capture_output=True, text=True)
    if p.returncode != 0 or not osdi.is_file():
        raise spicerun.SpiceError(f"openvaf failed: {p.stdout}{p.stderr}")
    return osdi


def model_deck(title: str, code: int, cards: list[str], kit: dict, body: list[str],
               gstep: int = 0) -> str:
    return "\n".join([
        f"* CULMEN model bench: {title}",
        *re.findall(r"(?m)^\.temp\s.*$", spicerun.header()),
        f".param r_end={kit['r_end']:.6g} r_per_um={kit['r_per_um']:.6g} "
        f"ca={kit['ca']:.6g} cp={kit['cp']:.6g} gsw_ron={kit['gsw_ron']:.6g}",
        *cards,
        ".include culmen_model.spice",
        "Vcmr vcm 0 0.9",
        "Einp einp vcm d 0 0.5",
        "Einn einn vcm d 0 -0.5",
        "Rsp einp vinp 100",
        "Rsn einn vinn 100",
        "Cadcp voutp 0 2p",
        "Cadcn voutn 0 2p",
        f"XDUT vinp vinn voutp voutn vcm culmen_model code1={code} code2={code} gstep={gstep}",
        *body, ".end"]) + "\n"


def model_setup() -> pathlib.Path:
    d = spicerun.workdir()
    osdi = compile_model(d)
    (d / "culmen_model.spice").write_text(netlist())
    return osdi


def model_ac(tag: str, code: int, cards: list[str], kit: dict, osdi: pathlib.Path,
             noise: bool = True, gstep: int = 0) -> dict[str, float]:
    an = ["Vd d 0 dc 0 ac 1", ".control", f"pre_osdi {osdi}", "set wr_singlescale", "set wr_vecnames",
          "ac dec 100 1k 20meg", "let vo = v(voutp) - v(voutn)", "let vi = v(vinp) - v(vinn)",
          f"wrdata {tag}_ac.txt vo vi"]
    outs = [f"{tag}_ac.txt"]
    if noise:
        an += ["noise v(voutp,voutn) vd dec 50 1k 20meg", "setplot noise1",
               f"wrdata {tag}_noise.txt inoise_spectrum"]
        outs.append(f"{tag}_noise.txt")
    spicerun.run(tag, model_deck(f"AC at code {code}, gain step {gstep}", code, cards, kit,
                                 an + [".endc"], gstep), outs)
    d = spicerun.workdir()
    w = meas.read_wrdata(d / f"{tag}_ac.txt")
    out = meas.lowpass_figures(np.real(w["frequency"]), w["vo"] / w["vi"])
    if noise:
        nz = meas.read_wrdata(d / f"{tag}_noise.txt")
        out["noise"] = meas.integrated_noise(np.real(nz["frequency"]),
                                             np.real(nz["inoise_spectrum"]), 10e3, 1e6)
    return out


def tran_lines(tag: str, sources: list[str], stop: float, step: float, osdi=None) -> list[str]:
    return [*sources, ".options reltol=1e-4", ".control", *([f"pre_osdi {osdi}"] if osdi else []),
            "set wr_singlescale", "set wr_vecnames", f"tran {step:g} {stop:g} 0 {step:g}",
            "let vo = v(voutp) - v(voutn)", f"wrdata {tag}.txt vo", ".endc"]


def model_tran(tag: str, code: int, cards: list[str], kit: dict, osdi: pathlib.Path,
               sources: list[str], stop: float = 30e-6, step: float = 5e-9) -> dict[str, np.ndarray]:
    spicerun.run(tag, model_deck("transient", code, cards, kit,
                                 tran_lines(tag, sources, stop, step, osdi)), [f"{tag}.txt"])
    return meas.read_wrdata(spicerun.workdir() / f"{tag}.txt")


def drive(peak: float, freq: float, node: str = "0") -> list[str]:
    return [f"Vd d {node} dc 0 sin(0 {peak:g} {freq:g} 0 0 0)"]


# ---------------------------------------------------------------------------

def alpha_error_pct(place: str, fit: dict, kit: dict, code: int) -> float:
    """In-place alpha against its design: 2 pi GBP R21 C(code) over the solver's GBP,
    R21 and C_nom (tt fits, code 7), in %."""
    bq = place[:3]
    el = predistort.biquad_values(bq)
    n, l_um = predistort.resistor_length(el["r21"])
    side_f = predistort.mim_side(el["c_fixed"])
    side_u = predistort.mim_side(el["c_unit"])

    def rc(k: dict, c: int) -> float:
        r = n * (k["r_end"] + k["r_per_um"] * l_um)
        cap = lambda s: k["ca"] * s * s + k["cp"] * 4 * s  # noqa: E731
        return r * (cap(side_f) + c * cap(side_u))

    tt = {"r_end": predistort.R_END, "r_per_um": predistort.R_PER_UM, "ca": predistort.CA,
          "cp": predistort.CP}
    design = predistort.AMPS[place]["gbp_hz"] * rc(tt, predistort.CODE_NOM)
    return 100 * (fit["gbp_mhz"] * 1e6 * rc(kit, code) / design - 1)


def fit_places(code: int) -> dict[str, dict]:
    """Every OTA fitted in place at the 0 dB step, and biquad 1's first OTA again at the top
    step (key bq1a_top), where its bias boost has raised its GBP."""
    spicerun.run("integ", integ.deck(code), [f"{t}_{p}.txt" for p in integ.PLACES
                                             for t in ("drive", f"inj{p}")]
                 + [f"drive{TOP_STEP}_bq1a.txt", f"inj{TOP_STEP}bq1a_bq1a.txt"])
    d = spicerun.workdir()
    # Fitted from the filter's band up. Below it the output's first pole parts from the
    # gain's at ss_cold (6% in |Zo| at 3 kHz), and at code 0 a doublet near 1 kHz would
    # take 1.8% off the gain in the band.
    fits = {p: integ.fit_place(integ.place_data(d, p), from_hz=10e3) for p in integ.PLACES}
    fits["bq1a_top"] = integ.fit_place(integ.place_data(d, "bq1a", TOP_STEP), from_hz=10e3)
    return fits


def bench() -> dict[str, float]:
    code, _ = filt.search()
    kit = units()
    fits = fit_places(code)
    dc = ota_transfer(code)
    noise = ota_noise(code)
    trans_steps = trans_ac(code)
    trans, trans_top = trans_steps[0], trans_steps[TOP_STEP]
    thd_trans = thd_of(trans_tran("tthd", code, drive(TONE_PEAK, TONE_HZ), step=THD_STEP))
    cards = [amp_card(p, fits[p], dc, noise) for p in integ.PLACES]
    osdi = model_setup()
    model = model_ac("mac", code, cards, kit, osdi)
    cards_top = [amp_card("bq1a", fits["bq1a_top"], dc, noise)] + cards[1:]
    model_top = model_ac("mac18", code, cards_top, kit, osdi, noise=False, gstep=TOP_STEP)
    thd_model = thd_of(model_tran("mthd", code, cards, kit, osdi, drive(TONE_PEAK, TONE_HZ),
                                  step=THD_STEP))
    figs = {
        "code": code,
        "fc_err_pct": 100 * abs(model["fc"] / trans["fc"] - 1),
        "fc_model_mhz": model["fc"] / 1e6,
        "fc_trans_mhz": trans["fc"] / 1e6,
        "fc18_err_pct": 100 * abs(model_top["fc"] / trans_top["fc"] - 1),
        "fc18_model_mhz": model_top["fc"] / 1e6,
        "fc18_trans_mhz": trans_top["fc"] / 1e6,
        "bq1a_top_gbp_mhz": fits["bq1a_top"]["gbp_mhz"],
        "gain18_model_db": model_top["dc_db"] - model["dc_db"],
        "gain18_trans_db": trans_top["dc_db"] - trans["dc_db"],
        "ripple_model_db": model["ripple_db"],
        "ripple_trans_db": trans["ripple_db"],
        "noise_model_uvrms": model["noise"] * 1e6,
        "noise_trans_uvrms": trans["noise"] * 1e6,
        "thd_model_dbc": thd_model,
        "thd_trans_dbc": thd_trans,
    }
    figs.update(alpha_figures(fits, kit, code))
    figs.update({
        "vsat_v": dc["vsat"], "knee": dc["p"], "ota_a0_dc_db": 20 * math.log10(dc["a0"]),
        "ota_vos_uv": dc["vos"] * 1e6, "vn_white_nv": math.sqrt(noise["sw"]) * 1e9,
        "vn_corner_khz": noise["fcorner"] / 1e3, "vn_flicker_slope": noise["ef"],
        "r_end_ohm": kit["r_end"], "r_per_um_ohm": kit["r_per_um"],
        "ca_ff_um2": kit["ca"] * 1e15, "cp_ff_um": kit["cp"] * 1e15,
    })
    return figs


def alpha_figures(fits: dict, kit: dict, code: int) -> dict[str, float]:
    """Each OTA's in-place alpha error, the worst in magnitude, and its fitted figures."""
    alpha = {p: alpha_error_pct(p, fits[p], kit, code) for p in integ.PLACES}
    figs = {"alpha_err_worst_pct": max(abs(a) for a in alpha.values())}
    for p in integ.PLACES:
        figs[f"{p}_alpha_err_pct"] = alpha[p]
        for key, val in fits[p].items():
            figs[f"{p}_{key}"] = float(val)
    return figs


def alpha_bench() -> dict[str, float]:
    """The in-place alpha of every OTA alone (bench alpha): the searched code, the unit
    elements and the fits, without the model's own runs."""
    code, _ = filt.search()
    return {"code": code, **alpha_figures(fit_places(code), units(), code)}


def sweep() -> dict[str, float]:
    """Cutoff and ripple of the model at every code, each code with its amplifiers fitted
    in place at that code (the Miller banks follow the word); saturation and noise do
    not bear on them and are taken at C_nom."""
    kit = units()
    dc = ota_transfer(predistort.CODE_NOM)
    noise = ota_noise(predistort.CODE_NOM)
    osdi = model_setup()
    figs = {"unfitted_codes": 0}
    for code in range(16):
        # A code whose amplifiers do not fit is recorded as such (ff_hot, codes 0 to 3: GBP
        # above the fit band leaves the second pole unidentified), not left out unseen.
        try:
            fits = fit_places(code)
        except meas.MeasureError as e:
            print(f"# code {code}: {e}")
            figs["unfitted_codes"] += 1
            figs[f"unfitted_c{code}"] = 1
            continue
        cards = [amp_card(p, fits[p], dc, noise) for p in integ.PLACES]
        r = model_ac(f"mac{code}", code, cards, kit, osdi, noise=False)
        figs[f"fc_c{code}_mhz"] = r["fc"] / 1e6
        figs[f"ripple_c{code}_db"] = r["ripple_db"]
    return figs


LONG_START = 40e-6
LONG_PERIODS = 200                 # 1 ms of the 200 kHz tone
BLOCKER_HZ = 5e6
BLOCKER_DB = 30.0


def long_records() -> dict[str, float]:
    """At the held code: THD of a coherent 1 ms record on the model and on the
    transistors (and the ratio of their run times), and a 5 MHz blocker 30 dB above a
    200 kHz wanted tone on the model."""
    code, _ = filt.search()
    kit = units()
    fits = fit_places(code)
    dc = ota_transfer(code)
    noise = ota_noise(code)
    cards = [amp_card(p, fits[p], dc, noise) for p in integ.PLACES]
    osdi = model_setup()
    stop = LONG_START + LONG_PERIODS / TONE_HZ
    tone = drive(TONE_PEAK, TONE_HZ)
    figs = {"code": code, "record_ms": (stop - LONG_START) * 1e3}

    # blocker: the wanted tone 30 dB under the full-scale tone, the blocker at full scale
    wanted = TONE_PEAK * 10 ** (-BLOCKER_DB / 20)
    order = int(round(2 * BLOCKER_HZ / TONE_HZ)) + 1
    alone = model_tran("mwanted", code, cards, kit, osdi, drive(wanted, TONE_HZ), stop, 1e-9)
    a0 = meas.tone(alone["time"], alone["vo"], TONE_HZ, LONG_START, LONG_PERIODS, 1)[0]
    both = model_tran("mblock", code, cards, kit, osdi,
                      drive(wanted, TONE_HZ, "db")
                      + [f"Vb db 0 dc 0 sin(0 {TONE_PEAK:g} {BLOCKER_HZ:g} 0 0 0)"], stop, 1e-9)
    amps = meas.tone(both["time"], both["vo"], TONE_HZ, LONG_START, LONG_PERIODS, order)
    figs["wanted_gain_change_db"] = 20 * math.log10(amps[0] / a0)
    k = int(round(BLOCKER_HZ / TONE_HZ))
    for name, h in (("im2_low", k - 1), ("im2_high", k + 1), ("im3_low", k - 2),
                    ("im3_high", k + 2), ("im3_far_low", 2 * k - 1), ("im3_far_high", 2 * k + 1)):
        figs[f"{name}_dbc"] = 20 * math.log10(amps[h - 1] / amps[0])
    figs["blocker_out_dbc"] = 20 * math.log10(amps[k - 1] / amps[0])

    start = time.perf_counter()
    w = model_tran("mlong", code, cards, kit, osdi, tone, stop)
    figs["model_run_s"] = time.perf_counter() - start
    figs["thd_model_dbc"] = thd_of(w, LONG_PERIODS)
    start = time.perf_counter()
    # 1322 s on an idle machine before the parked banks; 2400 s did not suffice beside
    # other runs with them. The bench's 75 minutes bound the rest.
    w = trans_tran("tlong", code, tone, stop, timeout=3600)
    figs["trans_run_s"] = time.perf_counter() - start
    figs["thd_trans_dbc"] = thd_of(w, LONG_PERIODS)
    figs["speed_ratio"] = figs["trans_run_s"] / figs["model_run_s"]
    return figs


MODES = {"": ("model", bench), "--alpha": ("alpha", alpha_bench), "--sweep": ("model_sweep", sweep), "--long": ("model_long", long_records)}


def main(argv: list[str]) -> int:
    if len(argv) == 2 and argv[0] == "--netlist":
        pathlib.Path(argv[1]).write_text(netlist())
        return 0
    if len(argv) > 1 or (argv and argv[0] not in MODES):
        print("usage: model.py [--alpha | --sweep | --long | --netlist FILE]", file=sys.stderr)
        return 2
    name, run = MODES[argv[0] if argv else ""]
    try:
        figs = run()
    except (meas.MeasureError, spicerun.SpiceError, NetlistError, OSError, ValueError,
            KeyError, StopIteration) as e:
        print(f"{name}: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    figs["op_fallbacks"] = len(spicerun.FALLBACKS)
    return 1 if meas.emit(name, figs) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
