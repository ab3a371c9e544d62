#!/usr/bin/env python3
"""CULMEN sensitivity run: which transistors set the output offset and its shift between
the gain steps, and (--ac) which elements set the biquads' Q and the ripple.

The kit draws a MOSFET's mismatch as a threshold shift alone (delvto, sigma
sw_mm_vth0 / sqrt(W L) from models_global.spice), and at DC a threshold shift d is a
source of -d in series with the gate. We put a 0 V source in series with the gate of
every transistor of the four OTAs, take the filter's operating point as bench offset does
(code 8, input at vcm) at steps 00 and 11, and move each source by 1 mV in turn. The
output's change per mV times the device's sigma is its part of the offset, and the
groups' variances add. Resistors, capacitors and switches carry no DC current here and
are left out. With `table RUN OUT` the script writes the run's table as markdown.
"""
from __future__ import annotations

import csv
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import filter as filt
import meas
import spicerun

sys.path.insert(0, str(spicerun.ROOT / "design"))
import predistort  # noqa: E402

PLACES = {"bq1a": ("bq1", "X1"), "bq1b": ("bq1", "X2"),
          "bq2a": ("bq2", "X1"), "bq2b": ("bq2", "X2")}
INPUTS = {"bq1a": ("xdut.xbq1.ap", "xdut.xbq1.an")}
GROUPS = {  # the OTA cells' devices by function
    "input pair": ("XM1", "XM2"),
    "cascodes": ("XMC1", "XMC2", "XMLS"),
    "injection sources": ("XMI1", "XMI2", "XMGI", "XMPI"),
    "first-stage loads": ("XM3A", "XM3B", "XM4A", "XM4B"),
    "second stage": ("XM5P", "XM5N", "XM6P", "XM6N"),
    "tail and bias": ("XMTAIL", "XMBG", "XMBI", "XMBP", "XMBN", "XMPN"),
    "keep-alive bleeds": ("XMBL1", "XMBL2", "XMBL0", "XMBLP"),
    "CMFB": ("XMF1", "XMF2", "XMF3", "XMF4", "XMF5", "XMF6", "XMFT", "XMR1", "XMR2", "XMRD"),
}
STEPS = {"00": (0, 0), "11": (1, 1)}
DELTA_V = 1e-3
SHOWN_PCT = 0.5   # groups under this share of every figure are summed in one table line
DEVICE_RE = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)\s+(.*)$")


def group_of(device: str) -> str:
    for name, members in GROUPS.items():
        if device in members:
            return name
    raise meas.MeasureError(f"OTA device {device} is in no group")


def keyed(rest: str) -> dict[str, str]:
    return dict(kv.split("=", 1) for kv in rest.split() if "=" in kv)


def devices(ota: str) -> list[tuple[str, str, float, float]]:
    """(name, model, W, L) of every transistor of an OTA cell's text."""
    out = []
    for ln in ota.splitlines():
        m = DEVICE_RE.match(ln)
        if not m or "fet" not in m.group(6):
            continue
        size = keyed(m.group(7))
        if "m" in size or "mult" in size:
            raise meas.MeasureError(f"{m.group(1)}: copies share one draw, size them apart")
        out.append((m.group(1), m.group(6), float(size["w"]), float(size["l"])))
    if not out:
        raise meas.MeasureError("the OTA cell holds no transistor")
    return out


def gated(ota: str) -> str:
    """An OTA cell with a 0 V source (Vdv_NAME) in series with every transistor's gate."""
    out = []
    for ln in ota.splitlines():
        m = DEVICE_RE.match(ln)
        if m and "fet" in m.group(6):
            name, gate = m.group(1), m.group(3)
            out.append(f"Vdv_{name} g_{name} {gate} dc 0")
            ln = " ".join([name, m.group(2), f"g_{name}", *m.group(4, 5, 6, 7)])
        out.append(ln)
    return "\n".join(out) + "\n"


