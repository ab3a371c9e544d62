#!/usr/bin/env python3
"""CULMEN bench `filter`: the production trim search, then the filter's figures.

The search runs at 27 C and 1.8 V on the corner's process, through the test path as the
tester reads it (tsel = 1, ten = 1, the pads): the gains at 100 kHz and at the 27 C target
are simulated for every code in one ngspice run, and benches/meas.py (sar_search) takes
the tester's decisions from that table.  At 27 C and 1.8 V we then read the cutoff at
the held code (fc27_mhz) and at C_nom (fc_cnom_mhz, interpolated between the codes around
it), and at the run's supply and temperature, test path off, the cutoff, ripple,
attenuation and input-referred noise.  Biquad 2 comes from its extracted layout where signoff lists it, the rest from the
schematics.
"""
from __future__ import annotations

import math
import sys

import numpy as np

import meas
import spicerun

sys.path.insert(0, str(spicerun.ROOT / "design"))
import predistort  # noqa: E402

# 27 C target: the centre of the cutoff's drift over temperature at a held code (+2.7% at
# -40 C, -5.5% at 125 C: bench filter, tt), so an exact trim spans 1.00 MHz +-4.2%
TARGET_HZ = 1.0146e6
REF_HZ = 100e3


def deck(title: str, params: str, analysis: str, temp=None, vdd=None) -> str:
    return "\n".join([
        f"* CULMEN filter bench: {title}",
        spicerun.header(temp=temp, vdd=vdd),
        spicerun.cells(),
        params,
        spicerun.environment(),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        analysis,
        ".endc",
        ".end",
    ]) + "\n"


# The search's supply, and the word sources of benches/env_culmen.inc (Vwk drives bit k of
# trim word w): the search steps the code by altering these sources, which needs no
# re-parse of the netlist as alterparam and reset would (the same table to the printed
# digits in a fraction of the time: doc/failures.md, item 88).
SEARCH_VDD = 1.8
WORD_SOURCES = [f"v{w}{k}" for w in (1, 2) for k in range(4)]


def code_alters(code: int, vdd: float = SEARCH_VDD) -> list[str]:
    """alter commands that put CODE on both trim words, at the rails of VDD."""
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} is outside 0..15")
    return [f"alter {src} dc = {vdd * ((code >> int(src[2])) & 1):g}" for src in WORD_SOURCES]


def search() -> tuple[int, dict]:
    lines = []
    for code in range(16):
        lines += [
            *code_alters(code),
            # one operating point for both readings: the sweep's ends are the reference
            # and the target (ngspice gives one point for lin 2, so the middle is unused)
            f"ac lin 3 {REF_HZ:g} {TARGET_HZ:g}",
            "let g = db(v(tpp) - v(tpn)) - db(v(vinp) - v(vinn))",
            "let gr = g[0]",
            "let gt = g[2]",
            "let fr = frequency[0]",
            "let ft = frequency[2]",
            f"echo \"searchfreq {code} $&fr $&ft\"",
            f"echo \"searchrow {code} ref $&gr\"",
            f"echo \"searchrow {code} target $&gt\"",
        ]
    text = deck("trim search at 27 C, 1.8 V", ".param code1=0 code2=0 tsel=1 ten=1\nVd d 0 dc 0 ac 1",
                "\n".join(lines), temp=27, vdd=SEARCH_VDD)
    log = spicerun.run("search", text, [])
    rows: dict[tuple[int, str], float] = {}
    freqs = 0
    for ln in log.splitlines():
        if ln.startswith("searchfreq"):
            parts = ln.split()
            try:
                fr, ft = float(parts[2].split(",")[0]), float(parts[3].split(",")[0])
            except (IndexError, ValueError):
                raise meas.MeasureError(f"search table: unparsed line {ln!r}") from None
            if abs(fr / REF_HZ - 1) > 1e-6 or abs(ft / TARGET_HZ - 1) > 1e-6:
                raise meas.MeasureError(f"search read at {fr:g} and {ft:g} Hz, not at "
                                        f"{REF_HZ:g} and {TARGET_HZ:g} Hz")
            freqs += 1
            continue
        if not ln.startswith("searchrow"):
            continue
        parts = ln.split()
        if len(parts) != 4 or parts[2] not in ("ref", "target"):
            raise meas.MeasureError(f"search table: unparsed line {ln!r}")
        rows[(int(parts[1]), parts[2])] = float(parts[3])
    if len(rows) != 32 or freqs != 16:
        raise meas.MeasureError("search table incomplete")
    table = {c: (rows[(c, "ref")], rows[(c, "target")]) for c in range(16)}
    return meas.sar_search(lambda c: table[c], TARGET_HZ, ref_hz=REF_HZ)[0], table


