#!/usr/bin/env python3
"""Datasheet curves from a signoff run of signoff/culmen.toml (make plots)."""
from __future__ import annotations

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import meas  # noqa: E402

CORNERS = {"tt": "tt, 27 C, 1.8 V", "ss_cold": "ss, high R C, -40 C, 1.62 V",
           "ff_hot": "ff, low R C, 125 C, 1.98 V"}
STAMP = {"Software": "doc/plots.py (generated)"}


def corner_data(run: pathlib.Path, corner: str, name: str, bench: str = "filter") -> dict:
    path = run / "spec" / bench / corner / name
    if not path.is_file():
        raise meas.MeasureError(f"{path} is missing: run signoff on signoff/culmen.toml first")
    return meas.read_wrdata(path)


def figure(width=5.6, height=3.4):
    fig, ax = plt.subplots(figsize=(width, height), dpi=100)
    ax.grid(True, which="both", alpha=0.3)
    return fig, ax


def response(run: pathlib.Path, png: pathlib.Path) -> None:
    fig, (ax, zoom) = plt.subplots(1, 2, figsize=(7.2, 3.2), dpi=100)
    for corner, label in CORNERS.items():
        ac = corner_data(run, corner, "atrun_ac.txt")
        f = np.real(ac["frequency"])
        h = 20 * np.log10(np.abs(ac["vo"] / ac["vi"]))
        ax.semilogx(f, h, label=label)
        band = f <= 1.4e6
        zoom.plot(f[band] / 1e6, h[band])
    ax.set_xlim(1e4, 2e7)
    ax.set_ylim(-90, 8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain (dB)")
    ax.legend(fontsize=7, loc="lower left")
    zoom.set_xlim(0, 1.4)
    zoom.set_ylim(-4, 1.5)
    zoom.set_xlabel("frequency (MHz)")
    zoom.set_title("passband", fontsize=9)
    for a in (ax, zoom):
        a.grid(True, which="both", alpha=0.3)
    fig.suptitle("Response at the held code (schematic, biquad 2 extracted)", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, metadata=STAMP)
    plt.close(fig)


def noise(run: pathlib.Path, png: pathlib.Path) -> None:
    fig, ax = figure()
    for corner, label in CORNERS.items():
        nz = corner_data(run, corner, "atrun_noise.txt")
        f = np.real(nz["frequency"])
        ax.loglog(f, 1e9 * np.real(nz["inoise_spectrum"]), label=label)
    ax.axvspan(1e4, 1e6, color="0.9", zorder=0)
    ax.set_xlim(1e3, 3e6)
    ax.set_ylim(20, 1000)
    ax.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (nV/rtHz)")
    ax.set_title("Input-referred noise density, differential (schematic, .noise)", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png, metadata=STAMP)
    plt.close(fig)


def steps(run: pathlib.Path, png: pathlib.Path) -> None:
    fig, ax = figure()
    for step, label in enumerate(("00: 0 dB", "01: 6.02 dB", "10: 12.04 dB", "11: 18.06 dB")):
        ac = corner_data(run, "tt", f"ac{step}.txt", "gain")
        f = np.real(ac["frequency"])
        ax.semilogx(f, 20 * np.log10(np.abs(ac["vo"] / ac["vs"])), label=f"g1 g0 = {label}")
    ax.set_xlim(1e4, 2e7)
    ax.set_ylim(-70, 30)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain from the source's EMF, 100 Ohm per side (dB)")
    ax.set_title("Gain steps at the held code, tt (schematic, biquad 2 extracted)", fontsize=9)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(png, metadata=STAMP)
    plt.close(fig)


def main(argv: list[str]) -> int:
    run = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "culmen"
    try:
        response(run, ROOT / "doc" / "response.png")
        noise(run, ROOT / "doc" / "noise.png")
        steps(run, ROOT / "doc" / "gain_steps.png")
    except (meas.MeasureError, OSError, KeyError) as e:
        print(f"plots: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    print("wrote doc/response.png doc/noise.png doc/gain_steps.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
