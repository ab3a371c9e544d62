#!/usr/bin/env python3
"""Predistortion solver for the CULMEN biquads.

We place each biquad's R and C so that its dominant poles, computed from the biquad's
nodal equations with the fitted amplifiers in place (benches/integ.py), are the
specification's targets.  The single-pole theory below (R. M. Blattmann, Multi-Standard
CMOS Baseband Filters for Wireless Communication Receiver, ETH Zurich thesis, 2016,
section 4.3.1, eqs. 4.18-4.22) only gives the Newton iteration its starting point:

    s_hat = s + s^2/wGBP + K1 s |p_hat| / wGBP                             (1)
    p_hat = p + p^2/(alpha |p|) + K1 p |p_hat| / (alpha |p|)               (2)

with K1 about 3 for a lossy integrator and 1 for a lossless one; (2) has a solution only
for alpha > K1 (the thesis, appendix C.1).

Run: python3 design/predistort.py [--check]
"""
from __future__ import annotations

import argparse
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import meas  # noqa: E402

# ---------------------------------------------------------------------------
# The specification's targets and constants.
TARGETS = {  # biquad: (pole frequency in Hz, Q); low Q first in the cascade
    "bq1": (0.546e6, 0.71),
    "bq2": (0.943e6, 2.94),
}
K1_LOSSY = 3.0      # specification: about 3 for lossy integrators
K1_LOSSLESS = 1.0   # about 1 for lossless ones

# Fitted amplifiers, per side (half circuit), from bench integ at CODE_NOM: gain (GBP, A0,
# feed-forward zero, second pole), output impedance Ro + (Rdc - Ro)/(1 + s/wp1) + s Lo,
# input capacitance.  integ prints them as <place>_<name>. All four are fitted with the
# trim banks' T switches and the constant-gm core at K = 10.6, biquad 2 as its schematic.
AMP_SOURCE = "bench integ, tt, 27 C, 1.8 V, code 7, schematic, fit 100 Hz to 20 MHz"
AMPS = {
    "bq1a": dict(gbp_hz=13.9153e6, a0=51531.2, fz_hz=17.471e6, fp2_hz=22.582e6,
                 ro_ohm=1080.1, rdc_ohm=33371.2, lo_h=0.43484e-6, cin_f=2.6297e-12),
    "bq1b": dict(gbp_hz=13.7133e6, a0=49459, fz_hz=24.585e6, fp2_hz=41.649e6,
                 ro_ohm=1088.2, rdc_ohm=33553.2, lo_h=0.42693e-6, cin_f=0.74079e-12),
    "bq2a": dict(gbp_hz=13.7131e6, a0=49457.8, fz_hz=24.585e6, fp2_hz=41.644e6,
                 ro_ohm=1088.2, rdc_ohm=33552.9, lo_h=0.4269e-6, cin_f=0.74075e-12),
    "bq2b": dict(gbp_hz=13.7131e6, a0=49457.8, fz_hz=24.585e6, fp2_hz=41.645e6,
                 ro_ohm=1088.2, rdc_ohm=33552.9, lo_h=0.4269e-6, cin_f=0.74079e-12),
}

# Gain steps of biquad 1 (design review R27, R34): its input resistor is four branches per
# side of 1, 1, 2 and 4 legs, the first always on, and step n (g1 g0 = n) switches in the
# next n of them. The branches are sized so that the source resistance plus the input
# resistance halves at each step, so the gain from the source's EMF doubles; from the pins
# the steps are then a little above 6.02 dB. SOURCE_OHM is the benches' source, per side.
GAIN_BRANCHES = (1, 1, 2, 4)
SOURCE_OHM = 100.0

# Every branch ends in a native switch at the virtual ground, 16 um of width per unit of
# conductance (the fixed branch an always-on replica), so every branch has the same Ron/R
# and a step is a ratio of matched resistors. The unit resistor is Rin0 less the unit
# switch's Ron at tt (bench units: gsw_ron_ohm, 138.44 Ohm, gate at vdd, channel at 0.9 V).
SWITCH_W_UM = 16.0
SWITCH_RON_OHM = 138.4

# Gain switches at biquad 1's first virtual ground, per side: seven unit widths off (63 fF
# in an ngspice AC run of the device at tt), the replica and the sections' switches.
C_SWITCH_VG = {"bq1": 0.15e-12, "bq2": 0.0}

# A section of C1 is cut off through a native switch at the virtual ground, sized as the
# trim bank's switches (4 um per 0.86 pF at the top code), so its Ron C stays near 0.5 ns.
SECTION_W_PER_F = 4.0 / 0.86e-12

# A cut section is parked on its driven plate, as the trim bank parks an off bit (R32),
# by a standard-Vt PMOS for the reason given in cells/culmen_trimbank.spice
PARK_LINE = "sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58"

# The section's switch is a T, as the trim bank's (R39): two natives in series, each
# twice the single switch's width, and a minimum native on the step's enable that holds
# their midpoint at vcm while the section is cut
HOLD_LINE = "sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1"

