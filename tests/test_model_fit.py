"""Known-answer and bad-input tests of almond.model_fit."""
import numpy as np
import pytest

from almond import model_fit as mf

F = np.logspace(0, 8, 321)
YL = mf.load(20e3, 5e-12, 20e3)
KNOWN = mf.SmallSignal(gm1=350e-6, r1=6e6, c1=1e-12, fp2=80e6, cc=3.6e-12, g2=-3e-3, gq=-40e-6,
                       fd=20e6, fz=18e6)


def test_first_order_unity_gain():
    h = 1e4 / (1 + 1j * F / 1e3)
    fu, phase = mf.unity(F, h)
    assert fu == pytest.approx(1e7, rel=1e-3)
    assert phase == pytest.approx(-90, abs=0.1)


def test_response_at_dc_is_gm1_r1_over_the_load():
    h0 = mf.response([1e-3], KNOWN, YL)[0]
    want = KNOWN.gm1 * KNOWN.r1 * -KNOWN.g2 / (1 / 20e3 + 1 / 20e3 - KNOWN.gq)
    assert h0.real == pytest.approx(want, rel=1e-6)


def test_small_signal_fit_recovers_the_model():
    h = mf.response(F, KNOWN, YL)
    got = mf.fit_small_signal(F, h, KNOWN.cc, KNOWN.g2, YL, KNOWN.gq)
    assert got.gm1 == pytest.approx(KNOWN.gm1, rel=0.01)
    assert got.r1 == pytest.approx(KNOWN.r1, rel=0.01)
    back = mf.response(F[F < 3e7], got, YL)
    assert np.abs(20 * np.log10(np.abs(back / h[F < 3e7]))).max() < 0.05


def test_small_signal_fit_sees_a_doubled_gm1():
    h = mf.response(F, KNOWN, YL)
    twice = mf.response(F, mf.SmallSignal(**{**KNOWN.__dict__, "gm1": 2 * KNOWN.gm1}), YL)
    a = mf.fit_small_signal(F, h, KNOWN.cc, KNOWN.g2, YL, KNOWN.gq)
    b = mf.fit_small_signal(F, twice, KNOWN.cc, KNOWN.g2, YL, KNOWN.gq)
    assert b.gm1 / a.gm1 == pytest.approx(2, rel=0.02)


def test_small_signal_fit_refuses_bad_input():
    h = mf.response(F, KNOWN, YL)
    with pytest.raises(mf.FitError, match="not finite"):
        mf.fit_small_signal(F, np.where(F > 1e6, np.nan, h), KNOWN.cc, KNOWN.g2, YL)
    with pytest.raises(mf.FitError, match="does not invert"):
        mf.fit_small_signal(F, h, KNOWN.cc, -KNOWN.g2, YL)
    with pytest.raises(mf.FitError, match="not near 0"):
        mf.fit_small_signal(F, -h, KNOWN.cc, KNOWN.g2, YL)


def test_polynomial_fit_recovers_a_known_polynomial():
    vg = np.linspace(0.76, 0.84, 200)
    x = (vg - 0.8) / 0.04
    iout = 50e-6 - 120e-6 * x + 8e-6 * x ** 2 - 20e-6 * x ** 3
    vscale, coef = mf.fit_polynomial(vg, iout, 0.8)
    assert vscale == pytest.approx(0.04)
    assert coef[:4] == pytest.approx([50e-6, -120e-6, 8e-6, -20e-6], abs=1e-12)
    assert coef[4:] == pytest.approx(np.zeros(4), abs=1e-12)


def test_polynomial_fit_refuses_a_rising_stage():
    vg = np.linspace(0.76, 0.84, 200)
    with pytest.raises(mf.FitError, match="falls"):
        mf.fit_polynomial(vg, 1e-3 * (vg - 0.8), 0.8)
    with pytest.raises(mf.FitError, match="points"):
        mf.fit_polynomial(vg[:10], -vg[:10], 0.8)


