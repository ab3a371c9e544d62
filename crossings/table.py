#!/usr/bin/env python3
"""Writes doc/crossings.md from the runs of `make crossings` (one `signoff sim` folder per
corner), with each bench's main figures and signoff's verdict on every row there."""
from __future__ import annotations

import argparse
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossings" / "culmen_crossings.toml"

BENCHES = ["ota", "bias", "trimbank", "tmux", "buffer", "units", "filter", "thd", "thd_ends",
           "stability", "startup", "tails", "gain", "steps", "blocker"]
MAIN = {
    "ota": ["gbp_mhz_c8", "pm_deg_c0", "a0_db", "gbprc_c0", "gbprc_c15", "cs_margin_min_mv", "itot_ua"],
    "bias": ["ibg1_ua", "ib1_ua", "idd_bias_ua", "core_start_us"],
    "trimbank": ["c_unit_pf", "ron_bit3_ohm", "tau_max_ns", "ileak_bit3_na"],
    "tmux": ["ron_max_ohm", "ron_flat_pct", "ileak_off_na"],
    "buffer": ["vout_dc_v", "phase_055_deg", "buf_overshoot_pct", "cs_margin_min_mv", "idd_on_ua"],
    "units": ["r40_ohm", "c30x30_pf"],
    "filter": ["code", "fc27_mhz", "fc_mhz", "ripple_db", "atten5_db", "noise_uvrms"],
    "thd": ["code", "thd_dbc"],
    "thd_ends": ["thd_ends_dbc"],
    "stability": ["pm_bq1a_deg", "pm_bq1b_deg", "pm_bq2a_deg", "pm_bq2b_deg", "pm_cm_deg",
                  "pm_bq1a_18db_deg", "pm_bq1b_18db_deg", "buf_overshoot_pct"],
    "startup": ["settle_us", "settle_core0_us", "ibg_track_err_pct"],
    "tails": ["ibg_track_err_pct"],
    "gain": ["step_err_db", "fc_shift_pct", "ripple_db", "noise18_uvrms", "thd_dbc",
             "step_err_rs50_db", "step_err_rs200_db"],
    "steps": ["step_err_db"],
    "blocker": ["change_db", "change_0db_blocker_db"],
}
FIGURE_RE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class ReportError(ValueError):
    """A run folder or configuration cannot give the table."""


def load_config(path: pathlib.Path) -> dict:
    """A configuration with its includes: corners and rows of every file, in order."""
    data = tomllib.loads(path.read_text())
    out = {"corner": [], "spec": []}
    inc = data.get("include", [])
    for name in [inc] if isinstance(inc, str) else inc:
        sub = load_config(ROOT / name)
        for key in out:
            out[key] += sub[key]
    for key in out:
        out[key] += data.get(key, [])
    out["own_corners"] = [c["name"] for c in data.get("corner", [])]
    return out


def figures(text: str) -> dict[str, float]:
    """`name = number` lines of a bench's log; a name printed twice keeps its last value."""
    return {m.group(1): float(m.group(2)) for m in FIGURE_RE.finditer(text)}


def bench_figures(run: pathlib.Path, bench: str) -> dict[str, float]:
    """The figures a bench printed in the one run folder of a corner."""
    folders = sorted((run / "spec" / bench).glob("*")) if (run / "spec" / bench).is_dir() else []
    if len(folders) != 1:
        return {}
    out: dict[str, float] = {}
    for log in ("run.log", "post.log", "command.log"):
        p = folders[0] / log
        if p.is_file():
            out.update(figures(p.read_text(errors="replace")))
    return out


def table_rows(text: str) -> dict[str, tuple[str, str]]:
    """signoff's spec/table.md: the row's words -> (limit, status)."""
    rows = {}
    for ln in text.splitlines():
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] in ("Row", "") or set(cells[0]) <= set("-"):
            continue
        rows[cells[0]] = (cells[1], cells[7])
    return rows


def short(status: str) -> str:
    s = status.replace(" on the schematic", "")
    return "**missed**" if s.startswith("missed") else s


def fmt(v: float) -> str:
    return f"{v:.4g}"


def corner_words(c: dict) -> str:
    rc = c.get("res")
    passives = f"{rc} R and C" if rc else "typical R and C"
    return f"{c['process']}, {c['vdd']:g} V, {c['temp']:g} C, {passives}"