# Biquad 1's first OTA fitted in place at steps 1, 2 and 3 (bench integ, bq1a_stepN_*, same
# conditions as AMPS): the solver sizes each step's sections of C1 with it. From step 2 up
# its bias is boosted (cells/culmen_bq1.spice), so its GBP is 1.4 times the 0 dB step's.
AMPS_STEP = {
    1: dict(gbp_hz=13.915e6, a0=51534.7, fz_hz=17.468e6, fp2_hz=22.574e6,
             ro_ohm=1080.2, rdc_ohm=33373.6, lo_h=0.43478e-6, cin_f=2.6296e-12),
    2: dict(gbp_hz=19.3981e6, a0=59940.5, fz_hz=19.023e6, fp2_hz=46.748e6,
             ro_ohm=859.86, rdc_ohm=28084.1, lo_h=0.60303e-6, cin_f=2.7056e-12),
    3: dict(gbp_hz=19.3968e6, a0=59952.9, fz_hz=19.025e6, fp2_hz=46.736e6,
             ro_ohm=860, rdc_ohm=28089.8, lo_h=0.60296e-6, cin_f=2.7055e-12),
}

# DC gain split: biquad 1 takes GAIN_BQ1, biquad 2 its inverse (noise of biquad 2 is
# referred to the input through biquad 1's gain)
GAIN_BQ1 = 1.5

# Loads outside the fitted amplifiers, per side: the cells' estimated wire loads (virtual
# ground, OTA output), the inter-block net and what each biquad's output drives. Biquad 2
# is drawn, so its schematic holds no wire loads; its layout is taken by LAYOUT_SHIFT.
C_WIRE = {"bq1": (30e-15, 80e-15), "bq2": (0.0, 0.0)}
C_LOAD_OUT = {"bq1": 150e-15, "bq2": 150e-15 + 2e-12}

# Layout shift of a drawn biquad: its extracted f0 and Q over those of the solver's model
# of its schematic, at C_nom, tt (bench testpath, f0 at -90 degrees and |H(f0)|/|H(0)| of
# its own output over its input). The schematic is aimed at the targets over this shift so
# that the drawn biquad lands on them. The second factor is the drawing with the parked
# banks, read against the design that took the first, and the third the drawing with the
# T switches, read against the design that took both.
LAYOUT_SHIFT = {"bq2": dict(f0=(1 - 0.006575) * (1 - 0.000665) * (1 - 0.000495),
                           q=(1 + 0.011201) * (1 + 0.005681) * (1 + 0.009238),
                           source="bench testpath, tt, code 7, extracted against the design")}

# Centre of the ripple's V (design review R38, R45): the passband ripple is least over a
# flat bottom a few percent below biquad 2's design Q and rises on either side of it, and
# the slow corner's bottom lies about 1% higher in Q than tt's. Biquad 2's Q is aimed at the target times this factor,
# the centre at which the worst mean + 3 sigma of the ripple over tt and ss_cold is least
# (`make ripple-v`, doc/ripple_v.md). The design figures take it too, so the layout shift
# stays the drawing's alone.
CENTRE = {"bq2": dict(q=0.978, source="make ripple-v, tt and ss_cold, doc/ripple_v.md")}

# Impedance levels (design review R1): the base resistor of each biquad.
R_BASE = {"bq1": 12e3, "bq2": 8e3}

# Trim: C(code) = (0.678 + 0.046 code) C_nom, so C_nom is code 7; the fixed part and one
# bank unit.  The bank spans 0.678..1.368 C_nom: the held code is 2 at ss_cold (RC +26%)
# and 14 at ff_hot (RC -24%, 13.4 asked), and the layout's capacitance moves it down by
# about one.
C_FIXED_SHARE = 0.678
C_UNIT_SHARE = 0.046
CODE_NOM = 7

# Kit element fits at tt, 27 C, from bench units (benches/units.sp, `signoff sim
# signoff/culmen.toml units --corner tt`, ngspice on the kit's models):
#   res_high_po, w = 1.41 um: R(l) = R_END + R_PER_UM * l   (2581 Ohm at 10 um, 9490 at 40)
#   cap_mim_m3_1: C = CA * w*l + CP * 2(w+l)                (0.2060 pF 10x10, 1.818 pF 30x30)
R_END = 278.0
R_PER_UM = 230.3
CA = 2.000e-15      # F/um^2
CP = 0.1517e-15     # F/um
SEG_MAX_UM = 40.0   # longest resistor segment

BEGIN = "* >>> generated by design/predistort.py: do not edit by hand"
END = "* <<< end of generated part"


class SolverError(ValueError):
    """Raised for inputs that have no predistorted solution or are garbled."""


def _check_pole(p: complex) -> complex:
    p = complex(p)
    if not (math.isfinite(p.real) and math.isfinite(p.imag)):
        raise SolverError(f"pole {p!r} is not finite")
    if p.real >= 0:
        raise SolverError(f"pole {p!r} is not in the left half plane")
    return p


def pole_from_f0q(f0: float, q: float) -> complex:
    """Upper complex (or real, for Q <= 0.5) left-half-plane pole of (f0, Q)."""
    if not (isinstance(f0, (int, float)) and isinstance(q, (int, float))):
        raise SolverError("f0 and Q must be numbers")
    if not (f0 > 0 and q > 0 and math.isfinite(f0) and math.isfinite(q)):
        raise SolverError(f"f0 {f0!r} and Q {q!r} must be positive and finite")
    w0 = 2 * math.pi * f0
    re = -w0 / (2 * q)
    im2 = w0 * w0 - re * re
    return complex(re, math.sqrt(im2)) if im2 > 0 else complex(re + math.sqrt(-im2), 0)


