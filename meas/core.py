"""Measurements on bench waveforms, with the definitions of the architecture (Definitions).

Every function raises MeasureError where the input cannot give an answer; none returns a
default in its place.
"""
import numpy as np

from . import MeasureError, Unsettled


def _check(t, *ys):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise MeasureError("need at least two time points")
    out = []
    for y in ys:
        y = np.asarray(y, dtype=float)
        if y.shape != t.shape:
            raise MeasureError("waveform and time differ in length")
        if not np.all(np.isfinite(y)):
            raise MeasureError("waveform holds a value that is not finite")
        out.append(y)
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return (t, *out)


def crossings(t, y, level, direction):
    """Times where y crosses level, rising ('rise') or falling ('fall'), linearly interpolated."""
    t, y = _check(t, y)
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction {direction!r}")
    a, b = y[:-1] - level, y[1:] - level
    if direction == "rise":
        idx = np.nonzero((a < 0) & (b >= 0))[0]
    else:
        idx = np.nonzero((a > 0) & (b <= 0))[0]
    frac = a[idx] / (a[idx] - b[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def mean_over(t, y, ta, tb):
    """Time average of y over [ta, tb] (trapezoids, ends interpolated)."""
    t, y = _check(t, y)
    if not (t[0] <= ta < tb <= t[-1]):
        raise MeasureError(f"window {ta:.4g}..{tb:.4g} s outside the run {t[0]:.4g}..{t[-1]:.4g} s")
    inside = (t > ta) & (t < tb)
    tt = np.concatenate(([ta], t[inside], [tb]))
    yy = np.concatenate(([np.interp(ta, t, y)], y[inside], [np.interp(tb, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (tb - ta))


def segments(t, state, tol=0.25, edge=2e-9):
    """Split a run where a piecewise-constant control signal steps (edges shorter than edge).

    Returns [(t_start, t_end, level)]; each boundary is where the step crosses its middle.
    """
    t, state = _check(t, state)
    segs = []
    start, level, i = float(t[0]), float(state[0]), 1
    while True:
        away = np.nonzero(np.abs(state[i:] - level) > tol)[0]
        if len(away) == 0:
            segs.append((start, float(t[-1]), level))
            return segs
        j = i + int(away[0])
        tn = t[j] + edge
        if tn > t[-1]:
            raise MeasureError("control step at the very end of the run")
        new = float(np.interp(tn, t, state))
        m = (t >= t[j - 1]) & (t <= tn)
        hits = crossings(t[m], state[m], 0.5 * (level + new), "rise" if new > level else "fall")
        if len(hits) == 0:
            raise MeasureError("control step without a clean edge")
        segs.append((start, float(hits[0]), level))
        start, level = float(hits[0]), new
        i = int(np.searchsorted(t, tn))


def cycle_window(edges, ta, tb, min_time):
    """The last whole cycles before tb that span at least min_time and start after ta.

    edges are the times of one kind of clock edge. Returns (first_edge, last_edge).
    """
    e = np.asarray(edges, dtype=float)
    e = e[(e >= ta) & (e <= tb)]
    if len(e) < 2:
        raise MeasureError(f"fewer than two clock edges in {ta:.4g}..{tb:.4g} s")
    last = e[-1]
    early = e[e <= last - min_time]
    if len(early) == 0:
        raise MeasureError(f"no whole cycles spanning {min_time:.3g} s in {ta:.4g}..{tb:.4g} s")
    return float(early[-1]), float(last)


def ratio(t, vos, vor, ta, tb, min_ref=1e-3):
    """D: the mean of V(VOSP,VOSN)/V(VORP,VORN) over [ta, tb]."""
    t, vos, vor = _check(t, vos, vor)
    if not (t[0] <= ta < tb <= t[-1]):
        raise MeasureError(f"window {ta:.4g}..{tb:.4g} s outside the run")
    # the window and the samples on either side of it (mean_over interpolates the ends)
    lo = max(int(np.searchsorted(t, ta)) - 1, 0)
    hi = min(int(np.searchsorted(t, tb)) + 1, len(t) - 1)
    ts, vs, vr = t[lo:hi + 1], vos[lo:hi + 1], vor[lo:hi + 1]
    if np.any(np.abs(vr) < min_ref):
        raise MeasureError("reference output within 1 mV of zero: no ratio")
    return mean_over(ts, vs / vr, ta, tb)


def settled_ratio(t, vos, vor, edges, ta, tb, tol):
    """D over whole cycles, and the change between the first and second half of those cycles.

    Raises MeasureError when the halves differ by more than tol (not settled).
    Returns (D, change).
    """
    e = np.asarray(edges, dtype=float)
    e = e[(e >= ta) & (e <= tb)]
    if len(e) < 5:
        raise MeasureError("fewer than four whole cycles in the window")
    mid = e[len(e) // 2]
    d = ratio(t, vos, vor, e[0], e[-1])
    d1 = ratio(t, vos, vor, e[0], mid)
    d2 = ratio(t, vos, vor, mid, e[-1])
    change = d2 - d1
    if abs(change) > tol:
        raise Unsettled(f"ratio not settled: halves differ by {change:.3g} (limit {tol:.3g})",
                        d, change)
    return d, change


def inl(x, d):
    """Least-squares line through (x, d); INL = max |residual| / slope, in % of full scale.

    x is in units of full scale (the steps -1 .. +1). Returns (inl_pct, slope, intercept).
    """
    x = np.asarray(x, dtype=float)
    d = np.asarray(d, dtype=float)
    if x.shape != d.shape or len(x) < 3:
        raise MeasureError("INL needs three or more points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(d))):
        raise MeasureError("INL input not finite")
    slope, icpt = np.polyfit(x, d, 1)
    if slope == 0:
        raise MeasureError("flat response: no INL")
    res = d - (slope * x + icpt)
    return float(100.0 * np.max(np.abs(res)) / abs(slope)), float(slope), float(icpt)


def amplitude(t, v, ta, tb):
    """Half the peak-to-peak of v over [ta, tb]."""
    t, v = _check(t, v)
    m = (t >= ta) & (t <= tb)
    if m.sum() < 3:
        raise MeasureError("window holds fewer than three points")
    return float(0.5 * (v[m].max() - v[m].min()))


def _extrema_times(t, v, ta, tb):
    """Troughs and peaks of a sine-like v in [ta, tb]: the middles between zero crossings of v
    less its window mean. Returns (troughs, peaks, period)."""
    vm = mean_over(t, v, ta, tb)
    m = (t >= ta) & (t <= tb)
    tt, vv = t[m], v[m] - vm
    up = crossings(tt, vv, 0.0, "rise")
    dn = crossings(tt, vv, 0.0, "fall")
    if len(up) < 3 or len(dn) < 3:
        raise MeasureError("no oscillation in the window (fewer than three zero crossings)")
    troughs = []
    for z in dn:
        nxt = up[up > z]
        if len(nxt):
            troughs.append(0.5 * (z + nxt[0]))
    peaks = []
    for z in up:
        nxt = dn[dn > z]
        if len(nxt):
            peaks.append(0.5 * (z + nxt[0]))
    period = float(np.median(np.diff(up)))
    return np.array(troughs), np.array(peaks), period


def _wrap(deg):
    return (deg + 180.0) % 360.0 - 180.0


def phase_errors(t, lo, vdiff, vdd, ta, tb):
    """Phase error of the mixer clock, per edge, in degrees (architecture: Phase error).

    LO rising (50% of vdd) is held against the trough of vdiff = V(LSEN,LREF), LO falling against
    its peak; positive = LO late. Returns (rise_errors, fall_errors, period).
    """
    t, lo, vdiff = _check(t, lo, vdiff)
    troughs, peaks, period = _extrema_times(t, vdiff, ta, tb)
    rises = crossings(t, lo, 0.5 * vdd, "rise")
    falls = crossings(t, lo, 0.5 * vdd, "fall")
    # keep edges whose reference extremum lies inside the window on both sides
    rises = rises[(rises >= troughs[0]) & (rises <= troughs[-1] + period / 2)]
    falls = falls[(falls >= peaks[0]) & (falls <= peaks[-1] + period / 2)]
    if len(rises) < 3 or len(falls) < 3:
        raise MeasureError("mixer clock has fewer than three edges of each kind in the window")

    def errs(edges, refs):
        out = []
        for e in edges:
            d = _wrap((e - refs) / period * 360.0)
            out.append(float(d[np.argmin(np.abs(d))]))
        return np.array(out)

    return errs(rises, troughs), errs(falls, peaks), period


def worst(values):
    """The value of largest magnitude, sign kept."""
    v = np.asarray(values, dtype=float)
    if v.size == 0:
        raise MeasureError("nothing to take the worst of")
    return float(v[np.argmax(np.abs(v))])


def duty(t, lo, vdd, ta, tb):
    """Share of whole clock cycles in [ta, tb] that LO spends above vdd/2, in %."""
    t, lo = _check(t, lo)
    rises = crossings(t, lo, 0.5 * vdd, "rise")
    falls = crossings(t, lo, 0.5 * vdd, "fall")
    r = rises[(rises >= ta) & (rises <= tb)]
    if len(r) < 3:
        raise MeasureError("fewer than three clock cycles for the duty cycle")
    high = 0.0
    for a, b in zip(r[:-1], r[1:]):
        f = falls[(falls > a) & (falls < b)]
        if len(f) != 1:
            raise MeasureError("clock cycle without exactly one falling edge")
        high += f[0] - a
    return float(100.0 * high / (r[-1] - r[0]))


def envelope(t, v):
    """Half-cycle peak magnitudes of v (DC 0): (times, values), one per half cycle."""
    t, v = _check(t, v)
    sign = np.sign(v)
    idx = np.nonzero(sign[1:] * sign[:-1] < 0)[0]
    if len(idx) < 4:
        raise MeasureError("no oscillation (fewer than four zero crossings)")
    times, vals = [], []
    for a, b in zip(idx[:-1], idx[1:]):
        seg = np.abs(v[a + 1:b + 1])
        k = int(np.argmax(seg))
        times.append(t[a + 1 + k])
        vals.append(seg[k])
    return np.array(times), np.array(vals)


def startup_time(t, vtank, t_en, final_window, steady_tol=0.02):
    """Start-up: time after t_en at which the envelope of vtank reaches 90% of its final value
    and stays there. The final value is the mean envelope over the last final_window seconds,
    which must be steady within steady_tol (else MeasureError). Returns (t90, final)."""
    te, ve = envelope(t, vtank)
    last = te >= t[-1] - final_window
    if last.sum() < 10:
        raise MeasureError("fewer than ten half cycles in the final window")
    final = float(np.mean(ve[last]))
    if final <= 0 or (ve[last].max() - ve[last].min()) > steady_tol * final * 2:
        raise MeasureError("tank amplitude not steady at the end of the run")
    below = np.nonzero(ve < 0.9 * final)[0]
    if len(below) == 0:
        k = 0
    else:
        k = below[-1] + 1
        if k >= len(ve):
            raise MeasureError("envelope ends below 90% of its final value")
    if te[k] < t_en:
        raise MeasureError("tank already at 90% before EN rose")
    return float(te[k] - t_en), final


def harmonic(t, y, edges, n, pts=64):
    """Amplitude of the n-th harmonic of y over the whole cycles between the first and last of
    `edges` (one edge a cycle): y is resampled at pts points a cycle and projected."""
    t, y = _check(t, y)
    edges = np.asarray(edges, dtype=float)
    if n < 1 or int(n) != n:
        raise MeasureError(f"harmonic number {n!r}")
    if len(edges) < 3:
        raise MeasureError("need at least two whole cycles")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError("cycles outside the run")
    period = np.diff(edges)
    if np.max(period) > 1.05 * np.min(period):
        raise MeasureError("cycle lengths differ by more than 5%")
    # each cycle gets its own phase axis, so a slow drift of the period does not smear the lines
    phase = np.concatenate([np.linspace(k, k + 1, pts, endpoint=False) for k in range(len(edges) - 1)])
    tu = np.interp(phase, np.arange(len(edges)), edges)
    yu = np.interp(tu, t, y)
    return float(2.0 * abs(np.mean(yu * np.exp(-2j * np.pi * n * phase))))


def within(y, lo, hi):
    y = np.asarray(y, dtype=float)
    return bool(np.all((y >= lo) & (y <= hi)))