def vth_sigmas(header: str, parts: list[tuple[str, str, float, float]]) -> dict[str, float]:
    """Each device's threshold sigma (V) from the kit's sw_mm_vth0 of its model."""
    paths = re.findall(r"^\.include\s+(\S*models_global\.spice)", header, re.M)
    if len(paths) != 1:
        raise meas.MeasureError("the header names no single models_global.spice")
    kit = meas.load_or_fail(pathlib.Path(paths[0]))
    factor = re.search(r"^\.param\s+mismatch_factor\s*=\s*(\S+)", header, re.M)
    if not factor:
        raise meas.MeasureError("the header sets no mismatch_factor")
    out = {}
    for name, model, w, l in parts:
        m = re.search(rf"sw_mm_vth0_{model}\s*=\s*([-+0-9.eE]+)", kit)
        if not m:
            raise meas.MeasureError(f"the kit gives no sw_mm_vth0 for {model}")
        out[name] = float(factor.group(1)) * float(m.group(1)) / (w * l) ** 0.5
    return out


def deck(place: str, names: list[str], netlist: str, vdd: float) -> str:
    probes = ["vo = v(voutp) - v(voutn)"]
    if place in INPUTS:
        probes.append(f"vi = v({INPUTS[place][0]}) - v({INPUTS[place][1]})")
    bq, inst = PLACES[place]
    sources = [(n, f"v.xdut.x{bq}.{inst.lower()}.vdv_{n.lower()}") for n in names]
    ctl = ["set wr_singlescale", "set wr_vecnames"]
    for step, (g1, g0) in STEPS.items():
        ctl += [f"alter Vg1 dc={vdd * g1:g}", f"alter Vg0 dc={vdd * g0:g}"]
        for tag, source in [("nominal", None)] + sources:
            if source:
                ctl.append(f"alter {source} dc={-DELTA_V:g}")
            ctl += ["op", *[f"let {p}" for p in probes],
                    f"wrdata {place}_{step}_{tag}.txt " + " ".join(p.split()[0] for p in probes)]
            if source:
                ctl.append(f"alter {source} dc=0")
    return "\n".join([f"* CULMEN sensitivity run, {place}: one gate source at a time",
                      spicerun.header(), netlist,
                      ".param code1=8 code2=8 tsel=1 ten=1", "Vd d 0 dc 0",
                      spicerun.environment(netlist), ".control", *ctl, ".endc", ".end"]) + "\n"


def read_rows(path: pathlib.Path) -> list[dict]:
    text = meas.load_or_fail(path)
    rows = []
    for rec in csv.DictReader(text.splitlines()):
        try:
            rows.append({k: v if k in ("place", "device", "group", "path", "kind") else float(v)
                         for k, v in rec.items() if v != ""})
        except (TypeError, ValueError):
            raise meas.MeasureError(f"{path}: unparsed line {rec!r}") from None
    if not rows:
        raise meas.MeasureError(f"{path} holds no rows")
    return rows


def summary(rows: list[dict]) -> dict:
    """Variances (mV^2) by place and group of the output offset at 00 and at 11, of the
    shift 11 - 00, and of biquad 1's first OTA's input offset; and the totals' sigmas."""
    figures = {"vo00": lambda r: r["vo00_gain"], "vo11": lambda r: r["vo11_gain"],
               "shift": lambda r: r["vo11_gain"] - r["vo00_gain"],
               "vos1": lambda r: r.get("vi00_gain")}
    parts: dict[tuple[str, str], dict[str, float]] = {}
    for r in rows:
        for key in ("vo00_gain", "vo11_gain", "sigma_mv"):
            if key not in r:
                raise meas.MeasureError(f"{r.get('place')} {r.get('device')} has no {key}")
        cell = parts.setdefault((r["place"], r["group"]), {k: 0.0 for k in figures})
        for key, pick in figures.items():
            gain = pick(r)
            if gain is not None:
                cell[key] += (gain * r["sigma_mv"]) ** 2
    totals = {f"sigma_{k}_mv": sum(c[k] for c in parts.values()) ** 0.5 for k in figures}
    if totals["sigma_vos1_mv"] == 0:
        raise meas.MeasureError("the rows hold no input offset of biquad 1's first OTA")
    return {"parts": parts, "totals": totals}