def f0q_from_pole(p: complex) -> tuple[float, float]:
    p = _check_pole(p)
    w0 = abs(p)
    return w0 / (2 * math.pi), w0 / (-2 * p.real)


def prototype_pole(p: complex, alpha: float, k1: float) -> complex:
    """Invert map (2): the prototype pole p_hat for the target pole p.

    alpha = wGBP/|p|.  Rejects alpha <= k1, for which (2) has no solution.
    """
    p = _check_pole(p)
    if not (isinstance(alpha, (int, float)) and math.isfinite(alpha)):
        raise SolverError(f"alpha {alpha!r} is not a number")
    if not (isinstance(k1, (int, float)) and math.isfinite(k1) and k1 >= 0):
        raise SolverError(f"K1 {k1!r} is not a non-negative number")
    if alpha <= k1:
        raise SolverError(f"alpha {alpha} must exceed K1 {k1}: no predistorted pole exists")
    m = abs(p)
    b = p + p * p / (alpha * m)          # the part of (2) free of |p_hat|
    a = k1 * p / (alpha * m)             # p_hat = b + a |p_hat|
    # |p_hat|^2 = |b + a r|^2  ->  (1 - |a|^2) r^2 - 2 Re(a conj b) r - |b|^2 = 0
    qa = 1 - abs(a) ** 2
    qb = -2 * (a * b.conjugate()).real
    qc = -abs(b) ** 2
    r = (-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa)
    return b + a * r


def target_pole(p_hat: complex, wgbp: float, k1: float) -> complex:
    """Forward map (1) for one pole: the dominant pole that the prototype p_hat gives."""
    p_hat = _check_pole(p_hat)
    if not wgbp > 0:
        raise SolverError("GBP must be positive")
    # p^2/wGBP + p (1 + K1 |p_hat|/wGBP) - p_hat = 0; the root nearer the origin
    roots = np.roots([1 / wgbp, 1 + k1 * abs(p_hat) / wgbp, -p_hat])
    return complex(min(roots, key=abs))


def _s_hat_poly(w0h: float, wgbp: float, k1: float) -> np.ndarray:
    """Polynomial of s_hat(s) from (1): s^2/wGBP + s (1 + K1 w0h / wGBP)."""
    return np.array([1 / wgbp, 1 + k1 * w0h / wgbp, 0.0])


def biquad_poles(w0h: float, qh: float, wgbp: float,
                 k1_lossy: float = K1_LOSSY, k1_lossless: float = K1_LOSSLESS) -> complex:
    """Forward model of the Tow-Thomas biquad with finite-GBP amplifiers.

    Ideal loop: s2 (s1 + w0h/qh) + w0h^2 = 0 with s1 = s2 = s; here each integrator's
    s is replaced by (1) with its own K1.  Returns the dominant upper pole.
    """
    s1 = _s_hat_poly(w0h, wgbp, k1_lossy)
    s2 = _s_hat_poly(w0h, wgbp, k1_lossless)
    char = np.polyadd(np.polymul(s2, np.polyadd(s1, [w0h / qh])), [w0h * w0h])
    roots = np.roots(char)
    upper = [r for r in roots if r.imag >= -1e-9 * abs(r)]
    return complex(min(upper, key=abs))


def _newton(fwd, x: np.ndarray, goal: np.ndarray, step: float, tol: float, iters: int,
            what: str) -> np.ndarray:
    """Newton's iteration on fwd(x) = goal with a central-difference Jacobian."""
    for _ in range(iters):
        err = fwd(x) - goal
        if np.max(np.abs(err)) < tol:
            return x
        jac = np.empty((x.size, x.size))
        for j in range(x.size):
            d = np.zeros(x.size)
            d[j] = step
            jac[:, j] = (fwd(x + d) - fwd(x - d)) / (2 * step)
        x = x - np.linalg.solve(jac, err)
    raise SolverError(f"{what} did not converge")


def design_biquad(f0: float, q: float, gbp_hz: float,
                  k1_lossy: float = K1_LOSSY, k1_lossless: float = K1_LOSSLESS) -> tuple[float, float]:
    """Prototype (f0_hat, Q_hat) whose finite-GBP poles are the target (f0, Q)."""
    p = pole_from_f0q(f0, q)
    if not (isinstance(gbp_hz, (int, float)) and math.isfinite(gbp_hz) and gbp_hz > 0):
        raise SolverError(f"GBP {gbp_hz!r} must be a positive number")
    wgbp = 2 * math.pi * gbp_hz
    alpha = wgbp / abs(p)
    if alpha <= max(k1_lossy, k1_lossless):
        raise SolverError(f"alpha {alpha:.3g} must exceed K1 {max(k1_lossy, k1_lossless)}")
    # Start from the closed-form map with the mean K1 of the two integrators.
    ph = prototype_pole(p, alpha, 0.5 * (k1_lossy + k1_lossless))
    x = np.array([math.log(abs(ph)), math.log(abs(ph) / (-2 * ph.real))])
    goal = np.array([math.log(abs(p)), math.log(q)])

    def fwd(v: np.ndarray) -> np.ndarray:
        pp = biquad_poles(math.exp(v[0]), math.exp(v[1]), wgbp, k1_lossy, k1_lossless)
        if pp.real >= 0:
            raise SolverError("the prototype gives an unstable pole")
        return np.array([math.log(abs(pp)), math.log(abs(pp) / (-2 * pp.real))])

    x = _newton(fwd, x, goal, 1e-7, 1e-12, 50, "Newton iteration")
    return math.exp(x[0]) / (2 * math.pi), math.exp(x[1])


