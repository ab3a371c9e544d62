"""Running ngspice from the CULMEN command benches.

A command bench gets the corner's model header ($SIGNOFF_HEADER) and the listed cells
($SIGNOFF_NETLIST) from signoff, works in $SIGNOFF_DIR, and must fail when a simulation
fails: `run` raises on a non-zero exit, on any ngspice error line and on a missing data
file.
"""
from __future__ import annotations

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
ERROR_RE = re.compile(r"^\s*(error|.*fatal error|.*simulation interrupted|.*no simulations run"
                      r"|.*timestep too small|.*singular matrix|.*cannot compute)", re.I | re.M)


# operating points that ngspice reached only by its transient fallback, by deck: the
# benches print their count (op_fallbacks) so that such a run is seen
FALLBACKS: list[str] = []


class SpiceError(RuntimeError):
    """A simulation failed or left no result."""


def env(name: str) -> str:
    v = os.environ.get(name)
    if not v:
        raise SpiceError(f"{name} is not set: run this bench through signoff")
    return v


def workdir() -> pathlib.Path:
    d = pathlib.Path(env("SIGNOFF_DIR"))
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(SPICEINIT)
    return d


def header(temp: float | None = None, vdd: float | None = None) -> str:
    """The corner's header, with its temperature and supply replaced where given (the
    trim search runs at 27 C and 1.8 V on the corner's process)."""
    text = pathlib.Path(env("SIGNOFF_HEADER")).read_text()
    if temp is not None:
        text, n = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.M)
        if n != 1:
            raise SpiceError("the header has no single .temp line")
    if vdd is not None:
        text, n = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text, flags=re.M)
        if n != 1:
            raise SpiceError("the header has no single vdd parameter")
    return text


def cells() -> str:
    """The listed leaf cells, then the levels above them (biquads and top)."""
    parts = [pathlib.Path(env("SIGNOFF_NETLIST")).read_text()]
    for name in ("culmen_bq1", "culmen_bq2", "culmen"):
        parts.append((ROOT / "cells" / f"{name}.spice").read_text())
    return "\n".join(parts)


def environment() -> str:
    """benches/env_culmen.inc without its own .include lines (cells() brings them)."""
    text = (ROOT / "benches" / "env_culmen.inc").read_text()
    return "\n".join(ln for ln in text.splitlines() if not ln.lower().startswith(".include"))


def run(name: str, deck: str, outputs: list[str], timeout: int = 1500) -> str:
    """Write deck NAME.sp in the work folder, run ngspice on it and return its log."""
    d = workdir()
    for o in outputs:
        (d / o).unlink(missing_ok=True)
    (d / f"{name}.sp").write_text(deck)
    try:
        p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=d, capture_output=True,
                           text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice timed out after {timeout} s") from None
    log = p.stdout + p.stderr
    (d / f"{name}.log").write_text(log)
    if p.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {p.returncode}")
    m = ERROR_RE.search(log)
    if m:
        raise SpiceError(f"{name}: {m.group(0).strip()}")
    for o in outputs:
        if not (d / o).is_file():
            raise SpiceError(f"{name}: no {o} written")
    FALLBACKS.extend([name] * log.count("Transient op started"))
    return log
