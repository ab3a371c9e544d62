#!/usr/bin/env python3
"""CULMEN bench `glitch`: a gain step with no signal, the pins driven by culmen_ctl.

The whole circuit of bench func, with the same register in Icarus, over a short record:
after reset the bench loads trim code 10 into both biquads (tsel 1, ten 1) on ld, with
step 11 presented on d_gain as a decoy, and then, with no signal, the gain step goes from
00 to 11 and back to 00 on ld_gain. The glitch of each change is the largest distance of
voutp - voutn from the level it settles to, so an offset that moves with the step counts
in full; the logic pins are read against the rails of the word held before each change.
Bench func runs the same changes inside its longer record; this one is short enough to
run over mismatch samples.
"""
from __future__ import annotations

import sys

import meas
import spicerun
import func

CODE = 10
LOAD_S = 2.5e-6
# each change is read up to the next event, its level from the last microsecond before it
GLITCHES = ((8.5e-6, 0b11), (14.5e-6, 0b00))
STOP_S = 20.5e-6
SETTLED_S = 1e-6
PIN_SPAN_S = 4e-6


def loads() -> list[tuple[float, str, list[int], list[int]]]:
    """The loads: clock edge, strobe, the word on the data pins and the word held after.
    From reset the register holds 1000, tsel 0, ten 0, step 00; each load presents the
    other strobe's fields turned over, as in bench func."""
    out = [(LOAD_S, "ld", func.word(CODE, step=0b11), func.word(CODE, step=0b00))]
    for t, step in GLITCHES:
        out.append((t, "ld_gain", func.word(15 - CODE, 0, 0, step), func.word(CODE, step=step)))
    return out


def pin_windows() -> list[tuple[tuple[float, float], list[int]]]:
    """The pins over the last PIN_SPAN_S before each change and before the end, against
    the word held there."""
    held = loads()
    ends = [t for t, _ in GLITCHES] + [STOP_S]
    return [((end - PIN_SPAN_S - 0.5e-6, end - 0.5e-6), held[i][3]) for i, end in enumerate(ends)]


def deck() -> str:
    return "\n".join([
        "* CULMEN glitch bench: gain steps with no signal, the pins driven by culmen_ctl",
        spicerun.header(),
        spicerun.cells(),
        func.environment(),
        func.logic(loads()),
        "Vd d 0 0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save vdd voutp voutn " + " ".join(func.PIN_NETS),
        f"tran 10n {STOP_S:.9g} 0 10n",
        "let vo = v(voutp) - v(voutn)",
        "let cm = (v(voutp) + v(voutn)) / 2",
        "let supply = v(vdd)",
        *[f"let pin_{n} = v({n})" for n in func.PIN_NETS],
        "wrdata glitch.txt vo cm supply " + " ".join(f"pin_{n}" for n in func.PIN_NETS),
        ".endc",
        ".end",
    ]) + "\n"


def figures(w: dict) -> dict[str, float]:
    """Worst glitch of the two changes (differential and common mode, mV) and the worst
    logic pin against its rail (mV)."""
    for key in ("time", "vo", "cm", "supply", *(f"pin_{n}" for n in func.PIN_NETS)):
        if key not in w:
            raise meas.MeasureError(f"the record has no {key}")
    t = w["time"]
    ends = [start for start, _ in GLITCHES[1:]] + [STOP_S]
    glitch, glitch_cm = (max(meas.glitch(t, w[v], start, end, SETTLED_S)
                             for (start, _), end in zip(GLITCHES, ends))
                         for v in ("vo", "cm"))
    pins = max(func.pin_error(w, *span, levels) for span, levels in pin_windows())
    return {"glitch_mv": glitch * 1e3, "glitch_cm_mv": glitch_cm * 1e3, "pin_err_mv": pins * 1e3}


def main() -> int:
    try:
        func.compile_rtl()
        spicerun.run("glitch", deck(), ["glitch.txt"], stop_on=func.COSIM_RE)
        figs = figures(meas.read_wrdata(spicerun.workdir() / "glitch.txt"))
        figs["op_fallbacks"] = len(spicerun.FALLBACKS)
    except (meas.MeasureError, spicerun.SpiceError, OSError, ValueError, KeyError) as e:
        print(f"glitch: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    if meas.emit("glitch", figs):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