# ---------------------------------------------------------------------------
# Internal-node scaling and element values.

def _cascade_response(freqs: np.ndarray) -> dict[str, np.ndarray]:
    """Ideal (target-pole) responses at each biquad's output and first-integrator node,
    for unity-DC-gain biquads with equal integrator time constants (k = 1)."""
    s = 2j * math.pi * freqs
    out = {}
    h = np.ones_like(s)
    for name in ("bq1", "bq2"):
        f0, q = TARGETS[name]
        w0 = 2 * math.pi * f0
        hb = w0 * w0 / (s * s + s * w0 / q + w0 * w0)
        out[name + "_v1"] = h * hb * s / w0      # first integrator output (= -s tau2 V2)
        h = h * hb
        out[name + "_out"] = h
    return out


def node_scale(name: str) -> float:
    """k: the first-integrator node scaled so that its peak equals the filter output's peak."""
    f = np.logspace(3, 8, 4001)
    r = _cascade_response(f)
    return float(np.max(np.abs(r[name + "_v1"])) / np.max(np.abs(r["bq2_out"])))


def resistor_length(r_ohm: float) -> tuple[int, float]:
    """Segments of res_high_po_1p41 in series and the length of each (um)."""
    if not r_ohm > 0:
        raise SolverError("resistance must be positive")
    n = 1
    while (r_ohm / n - R_END) / R_PER_UM > SEG_MAX_UM:
        n += 1
    l_um = (r_ohm / n - R_END) / R_PER_UM
    if l_um < 2.0:
        raise SolverError(f"resistor {r_ohm:.0f} Ohm is too short for a segment")
    return n, l_um


def mim_side(c_farad: float) -> float:
    """Side (um) of a square cap_mim_m3_1 of capacitance c."""
    # CA x^2 + 4 CP x - c = 0
    return (-4 * CP + math.sqrt(16 * CP * CP + 4 * CA * c_farad)) / (2 * CA)


def _elements(name: str, f0h: float, qh: float, k: float) -> dict:
    """Elements of the prototype (f0h, Qh) at impedance level R_BASE, node scale k and the
    biquad's DC gain g = R12/Rin: a gain above 1 raises R12 (R21 falls to hold the loop
    and the first-integrator node), one below 1 raises Rin."""
    w0h = 2 * math.pi * f0h
    r0 = R_BASE[name]
    g = biquad_gain(name)
    up = max(g, 1.0)
    return {
        "c_nom": 1 / (w0h * r0),    # each integrating C at C_nom (typical corner)
        "rin": k * r0 * up / g,
        "r12": k * r0 * up,
        "r21": r0 / (k * up),
        "rq": qh * r0,              # w0h/Qh = 1/(RQ C1)
    }


def biquad_gain(name: str) -> float:
    return GAIN_BQ1 if name == "bq1" else 1 / GAIN_BQ1


class Amplifier:
    """A fitted OTA in the half circuit: Thevenin gain A(s) behind Zo(s), input Cin."""

    def __init__(self, gbp_hz, a0, fz_hz, fp2_hz, ro_ohm, rdc_ohm, lo_h, cin_f):
        vals = (gbp_hz, a0, fz_hz, fp2_hz, ro_ohm, rdc_ohm, lo_h, cin_f)
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in vals):
            raise SolverError("amplifier parameters must be finite numbers")
        if min(gbp_hz, a0, fp2_hz, ro_ohm, rdc_ohm, cin_f) <= 0 or lo_h < 0 or fz_hz == 0:
            raise SolverError("amplifier parameters out of range")
        self.gbp_hz, self.a0, self.fz_hz, self.fp2_hz = gbp_hz, a0, fz_hz, fp2_hz
        self.ro, self.rdc, self.lo, self.cin = ro_ohm, rdc_ohm, lo_h, cin_f

    def gain(self, s: complex) -> complex:
        return complex(meas.amplifier_gain(s, self.gbp_hz, self.a0, self.fz_hz, self.fp2_hz))

    def zout(self, s: complex) -> complex:
        wp1 = 2 * math.pi * self.gbp_hz / self.a0
        return self.ro + (self.rdc - self.ro) / (1 + s / wp1) + s * self.lo


def nodal_matrix(el: dict, amp1: Amplifier, amp2: Amplifier, c: float, g_ext: float,
                 c_ext: float, s: complex, wire: tuple[float, float] = C_WIRE["bq1"],
                 c1: float | None = None, c_sw: float = 0.0) -> np.ndarray:
    """Admittance matrix of the biquad's half circuit at s, nodes (a, o1, b, out): a and b
    the virtual grounds (n side), o1 and out the OTA outputs (p side).  The crossed pair
    R12 returns -out to a, and -a is the other side's a that R12 loads out with.  c is
    each integrating capacitor, c1 the first one where it differs (a gain step's sections
    cut off), c_sw the gain switches' capacitance at the first virtual ground."""
    g_in, g_q, g_12, g_21 = (1 / el[x] for x in ("rin", "rq", "r12", "r21"))
    y_c1 = s * (c if c1 is None else c1)
    y_c = s * c
    z1, z2 = amp1.zout(s), amp2.zout(s)
    a1, a2 = amp1.gain(s), amp2.gain(s)
    c_vg, c_out = wire
    y_a = g_in + g_q + y_c1 + g_12 + s * (c_vg + c_sw + amp1.cin)
    y_b = g_21 + y_c + s * (c_vg + amp2.cin)
    return np.array([
        [-y_a, g_q + y_c1, 0, -g_12],
        [-a1 / z1 + g_q + y_c1, -1 / z1 - g_q - y_c1 - g_21 - s * c_out, g_21, 0],
        [0, g_21, -y_b, y_c],
        [-g_12, 0, -a2 / z2 + y_c, -1 / z2 - y_c - g_12 - g_ext - s * (c_out + c_ext)],
    ], dtype=complex)


