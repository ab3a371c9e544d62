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
The operating point also gives ibg_track_err_pct: how far the current into each OTA's
ibg pin lies from the constant-gm core's own branch current (the bias block's mirror is
1:1), worst of the four; an OTA whose ibg pin were fed from a fixed ib copy instead
reads well off at ss_cold and ff_hot, where the core's current moves (the planted fault
tests/faults/bq2_tail_from_ib.patch reads 14% at ss_cold). With --op the bench gives the
operating point's figures alone (bench tails).
settle_us: the time from the start of the ramp after which every OTA output CM stays
within 20 mV of vcm AND every input-pair tail current stays within 5% of its value in
the operating point (a separate DC solution at the same corner), to the end of a 40 us
record; the worst case.  A signal still outside its band at the end of the record reads
as the record's length, 40 us (a lower bound that fails the 20 us row), with a comment
line naming it.  Biquad 2 comes from its extracted layout where signoff lists it, the rest from the
schematics.
"""
from __future__ import annotations

import pathlib
import re
import sys

import meas
import spicerun

T_STOP = 40e-6
OUTS = {  # OTA: (p net, n net) in the whole filter
    "bq1a": ("xdut.xbq1.o1p", "xdut.xbq1.o1n"),
    "bq1b": ("xdut.m1p", "xdut.m1n"),
    "bq2a": ("xdut.xbq2.o1p", "xdut.xbq2.o1n"),
    "bq2b": ("voutp", "voutn"),
}
TAILS = {"bq1a": ("bq1", "X1", "ibg1"), "bq1b": ("bq1", "X2", "ibg2"),
         "bq2a": ("bq2", "X1", "ibg1"), "bq2b": ("bq2", "X2", "ibg2")}
CASES = {  # name: (output preset, vcm late, core preset)
    "out0_vcm_early": ("0", False, False),
    "out0_vcm_late": ("0", True, False),
    "outvdd_vcm_early": ("vdd", False, False),
    "outvdd_vcm_late": ("vdd", True, False),
    "core0": (None, False, True),
}


def probed(cell: str, probes: dict[str, str]) -> str:
    """A cell's text with a 0 V source (named by probes[device]) in series with the
    drain of each device named in probes; the devices themselves are unchanged."""
    text = (spicerun.ROOT / "cells" / f"{cell}.spice").read_text()
    out, done = [], set()
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0].upper() in probes:
            drain = tok[1]
            tok[1] = drain + "_pr"
            ln = " ".join(tok) + f"\n{probes[tok[0].upper()]} {drain} {drain}_pr 0"
            done.add(tok[0].upper())
        out.append(ln)
    if done != set(probes):
        raise spicerun.SpiceError(f"{cell}: devices {sorted(set(probes) - done)} not found for probes")
    return "\n".join(out) + "\n"


def ota_with_tail_probe() -> str:
    """The OTA cells with probes on the tail (XMTAIL) and on the ibg diode (XMBG)."""
    return "".join(probed(cell, {"XMTAIL": "Vtail", "XMBG": "Vibg"}) for cell in spicerun.OTA_CELLS)


def flat_tail_probes(netlist: str, cell: str) -> str:
    """Probes on the tail and the ibg diode of each OTA of a flat (extracted) biquad: the
    tail is every NMOS finger with its gate on the ibg pin and its drain on the pair's
    source node, the diode every finger with drain and gate on the ibg pin."""
    extra = []
    for bq, inst, ibg in TAILS.values():
        if f"culmen_{bq}" != cell:
            continue
        tag = inst.lower()
        for source, drain in (("vtail", f"{tag}_s"), ("vibg", ibg)):
            netlist, count = spicerun.rewire(
                netlist, cell,
                lambda nets, model, drain=drain, ibg=ibg:
                    "nfet" in model and nets[0] == drain and nets[1] == ibg,
                0, f"{drain}_pr")
            if count == 0:
                raise spicerun.SpiceError(f"{cell} {inst}: no device for the {source} probe")
            extra.append(f"{source}_{tag} {drain} {drain}_pr 0")
    return spicerun.add_lines(netlist, cell, extra)


def probe_source(key: str, flat: set[str]) -> tuple[str, str]:
    """ngspice names of the tail and ibg probes of one OTA."""
    bq, inst, _ = TAILS[key]
    if bq in flat:
        return f"v.xdut.x{bq}.vtail_{inst.lower()}", f"v.xdut.x{bq}.vibg_{inst.lower()}"
    return f"v.xdut.x{bq}.{inst.lower()}.vtail", f"v.xdut.x{bq}.{inst.lower()}.vibg"


def listed() -> tuple[str, set[str]]:
    """The listed netlist with the flat biquads probed, and the set of flat biquads."""
    netlist = pathlib.Path(spicerun.env("SIGNOFF_NETLIST")).read_text()
    flat = {bq for bq in ("bq1", "bq2") if spicerun.is_flat(netlist, f"culmen_{bq}")}
    for bq in flat:
        netlist = flat_tail_probes(netlist, f"culmen_{bq}")
    return netlist, flat


def base(title: str, vdd: float) -> list[str]:
    netlist, _ = listed()
    # the listed OTAs are replaced by the probed copies (the same devices)
    for cell in (*spicerun.OTA_CELLS, "culmen_bias"):
        netlist = re.sub(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*\n", "", netlist)
        if f".subckt {cell} " in netlist.lower():
            raise spicerun.SpiceError(f"could not replace {cell}")
    env = spicerun.environment()
    return [f"* CULMEN startup bench: {title}", spicerun.header(), ota_with_tail_probe(),
            probed("culmen_bias", {"XMA": "Vcore"}), spicerun.cells(netlist),
            ".param code1=8 code2=8 tsel=1 ten=0", "Vd d 0 dc 0", env]


def tails_op(vdd: float) -> tuple[dict[str, float], float]:
    """Tail currents in the operating point, and the worst ibg tracking error (%)."""
    lines = base("operating point", vdd) + [".control", "op"]
    _, flat = listed()
    for k in TAILS:
        tail, ibg = probe_source(k, flat)
        lines += [f"let it = i({tail})", f"echo \"opval tail_{k} $&it\"",
                  f"let ig = i({ibg})", f"echo \"opval ibg_{k} $&ig\""]
    lines += ["let ic = i(v.xdut.xbias.vcore)", "echo \"opval core $&ic\"", ".endc", ".end"]
    log = spicerun.run("startup_op", "\n".join(lines) + "\n", [])
    val = {}
    for ln in log.splitlines():
        p = ln.split()
        if len(p) == 3 and p[0] == "opval":
            val[p[1]] = float(p[2])
    tails = {k: val.get(f"tail_{k}", float("nan")) for k in TAILS}
    # a core left at zero current in the operating point would give tails near 0: the
    # tails must be at least 30% of their nominal 10 x 10 uA for the comparison to mean
    # anything
    if any(not (v > 0.3 * 100e-6) for v in tails.values()) or not val.get("core", 0) > 0:
        raise meas.MeasureError(f"operating point without running tails or core: {val}")
    err = max(abs(val[f"ibg_{k}"] / val["core"] - 1) for k in TAILS) * 100
    return tails, err


def case_deck(name: str, vdd: float) -> str:
    preset, vcm_late, core = CASES[name]
    text = "\n".join(base(name, vdd))
    # supply ramp and (late) vcm replace the environment's fixed sources
    text, n1 = re.subn(r"(?m)^Vdd vdd 0 \{vdd\}$", f"Vdd vdd 0 pwl(0 0 10u {vdd:g})", text)
    vcm = "pwl(0 0 10u 0 11u 0.9)" if vcm_late else "0.9"
    text, n2 = re.subn(r"(?m)^Vcmr vcmr 0 0\.9$", f"Vcmr vcmr 0 {vcm}", text)
    if n1 != 1 or n2 != 1:
        raise spicerun.SpiceError("the environment's vdd or vcm source was not found")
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
    _, flat = listed()
    for k in TAILS:
        lets.append(f"let it_{k} = i({probe_source(k, flat)[0]})")
        saves.append(f"it_{k}")
    ctl = [".control", "set wr_singlescale", "set wr_vecnames",
           f"tran 20n {T_STOP:g} 0 20n uic", *lets,
           f"wrdata {name}.txt {' '.join(saves[1:])}", ".endc", ".end"]
    return text + "\n" + "\n".join(ic + ctl) + "\n"


def _settled(t, y, target: float, tol: float, what: str) -> float:
    try:
        return meas.settle_time(t, y, target, tol)
    except meas.MeasureError:
        if not abs(y[-1] - target) > tol:
            raise
        print(f"# {what}: not settled by the end of the record "
              f"(last value {y[-1]:.4g}, target {target:.4g} +- {tol:.3g})")
        return T_STOP


def settle(name: str, op: dict[str, float], vdd: float) -> float:
    spicerun.run(name, case_deck(name, vdd), [f"{name}.txt"])
    w = meas.read_wrdata(spicerun.workdir() / f"{name}.txt")
    t = w["time"]
    if abs(t[-1] - T_STOP) > 1e-9:
        raise meas.MeasureError(f"{name}: the record ends at {t[-1]:.3g} s")
    worst = 0.0
    for k in OUTS:
        worst = max(worst, _settled(t, w[f"cm_{k}"], 0.0, 0.020, f"{name} output CM {k}"))
    for k in TAILS:
        worst = max(worst, _settled(t, w[f"it_{k}"], op[k], 0.05 * op[k], f"{name} tail {k}"))
    return worst


def main(argv: list[str]) -> int:
    """All cases; with --op, the operating point's tails and ibg tracking alone (bench
    tails, a short run for the rows and the fault that need nothing else)."""
    if argv not in ([], ["--op"]):
        print("usage: startup.py [--op]", file=sys.stderr)
        return 2
    name = "tails" if argv else "startup"
    figs = {}
    try:
        vdd = float(spicerun.env("SIGNOFF_VDD"))
        op, track = tails_op(vdd)
        for k, v in op.items():
            figs[f"tail_{k}_ua"] = v * 1e6
        figs["ibg_track_err_pct"] = track
        if not argv:
            for case in CASES:
                figs[f"settle_{case}_us"] = settle(case, op, vdd) * 1e6
            figs["settle_us"] = max(v for k, v in figs.items() if k.startswith("settle_"))
        figs["op_fallbacks"] = len(spicerun.FALLBACKS)
    except (meas.MeasureError, spicerun.SpiceError, OSError, ValueError, KeyError) as e:
        print(f"{name}: {type(e).__name__}: {e}", file=sys.stderr)
        for k, v in figs.items():
            print(f"# before the failure: {k} {v:.4g}", file=sys.stderr)
        return 1
    if meas.emit(name, figs):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