def test_stage_fit_splits_gate_and_output_parts():
    out = np.linspace(0.0, 1.62, 400)
    q = -40e-6 * (out - 0.81) - 15e-6 * (out - 0.81) ** 3
    iout = out / 13.3e3 - 20e-6
    p = iout - q
    # P(vg) = -3 mS (vg - 0.8): the gate voltage that gives p on the line
    vg = 0.8 - (p - p[200]) / 3e-3
    svg = np.linspace(vg.min() - 0.02, vg.max() + 0.02, 600)
    si = p[200] - 3e-3 * (svg - 0.8)
    vscale, pcoef, qscale, qcoef, span = mf.fit_stage((out, vg, iout), (svg, si), vg[200], out[200])
    x = (vg - vg[200]) / vscale
    z = (out - out[200]) / qscale
    inside = (out > span[0]) & (out < span[1])
    model = (np.polynomial.polynomial.polyval(x, pcoef) + np.polynomial.polynomial.polyval(z, qcoef))[inside]
    assert model == pytest.approx(iout[inside], abs=1e-8)
    assert pcoef[1] / vscale == pytest.approx(-3e-3, rel=1e-3)


def test_miller_rise_on_each_side():
    vout = np.linspace(0.1, 1.5, 29)
    rise = 0.002 * np.exp(12 * (vout - 1.2)) * (vout > 0.81)
    gain = 140 / (1 + rise)
    hi, lo, span = mf.fit_miller(vout, gain, 0.81)
    fitted = np.exp(hi[0] + hi[1] * (vout - 0.81) + hi[2] * (vout - 0.81) ** 2)
    use = rise > 1e-3
    assert fitted[use] == pytest.approx(rise[use], rel=0.05)
    assert lo[0] == -50
    assert span == pytest.approx((0.1 - 0.81, 1.5 - 0.81))
    # the same rise below rest lands on the other side
    hi2, lo2, _ = mf.fit_miller(1.62 - vout[::-1], gain[::-1], 0.81)
    assert hi2[0] == -50 and lo2[0] == pytest.approx(hi[0], rel=1e-6)


def test_miller_fit_refuses_bad_input():
    vout = np.linspace(0.1, 1.5, 29)
    with pytest.raises(mf.FitError, match="not positive"):
        mf.fit_miller(vout, -np.ones(29), 0.81)
    with pytest.raises(mf.FitError, match="do not span"):
        mf.fit_miller(vout, np.ones(29), 1.6)


def test_secant_known_steps():
    # one point: the first slope; two points on y = 2x + 1: the root of the line
    assert mf.secant([(0.0, 1.0)], 3.0, 2.0, (0.5, 4.0)) == pytest.approx(1.0)
    assert mf.secant([(0.0, 1.0), (1.0, 3.0)], 7.0, 0.5, (0.5, 4.0)) == pytest.approx(3.0)
    # only the last two points count
    assert mf.secant([(5.0, -9.0), (0.0, 1.0), (1.0, 3.0)], 7.0, 0.5, (0.5, 4.0)) == pytest.approx(3.0)
    # a falling line, as time against current
    assert mf.secant([(0.0, 0.0), (1.0, -0.5)], -1.0, -1.0, (-2.0, -0.1)) == pytest.approx(2.0)


def test_secant_holds_the_slope_in_its_range():
    # flat: slope 0 is held at -0.1, so the step is 10 times the miss, not infinite
    assert mf.secant([(0.0, 1.0), (1.0, 1.0)], 0.9, -1.0, (-2.0, -0.1)) == pytest.approx(2.0)
    # wrong sign: held at -0.1 as well
    assert mf.secant([(0.0, 1.0), (1.0, 2.0)], 1.9, -1.0, (-2.0, -0.1)) == pytest.approx(2.0)
    # steeper than -2: held at -2
    assert mf.secant([(0.0, 10.0), (1.0, 0.0)], -4.0, -1.0, (-2.0, -0.1)) == pytest.approx(3.0)
    # a repeated x takes the first slope
    assert mf.secant([(1.0, 0.0), (1.0, 0.5)], 1.5, -1.0, (-2.0, -0.1)) == pytest.approx(0.0)


def test_secant_refuses_bad_input():
    for tried in ([], [(0.0,)], [(0.0, np.nan)], "ab"):
        with pytest.raises(mf.FitError, match="secant"):
            mf.secant(tried, 1.0, -1.0, (-2.0, -0.1))
    with pytest.raises(mf.FitError, match="slope range"):
        mf.secant([(0.0, 0.0)], 1.0, -1.0, (-2.0, 0.1))
    with pytest.raises(mf.FitError, match="slope range"):
        mf.secant([(0.0, 0.0)], np.inf, -1.0, (-2.0, -0.1))


