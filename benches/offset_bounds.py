#!/usr/bin/env python3
"""Output-offset sigma of a signoff run with its 95% confidence bounds.

Reads RUN/spec/values.csv, which `signoff sim` and `signoff run` both leave, and the
row's sample count from the configuration.  Usage: offset_bounds.py RUN [CONFIG [ROW ...]].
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
WHERE_RE = re.compile(r"^(\S+), (sigma|3sigma) of (\d+) samples$")


def samples_of(config: pathlib.Path, row: str) -> int:
    """The samples = N of a [[spec]] row in a configuration (its includes are not read:
    the locked file has no sample rows)."""
    spec = tomllib.loads(meas.load_or_fail(config)).get("spec", [])
    hits = [s for s in spec if s.get("name") == row]
    if len(hits) != 1:
        raise meas.MeasureError(f"{config.name} holds {len(hits)} rows named {row}")
    if hits[0].get("statistic") not in ("sigma", "3sigma") or not isinstance(hits[0].get("samples"), int):
        raise meas.MeasureError(f"row {row} is not a sigma over samples")
    return hits[0]["samples"]


def sigma_rows(values_csv: pathlib.Path, row: str) -> dict[str, tuple[float, float | None, int, str]]:
    """{corner: (sigma, mean, samples, unit)} of a sigma or 3sigma row in values.csv. A sigma
    row gives no mean; a 3sigma row is written as mean - 3 sigma and mean + 3 sigma, from
    which both follow. signoff may write a row twice; equal copies count once."""
    lines = meas.load_or_fail(values_csv).splitlines()
    reader = csv.reader(lines)
    if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
        raise meas.MeasureError(f"{values_csv}: not a signoff values table")
    found: dict[str, tuple[str, int, str, set[float]]] = {}
    for rec in reader:
        if len(rec) != 5:
            raise meas.MeasureError(f"{values_csv}: unparsed line {rec!r}")
        if rec[0] != row:
            continue
        m = WHERE_RE.match(rec[1])
        if not m:
            raise meas.MeasureError(f"{values_csv}: {row} is not a sigma of samples: {rec[1]!r}")
        try:
            value = float(rec[2])
        except ValueError:
            raise meas.MeasureError(f"{values_csv}: unparsed value {rec[2]!r}") from None
        key = (m.group(2), int(m.group(3)), rec[3])
        kind, n, unit, values = found.setdefault(m.group(1), (*key, set()))
        if (kind, n, unit) != key:
            raise meas.MeasureError(f"{values_csv}: {row} at {m.group(1)} given twice, differently")
        values.add(value)
    if not found:
        raise meas.MeasureError(f"{values_csv}: no row {row}")
    out = {}
    for corner, (kind, n, unit, values) in found.items():
        if kind == "sigma" and len(values) == 1:
            out[corner] = (values.pop(), None, n, unit)
        elif kind == "3sigma" and len(values) == 2:
            lo, hi = sorted(values)
            out[corner] = ((hi - lo) / 6, (hi + lo) / 2, n, unit)
        else:
            raise meas.MeasureError(f"{values_csv}: {row} at {corner} given twice, differently")
    return out


def bounds(run: pathlib.Path, config: pathlib.Path, row: str) -> list[str]:
    want = samples_of(config, row)
    lines = []
    for corner, (s, mean, n, unit) in sorted(sigma_rows(run / "spec" / "values.csv", row).items()):
        if n != want:
            raise meas.MeasureError(f"{row} at {corner}: {n} samples, the row asks for {want}")
        lo, hi = meas.sigma_interval(s, n)
        text = f"sigma {s:.3f} {unit} from {n} samples, 95% bounds {lo:.3f} to {hi:.3f} {unit}"
        if mean is not None:
            text = (f"mean {mean:.3f} {unit}, {text}; mean -+ 3 sigma at the upper bound "
                    f"{mean - 3 * hi:.3f} to {mean + 3 * hi:.3f} {unit}")
        lines.append(f"{row} at {corner}: {text}")
    return lines


def main(argv: list[str]) -> int:
    if len(argv) < 2:
        print("usage: offset_bounds.py RUN [CONFIG [ROW ...]]", file=sys.stderr)
        return 2
    run = pathlib.Path(argv[1])
    config = pathlib.Path(argv[2]) if len(argv) > 2 else ROOT / "signoff" / "culmen.toml"
    rows = argv[3:] or ["offset_sigma"]
    try:
        for row in rows:
            for ln in bounds(run, config, row):
                print(ln)
    except (meas.MeasureError, tomllib.TOMLDecodeError) as e:
        print(f"offset_bounds: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