def nodal_pole(el: dict, amp1: Amplifier, amp2: Amplifier, c: float, g_ext: float,
               c_ext: float, start: complex, wire: tuple[float, float] = C_WIRE["bq1"],
               c1: float | None = None, c_sw: float = 0.0) -> complex:
    """The root of det(Y(s)) that Newton's iteration reaches from start (rad/s)."""
    w = abs(start)

    def det(z: complex) -> complex:
        y = nodal_matrix(el, amp1, amp2, c, g_ext, c_ext, z * w, wire, c1, c_sw) * el["rq"]
        return complex(np.linalg.det(y))

    z = start / w
    for _ in range(60):
        h = 1e-6
        d0 = det(z)
        d1 = (det(z + h) - det(z - h)) / (2 * h)
        if d1 == 0:
            raise SolverError("the nodal determinant is flat")
        step = d0 / d1
        z -= step
        if abs(step) < 1e-13:
            break
    else:
        raise SolverError("the nodal pole search did not converge")
    if z.real >= 0:
        raise SolverError("the biquad has a right-half-plane pole")
    return complex(z.real * w, abs(z.imag) * w)


def amplifiers(name: str, step: int = 0) -> tuple[Amplifier, Amplifier]:
    """The biquad's two fitted OTAs; biquad 1's first one as fitted at the gain step."""
    first = AMPS_STEP[step] if (name == "bq1" and step) else AMPS[name + "a"]
    return Amplifier(**first), Amplifier(**AMPS[name + "b"])


def external_load(name: str) -> tuple[float, float]:
    """Conductance and capacitance a biquad's output drives, per side: biquad 1 drives
    biquad 2's Rin into its virtual ground."""
    if name == "bq1":
        el2 = biquad_values("bq2")
        return 1 / el2["rin"], C_LOAD_OUT["bq1"]
    return 0.0, C_LOAD_OUT["bq2"]


def solve_biquad(name: str, shifted: bool = True) -> tuple[float, float, dict]:
    """Prototype (f0h, Qh) and elements whose dominant nodal pole is the target, aimed
    past the layout shift of a drawn biquad unless shifted is False."""
    f0, q = TARGETS[name]
    if name in CENTRE:
        q *= CENTRE[name]["q"]
    if shifted and name in LAYOUT_SHIFT:
        f0 /= LAYOUT_SHIFT[name]["f0"]
        q /= LAYOUT_SHIFT[name]["q"]
    p = pole_from_f0q(f0, q)
    k = node_scale(name)
    amp1, amp2 = amplifiers(name)
    g_ext, c_ext = external_load(name)
    # start: the single-pole map at the GBP loaded by Ro into the base resistance
    gbp0 = amp2.gbp_hz * R_BASE[name] / (R_BASE[name] + 2 * amp2.ro)
    f0h, qh = design_biquad(f0, q, gbp0)
    x = np.array([math.log(f0h), math.log(qh)])
    goal = np.array([math.log(abs(p)), math.log(q)])
    seed = [p]

    def fwd(v: np.ndarray) -> np.ndarray:
        el = _elements(name, math.exp(v[0]), math.exp(v[1]), k)
        pp = nodal_pole(el, amp1, amp2, el["c_nom"], g_ext, c_ext, seed[0], C_WIRE[name],
                        c_sw=C_SWITCH_VG[name])
        return np.array([math.log(abs(pp)), math.log(abs(pp) / (-2 * pp.real))])

    x = _newton(fwd, x, goal, 1e-6, 1e-10, 40, "the prototype search")
    f0h, qh = math.exp(x[0]), math.exp(x[1])
    return f0h, qh, _elements(name, f0h, qh, k)


def step_conductance(step: int, source_ratio: float = 0.0) -> float:
    """Input conductance of biquad 1 at a gain step, in units of 1/Rin0, with the branches
    sized so that Rs + Rin halves at each step (Rs = source_ratio x Rin0)."""
    if not (isinstance(step, int) and not isinstance(step, bool) and 0 <= step < len(GAIN_BRANCHES)):
        raise SolverError(f"gain step {step!r} is not one of 0..{len(GAIN_BRANCHES) - 1}")
    if not (isinstance(source_ratio, (int, float)) and 0 <= source_ratio < 1 / (2 ** step - 1 or 1)):
        raise SolverError(f"source resistance {source_ratio!r} x Rin0 leaves no input resistance")
    return 1 / ((1 + source_ratio) / 2 ** step - source_ratio)


def branch_conductances(source_ratio: float = 0.0) -> list[float]:
    """Conductance of each gain branch in units of 1/Rin0, the fixed branch first."""
    total = [step_conductance(k, source_ratio) for k in range(len(GAIN_BRANCHES))]
    return [total[0]] + [b - a for a, b in zip(total, total[1:])]