def table(run: pathlib.Path, out: pathlib.Path, command: str,
          samples: pathlib.Path | None = None, samples_run: str = "") -> None:
    found = sorted(run.rglob("sensitivity.csv"))
    if len(found) != 1:
        raise meas.MeasureError(f"{run} holds {len(found)} sensitivity.csv files, not one")
    s = summary(read_rows(found[0]))
    parts, totals = s["parts"], s["totals"]
    var = {k: totals[f"sigma_{k}_mv"] ** 2 for k in ("vo00", "vo11", "shift", "vos1")}
    lines = [
        "<!-- generated by benches/sensitivity.py table from the run below; do not edit -->",
        "# Mismatch sensitivity",
        "",
        f"Run: `{command}`, on the schematic (biquad 2 too). Each element's part is the "
        "change it makes when moved by its own sigma from the kit's mismatch model, and "
        "the parts' variances add. Shares are of the variance.",
        "",
        "## Offset at tt",
        "",
        "Code 8, input at vcm. A transistor's threshold shift is a source in series with "
        "its gate. Resistors, capacitors and switches carry no DC current here.",
        "",
        "| OTA | group | step 00 | step 11 | shift 11 - 00 | first OTA's input offset |",
        "|---|---|---|---|---|---|",
    ]
    share = {k: {f: 100 * c[f] / var[f] for f in var} for k, c in parts.items()}
    shown = sorted((k for k in share if max(share[k].values()) >= SHOWN_PCT),
                   key=lambda k: (-share[k]["shift"], -share[k]["vo00"]))
    rest = {f: sum(share[k][f] for k in share if k not in shown) for f in var}
    for place, group in shown:
        c = share[(place, group)]
        vos1 = f"{c['vos1']:.1f}%" if place == "bq1a" else ""
        lines.append(f"| {place} | {group} | {c['vo00']:.1f}% | {c['vo11']:.1f}% | "
                     f"{c['shift']:.1f}% | {vos1} |")
    lines.append(f"| all | {len(share) - len(shown)} other groups | {rest['vo00']:.1f}% | "
                 f"{rest['vo11']:.1f}% | {rest['shift']:.1f}% | {rest['vos1']:.1f}% |")
    lines += ["", "| sigma from the parts | mV |", "|---|---|",
              f"| output offset at step 00 | {totals['sigma_vo00_mv']:.3f} |",
              f"| output offset at step 11 | {totals['sigma_vo11_mv']:.3f} |",
              f"| shift 11 - 00 | {totals['sigma_shift_mv']:.3f} |",
              f"| biquad 1 first OTA, input offset | {totals['sigma_vos1_mv']:.3f} |", ""]
    for path in sorted(run.rglob("sensitivity_ac.csv")):
        lines += ac_table(path.parent.name, read_rows(path))
    if samples is not None:
        lines += ripple_samples_table(samples, samples_run)
    out.write_text("\n".join(lines))


# The ripple's rows over mismatch samples in signoff's spec/values.csv, by corner. A row
# with statistic "3sigma" is written there as its two bounds, mean - 3 sigma and mean + 3 sigma.
RIPPLE_ROWS = {"ripple_3sigma": "tt", "ripple_3sigma_ss_cold": "ss_cold"}
SAMPLES_RE = re.compile(r"^(\w+), 3sigma of (\d+) samples$")


def ripple_samples(values: pathlib.Path) -> dict[str, dict[str, float]]:
    """Mean, sigma and sample count of the ripple rows RIPPLE_ROWS, by corner."""
    text = meas.load_or_fail(values)
    bounds: dict[str, list[float]] = {}
    count: dict[str, int] = {}
    reader = csv.DictReader(text.splitlines())
    if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise meas.MeasureError(f"{values} is not a values table")
    for r in reader:
        corner = RIPPLE_ROWS.get(r["row"])
        if corner is None:
            continue
        m = SAMPLES_RE.match(r["where"] or "")
        if not m or m.group(1) != corner:
            raise meas.MeasureError(f"{values}: {r['row']} at {r['where']!r} is not a 3 sigma row at {corner}")
        try:
            bounds.setdefault(corner, []).append(float(r["value"]))
        except ValueError:
            raise meas.MeasureError(f"{values}: {r['row']} reads {r['value']!r}") from None
        count[corner] = int(m.group(2))
    out = {}
    for corner in RIPPLE_ROWS.values():
        b = bounds.get(corner, [])
        if len(b) != 2:
            raise meas.MeasureError(f"{values}: the ripple at {corner} has {len(b)} bounds, not two")
        lo, hi = min(b), max(b)
        out[corner] = {"samples": count[corner], "mean": (lo + hi) / 2, "sigma": (hi - lo) / 6}
    return out


