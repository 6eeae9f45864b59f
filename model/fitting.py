"""Fits of the model's parameters to block-run figures. Pure functions: no simulator here."""
import math

import numpy as np

from meas import core
from meas import MeasureError

from .tank import FitError, coil_admittance, series, APPLICATION


def _tank_cycles(t, vs, vr, ta, tb, pts):
    """Both node voltages resampled at pts points a cycle over the whole cycles of V(s) - V(r) in
    [ta, tb]. Returns (edges, phase in cycles, V(s), V(r))."""
    try:
        t, vs, vr = core._check(t, vs, vr)
        vd = vs - vr
        vd = vd - core.mean_over(t, vd, ta, tb)
        m = (t >= ta) & (t <= tb)
        edges = core.crossings(t[m], vd[m], 0.0, "rise")
    except MeasureError as exc:
        raise FitError(str(exc)) from None
    if len(edges) < 4:
        raise FitError("fewer than three whole tank cycles in the window")
    n = len(edges) - 1
    phase = np.concatenate([np.linspace(k, k + 1, pts, endpoint=False) for k in range(n)])
    tu = np.interp(phase, np.arange(n + 1), edges)
    return edges, phase, np.interp(tu, t, vs), np.interp(tu, t, vr)


def tank_phasors(t, vs, vr, ta, tb, pts=64):
    """Fundamental phasors of the two node voltages over the whole cycles of V(s) - V(r) in
    [ta, tb], phase reference V(s) - V(r). Returns (f, Vs, Vr)."""
    edges, phase, ys, yr = _tank_cycles(t, vs, vr, ta, tb, pts)
    period = np.diff(edges)
    if period.max() > 1.02 * period.min():
        raise FitError("tank period moves by more than 2% within the window")
    basis = np.exp(-2j * np.pi * phase)
    ps = 2 * np.mean(ys * basis)
    pr = 2 * np.mean(yr * basis)
    rot = np.exp(-1j * np.angle(ps - pr))
    return (len(edges) - 1) / (edges[-1] - edges[0]), ps * rot, pr * rot


def node_harmonics(t, vs, vr, ta, tb, count, pts=64):
    """Mean value and the first `count` harmonics of both node voltages over the whole tank
    cycles in [ta, tb], as sine phasors (a positive real phasor is a sine) with the fundamental of
    V(s) - V(r) real. Returns (f, [mean_s, mean_r], [(Vs_n, Vr_n) for n = 1..count])."""
    edges, phase, ys, yr = _tank_cycles(t, vs, vr, ta, tb, pts)
    raw = [(2 * np.mean(ys * np.exp(-2j * np.pi * n * phase)),
            2 * np.mean(yr * np.exp(-2j * np.pi * n * phase))) for n in range(1, count + 1)]
    theta = np.angle(1j * (raw[0][0] - raw[0][1]))
    out = [(1j * a * np.exp(-1j * n * theta), 1j * b * np.exp(-1j * n * theta))
           for n, (a, b) in enumerate(raw, start=1)]
    return ((len(edges) - 1) / (edges[-1] - edges[0]), [float(np.mean(ys)), float(np.mean(yr))],
            out)


def fit_node_loads(states, app=APPLICATION):
    """Each node's capacitance and conductance to ground from oscillator states with known coils.

    states: [(f, Vs, Vr, ls, lr)]. In each state Y_s V_s + Y_r V_r = 0, linear in the unknowns
    (gns, cns, gnr, cnr). Returns (cns, cnr, gns, gnr, worst relative residual)."""
    if len(states) < 2:
        raise FitError("node loads need two oscillator states or more")
    rows, rhs = [], []
    for f, vs, vr, ls, lr in states:
        w = 2 * math.pi * f
        ycs = coil_admittance(w, ls, app["q"], app["fq"], app["cpin"], app["lbond"])
        ycr = coil_admittance(w, lr, app["q"], app["fq"], app["cpin"], app["lbond"])
        coeff = np.array([vs, 1j * w * vs, vr, 1j * w * vr])
        b = -(ycs * vs + ycr * vr)
        scale = 1 / abs(ycs * vs)
        rows += [coeff.real * scale, coeff.imag * scale]
        rhs += [b.real * scale, b.imag * scale]
    a, y = np.array(rows), np.array(rhs)
    x, *_ = np.linalg.lstsq(a, y, rcond=None)
    gns, cns, gnr, cnr = (float(v) for v in x)
    resid = float(np.max(np.abs(a @ x - y)))
    if not (0 < cns < 10e-12 and 0 < cnr < 10e-12):
        raise FitError(f"node capacitance out of range: {cns:.3g}, {cnr:.3g} F")
    return cns, cnr, gns, gnr, resid