def _target_response(name: str, freqs: np.ndarray) -> np.ndarray:
    f0, q = TARGETS[name]
    s = 1j * np.asarray(freqs) / f0
    return 1 / (s * s + s / q + 1)


def cascade_cutoff(h1) -> float:
    """-3 dB cutoff (Hz), below the passband maximum, of biquad 1's response h1(freqs)
    in cascade with biquad 2's target; bisection on a continuous response, so a solver
    can iterate on it."""
    def gain(f):
        return np.abs(np.asarray(h1(np.atleast_1d(f))) * _target_response("bq2", np.atleast_1d(f)))

    grid = np.logspace(4, math.log10(3e6), 241)
    g = gain(grid)
    if not np.all(np.isfinite(g)) or g[0] <= 0:
        raise SolverError("the cascade's response is garbled")
    i = int(np.argmax(g))
    lo, hi = math.log10(grid[max(i - 1, 0)]), math.log10(grid[min(i + 1, grid.size - 1)])
    for _ in range(80):    # golden section on the peak
        a, b = lo + 0.382 * (hi - lo), lo + 0.618 * (hi - lo)
        if gain(10 ** a)[0] > gain(10 ** b)[0]:
            hi = b
        else:
            lo = a
    level = gain(10 ** lo)[0] / math.sqrt(2)
    above = np.nonzero((grid > 10 ** lo) & (g < level))[0]
    if above.size == 0:
        raise SolverError("the cascade never falls 3 dB below its peak")
    hi = math.log10(grid[above[0]])
    lo = max(lo, math.log10(grid[above[0] - 1]))
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        if gain(10 ** mid)[0] > level:
            lo = mid
        else:
            hi = mid
    return 10 ** (0.5 * (lo + hi))


def removal_for_step(h1_at, step: int, c1: float, gbp_hz: float, rin: float,
                     source_ohm: float = 0.0) -> float:
    """Share of C1 that a gain step must cut off so that the cascade's cutoff is the 0 dB
    step's. h1_at(freqs, step, removed) is biquad 1's response; the search starts from the
    first-order figure dG/(wt C1), dG being the step's added conductance through the
    source, and refuses a step that would remove all of C1."""
    if step == 0:
        return 0.0
    fc0 = cascade_cutoff(lambda f: h1_at(f, 0, 0.0))
    dg = (2 ** step - 1) / (rin + source_ohm)
    x = dg / (2 * math.pi * gbp_hz * c1)
    if not 0 < x < 0.9:
        raise SolverError(f"gain step {step}: dG/wt is {x:.0%} of C1, so its section would "
                          "take all of C1")

    def err(v: float) -> float:
        return math.log(cascade_cutoff(lambda f: h1_at(f, step, v)) / fc0)

    x_prev, e_prev = x, err(x)
    x = x * 1.02
    for _ in range(40):
        e = err(x)
        if abs(e) < 1e-10:
            break
        if e == e_prev:
            raise SolverError(f"gain step {step}: the cutoff does not follow C1")
        x, x_prev, e_prev = x - e * (x - x_prev) / (e - e_prev), x, e
        if not 0 < x < 0.95:
            raise SolverError(f"gain step {step}: its section would take {x:.0%} of C1")
    else:
        raise SolverError(f"gain step {step}: the section search did not converge")
    return x


def section_shares() -> list[float]:
    """Share of C1 cut off at each gain step 1..3 (cumulative), from biquad 1's elements
    at the 0 dB step and its first OTA fitted at each step, driven from the source."""
    _, _, el = solve_biquad("bq1")
    out = []
    for step in range(1, len(GAIN_BRANCHES)):
        x = removal_for_step(lambda f, st, v: biquad_response("bq1", el, f, st, v, SOURCE_OHM),
                             step, el["c_nom"], AMPS_STEP[step]["gbp_hz"], el["rin"], SOURCE_OHM)
        if out and x <= out[-1]:
            raise SolverError(f"gain step {step} removes less of C1 than the step below it")
        out.append(x)
    return out


def biquad_response(name: str, el: dict, freqs: np.ndarray, step: int = 0,
                    removed: float = 0.0, source_ohm: float = 0.0) -> np.ndarray:
    """Output over the source's EMF of the biquad's half circuit at C_nom, driven through
    the source and Rin, at a gain step with the share `removed` of C1 cut off."""
    amp1, amp2 = amplifiers(name, step)
    g_ext, c_ext = external_load(name)
    el = dict(el, rin=el["rin"] / step_conductance(step, source_ohm / el["rin"]) + source_ohm)
    drive = np.array([-1 / el["rin"], 0, 0, 0], dtype=complex)
    c1 = el["c_nom"] * (1 - removed)
    out = []
    for f in np.atleast_1d(freqs):
        y = nodal_matrix(el, amp1, amp2, el["c_nom"], g_ext, c_ext, 2j * math.pi * f, C_WIRE[name],
                         c1, C_SWITCH_VG[name])
        out.append(np.linalg.solve(y, drive)[3])
    return np.array(out)


def design_figures(name: str) -> tuple[float, float]:
    """f0 (-90 degrees) and Q (|H(f0)|/|H(0)|) that the biquad is meant to show at C_nom,
    tt: the solver's model with elements aimed at the targets themselves."""
    _, _, el = solve_biquad(name, shifted=False)
    freqs = np.logspace(4, 7.5, 1401)
    return meas.f0_q(freqs, biquad_response(name, el, freqs))