LOG_N = (0.0, np.log(32.0))


def test_bounded_step_moves_against_the_miss():
    want = np.log(16.0)
    # a knee too slow: softer, by the miss over the first slope -0.15
    x = mf.bounded_step([(np.log(4.0), np.log(15.0))], want, LOG_N, 0.01, -0.15, (-3.0, -0.02))
    assert x == pytest.approx(np.log(4.0) - np.log(16 / 15) / 0.15, rel=1e-9)
    # too fast: sharper
    x = mf.bounded_step([(np.log(4.0), np.log(17.0))], want, LOG_N, 0.01, -0.15, (-3.0, -0.02))
    assert x == pytest.approx(np.log(4.0) + np.log(17 / 16) / 0.15, rel=1e-9)
    # two points on y = log 20 - 0.2 x: the root
    line = [(x, np.log(20.0) - 0.2 * x) for x in (0.5, 1.0)]
    assert mf.bounded_step(line, want, LOG_N, 0.001, -0.15, (-3.0, -0.02)) == pytest.approx(np.log(20 / 16) / 0.2)
    # a rising line in plain units, as the slew against a capacitance in pF
    assert mf.bounded_step([(1.0, 14.0)], 16.0, (0.0, 10.0), 0.1, 4.0, (0.5, 8.0)) == pytest.approx(1.5)


def test_bounded_step_stops_when_met_or_held():
    want = np.log(16.0)
    step = dict(bounds=LOG_N, tol=0.01, first=-0.15, slopes=(-3.0, -0.02))
    assert mf.bounded_step([(np.log(3.0), np.log(16.1))], want, **step) is None
    # from inside, the step stops at the bound
    assert mf.bounded_step([(np.log(1.2), np.log(12.0))], want, **step) == pytest.approx(0.0)
    assert mf.bounded_step([(np.log(30.0), np.log(20.0))], want, **step) == pytest.approx(np.log(32.0))
    # on the bound and still missing the same way: held there
    assert mf.bounded_step([(np.log(1.2), np.log(12.0)), (0.0, np.log(12.5))], want, **step) is None
    assert mf.bounded_step([(np.log(32.0), np.log(20.0))], want, **step) is None
    # on the bound but missing the other way: back inside
    assert mf.bounded_step([(0.0, np.log(17.0))], want, **step) > 0.0


def test_bounded_step_refuses_bad_input():
    want = np.log(16.0)
    for tried, bounds, tol in (([], LOG_N, 0.01), ([(np.log(40.0), 2.7)], LOG_N, 0.01),
                               ([(1.0, np.nan)], LOG_N, 0.01), ([(1.0, 2.7)], LOG_N[::-1], 0.01),
                               ([(1.0, 2.7)], LOG_N, 0.0), ("ab", LOG_N, 0.01), ([(1.0, 2.7, 3.0)], LOG_N, 0.01)):
        with pytest.raises(mf.FitError):
            mf.bounded_step(tried, want, bounds, tol, -0.15, (-3.0, -0.02))


def slews(rise, fall):
    return {"slew_rise_v_us": rise, "slew_fall_v_us": fall}


def test_slew_error_known_answer():
    assert mf.slew_error(slews(16.0, 14.0), slews(20.0, 14.0)) == pytest.approx(20.0)
    assert mf.slew_error(slews(22.0, 13.0), slews(20.0, 14.0)) == pytest.approx(10.0)
    # each edge against its own: crossed edges would read 30 % here
    assert mf.slew_error(slews(16.0, 14.0), slews(20.0, 14.0)) != pytest.approx(30.0)


def test_slew_error_takes_the_worse_edge_either_way():
    tr = slews(20.0, 10.0)
    assert mf.slew_error(slews(19.0, 12.0), tr) == pytest.approx(20.0)
    assert mf.slew_error(slews(15.0, 10.5), tr) == pytest.approx(25.0)
    # the same misses with the edges' roles swapped
    tr = slews(10.0, 20.0)
    assert mf.slew_error(slews(12.0, 19.0), tr) == pytest.approx(20.0)
    assert mf.slew_error(slews(10.5, 15.0), tr) == pytest.approx(25.0)


