#!/usr/bin/env python3
"""CULMEN sensitivity run: which transistors set the output offset and its shift between
the gain steps.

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

import meas
import spicerun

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


def devices(ota: str) -> list[tuple[str, str, float, float]]:
    """(name, model, W, L) of every transistor of an OTA cell's text."""
    out = []
    for ln in ota.splitlines():
        m = DEVICE_RE.match(ln)
        if not m or "fet" not in m.group(6):
            continue
        size = dict(kv.split("=", 1) for kv in m.group(7).split() if "=" in kv)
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


def supply(header: str) -> float:
    m = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.M)
    if not m:
        raise meas.MeasureError("the header sets no vdd")
    return float(m.group(1))


def deck(place: str, names: list[str], netlist: str, vdd: float) -> str:
    probes = ["vo = v(voutp) - v(voutn)"]
    if place in INPUTS:
        probes.append(f"vi = v({INPUTS[place][0]}) - v({INPUTS[place][1]})")
    ctl = ["set wr_singlescale", "set wr_vecnames"]
    for step, (g1, g0) in STEPS.items():
        ctl += [f"alter Vg1 dc={vdd * g1:g}", f"alter Vg0 dc={vdd * g0:g}"]
        for tag, source in [("nominal", None)] + [(n, f"v.xdut.x{PLACES[place][0]}.{PLACES[place][1].lower()}.vdv_{n.lower()}")
                                                  for n in names]:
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
            rows.append({k: v if k in ("place", "device", "group") else float(v)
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


def table(run: pathlib.Path, out: pathlib.Path, command: str) -> None:
    found = sorted(run.rglob("sensitivity.csv"))
    if len(found) != 1:
        raise meas.MeasureError(f"{run} holds {len(found)} sensitivity.csv files, not one")
    s = summary(read_rows(found[0]))
    parts, totals = s["parts"], s["totals"]
    var = {k: totals[f"sigma_{k}_mv"] ** 2 for k in ("vo00", "vo11", "shift", "vos1")}
    lines = [
        "<!-- generated by benches/sensitivity.py table from the run below; do not edit -->",
        "# Offset sensitivity",
        "",
        f"Run: `{command}` (schematic, tt, code 8, input at vcm). Each transistor's part "
        "is its output change per mV of threshold times the kit's threshold sigma; the "
        "parts' variances add. Shares are of the variance.",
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
    out.write_text("\n".join(lines))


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
        netlist = spicerun.drop_subckt(netlist, cell) + gated(text)
    netlist = spicerun.cells(netlist)
    vdd = supply(header)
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
    if sys.argv[1:2] == ["table"] and len(sys.argv) == 5:
        table(pathlib.Path(sys.argv[2]), pathlib.Path(sys.argv[3]), sys.argv[4])
        sys.exit(0)
    sys.exit(main())
