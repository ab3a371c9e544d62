"""Tests of design/predistort.py: the specification's three checks and bad input."""
import math

import numpy as np

import pytest

import predistort

TARGETS = [(0.943e6, 2.94), (0.546e6, 0.71)]


@pytest.mark.parametrize("f0,q", TARGETS)
def test_large_alpha_returns_ideal_poles(f0, q):
    p = predistort.pole_from_f0q(f0, q)
    for k1 in (1.0, 3.0):
        ph = predistort.prototype_pole(p, 1e7, k1)
        assert abs(ph - p) / abs(p) < 1e-5
    f0h, qh = predistort.design_biquad(f0, q, 1e13)
    assert f0h == pytest.approx(f0, rel=1e-5)
    assert qh == pytest.approx(q, rel=1e-5)


@pytest.mark.parametrize("f0,q", TARGETS)
@pytest.mark.parametrize("alpha", [10.0, 17.2, 5.0])
def test_forward_map_reproduces_targets(f0, q, alpha):
    p = predistort.pole_from_f0q(f0, q)
    for k1 in (1.0, 3.0):
        ph = predistort.prototype_pole(p, alpha, k1)
        back = predistort.target_pole(ph, alpha * abs(p), k1)
        assert abs(back - p) / abs(p) < 1e-9
        # predistortion raises the prototype pole frequency (it makes up for the lag)
        assert abs(ph) > abs(p)
    gbp = alpha * f0
    f0h, qh = predistort.design_biquad(f0, q, gbp)
    pp = predistort.biquad_poles(2 * math.pi * f0h, qh, 2 * math.pi * gbp)
    f0b, qb = predistort.f0q_from_pole(pp)
    assert f0b == pytest.approx(f0, rel=1e-9)
    assert qb == pytest.approx(q, rel=1e-9)


def test_known_prototype_bq2():
    # map (2) at alpha = 10, K1 = 3 for 0.943 MHz, Q 2.94, solved independently of the
    # closed form by fixed-point iteration on |p_hat| (it contracts since K1/alpha < 1)
    p = predistort.pole_from_f0q(0.943e6, 2.94)
    b = p + p * p / (10 * abs(p))
    a = 3 * p / (10 * abs(p))
    r = abs(p)
    for _ in range(200):
        r = abs(b + a * r)
    ph = predistort.prototype_pole(p, 10.0, 3.0)
    assert abs(ph) == pytest.approx(r, rel=1e-9)
    assert abs(ph) / abs(p) == pytest.approx(1.409, rel=1e-3)
    assert ph.real < 0 and ph.imag > 0


def test_real_pole_closed_form():
    # real pole p = -1: p_hat = -(1 - 1/alpha)/(1 - K1/alpha) from (2)
    ph = predistort.prototype_pole(complex(-1.0, 0.0), 10.0, 3.0)
    assert ph.real == pytest.approx(-(0.9 / 0.7), rel=1e-12)
    assert abs(ph.imag) < 1e-12


@pytest.mark.parametrize("alpha,k1", [(3.0, 3.0), (2.0, 3.0), (1.0, 1.0), (0.5, 1.0)])
def test_alpha_at_or_below_k1_rejected(alpha, k1):
    with pytest.raises(predistort.SolverError):
        predistort.prototype_pole(predistort.pole_from_f0q(1e6, 2.94), alpha, k1)


def test_design_rejects_low_gbp():
    with pytest.raises(predistort.SolverError):
        predistort.design_biquad(0.943e6, 2.94, 2.5 * 0.943e6)   # alpha 2.5 < K1 = 3


@pytest.mark.parametrize("bad", [float("nan"), -1.0, 0.0, "9.4e6", None])
def test_garbled_input_fails(bad):
    with pytest.raises(predistort.SolverError):
        predistort.design_biquad(0.943e6, 2.94, bad)
    with pytest.raises(predistort.SolverError):
        predistort.pole_from_f0q(bad, 2.94)


def test_right_half_plane_pole_rejected():
    with pytest.raises(predistort.SolverError):
        predistort.prototype_pole(complex(1.0, 1.0), 10.0, 3.0)


def test_splice_needs_markers():
    with pytest.raises(predistort.SolverError):
        predistort.splice(".subckt x a b\n.ends\n", "block")


def test_missing_cell_file_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    with pytest.raises(FileNotFoundError):
        predistort.main(["--root", str(tmp_path)])