def test_slew_error_refuses_bad_input():
    good = slews(16.0, 14.0)
    for bad in ({"slew_rise_v_us": 16.0}, slews(np.nan, 14.0), slews(16.0, 0.0), slews(16.0, -3.0),
                slews("16", 14.0), slews(None, 14.0)):
        with pytest.raises(mf.FitError, match="slew error"):
            mf.slew_error(bad, good)
        with pytest.raises(mf.FitError, match="slew error"):
            mf.slew_error(good, bad)


JOINT = dict(bounds=([0.0, 0.0], [10.0, 3.0]), tol=[0.01, 0.01], max_step=[5.0, 5.0])


def test_joint_step_solves_a_coupled_line():
    # y = A x + b with a cross term the start estimate lacks; Broyden's update
    # learns it along the steps, and the iteration lands within tol
    a, b = np.array([[0.2, 1.2], [0.0, -0.4]]), np.array([1.0, 2.0])
    want = a @ np.array([3.0, 1.0]) + b
    tried = [([0.0, 1.5], list(a @ [0.0, 1.5] + b))]
    for _ in range(12):
        x = mf.joint_step([[0.17, 0.0], [0.0, -0.15]], tried, want, **JOINT)
        if x is None:
            break
        tried.append((list(x), list(a @ x + b)))
    assert x is None
    assert np.allclose(a @ tried[-1][0] + b, want, atol=0.01)


def test_joint_step_first_step_and_limits():
    # one point: the start estimate, diagonal here, gives each step alone
    x = mf.joint_step([[0.2, 0.0], [0.0, -0.5]], [([1.0, 1.0], [0.0, 0.0])], [0.1, 0.1], **JOINT)
    assert x == pytest.approx([1.5, 0.8])
    # a long step is cut to max_step, and a step past a bound stops on it
    x = mf.joint_step([[0.2, 0.0], [0.0, -0.5]], [([1.0, 1.0], [0.0, 0.0])], [10.0, -10.0],
                      bounds=([0.0, 0.0], [10.0, 3.0]), tol=[0.01, 0.01], max_step=[2.0, 5.0])
    assert x == pytest.approx([3.0, 3.0])


def test_joint_step_done_met_or_held():
    jac = [[0.2, 0.0], [0.0, -0.5]]
    assert mf.joint_step(jac, [([1.0, 1.0], [0.1, 0.105])], [0.1, 0.1], **JOINT) is None
    # on both bounds, both steps beyond them: nothing left to move
    assert mf.joint_step(jac, [([10.0, 0.0], [0.0, 0.0])], [5.0, 5.0], **JOINT) is None
    # one held on its bound, the other still solved
    x = mf.joint_step(jac, [([10.0, 1.0], [0.0, 0.0])], [5.0, 0.1], **JOINT)
    assert x == pytest.approx([10.0, 0.8])


def test_joint_step_falls_back_when_the_update_turns_a_sign():
    # the second point says rise falls with c_tail, against the start: the step
    # is taken with the start estimate
    jac = [[0.2, 0.0], [0.0, -0.5]]
    tried = [([1.0, 1.0], [0.0, 0.0]), ([2.0, 1.0], [-0.1, 0.0])]
    assert mf.joint_step(jac, tried, [0.0, 0.0], **JOINT) == pytest.approx([2.5, 1.0])


def test_joint_step_refuses_bad_input():
    jac = [[0.2, 0.0], [0.0, -0.5]]
    for tried in ([], [([0.0], [0.0])], [([0.0, np.nan], [0.0, 0.0])], "ab"):
        with pytest.raises(mf.FitError, match="joint step"):
            mf.joint_step(jac, tried, [0.0, 0.0], **JOINT)
    with pytest.raises(mf.FitError, match="joint step"):
        mf.joint_step([[0.0, 0.0], [0.0, 0.0]], [([0.0, 0.0], [0.0, 0.0])], [1.0, 1.0], **JOINT)


def test_joint_step_done_when_the_rest_is_met_beside_a_held_one():
    # n held on its lower bound with the falling edge still short, and the rising
    # edge met: done, as the knee fit that stops on its bound
    jac = [[0.2, 0.0], [0.0, -0.5]]
    assert mf.joint_step(jac, [([3.0, 0.0], [0.1, 0.3])], [0.105, 0.5], **JOINT) is None