def ripple_samples_table(values: pathlib.Path, source: str) -> list[str]:
    lines = ["## Ripple over mismatch samples", "",
             "The ripple is V-shaped in biquad 2's Q (doc/ripple_v.md), so the parts' "
             f"variances do not add up to its spread. Its samples instead, from {source}:", "",
             "| corner | samples | mean | sigma | mean + 3 sigma |",
             "|---|---|---|---|---|"]
    for corner, s in ripple_samples(values).items():
        lines.append(f"| {corner} | {s['samples']} | {s['mean']:.3f} dB | {s['sigma']:.3f} dB | "
                     f"{s['mean'] + 3 * s['sigma']:.3f} dB |")
    return lines + [""]


def ac_table(corner: str, rows: list[dict]) -> list[str]:
    s = ac_summary(rows)
    parts, totals = s["parts"], s["totals"]
    var = {k: totals[f"sigma_{k[2:]}"] ** 2 for k in AC_FIGURES}
    share = {k: {f: 100 * c[f] / var[f] for f in var} for k, c in parts.items()}
    shown = sorted((k for k in share if max(share[k].values()) >= SHOWN_PCT),
                   key=lambda k: -share[k]["d_q_bq2"])
    rest = {f: sum(share[k][f] for k in share if k not in shown) for f in var}
    lines = [f"## Q at {corner}", "",
             "At the held code, each element of the biquads and of the bias block in turn "
             "(transistors, resistors, MIM capacitors and bank units).", "",
             "| place | group | Q, biquad 2 | f0, biquad 2 | Q, biquad 1 |",
             "|---|---|---|---|---|"]
    for place, group in shown:
        c = share[(place, group)]
        lines.append(f"| {place} | {group} | {c['d_q_bq2']:.1f}% | {c['d_f0_bq2_hz']:.1f}% | "
                     f"{c['d_q_bq1']:.1f}% |")
    lines.append(f"| all | {len(share) - len(shown)} other groups | {rest['d_q_bq2']:.1f}% | "
                 f"{rest['d_f0_bq2_hz']:.1f}% | {rest['d_q_bq1']:.1f}% |")
    lines += ["", "| sigma from the parts | |", "|---|---|",
              f"| Q, biquad 2 | {totals['sigma_q_bq2']:.4f} |",
              f"| f0, biquad 2 | {totals['sigma_f0_bq2_hz'] / 1e3:.2f} kHz |",
              f"| Q, biquad 1 | {totals['sigma_q_bq1']:.4f} |", ""]
    return lines


# ---------------------------------------------------------------------------
# Q and ripple (--ac): every element of the biquads and of the bias block moved by its own
# sigma in turn, in an AC run at the corner's held code. Transistors take their threshold sigma on the gate
# sources above, resistors a series resistor of their sigma in ohms, MIM capacitors a
# parallel capacitor of theirs.

AC_CELLS = ("culmen_bq1", "culmen_bq2", *spicerun.OTA_CELLS, "culmen_trimbank", "culmen_bias")
BIAS_GROUPS = {  # culmen_bias's devices by function
    "bias: fixed mirror": ("XMN0", "XMN1", "XMP0", "XMPB1", "XMPB2", "XMPB3", "XMPB4", "XMPU1", "XMPU2"),
    "bias: constant-gm core": ("XMA", "XMB", "XMPA", "XMPC", "XRB1", "XRB2"),
    "bias: constant-gm outputs": ("XMPG1", "XMPG2", "XMPG3", "XMPG4", "XMPG5"),
    "bias: start-up": ("XMSP", "XMSS", "XMSI"),
}
AC_SWEEP = "ac dec 40 1k 6meg"
MIM_RE = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$")
RES_RE = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_high_po_1p41\s+(.*)$")
SUB_RE = re.compile(r"^(X\w+)\s+(.*?)\s(culmen_\w+)((?:\s+\w+=\S+)*)\s*$")
RES_W_UM = 1.41
# left out: the CMFB sense resistors (0p35) carry common mode alone
ROLES = [(r"^XCC[PN]$|^XTB[PN]$", "Miller capacitors"), (r"^XRZ[PN]$", "Miller zero resistors"),
         (r"^Xrin", "Rin"), (r"^Xrq", "RQ"), (r"^Xr12", "R12"), (r"^Xr21", "R21"),
         (r"^XC1|^XB1", "C1"), (r"^XC2|^XB2", "C2")]


def size(value: str, params: dict[str, float]) -> float:
    """A size written as a number or as {expression} of the instance's parameters."""
    text = value.strip("{}")
    for key, val in params.items():
        text = re.sub(rf"\b{key}\b", repr(val), text)
    if not re.fullmatch(r"[0-9.eE+\-*/() ,max]*", text):
        raise meas.MeasureError(f"size {value!r} not understood")
    return float(eval(text, {"__builtins__": {}}, {"max": max}))