def biquad_values(name: str) -> dict:
    """Prototype and elements of one biquad, predistorted for its fitted amplifiers."""
    f0, q = TARGETS[name]
    f0h, qh, el = solve_biquad(name)
    cnom = el["c_nom"]
    vals = {"f0": f0, "q": q, "f0_hat": f0h, "q_hat": qh, "k": node_scale(name),
            "gain": biquad_gain(name), "c_nom": cnom,
            "c_fixed": C_FIXED_SHARE * cnom, "c_unit": C_UNIT_SHARE * cnom}
    vals.update(el)
    return vals


def _res_lines(label: str, a: str, b: str, r_ohm: float) -> list[str]:
    n, l_um = resistor_length(r_ohm)
    nodes = [a] + [f"{label}_{i}" for i in range(1, n)] + [b]
    out = [f"* {label}: {r_ohm:.1f} Ohm = {n} x res_high_po_1p41 l={l_um:.3f}"]
    for i in range(n):
        out.append(f"X{label}_{i} {nodes[i]} {nodes[i + 1]} vss "
                   f"sky130_fd_pr__res_high_po_1p41 l={l_um:.3f}")
    return out


def _cap_lines(label: str, top: str, bot: str, vals: dict, share: float = 1.0) -> list[str]:
    """An integrating capacitor (fixed part and trim bank), or the share of one that is
    left when a gain step's sections stand apart."""
    side = mim_side(share * vals["c_fixed"])
    unit = mim_side(share * vals["c_unit"])
    head = (f"* {label}: C_nom {vals['c_nom'] * 1e12:.3f} pF; fixed {C_FIXED_SHARE} C_nom, "
            f"bank unit {C_UNIT_SHARE} C_nom")
    if share != 1.0:
        head += f"; {share:.4f} of it here, the rest in the gain sections"
    return [
        head,
        # top plate on the virtual ground, bottom plate (larger parasitic) on the driven output
        f"XC{label} {bot} {top} sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}",
        f"XB{label} {top} {bot} vdd vss vcm t3 t2 t1 t0 culmen_trimbank wu={unit:.3f} lu={unit:.3f}",
    ]


def _switch_line(label: str, drain: str, gate: str, source: str, w_um: float, m: int = 1) -> str:
    w = round(w_um, 2)
    return (f"X{label} {drain} {gate} {source} vss sky130_fd_pr__nfet_03v3_nvt w={w:g} l=0.5 "
            f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g} "
            f"m={m} mult={m}")


def _gain_input_lines(side: str, inp: str, vg: str, rin: float) -> list[str]:
    """Biquad 1's input resistor as its gain branches: legs of (Rin0 less the unit switch's
    Ron) scaled to the branch's conductance, each branch's switch at the virtual ground
    (the fixed branch's always on) with its width in proportion to the conductance."""
    ratio = SOURCE_OHM / rin
    g = branch_conductances(ratio)
    out = [f"* rin{side}: {rin:.1f} Ohm with a {SWITCH_W_UM:g} um native switch ({SWITCH_RON_OHM:g} Ohm "
           f"at tt) a unit; Rs {SOURCE_OHM:g} Ohm + Rin halves at each step: branches of "
           + ", ".join(f"{x:.4f}" for x in g) + " units"]
    for k, (legs, gk) in enumerate(zip(GAIN_BRANCHES, g)):
        n, l_um = resistor_length(legs * (rin - SWITCH_RON_OHM) / gk)
        if n != 1:
            raise SolverError("a gain branch's leg must be one segment")
        node = f"rin{side}_{k}"
        gate = "vdd" if k == 0 else f"e{k}"
        for u in range(legs):
            out.append(f"Xrin{side}_{k}{chr(97 + u)} {inp} {node} vss "
                       f"sky130_fd_pr__res_high_po_1p41 l={l_um:.3f}")
        out.append(_switch_line(f"Srin{side}_{k}", node, gate, vg, SWITCH_W_UM * gk / legs, legs))
    return out


def _section_lines(label: str, vg: str, driven: str, vals: dict, shares: list[float]) -> list[str]:
    """The gain sections of C1: section k follows the trim law and is cut off from the
    virtual ground by a T switch when step k or above is set, and then parked on its
    driven plate by a PMOS on the same gate line, as the trim bank parks its off bits."""
    out = []
    prev = 0.0
    for k, cum in enumerate(shares, 1):
        share = cum - prev
        prev = cum
        node = f"c{label}_s{k}"
        hold = f"h{label}_s{k}"
        c_top = share * vals["c_nom"] * (C_FIXED_SHARE + 15 * C_UNIT_SHARE)
        side = mim_side(share * vals["c_fixed"])
        unit = mim_side(share * vals["c_unit"])
        out += [
            f"* {label} section {k}: {share:.4f} of C1, off from step {k} up",
            f"XC{label}_s{k} {node} {driven} sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}",
            f"XB{label}_s{k} {driven} {node} vdd vss vcm t3 t2 t1 t0 culmen_trimbank wu={unit:.3f} lu={unit:.3f}",
            _switch_line(f"S{label}_s{k}a", node, f"e{k}b", hold, 2 * SECTION_W_PER_F * c_top),
            _switch_line(f"S{label}_s{k}b", hold, f"e{k}b", vg, 2 * SECTION_W_PER_F * c_top),
            f"XH{label}_s{k} {hold} e{k} vcm vss {HOLD_LINE}",
            f"XP{label}_s{k} {node} e{k}b {driven} vdd {PARK_LINE}",
        ]
    return out


