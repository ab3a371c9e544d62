#!/usr/bin/env python3
"""CULMEN bench `power`: supply power with the test buffers off, at gain steps 00 and 11."""
from __future__ import annotations

import sys

import meas
import post
import spicerun
import filter as filter_bench


def settled(name: str) -> list[str]:
    # a failed operating point silently becomes a transient one, so the power is read
    # over the last 10 us of a 40 us run
    return ["tran 20n 40u 0 20n",
            "let idd = -i(vdd)",
            "let vdd = v(vdd)",
            f"wrdata {name} idd vdd"]


def main() -> int:
    lines = [*settled("power.txt"),
             "alterparam gstep = 3", "reset",
             *settled("power18.txt")]
    text = filter_bench.deck("power at code 8, no signal, steps 00 and 11",
                             ".param code1=8 code2=8 tsel=1 ten=0\nVd d 0 dc 0", "\n".join(lines))
    try:
        spicerun.run("power", text, ["power.txt", "power18.txt"])
        figs = post.power(spicerun.workdir())
        figs["op_fallbacks"] = len(spicerun.FALLBACKS)
    except (meas.MeasureError, spicerun.SpiceError, OSError, ValueError, KeyError) as e:
        print(f"power: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    return 1 if meas.emit("power", figs) else 0


if __name__ == "__main__":
    sys.exit(main())
