#!/usr/bin/env python3
"""Output-offset sigma of a signoff run with its 95% confidence bounds.

Reads RUN/spec/values.csv, which `signoff sim` and `signoff run` both leave, and the
row's sample count from the configuration.  Usage: offset_bounds.py RUN [CONFIG [ROW]].
"""
from __future__ import annotations

import csv
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import meas  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
WHERE_RE = re.compile(r"^(\S+), sigma of (\d+) samples$")


def samples_of(config: pathlib.Path, row: str) -> int:
    """The samples = N of a [[spec]] row in a configuration (its includes are not read:
    the locked file has no sample rows)."""
    spec = tomllib.loads(meas.load_or_fail(config)).get("spec", [])
    hits = [s for s in spec if s.get("name") == row]
    if len(hits) != 1:
        raise meas.MeasureError(f"{config.name} holds {len(hits)} rows named {row}")
    if hits[0].get("statistic") != "sigma" or not isinstance(hits[0].get("samples"), int):
        raise meas.MeasureError(f"row {row} is not a sigma over samples")
    return hits[0]["samples"]


def sigma_rows(values_csv: pathlib.Path, row: str) -> dict[str, tuple[float, int, str]]:
    """{corner: (sigma, samples, unit)} of a sigma row in values.csv.  signoff may write a row
    twice; equal copies count once, differing ones fail."""
    lines = meas.load_or_fail(values_csv).splitlines()
    reader = csv.reader(lines)
    if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
        raise meas.MeasureError(f"{values_csv}: not a signoff values table")
    out: dict[str, tuple[float, int, str]] = {}
    for rec in reader:
        if len(rec) != 5:
            raise meas.MeasureError(f"{values_csv}: unparsed line {rec!r}")
        if rec[0] != row:
            continue
        m = WHERE_RE.match(rec[1])
        if not m:
            raise meas.MeasureError(f"{values_csv}: {row} is not a sigma of samples: {rec[1]!r}")
        try:
            got = (float(rec[2]), int(m.group(2)), rec[3])
        except ValueError:
            raise meas.MeasureError(f"{values_csv}: unparsed value {rec[2]!r}") from None
        if out.setdefault(m.group(1), got) != got:
            raise meas.MeasureError(f"{values_csv}: {row} at {m.group(1)} given twice, differently")
    if not out:
        raise meas.MeasureError(f"{values_csv}: no row {row}")
    return out


def bounds(run: pathlib.Path, config: pathlib.Path, row: str) -> list[str]:
    want = samples_of(config, row)
    lines = []
    for corner, (s, n, unit) in sorted(sigma_rows(run / "spec" / "values.csv", row).items()):
        if n != want:
            raise meas.MeasureError(f"{row} at {corner}: {n} samples, the row asks for {want}")
        lo, hi = meas.sigma_interval(s, n)
        lines.append(f"{row} at {corner}: sigma {s:.3f} {unit} from {n} samples, "
                     f"95% bounds {lo:.3f} to {hi:.3f} {unit}")
    return lines


def main(argv: list[str]) -> int:
    if not 2 <= len(argv) <= 4:
        print("usage: offset_bounds.py RUN [CONFIG [ROW]]", file=sys.stderr)
        return 2
    run = pathlib.Path(argv[1])
    config = pathlib.Path(argv[2]) if len(argv) > 2 else ROOT / "signoff" / "culmen.toml"
    row = argv[3] if len(argv) > 3 else "offset_sigma"
    try:
        for ln in bounds(run, config, row):
            print(ln)
    except (meas.MeasureError, tomllib.TOMLDecodeError) as e:
        print(f"offset_bounds: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