def perturbable(text: str) -> str:
    """A cell's text with a parallel capacitor (Cdv_NAME) on every MIM and a series
    resistor (Rdv_NAME) on every 1.41 um poly resistor, both idle."""
    out = []
    for ln in text.splitlines():
        m, r = MIM_RE.match(ln), RES_RE.match(ln)
        if m:
            out.append(f"Cdv_{m.group(1)} {m.group(2)} {m.group(3)} 1e-21")
        elif r:
            name, a = r.group(1), r.group(2)
            out.append(f"Rdv_{name} {a} dv_{name} 1e-3")
            ln = " ".join([name, f"dv_{name}", *r.group(3, 4), "sky130_fd_pr__res_high_po_1p41",
                           r.group(5)])
        out.append(ln)
    return "\n".join(out) + "\n"


def role(name: str) -> str:
    for label, members in BIAS_GROUPS.items():
        if name in members:
            return label
    for pattern, label in ROLES:
        if re.search(pattern, name):
            return label
    raise meas.MeasureError(f"element {name} has no role")


def elements(texts: dict[str, str], header: str) -> list[dict]:
    """Every transistor of the OTAs and of culmen_bias, and every MIM and 1.41 um resistor
    of the biquads' trees, by instance path, with its place, group, kind and sigma (V, F or
    Ohm)."""
    kit = meas.load_or_fail(pathlib.Path(re.findall(r"^\.include\s+(\S*models_global\.spice)",
                                                     header, re.M)[0]))

    def kit_value(name: str) -> float:
        m = re.search(rf"{name}\s*=\s*([-+0-9.eE]+)", kit)
        if not m:
            raise meas.MeasureError(f"the kit gives no {name}")
        return float(m.group(1))

    mm_c = kit_value("sw_mm_cmim")
    mm_body = kit_value("sw_mm_sky130_fd_pr__res_high_po")
    mm_head = kit_value("sw_mm_sky130_fd_pr__res_generic_po_head")
    vth = {c: vth_sigmas(header, devices(texts[c])) for c in (*spicerun.OTA_CELLS, "culmen_bias")}
    out = []

    def walk(cell: str, path: str, params: dict[str, float], place: str, role_of: str | None):
        for ln in texts[cell].splitlines():
            m, r, x = MIM_RE.match(ln), RES_RE.match(ln), SUB_RE.match(ln)
            if m:
                sz = keyed(m.group(4))
                area = size(sz["w"], params) * size(sz["l"], params)
                out.append({"path": f"{path}.cdv_{m.group(1).lower()}", "place": place,
                            "group": role_of or role(m.group(1)), "kind": "c",
                            "sigma": predistort.CA * area * mm_c / area ** 0.5})
            elif r:
                l_um = size(keyed(r.group(5))["l"], params)
                body, head = predistort.R_PER_UM * l_um, predistort.R_END
                sigma = ((body * mm_body / (RES_W_UM * l_um) ** 0.5) ** 2
                         + (head * mm_head / RES_W_UM ** 0.5) ** 2) ** 0.5
                out.append({"path": f"{path}.rdv_{r.group(1).lower()}", "place": place,
                            "group": role_of or role(r.group(1)), "kind": "r", "sigma": sigma})
            elif x and x.group(3) in AC_CELLS:
                child, name = x.group(3), x.group(1)
                sub = {k: size(v, params) for k, v in keyed(x.group(4)).items()}
                if child in spicerun.OTA_CELLS:
                    walk(child, f"{path}.{name.lower()}", sub, f"{place}{'ab'[int(name[-1]) - 1]}", None)
                else:
                    walk(child, f"{path}.{name.lower()}", sub, place, role_of or role(name))
            elif cell in vth and DEVICE_RE.match(ln) and "fet" in DEVICE_RE.match(ln).group(6):
                dev = DEVICE_RE.match(ln).group(1)
                group = group_of(dev) if cell in spicerun.OTA_CELLS else role(dev)
                out.append({"path": f"{path}.vdv_{dev.lower()}", "place": place,
                            "group": group, "kind": "v", "sigma": -vth[cell][dev]})

    for bq in ("bq1", "bq2"):
        walk(f"culmen_{bq}", f"xdut.x{bq}", {}, bq, None)
    walk("culmen_bias", "xdut.xbias", {}, "bias", None)
    return out


