#!/usr/bin/env python3
"""CULMEN ripple against biquad 2's Q, and the centre that the solver should aim it at."""
from __future__ import annotations

import csv
import math
import pathlib
import re
import sys
import time

import numpy as np

import filter as filt
import meas
import spicerun

sys.path.insert(0, str(spicerun.ROOT / "design"))
import predistort  # noqa: E402

# Biquad 2's Q relative to its design as drawn. Its Q moves about Q_PER_RQ times as much as
# RQ (the amplifiers lift Q_hat 1.87 to 2.94), so each factor gets its own RQ scale from
# the solver's model. The drawn Q is the schematic's times the solver's layout shift, so
# the schematic, aimed at the solver's centre over that shift, stands at AS_SOLVED (RQ
# unscaled).
Q_PER_RQ = 1.44
SHIFT_Q = predistort.LAYOUT_SHIFT["bq2"]["q"]
AS_SOLVED = predistort.CENTRE["bq2"]["q"] / SHIFT_Q
FACTORS = tuple(sorted((0.88, 0.90, 0.92, 0.94, 0.95, 0.96, 0.965, 0.97, 0.975, 0.98, 0.985,
                        0.99, 0.995, 1.0, 1.005, 1.01, 1.02, 1.03, 1.04, 1.06, AS_SOLVED)))

# Relative sigma of biquad 2's Q in the filter: 0.0425 on 2.94 over the 10 samples of
# bench testpath at tt with biquad 2 extracted (design review R38). ss_cold takes the same
# until its own samples are run.
Q_SIGMA = {"tt": 0.0425 / 2.94, "ss_cold": 0.0425 / 2.94}

AC_SWEEP = "ac dec 100 1k 20meg"
SPAN_SIGMAS = 4.0      # the Gaussian is cut here, so a centre needs this much sweep each side
CENTRE_STEP = 0.0005
FLAT_DB = 0.01         # the V's bottom, as reported
COLUMNS = ("corner", "code", "factor", "rq_scale", "ripple_db", "fc_hz", "q_bq2", "f0_bq2_hz")
RQ_RE = re.compile(r"^(Xrq([pn])_\d+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_high_po_1p41)"
                   r"\s+l=([0-9.]+)\s*$")


def tag(factor: float) -> str:
    return f"q{round(factor * 1000):04d}"


def rq_scales(factors) -> list[float]:
    """RQ scale of each factor: the one at which the solver's model of biquad 2 gives
    factor / AS_SOLVED times the Q of its solved elements."""
    _, _, el = predistort.solve_biquad("bq2")
    freqs = np.logspace(4, 7.5, 1401)

    def q(scale: float) -> float:
        return meas.f0_q(freqs, predistort.biquad_response("bq2", dict(el, rq=el["rq"] * scale),
                                                          freqs))[1]

    q0 = q(1.0)
    out = []
    for factor in factors:
        goal = factor / AS_SOLVED
        if math.isclose(goal, 1.0, rel_tol=1e-12, abs_tol=1e-12):
            out.append(1.0)
            continue
        a, b = 1.0, 1 + (goal - 1) / Q_PER_RQ
        ea, eb = -math.log(goal), math.log(q(b) / q0 / goal)
        for _ in range(30):
            if abs(eb) < 1e-10:
                break
            a, b, ea = b, b - eb * (b - a) / (eb - ea), eb
            eb = math.log(q(b) / q0 / goal)
        else:
            raise meas.MeasureError(f"no RQ scale found for factor {factor}")
        out.append(b)
    return out


def scalable(text: str) -> str:
    """Biquad 2's cell with every RQ segment's length an expression of the global parameter
    rq_scale, so that each segment's R_END + R_PER_UM l scales by it."""
    end_um = predistort.R_END / predistort.R_PER_UM
    out, sides = [], []
    for ln in text.splitlines():
        m = RQ_RE.match(ln)
        if m:
            length = float(m.group(3))
            ln = f"{m.group(1)} l={{rq_scale*{length + end_um:.6f}-{end_um:.6f}}}"
            sides.append(m.group(2))
        out.append(ln)
    if not sides or sides.count("p") != sides.count("n"):
        raise meas.MeasureError("biquad 2's RQ segments not found on both sides")
    return "\n".join(out) + "\n"