def test_cells_match_solver():
    # the committed biquads hold what the solver writes now
    assert predistort.main(["--check"]) == 0


def test_element_fits():
    # res_high_po_1p41: 20 um -> 278 + 230.3*20 = 4884 Ohm (the kit gave 4884 at tt)
    n, l_um = predistort.resistor_length(4884.0)
    assert n == 1 and l_um == pytest.approx(20.0, abs=0.01)
    n, l_um = predistort.resistor_length(30e3)
    assert n == 4 and predistort.R_END + predistort.R_PER_UM * l_um == pytest.approx(7500, rel=1e-9)
    # MIM 30 x 30 um: 1.818 pF at tt
    assert predistort.mim_side(1.818e-12) == pytest.approx(30.0, abs=0.05)


def _ideal_amp():
    return predistort.Amplifier(gbp_hz=1e15, a0=1e12, fz_hz=1e18, fp2_hz=1e18, ro_ohm=1e-6,
                       rdc_ohm=1e-6, lo_h=0.0, cin_f=1e-30)


def test_nodal_ideal_amplifiers_give_ideal_poles():
    el = {"rin": 8e3, "r12": 12e3, "r21": 9e3, "rq": 7e3}
    c = 20e-12
    w0 = 1 / math.sqrt(el["r12"] * el["r21"] * c * c)
    q = el["rq"] * c * w0
    p = predistort.pole_from_f0q(w0 / (2 * math.pi), q)
    got = predistort.nodal_pole(el, _ideal_amp(), _ideal_amp(), c, 0.0, 0.0, p * 1.1)
    # the wire loads are the only difference from the ideal loop
    assert abs(got - p) / abs(p) < 2e-3
    f0, qq = predistort.f0q_from_pole(got)
    assert f0 == pytest.approx(w0 / (2 * math.pi), rel=2e-3)


def test_nodal_finite_gbp_lowers_f0_raises_q():
    el = {"rin": 8e3, "r12": 8e3, "r21": 8e3, "rq": 16e3}
    c = 20e-12
    w0 = 1 / (8e3 * c)
    p = predistort.pole_from_f0q(w0 / (2 * math.pi), 2.0)
    slow = predistort.Amplifier(gbp_hz=10 * w0 / (2 * math.pi), a0=1e5, fz_hz=1e18, fp2_hz=1e18,
                       ro_ohm=1e-3, rdc_ohm=1e-3, lo_h=0.0, cin_f=1e-30)
    got = predistort.nodal_pole(el, slow, slow, c, 0.0, 0.0, p)
    f0, q = predistort.f0q_from_pole(got)
    assert f0 < w0 / (2 * math.pi)
    assert q > 2.0


@pytest.mark.parametrize("name", ["bq1", "bq2"])
def test_solved_biquads_meet_targets(name):
    f0h, qh, el = predistort.solve_biquad(name, shifted=False)
    amp1, amp2 = predistort.amplifiers(name)
    g_ext, c_ext = predistort.external_load(name)
    f0, q = predistort.TARGETS[name]
    q *= predistort.CENTRE.get(name, {"q": 1.0})["q"]
    pp = predistort.nodal_pole(el, amp1, amp2, el["c_nom"], g_ext, c_ext, predistort.pole_from_f0q(f0, q),
                               predistort.C_WIRE[name], c_sw=predistort.C_SWITCH_VG[name])
    f0b, qb = predistort.f0q_from_pole(pp)
    assert f0b == pytest.approx(f0, rel=1e-8)
    assert qb == pytest.approx(q, rel=1e-8)
    assert el["r12"] / el["rin"] == pytest.approx(predistort.biquad_gain(name), rel=1e-12)


@pytest.mark.parametrize("bad", [dict(gbp_hz=float("nan")), dict(ro_ohm=-1.0),
                                 dict(fz_hz=0.0), dict(cin_f="1p")])
def test_amplifier_rejects_garbled_parameters(bad):
    args = dict(predistort.AMPS["bq2a"])
    args.update(bad)
    with pytest.raises(predistort.SolverError):
        predistort.Amplifier(**args)


def _solved_bq2_pole():
    """f0 and Q of biquad 2's dominant nodal pole with the elements the solver gives now."""
    f0, q = predistort.TARGETS["bq2"]
    _, _, el = predistort.solve_biquad("bq2")
    amp1, amp2 = predistort.amplifiers("bq2")
    g_ext, c_ext = predistort.external_load("bq2")
    pp = predistort.nodal_pole(el, amp1, amp2, el["c_nom"], g_ext, c_ext, predistort.pole_from_f0q(f0, q),
                               predistort.C_WIRE["bq2"])
    return predistort.f0q_from_pole(pp)


