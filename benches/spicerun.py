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
import threading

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
    init = d / ".spiceinit"
    # written once: benches that run ngspice side by side must not see it half written
    if not init.is_file() or init.read_text() != SPICEINIT:
        init.write_text(SPICEINIT)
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


# the OTA cells: biquad 1's first stage is culmen_ota_lo (design/ota_lo.py), the rest culmen_ota
OTA_CELLS = ("culmen_ota", "culmen_ota_lo")


def ota_of(bq: str, inst: str) -> str:
    """The OTA cell that instance inst (X1, X2) of culmen_bqN's schematic uses."""
    text = (ROOT / "cells" / f"culmen_{bq}.spice").read_text()
    hits = [ln.split()[-1] for ln in text.splitlines()
            if ln.split()[:1] == [inst] and ln.split()[-1] in OTA_CELLS]
    if len(hits) != 1:
        raise SpiceError(f"culmen_{bq} holds {len(hits)} OTA instances named {inst}")
    return hits[0]


def defines(netlist: str, name: str) -> bool:
    return re.search(rf"(?im)^\.subckt\s+{name}\s", netlist) is not None


def cells(netlist: str | None = None, provided: tuple[str, ...] = ()) -> str:
    """The listed cells, then the levels above them (biquads and top) that neither the
    listed netlist (a drawn biquad comes extracted) nor the caller (`provided`) defines."""
    if netlist is None:
        netlist = pathlib.Path(env("SIGNOFF_NETLIST")).read_text()
    parts = [netlist]
    for name in ("culmen_bq1", "culmen_bq2", "culmen"):
        if name not in provided and not defines(netlist, name):
            parts.append((ROOT / "cells" / f"{name}.spice").read_text())
    return "\n".join(parts)


def environment(netlist: str | None = None) -> str:
    """benches/env_culmen.inc without its own .include lines (cells() brings them). Its
    nodesets name biquad 2's OTA nets as extracted (x1_d1); where the netlist does not
    bring biquad 2 drawn (signoff sim --schematic, or biquad 2 not listed), its nets are
    x1.d1, and ngspice refuses a nodeset on a missing net."""
    if netlist is None:
        netlist = pathlib.Path(env("SIGNOFF_NETLIST")).read_text()
    text = (ROOT / "benches" / "env_culmen.inc").read_text()
    if not is_flat(netlist, "culmen_bq2"):
        text = text.replace("xdut.xbq2.x1_", "xdut.xbq2.x1.").replace("xdut.xbq2.x2_", "xdut.xbq2.x2.")
    return "\n".join(ln for ln in text.splitlines() if not ln.lower().startswith(".include"))


def run(name: str, deck: str, outputs: list[str], timeout: int = 1500,
        stop_on: re.Pattern | None = None) -> str:
    """Write deck NAME.sp in the work folder, run ngspice on it and return its log.
    A log line that matches stop_on kills the run at once and fails it (XSPICE's
    co-simulation can hang after its only message)."""
    d = workdir()
    for o in outputs:
        (d / o).unlink(missing_ok=True)
    (d / f"{name}.sp").write_text(deck)
    proc = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=d, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    lines: list[str] = []
    stopped: list[str] = []

    def read() -> None:
        for ln in proc.stdout:
            lines.append(ln)
            if stop_on is not None and not stopped and stop_on.search(ln):
                stopped.append(ln.strip())
                proc.kill()

    reader = threading.Thread(target=read, daemon=True)
    reader.start()
    try:
        proc.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        proc.kill()
        proc.wait()
        raise SpiceError(f"{name}: ngspice timed out after {timeout} s") from None
    finally:
        reader.join(timeout=10)
    log = "".join(lines)
    (d / f"{name}.log").write_text(log)
    if stopped:
        raise SpiceError(f"{name}: stopped on: {stopped[0]}")
    if proc.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {proc.returncode}")
    m = ERROR_RE.search(log)
    if m:
        raise SpiceError(f"{name}: {m.group(0).strip()}")
    for o in outputs:
        if not (d / o).is_file():
            raise SpiceError(f"{name}: no {o} written")
    FALLBACKS.extend([name] * log.count("Transient op started"))
    return log


# ---------------------------------------------------------------------------
# Flat (extracted) subcircuits: a drawn block arrives as one flat subcircuit whose inner
# nets carry their instance path (x1.d1 becomes x1_d1) and whose devices are renumbered,
# so benches find devices by their nets.

def _subckt_span(lines: list[str], cell: str) -> tuple[int, int]:
    start = end = None
    for i, ln in enumerate(lines):
        tok = ln.split()
        if start is None and len(tok) > 1 and tok[0].lower() == ".subckt" and tok[1] == cell:
            start = i
        elif start is not None and tok and tok[0].lower() == ".ends":
            end = i
            break
    if start is None or end is None:
        raise SpiceError(f"the netlist holds no subcircuit {cell}")
    return start, end