def sweep_deck(netlist: str, code: int, scales: list[float]) -> str:
    ctl = ["set wr_singlescale", "set wr_vecnames"]
    for factor, scale in zip(FACTORS, scales):
        ctl += [f"alterparam rq_scale = {scale:.9f}", "reset", AC_SWEEP,
                "let vo = v(voutp) - v(voutn)", "let vm = v(xdut.m1p) - v(xdut.m1n)",
                "let vi = v(vinp) - v(vinn)", f"wrdata {tag(factor)}.txt vo vm vi"]
    return "\n".join([
        "* CULMEN ripple against biquad 2's Q: its RQ scaled, test path off",
        spicerun.header(), netlist,
        f".param code1={code} code2={code} tsel=1 ten=0 rq_scale=1",
        "Vd d 0 dc 0 ac 1", spicerun.environment(netlist),
        ".control", *ctl, ".endc", ".end"]) + "\n"


def figures(w: dict) -> dict[str, float]:
    for key in ("frequency", "vo", "vm", "vi"):
        if key not in w:
            raise meas.MeasureError(f"the record has no {key}")
    f = np.real(w["frequency"])
    low = meas.lowpass_figures(f, w["vo"] / w["vi"])
    f0, q = meas.f0_q(f, w["vo"] / w["vm"])
    return {"ripple_db": low["ripple_db"], "fc_hz": low["fc"], "q_bq2": q, "f0_bq2_hz": f0}


def main() -> int:
    start = time.monotonic()
    corner = spicerun.env("SIGNOFF_CORNER")
    netlist = pathlib.Path(spicerun.env("SIGNOFF_NETLIST")).read_text()
    if spicerun.is_flat(netlist, "culmen_bq2"):
        raise spicerun.SpiceError("biquad 2 comes extracted: run the sweep on its schematic")
    while spicerun.defines(netlist, "culmen_bq2"):
        netlist = spicerun.drop_subckt(netlist, "culmen_bq2")
    if len({tag(x) for x in FACTORS}) != len(FACTORS):
        raise meas.MeasureError("two factors share a tag")
    scales = rq_scales(FACTORS)
    code, _ = filt.search()

    bq2 = scalable(meas.load_or_fail(spicerun.ROOT / "cells" / "culmen_bq2.spice"))
    netlist = spicerun.cells(netlist, provided=("culmen_bq2",)) + bq2
    spicerun.run("ripple_v", sweep_deck(netlist, code, scales), [f"{tag(x)}.txt" for x in FACTORS])
    d = spicerun.workdir()
    rows = []
    for factor, scale in zip(FACTORS, scales):
        fig = figures(meas.read_wrdata(d / f"{tag(factor)}.txt"))
        rows.append({"corner": corner, "code": code, "factor": factor, "rq_scale": scale, **fig})
    with open(d / "ripple_v.csv", "w", newline="") as f:
        out = csv.DictWriter(f, fieldnames=COLUMNS)
        out.writeheader()
        out.writerows(rows)

    least = min(rows, key=lambda r: r["ripple_db"])
    figs = {"code": code}
    for r in rows:
        figs[f"ripple_{tag(r['factor'])}_db"] = r["ripple_db"]
        figs[f"fc_{tag(r['factor'])}_mhz"] = r["fc_hz"] / 1e6
        figs[f"qbq2_{tag(r['factor'])}"] = r["q_bq2"]
    figs.update({"least_ripple_db": least["ripple_db"], "least_factor": least["factor"],
                 "op_fallbacks": len(spicerun.FALLBACKS),
                 "wall_s": time.monotonic() - start})
    return meas.emit("ripple_v", figs)


# ---------------------------------------------------------------------------
# The centre: biquad 2's relative Q is c + d over mismatch, d Gaussian of the corner's
# sigma, and the ripple follows each corner's V, interpolated piecewise linearly.