def response(tag: str, code: int, temp=None, vdd=None, noise=False) -> dict:
    an = ["ac dec 100 1k 20meg",
          "let vo = v(voutp) - v(voutn)",
          "let vi = v(vinp) - v(vinn)",
          f"wrdata {tag}_ac.txt vo vi"]
    outs = [f"{tag}_ac.txt"]
    if noise:
        an += ["noise v(voutp,voutn) vd dec 50 1k 20meg",
               "setplot noise1",
               f"wrdata {tag}_noise.txt inoise_spectrum"]
        outs.append(f"{tag}_noise.txt")
    text = deck(f"response at code {code}", f".param code1={code} code2={code} tsel=1 ten=0\n"
                "Vd d 0 dc 0 ac 1", "\n".join(an), temp=temp, vdd=vdd)
    spicerun.run(tag, text, outs)
    d = spicerun.workdir()
    ac = meas.read_wrdata(d / f"{tag}_ac.txt")
    f = np.real(ac["frequency"])
    out = meas.lowpass_figures(f, ac["vo"] / ac["vi"])
    if noise:
        nz = meas.read_wrdata(d / f"{tag}_noise.txt")
        out["noise"] = meas.integrated_noise(np.real(nz["frequency"]), np.real(nz["inoise_spectrum"]),
                                          10e3, 1e6)
    return out


def cutoff_at_cnom(fc_by_code: dict[int, float]) -> float:
    """Cutoff at C = C_nom: 1/fc interpolated linearly in C between the two codes around
    the code where C_FIXED_SHARE + C_UNIT_SHARE code = 1."""
    x = (1 - predistort.C_FIXED_SHARE) / predistort.C_UNIT_SHARE
    lo, hi = math.floor(x), math.ceil(x)
    if lo == hi:
        return fc_by_code[lo]
    u = x - lo
    return 1 / ((1 - u) / fc_by_code[lo] + u / fc_by_code[hi])


def main() -> int:
    try:
        code, table = search()
        r27 = response("at27", code, temp=27, vdd=1.8)
        x = (1 - predistort.C_FIXED_SHARE) / predistort.C_UNIT_SHARE
        fc_nom = {}
        for c in sorted({math.floor(x), math.ceil(x)}):
            fc_nom[c] = r27["fc"] if c == code else response(f"nom{c}", c, temp=27, vdd=1.8)["fc"]
        run = response("atrun", code, noise=True)
    except (meas.MeasureError, spicerun.SpiceError, OSError, ValueError) as e:
        print(f"filter: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    figs = {
        "code": code,
        "fc27_mhz": r27["fc"] / 1e6,
        "residual_pct": (r27["fc"] / TARGET_HZ - 1) * 100,
        "fc_cnom_mhz": cutoff_at_cnom(fc_nom) / 1e6,
        "fc_mhz": run["fc"] / 1e6,
        "ripple_db": run["ripple_db"],
        "atten5_db": run["atten_db"],
        "noise_uvrms": run["noise"] * 1e6,
        "dc_gain_db": run["dc_db"],
        "op_fallbacks": len(spicerun.FALLBACKS),
    }
    if meas.emit("filter", figs):
        return 1
    print("# search at 27 C, 1.8 V (code: g100_db gt_db): " +
          " ".join(f"{c}:{g[0]:.2f}/{g[1]:.2f}" for c, g in sorted(table.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
