#!/usr/bin/env python3
"""CULMEN bench `testpath`: each biquad's f0 and Q read through the mux and pad buffers.

At code 8, buffers on: tsel 0 puts biquad 1 at the pads, against its own output over the
input; tsel 1 puts biquad 2's output there, read as T1/T0 against its own output over its
input.  A third run at code 7 (C_nom) gives biquad 2's own f0 and Q against its design
figures.  benches/post.py takes the figures.
"""
from __future__ import annotations

import sys

import meas
import post
import spicerun
import filter as filter_bench

SWEEP = "ac dec 200 1k 20meg"
PROBES = {"tp": "v(tpp) - v(tpn)", "vi": "v(vinp) - v(vinn)",
          "m1": "v(xdut.m1p) - v(xdut.m1n)", "vo": "v(voutp) - v(voutn)"}


def sweep(name: str, probes: tuple[str, ...]) -> list[str]:
    return [SWEEP, *(f"let {p} = {PROBES[p]}" for p in probes), f"wrdata {name} {' '.join(probes)}"]


def main() -> int:
    lines = [*sweep("tp_sel0.txt", ("tp", "vi", "m1", "vo")),
             "alterparam tsel = 1", "reset",
             *sweep("tp_sel1.txt", ("tp", "vi", "m1", "vo")),
             "alterparam code1 = 7", "alterparam code2 = 7", "reset",
             *sweep("tp_c7.txt", ("m1", "vo"))]
    text = filter_bench.deck("test path at code 8, then biquad 2 at code 7",
                             ".param code1=8 code2=8 tsel=0 ten=1\nVd d 0 dc 0 ac 1", "\n".join(lines))
    try:
        spicerun.run("testpath", text, ["tp_sel0.txt", "tp_sel1.txt", "tp_c7.txt"])
        figs = post.testpath(spicerun.workdir())
        figs["op_fallbacks"] = len(spicerun.FALLBACKS)
    except (meas.MeasureError, spicerun.SpiceError, OSError, ValueError, KeyError,
            ZeroDivisionError) as e:
        print(f"testpath: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    return 1 if meas.emit("testpath", figs) else 0


if __name__ == "__main__":
    sys.exit(main())