def curve(factors, ripples) -> tuple[np.ndarray, np.ndarray]:
    x, y = (np.asarray(v, dtype=float) for v in (factors, ripples))
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise meas.MeasureError("a V needs at least three points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise meas.MeasureError("the V holds values that are not finite")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0) or np.any(y < 0):
        raise meas.MeasureError("the V repeats a factor or holds a negative ripple")
    return x, y


def spread(x: np.ndarray, y: np.ndarray, centre: float, sigma: float,
           points: int = 801) -> tuple[float, float]:
    """Mean and sigma of the ripple when the relative Q is centre + d, d ~ N(0, sigma)."""
    if not (sigma > 0 and math.isfinite(sigma)):
        raise meas.MeasureError(f"sigma {sigma!r} must be positive")
    if centre - SPAN_SIGMAS * sigma < x[0] - 1e-12 or centre + SPAN_SIGMAS * sigma > x[-1] + 1e-12:
        raise meas.MeasureError(f"centre {centre:.4f} +- {SPAN_SIGMAS:g} sigma leaves the sweep")
    u = np.linspace(-SPAN_SIGMAS, SPAN_SIGMAS, points)
    w = np.exp(-0.5 * u * u)
    w /= w.sum()
    r = np.interp(centre + sigma * u, x, y)
    mean = float(w @ r)
    return mean, float(math.sqrt(max(w @ (r - mean) ** 2, 0.0)))


def centre(curves: dict[str, tuple], sigmas: dict[str, float]) -> dict:
    """The centre with the least worst mean + 3 sigma over the corners, and every corner's
    figures there."""
    if not curves or set(curves) != set(sigmas):
        raise meas.MeasureError("every corner needs its V and its sigma")
    vs = {k: curve(*v) for k, v in curves.items()}
    lo = max(x[0] + SPAN_SIGMAS * sigmas[k] for k, (x, _) in vs.items())
    hi = min(x[-1] - SPAN_SIGMAS * sigmas[k] for k, (x, _) in vs.items())
    if lo > hi:
        raise meas.MeasureError("the sweeps are too narrow for the sigmas")
    candidates = np.arange(math.ceil(lo / CENTRE_STEP), math.floor(hi / CENTRE_STEP) + 1) * CENTRE_STEP
    best = None
    for c in candidates:
        at = {}
        for k, (x, y) in vs.items():
            mean, sd = spread(x, y, float(c), sigmas[k])
            at[k] = {"nominal_db": float(np.interp(c, x, y)), "mean_db": mean,
                     "sigma_db": sd, "worst_db": mean + 3 * sd}
        worst = max(at, key=lambda k: at[k]["worst_db"])
        if best is None or at[worst]["worst_db"] < best["worst_db"] - 1e-12:
            best = {"centre": float(c), "worst_corner": worst,
                    "worst_db": at[worst]["worst_db"], "corners": at}
    best["edge"] = bool(np.isclose(best["centre"], candidates[0])
                        or np.isclose(best["centre"], candidates[-1]))
    return best


def worst_curve(curves: dict[str, tuple], sigmas: dict[str, float]) -> dict[str, tuple]:
    """Each corner's mean + 3 sigma against the centre, over the centres its sweep allows."""
    out = {}
    for k, v in curves.items():
        x, y = curve(*v)
        s = sigmas[k]
        cs = np.arange(math.ceil((x[0] + SPAN_SIGMAS * s) / CENTRE_STEP),
                       math.floor((x[-1] - SPAN_SIGMAS * s) / CENTRE_STEP) + 1) * CENTRE_STEP
        stats = [spread(x, y, float(c), s) for c in cs]
        out[k] = (cs, np.array([m + 3 * sd for m, sd in stats]))
    return out


# ---------------------------------------------------------------------------
# Table step: the run's sweeps into a markdown page and a plot.

def read_sweeps(run: pathlib.Path) -> dict[str, list[dict]]:
    found = sorted(run.rglob("ripple_v.csv"))
    if not found:
        raise meas.MeasureError(f"{run} holds no ripple_v.csv")
    sweeps: dict[str, list[dict]] = {}
    for path in found:
        text = meas.load_or_fail(path)
        rows = []
        for rec in csv.DictReader(text.splitlines()):
            if set(rec) != set(COLUMNS) or any(v in (None, "") for v in rec.values()):
                raise meas.MeasureError(f"{path}: line {rec!r} does not match the columns")
            try:
                row = {k: v if k == "corner" else float(v) for k, v in rec.items()}
            except ValueError:
                raise meas.MeasureError(f"{path}: unparsed line {rec!r}") from None
            if not all(math.isfinite(row[k]) for k in COLUMNS[1:]):
                raise meas.MeasureError(f"{path}: a figure is not finite")
            rows.append(row)
        corners = {r["corner"] for r in rows}
        if len(corners) != 1:
            raise meas.MeasureError(f"{path} holds {len(corners)} corners, not one")
        corner = corners.pop()
        if corner in sweeps:
            raise meas.MeasureError(f"{run} holds corner {corner} twice")
        sweeps[corner] = sorted(rows, key=lambda r: r["factor"])
    missing = set(Q_SIGMA) - set(sweeps)
    if missing:
        raise meas.MeasureError(f"{run} has no sweep at {', '.join(sorted(missing))}")
    return sweeps


def trough(x, ripples, within: float) -> tuple[float, float]:
    """First and last point of the run of points around the least ripple that stay within
    `within` dB of it."""
    i = lo = hi = int(np.argmin(ripples))
    while lo > 0 and ripples[lo - 1] <= ripples[i] + within:
        lo -= 1
    while hi < len(ripples) - 1 and ripples[hi + 1] <= ripples[i] + within:
        hi += 1
    return x[lo], x[hi]


def relative_q(sweeps: dict[str, list[dict]]) -> list[float]:
    """tt's measured relative Q at each RQ scale: its Q over the schematic's as it stands
    (RQ unscaled), times the schematic's own relative Q. Every corner is read against it, so a corner's
    own offset in Q stays in its ripple."""
    tt = sweeps["tt"]
    scales = [r["rq_scale"] for r in tt]
    for k, rows in sweeps.items():
        if len(rows) != len(scales) or not np.allclose([r["rq_scale"] for r in rows], scales,
                                                       rtol=1e-9, atol=0):
            raise meas.MeasureError(f"the sweep at {k} is not at tt's RQ scales")
    ref = [r for r in tt if math.isclose(r["rq_scale"], 1.0, rel_tol=1e-9)]
    if len(ref) != 1:
        raise meas.MeasureError("tt's sweep has no point at the schematic's own RQ")
    return [AS_SOLVED * r["q_bq2"] / ref[0]["q_bq2"] for r in tt]


def plot(sweeps: dict[str, list[dict]], x: list[float], best: dict, worst: dict,
         out: pathlib.Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    pct = 100 * (np.asarray(x) - 1)
    for k, colour in zip(sweeps, ("tab:blue", "tab:red", "tab:green")):
        ax.plot(pct, [r["ripple_db"] for r in sweeps[k]], "o-", color=colour, ms=3,
                label=f"{k}, nominal")
        cs, w = worst[k]
        ax.plot(100 * (cs - 1), w, "--", color=colour, lw=1,
                label=f"{k}, mean + 3 sigma, centred there")
    ax.axvline(100 * (best["centre"] - 1), color="k", lw=0.8, label="centre")
    ax.set_xlabel("biquad 2's Q against its design, as drawn (%)")
    ax.set_ylabel("passband ripple (dB)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def table(run: pathlib.Path, out: pathlib.Path, command: str) -> None:
    sweeps = read_sweeps(run)
    names = sorted(sweeps, key=lambda k: (k != "tt", k))
    x = relative_q(sweeps)
    q_per_rq = float(np.polyfit(np.log([r["rq_scale"] for r in sweeps["tt"]]),
                                np.log([r["q_bq2"] for r in sweeps["tt"]]), 1)[0])
    curves = {k: (x, [r["ripple_db"] for r in sweeps[k]]) for k in names}
    sigmas = {k: Q_SIGMA[k] for k in names}
    best = centre(curves, sigmas)
    if best["edge"]:
        raise meas.MeasureError(f"the centre {best['centre']:.4f} lies at the end of the "
                                "centres the sweeps allow: widen the sweep")
    tt = sweeps["tt"]
    i_least = min(range(len(tt)), key=lambda i: tt[i]["ripple_db"])
    png = out.with_suffix(".png")
    plot({k: sweeps[k] for k in names}, x, best, worst_curve(curves, sigmas), png)

    lines = [
        "<!-- generated by benches/ripple_v.py table from the run below; do not edit -->",
        "# Ripple against biquad 2's Q",
        "",
        f"Run: `{command}`, on the schematic, biquad 2's schematic standing for the drawn one. "
        "Biquad 2's RQ resistors are scaled (each segment's length, so that R_END + R_PER_UM l "
        "scales) and the whole filter's response is taken at the corner's supply and "
        "temperature, test path off, at the code of the corner's own trim search. Its Q "
        f"moves {q_per_rq:.2f} times as much as RQ at tt (a fit of the sweep's logarithms), "
        "so each point's RQ scale comes from the solver's model. The drawn biquad's Q is the schematic's times the solver's layout "
        f"shift ({SHIFT_Q:.4f}), so the relative Q below is tt's measured Q of biquad 2 "
        "(its output over its input, |H(f0)|/|H(0)|) over the schematic's own at tt, times "
        "the schematic's own relative Q. A relative Q of 1 is biquad 2 drawn at its design "
        "Q, and the schematic as it stands, aimed at the solver's centre "
        f"({predistort.CENTRE['bq2']['q']:.4f}) over that shift, is at {AS_SOLVED:.4f}.",
        "",
        f"![ripple against biquad 2's Q]({png.name})",
        "",
        "## The V",
        "",
        "Both corners are read against tt's relative Q at the same RQ, so ss_cold keeps its "
        "own offset in Q, which the last column gives.",
        "",
        "| Model factor | RQ scale | Relative Q | " + " | ".join(f"Ripple {k}" for k in names)
        + " | " + " | ".join(f"Cutoff {k}" for k in names) + " | "
        + " | ".join(f"Measured Q {k} / tt" for k in names[1:]) + " |",
        "|---" * (3 + 2 * len(names) + len(names) - 1) + "|",
    ]
    for i, xi in enumerate(x):
        rows = [sweeps[k][i] for k in names]
        lines.append(
            f"| {rows[0]['factor']:.4f} | {rows[0]['rq_scale']:.4f} | {xi:.4f} | "
            + " | ".join(f"{r['ripple_db']:.3f} dB" for r in rows) + " | "
            + " | ".join(f"{r['fc_hz'] / 1e6:.4f} MHz" for r in rows) + " | "
            + " | ".join(f"{r['q_bq2'] / rows[0]['q_bq2']:.4f}" for r in rows[1:]) + " |")
    codes = ", ".join(f"{int(sweeps[k][0]['code'])} at {k}" for k in names)
    lo, hi = trough(x, [r["ripple_db"] for r in tt], FLAT_DB)
    lines += [
        "",
        f"Held codes: {codes}. At tt the least ripple of the sweep is "
        f"{tt[i_least]['ripple_db']:.3f} dB, at a relative Q of {x[i_least]:.4f}, and the "
        f"points within {FLAT_DB:g} dB of it run from {lo:.4f} to {hi:.4f}.",
        "",
        "## Centre",
        "",
        "Over mismatch, biquad 2's relative Q is taken as the centre plus a Gaussian term of "
        "the corner's sigma (0.0425 on 2.94, from 10 samples of bench testpath at tt with "
        "biquad 2 extracted, at both corners), and the ripple follows each corner's V, "
        "piecewise linear between the points. We take the centre with the least worst "
        "mean + 3 sigma of the two corners. The solver should aim biquad 2's drawn Q at "
        "the centre times its design Q.",
        "",
        "| Corner | Q sigma | Ripple, nominal | Mean | Sigma | Mean + 3 sigma |",
        "|---|---|---|---|---|---|",
    ]
    for k in names:
        c = best["corners"][k]
        lines.append(f"| {k} | {100 * sigmas[k]:.2f}% | {c['nominal_db']:.3f} dB | "
                     f"{c['mean_db']:.3f} dB | {c['sigma_db']:.3f} dB | {c['worst_db']:.3f} dB |")
    above = best["corners"]["tt"]["nominal_db"] - tt[i_least]["ripple_db"]
    lines += [
        "",
        f"The centre is {best['centre']:.4f}, biquad 2's Q {100 * (best['centre'] - 1):+.2f}% "
        f"from its design, where {best['worst_corner']} sets the worst mean + 3 sigma "
        f"({best['worst_db']:.3f} dB). There the nominal ripple at tt is {above:.3f} dB above "
        "the sweep's least.",
        "",
    ]
    out.write_text("\n".join(lines))


if __name__ == "__main__":
    if sys.argv[1:2] == ["table"] and len(sys.argv) == 5:
        table(pathlib.Path(sys.argv[2]), pathlib.Path(sys.argv[3]), sys.argv[4])
        sys.exit(0)
    if len(sys.argv) == 1:
        sys.exit(main())
    print("usage: ripple_v.py | ripple_v.py table RUN OUT.md COMMAND", file=sys.stderr)
    sys.exit(2)
