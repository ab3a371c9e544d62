"""Measurements of the CULMEN benches: figures from simulated responses.

Every function takes plain arrays and raises MeasureError when its input is missing,
garbled or does not contain what it measures; it never returns a default in place of a
figure.  tests/test_meas.py holds the known-answer tests.
"""
from __future__ import annotations

import math
import pathlib
import sys
from typing import Callable

import numpy as np


class MeasureError(ValueError):
    """The input cannot give the figure asked for."""


def _arrays(*vals, min_len: int = 2):
    out = []
    n = None
    for v in vals:
        a = np.asarray(v)
        if a.ndim != 1 or a.size < min_len:
            raise MeasureError(f"need a 1-D array of at least {min_len} points")
        if not np.all(np.isfinite(a)):
            raise MeasureError("input holds NaN or infinite values")
        if n is not None and a.size != n:
            raise MeasureError("arrays differ in length")
        n = a.size
        out.append(a)
    return out


def db(x) -> np.ndarray:
    return 20 * np.log10(np.abs(x))


# ---------------------------------------------------------------------------
# Data files written by ngspice's wrdata (set wr_singlescale, set wr_vecnames).

def read_wrdata(path) -> dict[str, np.ndarray]:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The header names each column; a complex vector fills two columns (real, imaginary)
    under the same name twice, and is returned as a complex array.
    """
    p = pathlib.Path(path)
    if not p.is_file():
        raise MeasureError(f"no data file {p}")
    lines = [ln.split() for ln in p.read_text().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{p} holds no data")
    names = lines[0]
    try:
        rows = np.array([[float(x) for x in ln] for ln in lines[1:]])
    except ValueError as e:
        raise MeasureError(f"{p}: unparsed line ({e})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{p}: rows do not match the {len(names)} named columns")
    out: dict[str, np.ndarray] = {}
    i = 0
    while i < len(names):
        if i + 1 < len(names) and names[i + 1] == names[i]:
            out[names[i]] = rows[:, i] + 1j * rows[:, i + 1]
            i += 2
        else:
            out[names[i]] = rows[:, i]
            i += 1
    return out


# ---------------------------------------------------------------------------
# Frequency responses.

def _crossing(x: np.ndarray, y: np.ndarray, level: float, start: int = 0,
              logx: bool = True) -> float:
    """First x after index start where y falls through level (linear interpolation)."""
    for i in range(start, len(y) - 1):
        if y[i] >= level > y[i + 1]:
            u = (y[i] - level) / (y[i] - y[i + 1])
            if logx:
                return float(10 ** (math.log10(x[i]) + u * (math.log10(x[i + 1]) - math.log10(x[i]))))
            return float(x[i] + u * (x[i + 1] - x[i]))
    raise MeasureError(f"the response never falls through {level:.3f}")


def lowpass_figures(f, h, f_atten: float = 5e6, f_low: float = 10e3) -> dict[str, float]:
    """Cutoff, ripple and attenuation of a lowpass response.

    fc: the first frequency above the passband maximum where the gain is 3 dB below that
    maximum.  ripple: peak-to-peak gain from f_low to 0.9 fc.  atten: gain at the lowest
    frequency (DC) less the gain at f_atten, in dB.
    """
    f, hm = _arrays(f, np.abs(np.asarray(h)), min_len=8)
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("frequencies must rise and be positive")
    if not (f[0] <= f_low and f[-1] >= f_atten):
        raise MeasureError("the sweep does not span the figures' frequencies")
    g = db(hm)
    pb = f <= 0.5 * f_atten           # the passband maximum lies well below f_atten
    ipk = int(np.argmax(np.where(pb, g, -np.inf)))
    fc = _crossing(f, g, g[ipk] - 3.0, start=ipk)
    sel = (f >= f_low) & (f <= 0.9 * fc)
    if np.count_nonzero(sel) < 3:
        raise MeasureError("too few points in the passband")
    g_edge = float(np.interp(math.log10(0.9 * fc), np.log10(f), g))   # the band's edge
    ripple = float(max(np.max(g[sel]), g_edge) - min(np.min(g[sel]), g_edge))
    g_at = float(np.interp(math.log10(f_atten), np.log10(f), g))
    return {"fc": fc, "ripple_db": ripple, "atten_db": float(g[0] - g_at),
            "dc_db": float(g[0]), "peak_db": float(g[ipk])}


def f0_q(f, h) -> tuple[float, float]:
    """Pole frequency and Q of a second-order lowpass response.

    f0 where the phase, unwrapped and taken relative to the DC phase (the multiple of 180
    degrees nearest the lowest frequency's phase), reaches -90 degrees; Q = |H(f0)| / |H(0)|,
    with H(0) the lowest-frequency point (the sweep must start well below f0).
    """
    f, = _arrays(f, min_len=8)
    h = np.asarray(h, dtype=complex)
    if h.shape != f.shape or not np.all(np.isfinite(h)):
        raise MeasureError("response missing or garbled")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("frequencies must rise and be positive")
    ph = np.degrees(np.unwrap(np.angle(h)))
    ph = ph - 180.0 * round(ph[0] / 180.0)
    f0 = _crossing(f, ph, -90.0)
    mag = np.interp(math.log10(f0), np.log10(f), np.abs(h))
    return f0, float(mag / abs(h[0]))


# ---------------------------------------------------------------------------
# Amplifier in place: two-port from two excitations, and its fitted model.

def two_port_from_runs(vi1, vo1, io1, vi2, vo2, io2) -> dict[str, np.ndarray]:
    """Open-loop gain A and output impedance Zo of an amplifier, per frequency, from two
    runs with independent excitations: vo = A vi - Zo io, io the current out of the
    output (DM port quantities)."""
    arrs = [np.asarray(x, dtype=complex) for x in (vi1, vo1, io1, vi2, vo2, io2)]
    n = arrs[0].shape
    if arrs[0].ndim != 1 or arrs[0].size < 2 or any(x.shape != n for x in arrs):
        raise MeasureError("two-port data missing or of unequal length")
    if not all(np.all(np.isfinite(x)) for x in arrs):
        raise MeasureError("two-port data not finite")
    vi1, vo1, io1, vi2, vo2, io2 = arrs
    det = -vi1 * io2 + vi2 * io1
    if np.any(np.abs(det) <= 1e-12 * np.abs(vi1 * io2)):
        raise MeasureError("the two runs are not independent")
    a = (-vo1 * io2 + vo2 * io1) / det
    zo = (vi1 * vo2 - vi2 * vo1) / det
    return {"a": a, "zo": zo}


def amplifier_gain(s, gbp_hz: float, a0: float, fz_hz: float, fp2_hz: float):
    """Open-loop gain A0 (1 + s/wz) / ((1 + s A0/wGBP)(1 + s/wp2)).

    fz_hz is signed: positive for a left-half-plane zero (the Miller stage's feed-forward
    zero moved left by its nulling resistor), negative for a right-half-plane one.
    """
    s = np.asarray(s, dtype=complex)
    wgbp, wz, wp2 = (2 * math.pi * x for x in (gbp_hz, fz_hz, fp2_hz))
    return a0 * (1 + s / wz) / ((1 + s * a0 / wgbp) * (1 + s / wp2))


def _levenberg(resid, x0: np.ndarray, iters: int = 200) -> np.ndarray:
    x = np.array(x0, dtype=float)
    r = resid(x)
    lam = 1e-3
    for _ in range(iters):
        jac = np.empty((r.size, x.size))
        for j in range(x.size):
            d = np.zeros_like(x)
            d[j] = 1e-6 * max(1.0, abs(x[j]))
            jac[:, j] = (resid(x + d) - resid(x - d)) / (2 * d[j])
        g = jac.T @ r
        h = jac.T @ jac
        step = np.linalg.solve(h + lam * np.diag(np.diag(h) + 1e-30), -g)
        with np.errstate(all="ignore"):
            r_new = resid(x + step)
        if np.all(np.isfinite(r_new)) and r_new @ r_new < r @ r:
            x, r = x + step, r_new
            lam = max(lam / 3, 1e-9)
            if np.max(np.abs(step)) < 1e-10:
                break
        else:
            lam *= 4
            if lam > 1e8:
                break
    return x


def _best_start(resid, starts, what: str) -> tuple[float, np.ndarray]:
    """Levenberg-Marquardt from each start; the result with the least worst residual."""
    best = None
    for x0 in starts:
        with np.errstate(all="ignore"):
            x = _levenberg(resid, np.asarray(x0, dtype=float))
            err = float(np.max(np.abs(resid(x))))
        if math.isfinite(err) and (best is None or err < best[0]):
            best = (err, x)
    if best is None:
        raise MeasureError(f"the {what} fit did not converge")
    return best


def fit_amplifier(f, a, f_lo: float = 100.0, f_hi: float = 20e6) -> dict[str, float]:
    """GBP, A0, feed-forward zero and second pole of an open-loop gain response.

    Least squares on the complex logarithm of A (gain in nepers, phase in radians) from
    f_lo to f_hi.  Fails when the band holds too few points or the fit leaves more than
    0.05 Np (0.4 dB, 3 degrees) of error anywhere in it.
    """
    f, = _arrays(f, min_len=8)
    a = np.asarray(a, dtype=complex)
    if a.shape != f.shape or not np.all(np.isfinite(a)) or np.any(a == 0):
        raise MeasureError("gain response missing or garbled")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("frequencies must rise and be positive")
    sel = (f >= f_lo) & (f <= f_hi)
    if np.count_nonzero(sel) < 12:
        raise MeasureError("too few points in the fit band")
    fs, la = f[sel], np.log(a[sel])
    s = 2j * math.pi * fs
    mid = int(np.argmin(np.abs(np.log(fs / math.sqrt(fs[0] * fs[-1])))))
    gbp0 = abs(a[sel][mid]) * fs[mid]

    def model(x):
        gbp, a0, wz_inv, fp2 = np.exp(x[0]), np.exp(x[1]), x[2], np.exp(x[3])
        wgbp, wp2 = 2 * math.pi * gbp, 2 * math.pi * fp2
        return np.log(a0 * (1 + s * wz_inv * 1e-8) / ((1 + s * a0 / wgbp) * (1 + s / wp2)))

    def resid(x):
        d = model(x) - la
        d = d.real + 1j * np.angle(np.exp(1j * d.imag))
        return np.concatenate([d.real, d.imag])

    # the zero and the second pole trade against each other: start from several pairs
    starts = [[math.log(gbp0), math.log(abs(a[sel][0]) * 2),
               1e8 / (2 * math.pi * kz * gbp0), math.log(kp * gbp0)]
              for kz in (2.0, 4.0, -4.0) for kp in (2.0, 4.0, 8.0)]
    err, x = _best_start(resid, starts, "amplifier")
    if not (np.all(np.isfinite(x)) and x[3] < 50 and err < 0.05):
        raise MeasureError(f"the amplifier model does not fit the response (error {err:.3g} Np)")
    tz = x[2] * 1e-8
    return {"gbp_hz": math.exp(x[0]), "a0": math.exp(x[1]),
            "fz_hz": (1 / (2 * math.pi * tz)) if tz != 0 else math.inf,
            "fp2_hz": math.exp(x[3]), "fit_err_np": float(err)}


def fit_output(f, zo, fp1_hz: float, f_lo: float = 100.0, f_hi: float = 30e6) -> dict[str, float]:
    """Output impedance Zo = Ro + (Rdc - Ro)/(1 + s/wp1) + s Lo: the mid-band resistance
    Ro that loads the RC network, its low-frequency value Rdc (the first pole wp1 from the
    gain fit) and the inductive rise Lo of the nulled Miller stage.  Linear least squares;
    fails when the model misses a point by more than 5%."""
    f, = _arrays(f, min_len=8)
    zo = np.asarray(zo, dtype=complex)
    if zo.shape != f.shape or not np.all(np.isfinite(zo)):
        raise MeasureError("output impedance missing or garbled")
    if not (fp1_hz > 0 and math.isfinite(fp1_hz)):
        raise MeasureError("first pole must be positive")
    sel = (f >= f_lo) & (f <= f_hi)
    if np.count_nonzero(sel) < 8:
        raise MeasureError("too few points in the fit band")
    s = 2j * math.pi * f[sel]
    lp = 1 / (1 + s / (2 * math.pi * fp1_hz))
    basis = np.column_stack([1 - lp, lp, s])
    w = 1 / np.abs(zo[sel])
    lhs = np.vstack([(basis * w[:, None]).real, (basis * w[:, None]).imag])
    rhs = np.concatenate([(zo[sel] * w).real, (zo[sel] * w).imag])
    sol, *_ = np.linalg.lstsq(lhs, rhs, rcond=None)
    err = float(np.max(np.abs(basis @ sol - zo[sel]) / np.abs(zo[sel])))
    if err > 0.05 or sol[0] <= 0:
        raise MeasureError(f"the output model does not fit the impedance (error {err:.3g})")
    return {"ro_ohm": float(sol[0]), "rdc_ohm": float(sol[1]), "lo_h": float(sol[2]),
            "fit_err": err}


# ---------------------------------------------------------------------------
# Noise.

def integrated_noise(f, density, f1: float, f2: float) -> float:
    """RMS of a noise density (V/rtHz) from f1 to f2: sqrt of the integral of its square,
    the square interpolated linearly between points."""
    f, d = _arrays(f, density, min_len=3)
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must rise")
    if not (f[0] <= f1 < f2 <= f[-1]):
        raise MeasureError("the sweep does not span the band")
    grid = np.unique(np.concatenate(([f1, f2], f[(f > f1) & (f < f2)])))
    p = np.interp(grid, f, d * d)
    return float(math.sqrt(np.trapezoid(p, grid)))


# ---------------------------------------------------------------------------
# Time domain.

def _whole_periods(t, x, freq: float, t0: float, periods: int, harmonics: int):
    """The record resampled uniformly (linear interpolation) over whole periods from t0,
    at 64 points per period of the highest harmonic, each point mid-interval."""
    t, x = _arrays(t, x, min_len=16)
    if np.any(np.diff(t) < 0):
        raise MeasureError("time must not fall")
    t1 = t0 + periods / freq
    if periods < 1 or harmonics < 1 or t0 < t[0] or t1 > t[-1] * (1 + 1e-9):
        raise MeasureError("the record does not hold the periods asked for")
    n = int(64 * harmonics * periods)
    tu = t0 + (np.arange(n) + 0.5) * (t1 - t0) / n
    return tu, np.interp(tu, t, x)


def tone(t, x, freq: float, t0: float, periods: int, harmonics: int = 1) -> np.ndarray:
    """Amplitudes (peak) of a tone and its harmonics over whole periods from t0."""
    tu, xu = _whole_periods(t, x, freq, t0, periods, harmonics)
    amps = []
    for k in range(1, harmonics + 1):
        w = 2 * math.pi * k * freq
        c = 2 * np.mean(xu * np.cos(w * tu))
        s = 2 * np.mean(xu * np.sin(w * tu))
        amps.append(math.hypot(c, s))
    return np.array(amps)


def dc_level(t, x, freq: float, t0: float, periods: int) -> float:
    """Mean of a record over whole periods of a tone from t0.

    The window is exact whatever the simulator's time points, so the tone itself adds
    nothing; averaging the raw points between the nearest samples would leave up to a
    step's worth of the tone at each end.
    """
    _, xu = _whole_periods(t, x, freq, t0, periods, 8)
    return float(np.mean(xu))


def thd_dbc(t, x, freq: float, t0: float, periods: int, harmonics: int = 7) -> float:
    a = tone(t, x, freq, t0, periods, harmonics)
    if a[0] <= 0:
        raise MeasureError("no fundamental")
    return float(10 * math.log10(np.sum(a[1:] ** 2) / a[0] ** 2))


def overshoot_pct(t, y, t_step: float) -> float:
    """Overshoot of a step response beyond its final value, as % of the step.

    Initial value: the last sample before t_step; final: the mean of the last 10% of the
    record.  The sign of the step is taken into account (a falling step overshoots down).
    """
    t, y = _arrays(t, y, min_len=16)
    before = t < t_step
    if not np.any(before) or t[-1] <= t_step:
        raise MeasureError("the record must hold time before and after the step")
    y0 = y[before][-1]
    tail = t >= t[-1] - 0.1 * (t[-1] - t_step)
    y1 = float(np.mean(y[tail]))
    step = y1 - y0
    if abs(step) < 1e-9:
        raise MeasureError("no step in the record")
    after = y[t >= t_step]
    peak = np.max(after) if step > 0 else np.min(after)
    return float(max(0.0, (peak - y1) / step * 100))


def settle_time(t, y, target: float, tol: float) -> float:
    """Time after which y stays within tol of target until the record's end.

    Raises when the record ends outside the band (it never settles).
    """
    t, y = _arrays(t, y, min_len=2)
    out = np.abs(y - target) > tol
    if out[-1]:
        raise MeasureError("the record ends outside the band: not settled")
    if not np.any(out):
        return float(t[0])
    i = int(np.nonzero(out)[0][-1])
    # interpolate the last exit into the band
    y0, y1 = abs(y[i] - target), abs(y[i + 1] - target)
    u = (y0 - tol) / (y0 - y1) if y0 != y1 else 1.0
    return float(t[i] + u * (t[i + 1] - t[i]))


def envelope(t, x, freq: float, t0: float, t1: float) -> tuple[np.ndarray, np.ndarray]:
    """Amplitude (peak) of a tone over a window of one period that slides from t0 to t1.

    Returns the windows' centres and amplitudes. The record is resampled uniformly at 64
    points a period and each window's amplitude is its Fourier sum at freq, so a DC level
    drops out. A step of amplitude shows over the whole period round it, and we stamp
    each window at its centre, so an instant step reads as settled half a period later.
    """
    t, x = _arrays(t, x, min_len=16)
    if np.any(np.diff(t) < 0):
        raise MeasureError("time must not fall")
    if freq <= 0:
        raise MeasureError("the frequency must be positive")
    period = 1 / freq
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-9) or t1 - t0 < period * (1 - 1e-9):
        raise MeasureError("the record does not hold the windows asked for")
    dt = period / 64
    n = int(round((t1 - t0) / dt))
    tu = t0 + (np.arange(n) + 0.5) * dt
    xu = np.interp(tu, t, x)
    w = 2 * math.pi * freq
    zero = np.zeros(1)
    c = np.concatenate([zero, np.cumsum(xu * np.cos(w * tu))])
    s = np.concatenate([zero, np.cumsum(xu * np.sin(w * tu))])
    cw = (c[64:] - c[:-64]) / 32
    sw = (s[64:] - s[:-64]) / 32
    centres = t0 + np.arange(cw.size) * dt + period / 2
    return centres, np.hypot(cw, sw)


def tone_settle(t, x, freq: float, t_step: float, t_end: float, final_periods: int = 2,
                tol: float = 0.01) -> tuple[float, float]:
    """Settling of a tone's amplitude after a step at t_step: the time from t_step after
    which the envelope (one-period windows centred from t_step on) stays within tol of the
    final amplitude, and that final amplitude, fitted over the last final_periods whole
    periods before t_end. Raises when the envelope ends outside the band."""
    if not (0 < tol < 1) or final_periods < 1:
        raise MeasureError("bad tolerance or final window")
    period = 1 / freq
    t_final = t_end - final_periods * period
    if t_final < t_step + period:
        raise MeasureError("the record after the step is too short")
    final = float(tone(t, x, freq, t_final, final_periods)[0])
    if final <= 0:
        raise MeasureError("no tone after the step")
    centres, amps = envelope(t, x, freq, t_step - period / 2, t_end)
    return settle_time(centres, amps, final, tol * final) - t_step, final


def glitch(t, x, t_change: float, t_end: float, settled_s: float) -> float:
    """Largest distance of x from its settled level from t_change up to t_end (the next
    event, left out), the settled level being the mean over the last settled_s seconds
    before t_end. A DC shift across the change counts in full, because x still sits at
    its old level at t_change."""
    t, x = _arrays(t, x, min_len=16)
    if np.any(np.diff(t) < 0):
        raise MeasureError("time must not fall")
    if settled_s <= 0 or t_end - settled_s <= t_change:
        raise MeasureError("the settled window must lie after the change")
    if t_change < t[0] or t_end > t[-1] * (1 + 1e-9):
        raise MeasureError("the record does not hold the change and its settling")
    tail = (t >= t_end - settled_s) & (t < t_end)
    span = (t >= t_change) & (t < t_end)
    if np.count_nonzero(tail) < 8 or np.count_nonzero(span) < 16:
        raise MeasureError("too few points after the change")
    level = float(np.trapezoid(x[tail], t[tail]) / (t[tail][-1] - t[tail][0]))
    return float(np.max(np.abs(x[span] - level)))


# ---------------------------------------------------------------------------
# Trim search (architecture, "Trim"): successive approximation, MSB first.

# The specification's poles: the ideal response whose shape maps a gain reading at the
# target frequency to a cutoff
CHEBYSHEV_POLES = ((0.546e6, 0.71), (0.943e6, 2.94))


def _ideal_db(f, scale: float = 1.0) -> np.ndarray:
    s = 2j * math.pi * np.asarray(f, dtype=float) / scale
    h = np.ones_like(s)
    for f0, q in CHEBYSHEV_POLES:
        w0 = 2 * math.pi * f0
        h = h * w0 * w0 / (s * s + s * w0 / q + w0 * w0)
    return db(h)


def _ideal_fc() -> float:
    f = np.logspace(4, 7, 6001)
    return lowpass_figures(f, 10 ** (_ideal_db(f) / 20), f_atten=5e6)["fc"]


def cutoff_from_excess(excess_db: float, target_hz: float, ref_hz: float = 100e3,
                       drop_db: float = 2.59) -> float:
    """Cutoff of a filter of the specification's shape whose gain at target_hz stands
    excess_db above its gain at ref_hz less drop_db: the shape is scaled in frequency
    until it reads the same (bisection on the log of the scale)."""
    if not (isinstance(excess_db, (int, float)) and math.isfinite(excess_db)):
        raise MeasureError(f"excess {excess_db!r} is not a number")
    if not (target_hz > ref_hz > 0):
        raise MeasureError("the target frequency must lie above the reference")

    def reading(scale: float) -> float:
        g = _ideal_db([ref_hz, target_hz], scale)
        return float(g[1] - (g[0] - drop_db))

    lo, hi = math.log(0.5), math.log(2.0)
    if not reading(math.exp(lo)) <= excess_db <= reading(math.exp(hi)):
        raise MeasureError(f"excess {excess_db:.2f} dB lies outside the shape's range")
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if reading(math.exp(mid)) < excess_db:
            lo = mid
        else:
            hi = mid
    return math.exp(0.5 * (lo + hi)) * _ideal_fc()


def sar_search(measure: Callable[[int], tuple[float, float]], target_hz: float,
               bits: int = 4, ref_hz: float = 100e3,
               drop_db: float = 2.59) -> tuple[int, list[tuple[int, float]]]:
    """Trim code by successive approximation, then the nearer of codes n and n+1 in
    frequency.

    measure(code) returns (gain at ref_hz, gain at target_hz) in dB.  A bit is kept when,
    with it set, the target-frequency gain is still above the reference gain less
    drop_db (the cutoff is still above the target, so more capacitance is wanted).  Codes
    n and n+1 are then compared by the cutoffs that their readings give
    (cutoff_from_excess), and the one nearer the target is kept.  Returns the code and the
    (code, excess dB) trials.
    """
    seen: dict[int, float] = {}

    def excess(code: int) -> float:
        if code not in seen:
            g100, gt = measure(code)
            for g in (g100, gt):
                if not (isinstance(g, (int, float)) and math.isfinite(g)):
                    raise MeasureError(f"measure({code}) gave {g!r}")
            seen[code] = gt - (g100 - drop_db)
        return seen[code]

    code = 0
    for b in reversed(range(bits)):
        trial = code | (1 << b)
        if excess(trial) > 0:
            code = trial
    top = (1 << bits) - 1
    if code < top and excess(code) > 0:
        # n: the last code with the cutoff above target; n+1 the first below
        fc_n = cutoff_from_excess(excess(code), target_hz, ref_hz, drop_db)
        fc_up = cutoff_from_excess(excess(code + 1), target_hz, ref_hz, drop_db)
        if abs(math.log(fc_up / target_hz)) < abs(math.log(fc_n / target_hz)):
            code = code + 1
    else:
        excess(code)
    return code, sorted(seen.items())


def emit(bench: str, figs: dict[str, float]) -> int:
    """Print figures as `name = number`; a figure that is not finite fails the bench
    (exit status 1) before anything is printed."""
    for k, v in figs.items():
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            print(f"{bench}: {k} is not finite", file=sys.stderr)
            return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


def load_or_fail(path) -> str:
    p = pathlib.Path(path)
    if not p.is_file():
        raise MeasureError(f"missing {p}")
    return p.read_text()


# ---------------------------------------------------------------------------
# Loop gain (Middlebrook's double injection, as Tian et al. use it).

def loop_gain(vx, vy, iz_through_v, i_injected=1.0) -> np.ndarray:
    """Loop gain from the two injections at one break point.

    At the break a voltage source (+ on the load side y, - on the driver side x) and a
    current source into x.  Voltage run: vx, vy (node voltages).  Current run:
    iz_through_v, the current through the voltage source from its + to its - terminal,
    with i_injected into x.  T_v = -vx/vy, T_i = -i_x/i_y with i_y = -iz_through_v (into
    the load) and i_x = -i_injected - iz_through_v (from the driver);
    T = (T_v T_i - 1)/(T_v + T_i + 2).
    """
    vx = np.asarray(vx, dtype=complex)
    vy = np.asarray(vy, dtype=complex)
    iv = np.asarray(iz_through_v, dtype=complex)
    if not (vx.shape == vy.shape == iv.shape) or vx.size == 0:
        raise MeasureError("injection data missing or of unequal length")
    if not (np.all(np.isfinite(vx)) and np.all(np.isfinite(vy)) and np.all(np.isfinite(iv))):
        raise MeasureError("injection data not finite")
    if np.any(vy == 0) or np.any(iv == 0):
        raise MeasureError("an injection left the loop without signal")
    tv = -vx / vy
    ti = (i_injected + iv) / (-iv)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(f, t) -> tuple[float, float]:
    """Phase margin (degrees) and unity-gain frequency of a loop gain T(f).

    The phase is unwrapped along the sweep and its value at the first frequency where |T|
    falls through 1 is taken into (-360, 0] (a loop with integrators around it starts
    near -180, not 0); the margin is 180 + that phase, negative for an unstable loop.
    """
    f, = _arrays(f, min_len=8)
    t = np.asarray(t, dtype=complex)
    if t.shape != f.shape or not np.all(np.isfinite(t)):
        raise MeasureError("loop gain missing or garbled")
    mag = np.abs(t)
    if mag[0] <= 1:
        raise MeasureError("the loop gain starts below unity: no crossing to judge")
    ph = np.degrees(np.unwrap(np.angle(t)))
    fu = _crossing(f, db(mag), 0.0)
    ph_u = float(np.interp(math.log10(fu), np.log10(f), ph))
    ph_u -= 360.0 * math.ceil(ph_u / 360.0)
    return 180.0 + ph_u, fu


# ---------------------------------------------------------------------------
# Behavioural model parameters (bench model).

def unit_fits(r10_ohm: float, r40_ohm: float, c10_f: float, c30_f: float) -> dict[str, float]:
    """Straight-line kit fits through the unit bench's four figures: R(l) = r_end +
    r_per_um l for res_high_po_1p41 of 10 and 40 um, C = ca w l + cp 2 (w + l) for square
    cap_mim_m3_1 of 10 and 30 um."""
    vals = (r10_ohm, r40_ohm, c10_f, c30_f)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in vals):
        raise MeasureError(f"unit figures must be positive numbers: {vals!r}")
    r_per_um = (r40_ohm - r10_ohm) / 30.0
    r_end = r10_ohm - 10.0 * r_per_um
    # 100 ca + 40 cp = c10, 900 ca + 120 cp = c30
    ca, cp = np.linalg.solve([[100.0, 40.0], [900.0, 120.0]], [c10_f, c30_f])
    if not (r_per_um > 0 and ca > 0 and cp >= 0):
        raise MeasureError("unit figures give a non-physical fit")
    return {"r_end": float(r_end), "r_per_um": float(r_per_um), "ca": float(ca), "cp": float(cp)}


def rapp(x, vsat: float, p: float):
    """Rapp's saturation: x / (1 + |x/vsat|^p)^(1/p), odd, with unit slope at zero; p
    sets the knee (p = 2 is near tanh's, a large p a hard clip)."""
    x = np.asarray(x, dtype=float)
    return x / (1 + np.abs(x / vsat) ** p) ** (1 / p)


def fit_saturation(vid, vod) -> dict[str, float]:
    """Saturation of an open-loop DC transfer: vod = rapp(a0 (vid - vos), vsat, p).

    The sweep must reach past both saturations: |vod| beyond 90% of its extremes at each
    end, where the slope has fallen below a tenth of its value at the crossing.  Fails
    when the fit misses a point of the knee by more than 5% of vsat or p leaves 1 to 10.
    """
    vid, vod = _arrays(vid, vod, min_len=16)
    if np.any(np.diff(vid) <= 0):
        raise MeasureError("the input sweep must rise")
    top, bottom = float(np.max(vod)), float(np.min(vod))
    if not (top > 0 > bottom):
        raise MeasureError("the transfer does not cross zero")
    i = int(np.nonzero(np.diff(np.sign(vod)) != 0)[0][0])
    vos0 = float(vid[i] - vod[i] * (vid[i + 1] - vid[i]) / (vod[i + 1] - vod[i]))
    slope = float((vod[i + 1] - vod[i]) / (vid[i + 1] - vid[i]))
    if not slope > 0:
        raise MeasureError("the transfer does not rise through zero")
    vsat0 = 0.5 * (top - bottom)
    k = max(2, vid.size // 20)
    ends = [(vod[k] - vod[0]) / (vid[k] - vid[0]), (vod[-1] - vod[-1 - k]) / (vid[-1] - vid[-1 - k])]
    if not (vod[0] < -0.9 * vsat0 and vod[-1] > 0.9 * vsat0 and max(ends) < 0.1 * slope):
        raise MeasureError("the sweep does not reach both saturations")
    scale = vsat0 / slope

    # The gain is the slope through the crossing, and the knee is fitted where the output
    # stays within 1.5 times its swing of that line. The slow creep beyond, with the output
    # devices in triode, is left out: the filter never works there.
    j = min(max(int(np.argmin(np.abs(vid - vos0))), 1), vid.size - 2)
    a0 = float((vod[j + 1] - vod[j - 1]) / (vid[j + 1] - vid[j - 1]))
    sel = np.abs(a0 * (vid - vos0)) <= 1.5 * vsat0
    if np.count_nonzero(sel) < 12:
        raise MeasureError("too few points in the knee")
    vs, ys = vid[sel], vod[sel]

    def resid(x):
        vsat, vos, p = math.exp(x[0]), x[1] * scale, math.exp(x[2])
        return (rapp(a0 * (vs - vos), vsat, p) - ys) / vsat0

    starts = [[math.log(vsat0), vos0 / scale, math.log(p0)] for p0 in (1.5, 2.5, 4.0)]
    err, x = _best_start(resid, starts, "saturation")
    vsat, p = math.exp(x[0]), math.exp(x[2])
    if not (err * vsat0 <= 0.05 * vsat and 1.0 <= p <= 10.0):
        raise MeasureError(f"the saturation does not fit the transfer (error {err:.3g}, p {p:.3g})")
    return {"vsat": vsat, "a0": a0, "vos": float(x[1] * scale), "p": p, "fit_err": err * vsat0 / vsat}


def fit_flicker(f, density, f_lo: float = 1e3, f_hi: float = 1e6) -> dict[str, float]:
    """White level, flicker corner and flicker slope of an input noise density (V/rtHz):
    density^2 = sw (1 + (fcorner / f)^ef), least squares on the log of the square from
    f_lo to f_hi.  Fails when the fit misses a point by more than 10% in the square or
    the slope lies outside 0.5 to 2."""
    f, d = _arrays(f, density, min_len=8)
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("frequencies must rise and be positive")
    sel = (f >= f_lo) & (f <= f_hi)
    if np.count_nonzero(sel) < 8:
        raise MeasureError("too few points in the fit band")
    fs, p = f[sel], d[sel] ** 2
    if not np.all(p > 0):
        raise MeasureError("noise density must be positive")
    basis = np.column_stack([np.ones(p.size), 1 / fs]) / p[:, None]
    (sw0, kf0), *_ = np.linalg.lstsq(basis, np.ones(p.size), rcond=None)
    if not (sw0 > 0 and kf0 > 0):
        raise MeasureError("the noise density has no white floor under a flicker part")

    def resid(x):
        return np.log(math.exp(x[0]) * (1 + (math.exp(x[1]) / fs) ** x[2]) / p)

    with np.errstate(all="ignore"):
        x = _levenberg(resid, np.array([math.log(sw0), math.log(kf0 / sw0), 1.0]))
        err = float(np.max(np.abs(np.expm1(resid(x)))))
    if not (math.isfinite(err) and err <= 0.1 and 0.5 <= x[2] <= 2.0):
        raise MeasureError(f"white and flicker noise do not fit the density (error {err:.3g})")
    return {"sw": math.exp(x[0]), "fcorner": math.exp(x[1]), "ef": float(x[2]), "fit_err": err}


# ---------------------------------------------------------------------------
# Mismatch statistics.

def normal_quantile(p: float) -> float:
    """z with Phi(z) = p, by bisection on math.erf (to 1e-12)."""
    if not 0 < p < 1:
        raise MeasureError(f"probability {p} outside (0, 1)")
    lo, hi = -40.0, 40.0
    while hi - lo > 1e-12:
        mid = 0.5 * (lo + hi)
        if 0.5 * (1 + math.erf(mid / math.sqrt(2))) < p:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def chi2_quantile(p: float, dof: int) -> float:
    """Chi-square quantile by the Wilson-Hilferty approximation (about 0.1% at 99
    degrees of freedom, the offset bench's)."""
    if dof < 1 or int(dof) != dof:
        raise MeasureError(f"degrees of freedom must be a whole number above 0, not {dof}")
    c = 2 / (9 * dof)
    return float(dof * (1 - c + normal_quantile(p) * math.sqrt(c)) ** 3)


def sigma_interval(s: float, n: int, level: float = 0.95) -> tuple[float, float]:
    """Two-sided confidence bounds of a population sigma from the sigma s of n samples
    (n - 1 in the denominator): (n - 1) s^2 / sigma^2 is chi-square with n - 1 degrees
    of freedom."""
    if not (math.isfinite(s) and s >= 0):
        raise MeasureError(f"sample sigma {s} is not a finite, non-negative number")
    if n < 3 or int(n) != n:
        raise MeasureError(f"need a whole number of at least 3 samples, not {n}")
    if not 0 < level < 1:
        raise MeasureError(f"confidence level {level} outside (0, 1)")
    tail = (1 - level) / 2
    return (s * math.sqrt((n - 1) / chi2_quantile(1 - tail, n - 1)),
            s * math.sqrt((n - 1) / chi2_quantile(tail, n - 1)))


def sigma_bounds(values, level: float = 0.95) -> tuple[float, float, float]:
    """Sample sigma of mismatch results and its confidence bounds: (s, lower, upper)."""
    x, = _arrays(values, min_len=3)
    s = float(np.std(x, ddof=1))
    return (s, *sigma_interval(s, x.size, level))