def write(runs: pathlib.Path, out: pathlib.Path) -> list[str]:
    cfg = load_config(CONFIG)
    corners = [c for c in cfg["corner"] if c["name"] in cfg["own_corners"]]
    if not corners:
        raise ReportError("the crossings configuration names no corner of its own")
    names = [c["name"] for c in corners]
    by_about = {}
    for row in cfg["spec"]:
        if row["about"] in by_about:
            raise ReportError(f"two rows share the words {row['about']!r}")
        by_about[row["about"]] = row

    status: dict[str, dict[str, tuple[str, str]]] = {}
    figs: dict[str, dict[str, dict[str, float]]] = {}
    failed: list[str] = []
    for n in names:
        table = runs / n / "spec" / "table.md"
        if not table.is_file():
            raise ReportError(f"no run at {n}: {table} is missing")
        status[n] = table_rows(table.read_text())
        figs[n] = {b: bench_figures(runs / n, b) for b in BENCHES}
        rc = runs / f"{n}.rc"
        if rc.is_file() and rc.read_text().strip() != "0":
            failed.append(n)

    # a row stated at named corners only (the noise stretch at typical) says nothing here
    rows = [r for r in cfg["spec"] if r["figure"].split(".")[0] in BENCHES
            and "corners" not in r and any(r["about"] in status[n] for n in names)]
    misses: list[str] = []
    stretch: list[str] = []
    lines = [
        "<!-- Generated by `make crossings` (crossings/table.py); do not edit by hand. -->",
        "",
        "# CULMEN at the crossings",
        "",
        "The filter and its blocks were run once at each crossing of the specification's "
        "ranges that the three sign-off corners leave out. Every figure is from ngspice, with "
        "biquad 2 from its extracted layout (capacitance) and every other block as its "
        "transistor schematic, from `make crossings` (configuration "
        "`crossings/culmen_crossings.toml`, one `signoff sim` of the benches "
        + ", ".join(BENCHES) + " at each corner, at the corner's own temperature, "
        "without mismatch samples). The trim code is searched at 27 C and 1.8 V on the "
        "corner's process and held, as at the sign-off corners.",
        "",
        "| Crossing | Process, supply, temperature, passives |",
        "|---|---|",
    ]
    lines += [f"| {c['name']} | {corner_words(c)} |" for c in corners]
    lines += ["", "## Rows", "",
              "Each row of the sign-off configuration on these benches, judged by `signoff sim` at "
              "the crossing. Stretch rows gate nothing, and rows stated at named corners only "
              "(noise_80 at typical) are left out.", "",
              "| Row | Limit | " + " | ".join(names) + " |",
              "|---|---|" + "---|" * len(names)]
    for r in rows:
        cells, limit = [], ""
        for n in names:
            got = status[n].get(r["about"])
            if got is None:
                cells.append("not run")
                misses.append(f"{r['name']} at {n}: not run")
                continue
            limit = got[0]
            bench, fig = r["figure"].split(".", 1)
            v = figs[n].get(bench, {}).get(fig)
            word = short(got[1]).replace(" (stretch)", "")
            cells.append(f"{fmt(v)} {word}" if v is not None else word)
            if "missed" in word or not word.startswith("met"):
                (stretch if r.get("stretch") else misses).append(
                    f"{r['name']} at {n}: {cells[-1]} (limit {limit})")
        name = r["name"] + (" (stretch)" if r.get("stretch") else "")
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")

    lines += ["", "## Main figures", "",
              "| Bench | Figure | " + " | ".join(names) + " |",
              "|---|---|" + "---|" * len(names)]
    for b in BENCHES:
        for f in MAIN[b]:
            cells = [fmt(figs[n][b][f]) if f in figs[n][b] else "no figure" for n in names]
            lines.append(f"| {b} | {f} | " + " | ".join(cells) + " |")

    lines += ["", "## Misses", ""]
    if failed:
        lines += ["`signoff sim` ended with a non-zero status at " + ", ".join(failed)
                  + " (a row missed there, or a bench failed).", ""]
    lines += [f"- {m}" for m in misses] if misses else ["None: every gating row was met at every crossing."]
    if stretch:
        lines += ["", "Stretch rows missed (they gate nothing):", ""] + [f"- {m}" for m in stretch]
    out.write_text("\n".join(lines) + "\n")
    return misses


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corners", action="store_true",
                    help="print NAME:TEMP for each crossing (for the make target) and stop")
    ap.add_argument("runs", nargs="?", type=pathlib.Path)
    ap.add_argument("out", nargs="?", type=pathlib.Path)
    a = ap.parse_args(argv[1:])
    try:
        if a.corners:
            cfg = load_config(CONFIG)
            print(" ".join(f"{c['name']}:{c['temp']:g}" for c in cfg["corner"]
                           if c["name"] in cfg["own_corners"]))
            return 0
        if a.runs is None or a.out is None:
            ap.error("give the runs folder and the output file")
        misses = write(a.runs, a.out)
    except (ReportError, OSError, KeyError, tomllib.TOMLDecodeError) as e:
        print(f"crossings: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    print(f"{a.out}: {len(misses)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