def test_layout_shift_aims_the_schematic_past_it(monkeypatch):
    f0, q = predistort.TARGETS["bq2"]
    monkeypatch.setitem(predistort.LAYOUT_SHIFT, "bq2", dict(f0=0.96, q=1.03, source="test"))
    monkeypatch.setitem(predistort.CENTRE, "bq2", dict(q=1.0, source="test"))
    f0b, qb = _solved_bq2_pole()
    assert f0b == pytest.approx(f0 / 0.96, rel=1e-6)
    assert qb == pytest.approx(q / 1.03, rel=1e-6)


def test_centre_moves_q_alone_and_the_design_with_it(monkeypatch):
    f0, q = predistort.TARGETS["bq2"]
    monkeypatch.setitem(predistort.LAYOUT_SHIFT, "bq2", dict(f0=1.0, q=1.0, source="test"))
    monkeypatch.setitem(predistort.CENTRE, "bq2", dict(q=1.0, source="test"))
    f0a, qa = predistort.design_figures("bq2")
    monkeypatch.setitem(predistort.CENTRE, "bq2", dict(q=0.98, source="test"))
    f0b, qb = _solved_bq2_pole()
    assert f0b == pytest.approx(f0, rel=1e-6)
    assert qb == pytest.approx(0.98 * q, rel=1e-6)
    f0c, qc = predistort.design_figures("bq2")
    assert f0c == pytest.approx(f0a, rel=2e-3)
    assert qc / qa == pytest.approx(0.98, rel=2e-3)


def test_design_figures_near_the_pole():
    # the -90 degree point and the peak ratio of a Q 2.94 pole pair with far amplifier
    # poles stay within a few % of the pole's own f0 and Q
    f0d, qd = predistort.design_figures("bq2")
    assert f0d == pytest.approx(predistort.TARGETS["bq2"][0], rel=0.05)
    assert qd == pytest.approx(predistort.TARGETS["bq2"][1], rel=0.05)
    h = predistort.biquad_response("bq2", predistort.solve_biquad("bq2", shifted=False)[2],
                                   [1e3])
    assert abs(h[0]) == pytest.approx(predistort.biquad_gain("bq2"), rel=0.01)


# ---------------------------------------------------------------------------
# Gain steps of biquad 1 (design review R27)

AS_BUILT = {"rin": 8002.6, "rq": 7672.1, "r12": 12003.9, "r21": 11996.1}
C_AS_BUILT = 22.291e-12


def _single_pole(gbp_hz=13.7e6):
    return predistort.Amplifier(gbp_hz=gbp_hz, a0=1e12, fz_hz=1e15, fp2_hz=1e15, ro_ohm=1e-6,
                                rdc_ohm=1e-6, lo_h=0.0, cin_f=1e-21)


def _review_pole(step, c1):
    el = dict(AS_BUILT, rin=AS_BUILT["rin"] / predistort.step_conductance(step))
    amp = _single_pole()
    p = predistort.nodal_pole(el, amp, amp, C_AS_BUILT, 0.0, 0.0,
                              predistort.pole_from_f0q(0.55e6, 0.7), (0.0, 0.0), c1=c1)
    return predistort.f0q_from_pole(p)


def test_review_case_single_pole_amplifiers():
    # the review's check: 13.7 MHz single-pole amplifiers on the as-built R and C
    f0, q = _review_pole(0, None)
    assert f0 == pytest.approx(0.5502e6, abs=100) and q == pytest.approx(0.697, abs=5e-4)
    f0, q = _review_pole(3, None)
    assert f0 == pytest.approx(0.4615e6, abs=100) and q == pytest.approx(0.825, abs=5e-4)
    # 18 dB with dG/wt (10.2 pF) taken out of C1
    dg = 7 / AS_BUILT["rin"]
    removed = dg / (2 * math.pi * 13.7e6)
    assert removed == pytest.approx(10.2e-12, rel=0.01)
    f0, q = _review_pole(3, C_AS_BUILT - removed)
    assert f0 == pytest.approx(0.5438e6, abs=100) and q == pytest.approx(0.6969, abs=5e-4)


def test_step_conductance_and_bad_steps():
    assert [predistort.step_conductance(k) for k in range(4)] == [1, 2, 4, 8]
    for bad in (-1, 4, 1.0, "3", None):
        with pytest.raises(predistort.SolverError):
            predistort.step_conductance(bad)