def ac_deck(tag: str, items: list[dict], netlist: str, code: int) -> str:
    probes = ["vo = v(voutp) - v(voutn)", "vm = v(xdut.m1p) - v(xdut.m1n)",
              "vi = v(vinp) - v(vinn)"]
    ctl = ["set wr_singlescale", "set wr_vecnames"]
    idle = {"v": "dc=0", "r": "resistance=1e-3", "c": "capacitance=1e-21"}
    value = {"v": "dc={:.6g}", "r": "resistance={:.6g}", "c": "capacitance={:.6g}"}
    for k, item in [(-1, None)] + list(enumerate(items)):
        if item:
            ctl.append(f"alter {item['kind']}.{item['path']} {value[item['kind']].format(item['sigma'])}")
        ctl += [AC_SWEEP, *[f"let {p}" for p in probes],
                f"wrdata {tag}_{'nominal' if item is None else k}.txt vo vm vi",
                # every AC plot kept in memory took ngspice past 5 GB a batch
                "destroy all"]
        if item:
            ctl.append(f"alter {item['kind']}.{item['path']} {idle[item['kind']]}")
    return "\n".join([f"* CULMEN sensitivity run, {tag}: one element at a time at its sigma",
                      spicerun.header(), netlist,
                      f".param code1={code} code2={code} tsel=1 ten=0", "Vd d 0 dc 0 ac 1",
                      spicerun.environment(netlist), ".control", *ctl, ".endc", ".end"]) + "\n"


def ac_figures(w: dict) -> dict[str, float]:
    """Ripple of the filter and each biquad's f0 and Q from one AC record."""
    for key in ("frequency", "vo", "vm", "vi"):
        if key not in w:
            raise meas.MeasureError(f"the record has no {key}")
    f = np.real(w["frequency"])
    f01, q1 = meas.f0_q(f, w["vm"] / w["vi"])
    f02, q2 = meas.f0_q(f, w["vo"] / w["vm"])
    return {"ripple_db": meas.lowpass_figures(f, w["vo"] / w["vi"])["ripple_db"],
            "f0_bq1_hz": f01, "q_bq1": q1, "f0_bq2_hz": f02, "q_bq2": q2}


def main_ac() -> int:
    header = spicerun.header()
    netlist = pathlib.Path(spicerun.env("SIGNOFF_NETLIST")).read_text()
    if spicerun.is_flat(netlist, "culmen_bq2"):
        raise spicerun.SpiceError("biquad 2 comes extracted: run the sensitivity on the schematic")
    code, _ = filt.search()
    texts = {c: meas.load_or_fail(spicerun.ROOT / "cells" / f"{c}.spice") for c in AC_CELLS}
    leaves = (*spicerun.OTA_CELLS, "culmen_bias", "culmen_trimbank")
    for cell in leaves:
        while spicerun.defines(netlist, cell):     # the netlist may carry a cell twice
            netlist = spicerun.drop_subckt(netlist, cell)
    netlist += "".join(perturbable(texts[c] if c == "culmen_trimbank" else gated(texts[c]))
                       for c in leaves)
    netlist = spicerun.cells(netlist, provided=("culmen_bq1", "culmen_bq2"))
    netlist += "".join(perturbable(texts[c]) for c in ("culmen_bq1", "culmen_bq2"))
    items = elements(texts, header)
    batches = [items[i::AC_JOBS] for i in range(AC_JOBS)]
    with ThreadPoolExecutor(max_workers=AC_JOBS) as pool:
        jobs = [pool.submit(spicerun.run, f"acsens_{i}", ac_deck(f"ac{i}", batch, netlist, code),
                            [f"ac{i}_nominal.txt"]) for i, batch in enumerate(batches)]
        for job in jobs:
            job.result()
    d = spicerun.workdir()
    base = ac_figures(meas.read_wrdata(d / "ac0_nominal.txt"))
    rows = []
    for i, batch in enumerate(batches):
        for k, item in enumerate(batch):
            fig = ac_figures(meas.read_wrdata(d / f"ac{i}_{k}.txt"))
            rows.append({"path": item["path"], "place": item["place"], "group": item["group"],
                         "kind": item["kind"], "sigma": abs(item["sigma"]),
                         **{f"d_{key}": fig[key] - base[key] for key in base}})
    with open(d / "sensitivity_ac.csv", "w", newline="") as f:
        out = csv.DictWriter(f, fieldnames=list(rows[0]))
        out.writeheader()
        out.writerows(rows)
    print(f"code = {code}")
    for key, value in base.items():
        print(f"{key} = {value:.6g}")
    for key, value in ac_summary(rows)["totals"].items():
        print(f"{key} = {value:.6g}")
    print(f"op_fallbacks = {len(spicerun.FALLBACKS)}")
    return 0


