"""The behavioural model's equations and the fit of its parameters.

The small-signal equations below are those of model/almond_drive.va. With
vd = V(inp) - V(inn), the first stage's current after the second pole is

    ix = gm1 vd / (1 + s/wp2)

and it leaves the gate node g, which has r1 and c1 to ground and cc to out:

    ix + vg (1/r1 + s c1) + s cc (vg - vout) = 0.

The output stage drives g2 vg + gq vout into out, where g2 and gq are the
slopes of its two polynomials at rest, and out carries the load yl and cc:

    g2 vg + gq vout = vout yl + s cc (vout - vg).

Everything here takes plain numbers and arrays; almond/model_bench.py runs
the simulations.
"""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares, lsq_linear

DEGREE = 7


class FitError(Exception):
    pass


@dataclass
class SmallSignal:
    gm1: float
    r1: float
    c1: float
    fp2: float
    cc: float
    g2: float
    gq: float = 0.0
    fd: float = 1e12
    fz: float = 1e12


def response(f, p, yl):
    """vout/vd of the model at the frequencies f, with the load admittance yl(s)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    y = yl(s) - p.gq
    # vg from the output node, then the gate node's equation
    vg_per_vout = (y + s * p.cc) / (p.g2 + s * p.cc)
    gate = vg_per_vout * (1 / p.r1 + s * (p.c1 + p.cc)) - s * p.cc
    doublet = (1 + s / (2 * np.pi * p.fz)) / (1 + s / (2 * np.pi * p.fd))
    return -p.gm1 * doublet / (1 + s / (2 * np.pi * p.fp2)) / gate


def load(rl, cl, rf):
    """Admittance at out of the standard network: the load, and the feedback resistor to the virtual ground."""
    return lambda s: 1 / rl + s * cl + 1 / rf


def unity(f, h):
    """Frequency and phase in degrees where |h| first falls through 1, by log interpolation."""
    mag = np.abs(h)
    below = np.flatnonzero(mag < 1)
    if not below.size or below[0] == 0:
        raise FitError("the response does not cross unity gain inside the sweep")
    k = below[0]
    x = np.log(f[k - 1:k + 1])
    y = np.log(mag[k - 1:k + 1])
    fu = float(np.exp(x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0])))
    ph = np.unwrap(np.angle(h))
    return fu, float(np.degrees(np.interp(np.log(fu), np.log(f), ph)))


def fit_small_signal(f, h, cc, g2, yl, gq=0.0):
    """gm1, r1, c1, fp2 and the doublet from the transistors' open-loop response h at f.

    The fit takes the log magnitude and the phase from 1 Hz to twice the
    unity-gain frequency. The second pole and the doublet stand for every pole
    and zero near the unity-gain frequency; the doublet's slow part sets the
    tail of the step's settling.
    """
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.size < 10 or not np.all(np.isfinite(h)) or np.any(np.diff(f) <= 0):
        raise FitError("open-loop response: too few points, or not finite, or frequencies not rising")
    if g2 >= 0:
        raise FitError(f"output stage slope {g2:.3g} S is not negative, so the stage does not invert")
    if abs(np.angle(h[0], deg=True)) > 20:
        raise FitError(f"open-loop phase at {f[0]:g} Hz is {np.angle(h[0], deg=True):.1f} deg, not near 0")
    fu, _ = unity(f, h)
    keep = f <= 2 * fu
    fk, hk = f[keep], h[keep]
    a0 = abs(h[0])
    gm1 = 2 * np.pi * fu * cc
    r1 = a0 * abs(yl(0j) - gq) / (gm1 * -g2)
    start = np.log([gm1, r1, 1e-12, 3 * fu, 1.5 * fu, 1.4 * fu])
    ph_t = np.unwrap(np.angle(hk))

    def residual(x):
        gm1, r1, c1, fp2, fd, fz = np.exp(x)
        hm = response(fk, SmallSignal(gm1, r1, c1, fp2, cc, g2, gq, fd, fz), yl)
        return np.concatenate([np.log(np.abs(hm) / np.abs(hk)), np.unwrap(np.angle(hm)) - ph_t])

    # c1 is held between 0.1 pF and 10 pF, since only its product with the
    # load is seen near the unity-gain frequency.
    lower = np.log([gm1 / 10, r1 / 100, 0.1e-12, fu / 2, fu / 10, fu / 10])
    upper = np.log([gm1 * 10, r1 * 100, 10e-12, 100 * fu, 10 * fu, 10 * fu])
    sol = least_squares(residual, np.clip(start, lower + 1e-9, upper - 1e-9), bounds=(lower, upper),
                        max_nfev=2000)
    if not sol.success:
        raise FitError(f"open-loop fit did not converge: {sol.message}")
    gm1, r1, c1, fp2, fd, fz = np.exp(sol.x)
    return SmallSignal(gm1, r1, c1, fp2, cc, g2, gq, fd, fz)


def fit_polynomial(vg, iout, vg0, degree=DEGREE):
    """The output stage's current against its gate node, as a polynomial in x = (vg - vg0)/vscale.

    Returns vscale and the coefficients p0 to p[DEGREE], zero above the degree
    used. vscale is the largest distance of the data from vg0, so the data lie
    in -1 <= x <= 1. The stage inverts, so the polynomial must fall over the
    whole of that range. A polynomial that wiggles there is taken one degree
    lower; one that still wiggles at degree 3 is an error.
    """
    vg, iout = np.asarray(vg, dtype=float), np.asarray(iout, dtype=float)
    if vg.size != iout.size or vg.size < 4 * (degree + 1):
        raise FitError(f"static transfer: {vg.size} points for a degree-{degree} polynomial")
    if not (np.all(np.isfinite(vg)) and np.all(np.isfinite(iout))):
        raise FitError("static transfer: NaN or inf")
    vscale = float(np.abs(vg - vg0).max())
    if vscale <= 0:
        raise FitError("static transfer: the gate node does not move")
    x = (vg - vg0) / vscale
    grid = np.linspace(-1, 1, 401)
    for deg in range(degree, 2, -1):
        coef = np.polynomial.polynomial.polyfit(x, iout, deg)
        slope = np.polynomial.polynomial.polyval(grid, np.polynomial.polynomial.polyder(coef))
        if (slope < 0).all():
            break
    else:
        raise FitError("static transfer: no polynomial of degree 3 or more falls over the whole range")
    rms = np.sqrt(np.mean((np.polynomial.polynomial.polyval(x, coef) - iout) ** 2))
    if rms > 0.01 * np.abs(iout).max():
        raise FitError(f"static transfer: polynomial misses the data by {rms:.3g} A rms")
    return vscale, np.concatenate([coef, np.zeros(DEGREE + 1 - coef.size)])


def fit_stage(line, stage, vg0, vq, degree=DEGREE, margins=np.arange(0.05, 0.301, 0.025)):
    """The output stage as P(x) + Q(z), from two static sweeps.

    line is (out, vg, iout) of the closed loop in the standard network, out
    from rail to rail. stage is (vg, iout) with out held at its quiescent level
    vq while the gate node sweeps. P is fitted to the stage sweep over the gate
    range that the line uses inside its limits, and Q to what the line leaves,
    so that P + Q follows the line. Near either rail the output device enters
    triode and Q falls off steeply, so the range starts 50 mV inside the
    output's limits and narrows in 25 mV steps until Q follows the line. x = (vg - vg0)/vscale
    and z = (out - vq)/qscale. Returns vscale, P's coefficients, qscale, Q's
    coefficients and the output range that Q covers.
    """
    out, vg, iout = (np.asarray(a, dtype=float) for a in line)
    svg, si = (np.asarray(a, dtype=float) for a in stage)
    last, m = None, margins[0]
    for m in margins:
        inside = (out > out.min() + m) & (out < out.max() - m)
        if inside.sum() < 4 * (degree + 1):
            break
        lo, hi = vg[inside].min(), vg[inside].max()
        pad = 0.1 * (hi - lo)
        use = (svg >= lo - pad) & (svg <= hi + pad)
        try:
            vscale, pcoef = fit_polynomial(svg[use], si[use], vg0, degree)
        except FitError as e:
            last = e
            continue
        valid = inside & (np.abs(vg - vg0) <= vscale)
        rest = iout[valid] - np.polynomial.polynomial.polyval((vg[valid] - vg0) / vscale, pcoef)
        qscale = float(np.abs(out[valid] - vq).max())
        z = (out[valid] - vq) / qscale
        qcoef = np.polynomial.polynomial.polyfit(z, rest, degree)
        miss = np.sqrt(np.mean((np.polynomial.polynomial.polyval(z, qcoef) - rest) ** 2))
        if miss <= 0.01 * np.abs(iout[valid]).max():
            return vscale, pcoef, qscale, qcoef, (float(out[valid].min()), float(out[valid].max()))
        last = FitError(f"static transfer: the output polynomial misses the line by {miss:.3g} A rms")
    raise FitError(f"{last or 'static transfer: too few points'} (output range narrowed to "
                   f"{out.min() + m:.3f} V to {out.max() - m:.3f} V)")


def fit_miller(vout, gain, vq, floor=1e-3, ceiling=3.0):
    """The Miller capacitance's rise toward each rail, from the open-loop gain at one frequency.

    Well below the unity-gain frequency the gain is gm1/(w C), so C at each
    output level, over C at vq, is the gain at vq over the gain there. On each
    side of vq the log of that rise, where it lies between floor and ceiling,
    is fitted by a quadratic in y = out - vq that grows away from vq, so c2 is
    not negative and c1 has the sign of the side. Returns the coefficients
    (c0, c1, c2) for the side above vq and the side below, and the range of y
    fitted. A side with fewer than three such levels gets exp(-50), nothing.
    """
    vout, gain = np.asarray(vout, dtype=float), np.asarray(gain, dtype=float)
    if vout.size < 5 or np.any(gain <= 0) or not np.all(np.isfinite(gain)):
        raise FitError("Miller capacitance: too few output levels, or a gain that is not positive")
    order = np.argsort(vout)
    vout, gain = vout[order], gain[order]
    if not vout[0] < vq < vout[-1]:
        raise FitError(f"Miller capacitance: levels {vout[0]:.3f} V to {vout[-1]:.3f} V do not span {vq:.3f} V")
    rise = float(np.interp(vq, vout, gain)) / gain - 1
    y = vout - vq
    sides = []
    for side, sign in ((y > 0, 1), (y < 0, -1)):
        use = side & (rise > floor) & (rise < ceiling)
        if use.sum() < 3:
            sides.append((-50.0, 0.0, 0.0))
            continue
        a = np.vstack([np.ones(use.sum()), y[use], y[use] ** 2]).T
        c1_bounds = (0, np.inf) if sign > 0 else (-np.inf, 0)
        sol = lsq_linear(a, np.log(rise[use]), bounds=([-np.inf, c1_bounds[0], 0], [np.inf, c1_bounds[1], np.inf]))
        sides.append(tuple(float(c) for c in sol.x))
    return sides[0], sides[1], (float(y[0]), float(y[-1]))


def secant(tried, want, first, slopes):
    """The next x toward y = want, from the (x, y) points tried.

    The step is a secant through the last two points, or the slope first after
    a single point. The slope is held inside slopes, a (low, high) pair of one
    sign, so that a flat stretch or a noisy point cannot throw x far away.
    """
    try:
        points = np.asarray(tried, dtype=float)
    except (TypeError, ValueError):
        points = np.empty(0)
    if points.ndim != 2 or points.shape[1] != 2 or not len(points) or not np.isfinite(points).all():
        raise FitError(f"secant: expected finite (x, y) points, got {tried!r}")
    if not (np.isfinite(want) and np.isfinite(first)) or slopes[0] * slopes[1] <= 0 or slopes[0] > slopes[1]:
        raise FitError(f"secant: bad target {want!r}, first slope {first!r} or slope range {slopes!r}")
    (x0, y0), (x1, y1) = points[-2] if len(points) > 1 else points[-1], points[-1]
    slope = first if x1 == x0 else (y1 - y0) / (x1 - x0)
    return float(x1 + (want - y1) / np.clip(slope, *slopes))


def bounded_step(tried, want, bounds, tol, first, slopes):
    """The next x toward y = want inside bounds, from the (x, y) points tried, or None when done.

    Done is y within tol of want, or x held at a bound: the last point sits on
    it and the secant points beyond it. The caller then keeps that bound and
    its miss. first and slopes are secant's.
    """
    try:
        x, y = np.asarray(tried, dtype=float)[-1]
    except (TypeError, ValueError, IndexError):
        x = y = np.nan
    lo, hi = bounds
    if not (np.isfinite(want) and np.isfinite(tol) and tol > 0 and lo < hi and lo - 1e-9 <= x <= hi + 1e-9):
        raise FitError(f"bounded step: bad point {tried!r}, target {want!r}, bounds {bounds!r} or tolerance {tol!r}")
    if abs(y - want) <= tol:
        return None
    nxt = min(max(secant(tried, want, first, slopes), lo), hi)
    held = abs(nxt - x) < 1e-9
    return None if held else nxt


def joint_step(jac0, tried, want, bounds, tol, max_step):
    """The next x toward y = want for coupled fits, from the (x, y) vectors tried, or None when done.

    jac0 estimates dy/dx at the start. Each later pair of points corrects it
    along the last step (Broyden's update), and it falls back to jac0 when the
    update turns a diagonal term against jac0's sign or leaves it singular.
    The step solves the estimate for the miss, each component no longer than
    max_step and kept inside bounds, a (low, high) pair of vectors. A component
    that sits on a bound with the step beyond it is held there and the rest
    solved without it. Done is every y of a component still free within tol
    of want, or no component left to move.
    """
    try:
        xs = np.asarray([t[0] for t in tried], dtype=float)
        ys = np.asarray([t[1] for t in tried], dtype=float)
        jac0 = np.asarray(jac0, dtype=float)
        want, tol, max_step = (np.asarray(v, dtype=float) for v in (want, tol, max_step))
        lo, hi = (np.asarray(b, dtype=float) for b in bounds)
    except (TypeError, ValueError, IndexError):
        raise FitError(f"joint step: bad points {tried!r}") from None
    k = jac0.shape[0] if jac0.ndim == 2 else 0
    shapes_ok = (k > 0 and jac0.shape == (k, k) and xs.ndim == 2 and xs.shape[1:] == (k,)
                 and ys.shape == xs.shape and len(xs) > 0
                 and all(v.shape == (k,) for v in (want, tol, max_step, lo, hi)))
    if not shapes_ok or not all(np.isfinite(v).all() for v in (xs, ys, jac0, want, tol, max_step, lo, hi)) \
            or np.any(tol <= 0) or np.any(max_step <= 0) or np.any(lo >= hi) or abs(np.linalg.det(jac0)) < 1e-300:
        raise FitError(f"joint step: bad points {tried!r}, target {want!r}, bounds {bounds!r} or start {jac0!r}")
    jac = jac0.copy()
    for (xa, ya), (xb, yb) in zip(zip(xs[:-1], ys[:-1]), zip(xs[1:], ys[1:])):
        dx, dy = xb - xa, yb - ya
        if dx @ dx > 0:
            jac = jac + np.outer(dy - jac @ dx, dx) / (dx @ dx)
        if np.any(np.diag(jac) * np.diag(jac0) <= 0) or abs(np.linalg.det(jac)) < 1e-12 * abs(np.linalg.det(jac0)):
            jac = jac0.copy()
    x, miss = xs[-1], want - ys[-1]
    free = np.ones(k, dtype=bool)
    while free.any() and np.any(np.abs(miss[free]) > tol[free]):
        step = np.zeros(k)
        step[free] = np.linalg.solve(jac[np.ix_(free, free)], miss[free])
        step = np.clip(step, -max_step, max_step)
        nxt = np.clip(x + step, lo, hi)
        held = free & (np.abs(nxt - x) < 1e-12)
        if not held.any():
            return nxt
        free &= ~held
    return None


def slew_error(model, tr):
    """The larger of the two edges' slew differences, in percent of the transistors' slew."""
    worst = 0.0
    for key in ("slew_rise_v_us", "slew_fall_v_us"):
        m, t = model.get(key), tr.get(key)
        if not all(isinstance(v, (int, float)) and np.isfinite(v) and v > 0 for v in (m, t)):
            raise FitError(f"slew error: {key} is {m!r} in the model and {t!r} in the transistors, "
                           f"not a positive number")
        worst = max(worst, 100 * abs(m - t) / t)
    return worst