def _review_h1(gbp_hz):
    amp = _single_pole(gbp_hz)

    def h1(freqs, step, removed):
        el = dict(AS_BUILT, rin=AS_BUILT["rin"] / predistort.step_conductance(step))
        drive = np.array([-1 / el["rin"], 0, 0, 0], dtype=complex)
        return np.array([np.linalg.solve(predistort.nodal_matrix(
            el, amp, amp, C_AS_BUILT, 0.0, 0.0, 2j * math.pi * f, (0.0, 0.0),
            C_AS_BUILT * (1 - removed)), drive)[3] for f in freqs])
    return h1


def test_removal_holds_the_cascade_cutoff():
    h1 = _review_h1(13.7e6)
    fc0 = predistort.cascade_cutoff(lambda f: h1(f, 0, 0.0))
    first_order = [(predistort.step_conductance(k) - 1) / AS_BUILT["rin"] / (2 * math.pi * 13.7e6)
                   / C_AS_BUILT for k in (1, 2, 3)]
    got = [predistort.removal_for_step(h1, k, C_AS_BUILT, 13.7e6, AS_BUILT["rin"]) for k in (1, 2, 3)]
    for k, x in zip((1, 2, 3), got):
        assert predistort.cascade_cutoff(lambda f: h1(f, k, x)) == pytest.approx(fc0, rel=1e-8)
    # near the first-order dG/wt, a little above it, and growing with the step
    for x, x1 in zip(got, first_order):
        assert x1 < x < 1.3 * x1
    assert got == sorted(got)
    # without the removal the 18 dB step's cutoff falls by more than 2%
    assert predistort.cascade_cutoff(lambda f: h1(f, 3, 0.0)) < 0.98 * fc0


def test_step_that_would_take_all_of_c1_is_refused():
    # a 3 MHz amplifier: dG/wt at 18 dB is 46 pF, twice C1
    h1 = _review_h1(3e6)
    with pytest.raises(predistort.SolverError, match="all of C1"):
        predistort.removal_for_step(h1, 3, C_AS_BUILT, 3e6, AS_BUILT["rin"])


def test_cascade_cutoff_of_the_target():
    # biquad 1 at its target (unity DC gain) with biquad 2's target: the 1.00 MHz filter
    f0, q = predistort.TARGETS["bq1"]
    h1 = lambda f: 1 / ((1j * np.asarray(f) / f0) ** 2 + 1j * np.asarray(f) / f0 / q + 1)  # noqa: E731
    assert predistort.cascade_cutoff(h1) == pytest.approx(1.0e6, rel=0.01)
    with pytest.raises(predistort.SolverError):
        predistort.cascade_cutoff(lambda f: np.full(len(f), np.nan))


def test_branches_sized_from_the_source():
    # R34: 100 Ohm per side on Rin0 = 8 kOhm, so Rs + Rin goes 8100, 4050, 2025, 1012.5
    ratio = 100.0 / 8000.0
    for k in range(4):
        rin = 8000.0 / predistort.step_conductance(k, ratio)
        assert 100.0 + rin == pytest.approx(8100.0 / 2 ** k, rel=1e-12)
    g = predistort.branch_conductances(ratio)
    assert g == pytest.approx([1.0, 1.0253, 2.1305, 4.6113], abs=2e-4)
    assert sum(g) == pytest.approx(8000.0 / 912.5, rel=1e-12)
    # without a source the branches are the plain 1, 1, 2, 4
    assert predistort.branch_conductances(0.0) == pytest.approx([1, 1, 2, 4], rel=1e-12)
    # a source above Rin0/7 leaves the 18 dB step no input resistance
    for bad in (1 / 7, 0.5, -0.01, "0.1"):
        with pytest.raises(predistort.SolverError):
            predistort.step_conductance(3, bad)


def test_source_enters_the_section_search():
    # the first-order start with the source is (2^n - 1)/(Rin0 + Rs): it cuts less of C1
    h1 = _review_h1(13.7e6)
    plain = predistort.removal_for_step(h1, 3, C_AS_BUILT, 13.7e6, AS_BUILT["rin"])
    assert plain > 0
    with pytest.raises(predistort.SolverError, match="all of C1"):
        predistort.removal_for_step(h1, 3, C_AS_BUILT, 3e6, AS_BUILT["rin"], 100.0)