def _amp_line(place) -> str:
    a = AMPS_STEP[place] if isinstance(place, int) else AMPS[place]
    place = f"step {place}" if isinstance(place, int) else place
    return (f"* {place}: GBP {a['gbp_hz'] / 1e6:.3f} MHz, A0 {a['a0']:.4g}, fz {a['fz_hz'] / 1e6:.2f} MHz, "
            f"fp2 {a['fp2_hz'] / 1e6:.2f} MHz, Ro {a['ro_ohm']:.0f} Ohm (Rdc {a['rdc_ohm'] / 1e3:.1f} k, "
            f"Lo {a['lo_h'] * 1e6:.3f} uH), Cin {a['cin_f'] * 1e12:.3f} pF")


def generated_block(name: str) -> str:
    v = biquad_values(name)
    lines = [
        BEGIN,
        f"* target f0 {v['f0'] / 1e6:.4f} MHz, Q {v['q']:.3f}, DC gain {v['gain']:.4f}; "
        f"prototype f0_hat {v['f0_hat'] / 1e6:.4f} MHz, Q_hat {v['q_hat']:.4f}; node scale k {v['k']:.4f}",
    ]
    if name in LAYOUT_SHIFT:
        shift = LAYOUT_SHIFT[name]
        f0d, qd = design_figures(name)
        if name in CENTRE:
            lines.append(f"* centred: Q x {CENTRE[name]['q']:.4f} ({CENTRE[name]['source']})")
        lines += [
            f"* layout shift taken: f0 x {shift['f0']:.4f}, Q x {shift['q']:.4f} ({shift['source']})",
            f"* design at C_nom, tt: f0 {f0d / 1e6:.4f} MHz at -90 degrees, Q {qd:.4f} = |H(f0)|/|H(0)|",
        ]
    lines += [
        f"* amplifiers fitted in place, per side ({AMP_SOURCE}):",
        _amp_line(name + "a"),
        _amp_line(name + "b"),
    ]
    shares = section_shares() if name == "bq1" else []
    if shares:
        lines += [f"* first OTA at gain step {k}:" + _amp_line(k)[1:].split(":", 1)[1] for k in AMPS_STEP]
        lines.append("* share of C1 cut off at steps 1-3 (the cascade's cutoff held at the 0 dB "
                     "step's): " + ", ".join(f"{x:.4f}" for x in shares))
    # differential halves: p side feeds the n virtual ground (see the cell's header)
    for side, other in (("p", "n"), ("n", "p")):
        if shares:
            lines += _gain_input_lines(side, f"in{side}", f"a{other}", v["rin"])
        else:
            lines += _res_lines(f"rin{side}", f"in{side}", f"a{other}", v["rin"])
        lines += _res_lines(f"rq{side}", f"o1{side}", f"a{other}", v["rq"])
        lines += _res_lines(f"r12{side}", f"out{other}", f"a{other}", v["r12"])
        lines += _res_lines(f"r21{side}", f"o1{side}", f"b{other}", v["r21"])
        if shares:
            lines += _cap_lines(f"1{side}", f"o1{side}", f"a{other}", v, 1 - shares[-1])
            lines += _section_lines(f"1{side}", f"a{other}", f"o1{side}", v, shares)
        else:
            lines += _cap_lines(f"1{side}", f"o1{side}", f"a{other}", v)
        lines += _cap_lines(f"2{side}", f"out{side}", f"b{other}", v)
    lines.append(END)
    return "\n".join(lines) + "\n"


def splice(text: str, block: str) -> str:
    """Replace the generated part of a cell file (markers included) with block."""
    i = text.find(BEGIN)
    j = text.find(END)
    if i < 0 or j < 0 or j < i:
        raise SolverError("the cell file has no generated markers")
    j = text.index("\n", j) + 1
    return text[:i] + block + text[j:]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true",
                    help="fail if the cell files differ from what the solver writes")
    ap.add_argument("--root", default=str(pathlib.Path(__file__).resolve().parent.parent))
    args = ap.parse_args(argv)
    root = pathlib.Path(args.root)
    stale = []
    for name in ("bq1", "bq2"):
        path = root / "cells" / f"culmen_{name}.spice"
        text = path.read_text()
        new = splice(text, generated_block(name))
        v = biquad_values(name)
        print(f"{name}: f0 {v['f0'] / 1e6:.4f} MHz Q {v['q']:.3f} -> prototype "
              f"{v['f0_hat'] / 1e6:.4f} MHz Q {v['q_hat']:.4f}, gain {v['gain']:.3f}, "
              f"C_nom {v['c_nom'] * 1e12:.2f} pF, k {v['k']:.3f}, Rin {v['rin']:.0f}, "
              f"R12 {v['r12']:.0f}, R21 {v['r21']:.0f}, RQ {v['rq']:.0f}")
        if new != text:
            if args.check:
                stale.append(str(path.relative_to(root)))
            else:
                path.write_text(new)
    if stale:
        print("stale generated parts: " + ", ".join(stale), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