AC_JOBS = 4
AC_FIGURES = ("d_ripple_db", "d_q_bq2", "d_f0_bq2_hz", "d_q_bq1")


def ac_summary(rows: list[dict]) -> dict:
    """Variances by place and group of the ripple and of the biquads' Q and f0 (each row
    one element at +1 sigma), and the totals' sigmas."""
    parts: dict[tuple[str, str], dict[str, float]] = {}
    for r in rows:
        cell = parts.setdefault((r["place"], r["group"]), {k: 0.0 for k in AC_FIGURES})
        for key in AC_FIGURES:
            if key not in r:
                raise meas.MeasureError(f"{r.get('path')} has no {key}")
            cell[key] += r[key] ** 2
    totals = {f"sigma_{k[2:]}": sum(c[k] for c in parts.values()) ** 0.5 for k in AC_FIGURES}
    return {"parts": parts, "totals": totals}


def main() -> int:
    header = spicerun.header()
    netlist = pathlib.Path(spicerun.env("SIGNOFF_NETLIST")).read_text()
    if spicerun.is_flat(netlist, "culmen_bq2"):
        raise spicerun.SpiceError("biquad 2 comes extracted: run the sensitivity on the schematic")
    sigma, names = {}, {}
    for cell in spicerun.OTA_CELLS:
        text = meas.load_or_fail(spicerun.ROOT / "cells" / f"{cell}.spice")
        parts = devices(text)
        sigma[cell] = vth_sigmas(header, parts)
        names[cell] = [p[0] for p in parts]
        while spicerun.defines(netlist, cell):
            netlist = spicerun.drop_subckt(netlist, cell)
        netlist += gated(text)
    netlist = spicerun.cells(netlist)
    vdd = float(spicerun.env("SIGNOFF_VDD"))
    cell_of = {place: spicerun.ota_of(*PLACES[place]) for place in PLACES}
    with ThreadPoolExecutor(max_workers=len(PLACES)) as pool:
        jobs = [pool.submit(spicerun.run, f"sens_{place}",
                            deck(place, names[cell_of[place]], netlist, vdd),
                            [f"{place}_{s}_nominal.txt" for s in STEPS])
                for place in PLACES]
        for job in jobs:
            job.result()
    d = spicerun.workdir()
    rows = []
    for place in PLACES:
        base = {s: meas.read_wrdata(d / f"{place}_{s}_nominal.txt") for s in STEPS}
        for name in names[cell_of[place]]:
            row = {"place": place, "device": name, "group": group_of(name),
                   "sigma_mv": sigma[cell_of[place]][name] * 1e3}
            for s in STEPS:
                w = meas.read_wrdata(d / f"{place}_{s}_{name}.txt")
                row[f"vo{s}_gain"] = float(w["vo"][0] - base[s]["vo"][0]) / DELTA_V
                if "vi" in w:
                    row[f"vi{s}_gain"] = float(w["vi"][0] - base[s]["vi"][0]) / DELTA_V
            rows.append(row)
    keys = list(dict.fromkeys(k for r in rows for k in r))
    with open(d / "sensitivity.csv", "w", newline="") as f:
        out = csv.DictWriter(f, fieldnames=keys)
        out.writeheader()
        out.writerows(rows)
    for key, value in summary(rows)["totals"].items():
        print(f"{key} = {value:.6g}")
    print(f"op_fallbacks = {len(spicerun.FALLBACKS)}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["table"] and len(sys.argv) in (5, 7):
        extra = (pathlib.Path(sys.argv[5]), sys.argv[6]) if len(sys.argv) == 7 else ()
        table(pathlib.Path(sys.argv[2]), pathlib.Path(sys.argv[3]), sys.argv[4], *extra)
        sys.exit(0)
    if sys.argv[1:] == ["--ac"]:
        sys.exit(main_ac())
    sys.exit(main())