def fit_ct(states, cns, cnr, gns, gnr, app=APPLICATION):
    """Capacitance across the tank from the measured frequencies: w ct = -Im(Y_s Y_r/(Y_s+Y_r))."""
    values = []
    for f, ls, lr in states:
        w = 2 * math.pi * f
        ys = coil_admittance(w, ls, app["q"], app["fq"], app["cpin"], app["lbond"]) + gns + 1j * w * cns
        yr = coil_admittance(w, lr, app["q"], app["fq"], app["cpin"], app["lbond"]) + gnr + 1j * w * cnr
        values.append(-series(ys, yr).imag / w)
    ct = float(np.mean(values))
    if not ct > 0:
        raise FitError(f"tank capacitance {ct:.3g} F is not positive")
    return ct


def fit_amplitude(itail, ad):
    """asat and rp of A_d = asat tanh((2/pi) I rp / asat), least squares over the codes."""
    itail = np.asarray(itail, dtype=float)
    ad = np.asarray(ad, dtype=float)
    if len(itail) < 2 or itail.shape != ad.shape:
        raise FitError("amplitude fit needs two codes or more")
    if np.any(ad <= 0) or np.any(itail <= 0):
        raise FitError("tank amplitude or tail current not positive")
    best = None
    for asat in np.geomspace(ad.max() * 1.0005, ad.max() * 50, 4000):
        rp_each = asat * np.arctanh(ad / asat) / ((2 / math.pi) * itail)
        for rp in (float(np.median(rp_each)), float(np.mean(rp_each))):
            model = asat * np.tanh((2 / math.pi) * itail * rp / asat)
            err = float(np.sum(((model - ad) / ad) ** 2))
            if best is None or err < best[0]:
                best = (err, float(asat), rp)
    err, asat, rp = best
    return asat, rp, math.sqrt(err / len(ad))


def fit_tail(codes, currents):
    """i0 and istep of I_tail = i0 + code istep."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(codes) < 2 or codes.shape != currents.shape:
        raise FitError("tail fit needs two codes or more")
    istep, i0 = np.polyfit(codes, currents, 1)
    if not (i0 > 0 and istep > 0):
        raise FitError(f"tail current fit not positive: i0 {i0:.3g}, istep {istep:.3g}")
    return float(i0), float(istep)


def pole(freqs, z):
    """DC value and -3 dB frequency of a transimpedance from an .ac sweep (first point as DC)."""
    freqs = np.asarray(freqs, dtype=float)
    mag = np.abs(np.asarray(z))
    if len(freqs) < 3 or freqs.shape != mag.shape:
        raise FitError("ac sweep too short")
    z0 = float(np.real(z[0]))
    below = np.nonzero(mag < mag[0] / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise FitError("no -3 dB point in the sweep")
    k = below[0]
    # interpolate in log frequency
    x0, x1 = math.log(freqs[k - 1]), math.log(freqs[k])
    y0, y1 = mag[k - 1], mag[k]
    target = mag[0] / math.sqrt(2)
    fp = math.exp(x0 + (target - y0) * (x1 - x0) / (y1 - y0))
    return z0, fp


def fit_gap(ad, current):
    """g0, g1 and g2 of I_gap = g0 + g1 A_d + g2 A_d^2, least squares over the codes. Returns
    (g0, g1, g2, each code's residual in A)."""
    ad = np.asarray(ad, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(ad) < 3 or ad.shape != current.shape:
        raise FitError("gap fit needs three codes or more")
    if np.ptp(ad) < 0.1 * ad.max():
        raise FitError("gap fit: the codes' amplitudes lie within 10% of each other")
    if not np.all(np.isfinite(current)):
        raise FitError("gap fit: a current is not finite")
    g2, g1, g0 = np.polyfit(ad, current, 2)
    return float(g0), float(g1), float(g2), current - (g0 + g1 * ad + g2 * ad * ad)


def fit_clock_offset(cap, quad, current, offset=True):
    """share, delta (rad) and g0 of current = share cap + delta quad + g0, least squares over the
    codes: a channel whose mixers switch delta ahead of the measured clock, plus a constant
    current. cap is the capacitor current at the measured clock, quad its change per radian.
    With offset False, delta is held at 0. Returns (share, delta, g0, each code's residual in A)."""
    cap = np.asarray(cap, dtype=float)
    quad = np.asarray(quad, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(cap) < 4 or cap.shape != quad.shape or cap.shape != current.shape:
        raise FitError("clock offset fit needs four codes or more")
    if not (np.all(np.isfinite(current)) and np.all(cap > 0)):
        raise FitError("clock offset fit: a current is not finite or a capacitor current not positive")
    a = np.column_stack([cap, quad if offset else np.zeros_like(cap), np.ones_like(cap)])
    (share, delta, g0), *_ = np.linalg.lstsq(a, current, rcond=None)
    if not 0.05 < share < 20:
        raise FitError(f"clock offset fit: share {share:.3g}, the reference channel is dead or reversed")
    return float(share), float(delta), float(g0), current - a @ np.array([share, delta, g0])