def _terminals(tok: list[str]) -> int:
    """How many of an element line's tokens after the name are nets."""
    if tok[0][0] in "cCrRvViI":
        return 2
    for i, t in enumerate(tok[1:], 1):
        if "=" in t:
            break
        if t.startswith("sky130_fd_pr__"):
            return i - 1
    raise SpiceError(f"element line not understood: {' '.join(tok)}")


def _ports(lines: list[str], start: int) -> set[str]:
    tok = lines[start].split()
    i = start + 1
    while i < len(lines) and lines[i].startswith("+"):
        tok += lines[i][1:].split()
        i += 1
    return {t for t in tok[2:] if "=" not in t}


def split_net(netlist: str, cell: str, net: str, inside: str, stop: set[str],
              suffix: str = "_d") -> str:
    """Split `net` of the flat subcircuit `cell` in two: the elements on the side of the
    inner block whose nets start with `inside` (e.g. "x1_") move to net + suffix, the rest
    stay.  An element is on the inner side when one of its own nets is an inner net, or
    when a path from its other nets through transistors and resistors reaches one without
    crossing `net`, the subcircuit's ports or the nets in `stop`.  Capacitors carry no
    such path: wiring capacitance couples a network net to an inner one in a dense layout."""
    lines = netlist.splitlines()
    start, end = _subckt_span(lines, cell)
    barrier = _ports(lines, start) | set(stop) | {net}
    elements = {}
    capacitive = set()
    for i in range(start + 1, end):
        tok = lines[i].split()
        if not tok or tok[0].startswith("*") or tok[0].startswith("."):
            continue
        if tok[0].startswith("+"):
            raise SpiceError(f"continued element lines are not read: {lines[i]}")
        k = _terminals(tok)
        elements[i] = tok[1:1 + k]
        if tok[0][0] in "cC" or (tok[0][0] in "xX" and "cap_" in tok[1 + k]):
            capacitive.add(i)
    by_net: dict[str, list[int]] = {}
    for i, nets in elements.items():
        for n in set(nets):
            by_net.setdefault(n, []).append(i)
    if net not in by_net:
        raise SpiceError(f"{cell} has no net {net}")

    def inner_side(i: int) -> bool:
        if any(n.startswith(inside) for n in elements[i]):
            return True
        seen, todo = set(), [n for n in elements[i] if n not in barrier]
        while todo:
            n = todo.pop()
            if n in seen:
                continue
            seen.add(n)
            if n.startswith(inside):
                return True
            for j in by_net.get(n, []):
                if j not in capacitive:
                    todo += [m for m in elements[j] if m not in barrier and m not in seen]
        return False

    moved = 0
    for i in by_net[net]:
        if inner_side(i):
            tok = lines[i].split()
            k = _terminals(tok)
            tok[1:1 + k] = [net + suffix if t == net else t for t in tok[1:1 + k]]
            lines[i] = " ".join(tok)
            moved += 1
    if moved == 0 or moved == len(by_net[net]):
        raise SpiceError(f"{cell}: net {net} has no element on both sides of {inside}")
    return "\n".join(lines) + "\n"


def rewire(netlist: str, cell: str, pick, position: int, new: str) -> tuple[str, int]:
    """In the flat subcircuit `cell`, put terminal `position` (0 = first) of every element
    for which pick(nets, model) is true on net `new`; returns the netlist and the count."""
    lines = netlist.splitlines()
    start, end = _subckt_span(lines, cell)
    count = 0
    for i in range(start + 1, end):
        tok = lines[i].split()
        if not tok or tok[0][0] in "*.+":
            continue
        k = _terminals(tok)
        model = tok[1 + k] if tok[0][0] in "xX" else ""
        if pick(tok[1:1 + k], model):
            tok[1 + position] = new
            lines[i] = " ".join(tok)
            count += 1
    return "\n".join(lines) + "\n", count


def add_lines(netlist: str, cell: str, extra: list[str]) -> str:
    """Lines added at the end of the subcircuit `cell`."""
    lines = netlist.splitlines()
    _, end = _subckt_span(lines, cell)
    return "\n".join(lines[:end] + extra + lines[end:]) + "\n"


def is_flat(netlist: str, cell: str) -> bool:
    """True when the netlist defines `cell` with no subcircuit of the project inside
    (an extracted layout); False when it does not define it or defines the schematic."""
    if not defines(netlist, cell):
        return False
    lines = netlist.splitlines()
    start, end = _subckt_span(lines, cell)
    return not any(ln.split() and ln.split()[0][0] in "xX" and ln.split()[-1].startswith("culmen_")
                   for ln in lines[start + 1:end])


def drop_subckt(netlist: str, cell: str) -> str:
    lines = netlist.splitlines()
    start, end = _subckt_span(lines, cell)
    return "\n".join(lines[:start] + lines[end + 1:]) + "\n"
