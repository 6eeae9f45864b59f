"""Post scripts of the deveddy benches: `python3 -m meas.post KIND [DATAFILE]`.

Each reads the waveform file its deck wrote (in $SIGNOFF_DIR, else the current folder) and prints
figures as `name = number`. A figure whose measurement fails is not printed: the script names the
reason on stderr and exits with status 1, so the row it feeds fails.

Top-level decks write, with `set wr_singlescale` and `set wr_vecnames`, at least: vos, vor (the
differential outputs), the four outputs, tank = V(LSEN,LREF), v(lsen), v(lref), lo (the mixer
clock at the mixer gates), vdd (inside the 1 ohm supply resistor), steps (sum of the sensor coil's
segment controls, 0..4) and pins (code + 16 x range, from the MCU pin drivers' sources divided by
the supply source's voltage).
"""
import os
import sys

import numpy as np

from . import MeasureError, Unsettled
from . import core
from .wave import read_wrdata

# Definitions (architecture): D after settling within 0.05% of full scale, averaged over whole
# cycles. The runs resolve D to about 0.1% of range-A full scale, not 0.05%: the sensor current is
# the difference of two currents ~20 times larger, and ngspice (reltol 1e-4) resolves the 0.6 V
# outputs to ~60 uV. A window counts as settled when its two halves agree within 0.1% of FS.
SETTLE_TOL = 0.001
# D is averaged over the last 300 ns of whole cycles of a state (the settling test compares its
# 150 ns halves); phase and duty over the last 150 ns.
D_WINDOW = 300e-9
WINDOW = 150e-9
# a window ends this long before the control step that closes its segment
EDGE_GUARD = 2e-9
# Guards of design review R14.
TANK_MIN = 0.2
OUT_LO, OUT_HI = 0.25, 1.0
# DAC compliance of the tail (architecture: taildac saturated down to VDD - 0.35 V).
DAC_COMPLIANCE = 0.35

TOP_COLUMNS = ("vos", "vor", "v(vosp)", "v(vosn)", "v(vorp)", "v(vorn)", "tank", "v(lsen)",
               "v(lref)", "lo", "v(vdd)", "steps", "pins")


def emit(name, value):
    print(f"{name} = {value:.6g}")


def _vdd(w):
    return float(np.median(w["v(vdd)"]))


def top_segments(w):
    """Segments of a top-level run: (t0, t1, steps, code, rng)."""
    combined = w["steps"] + 5.0 * w["pins"]
    out = []
    for t0, t1, level in core.segments(w["time"], combined):
        pins = int(round(level / 5.0 - 0.4))
        steps = level - 5.0 * pins
        if abs(steps - round(steps)) > 0.1 or not (0 <= round(steps) <= 4) or not (0 <= pins < 32):
            raise MeasureError(f"control level {level:.3f} does not decode")
        out.append((t0, t1, int(round(steps)), pins % 16, pins // 16))
    return out


def guarded_window(w, t0, t1, span=D_WINDOW):
    """Whole LO cycles at the end of a segment, after the R14 guards. Returns (ta, tb, edges)."""
    t, vdd = w["time"], _vdd(w)
    edges = core.crossings(t, w["lo"], 0.5 * vdd, "rise")
    ta, tb = core.cycle_window(edges, t0, t1 - EDGE_GUARD, span)
    for node in ("v(lsen)", "v(lref)"):
        a = core.amplitude(t, w[node], ta, tb)
        if a < TANK_MIN:
            raise MeasureError(f"{node} amplitude {a:.3f} V below {TANK_MIN} V: tank dead")
    m = (t >= ta) & (t <= tb)
    for node in ("v(vosp)", "v(vosn)", "v(vorp)", "v(vorn)"):
        if not core.within(w[node][m], OUT_LO, OUT_HI):
            raise MeasureError(f"{node} leaves {OUT_LO}..{OUT_HI} V in the window: clipped or dead")
    return ta, tb, edges[(edges >= ta) & (edges <= tb)]


def ratio_at(w, seg):
    t0, t1 = seg[0], seg[1]
    ta, tb, edges = guarded_window(w, t0, t1)
    d, _ = core.settled_ratio(w["time"], w["vos"], w["vor"], edges, ta, tb, SETTLE_TOL)
    return d, ta, tb


def common_top(w, ta, tb):
    """Figures every top-level bench prints for its last window."""
    t = w["time"]
    m = (t >= ta) & (t <= tb)
    esd = [k for k in w if k.startswith("iesd")]
    if esd:
        emit("esd_peak_ua", 1e6 * max(float(np.max(np.abs(w[k]))) for k in esd))
    rises = core.crossings(t, w["lo"], 0.5 * _vdd(w), "rise")
    r = rises[(rises >= ta) & (rises <= tb)]
    emit("f_exc_mhz", 1e-6 * (len(r) - 1) / (r[-1] - r[0]))
    emit("out_min_v", min(float(w[n][m].min()) for n in ("v(vosp)", "v(vosn)", "v(vorp)", "v(vorn)")))
    emit("out_max_v", max(float(w[n][m].max()) for n in ("v(vosp)", "v(vosn)", "v(vorp)", "v(vorn)")))


def post_lin(w):
    segs = top_segments(w)
    if [s[2] for s in segs] != [0, 1, 2, 3, 4]:
        raise MeasureError(f"expected the five coil steps 0..4, found {[s[2] for s in segs]}")
    xs, ds = [], []
    label = {0: "p100", 1: "p50", 2: "0", 3: "m50", 4: "m100"}
    t = w["time"]
    measured = ratios(w, segs, [f"step {label[s[2]]}" for s in segs])
    for seg, (d, ta, tb) in zip(segs, measured):
        x = 1.0 - 0.5 * seg[2]
        xs.append(x)
        ds.append(d)
        emit(f"d_{label[seg[2]]}", d)
        emit(f"vos_mv_{label[seg[2]]}", 1e3 * core.mean_over(t, w["vos"], ta, tb))
        emit(f"vor_mv_{label[seg[2]]}", 1e3 * core.mean_over(t, w["vor"], ta, tb))
    inl_pct, slope, icpt = core.inl(xs, ds)
    emit("inl_pct", inl_pct)
    emit("gain", slope)
    emit("offset_pct", 100.0 * icpt)
    emit("ratio_half", ds[1])
    # tail headroom (design review R3): over the +FS and -FS windows
    vdd = _vdd(w)
    margins, headrooms = [], []
    for seg in (segs[0], segs[-1]):
        ta, tb, _ = guarded_window(w, seg[0], seg[1])
        m = (t >= ta) & (t <= tb)
        if "v(xdut.tail)" in w:
            margins.append(float(np.min(w["v(vdd)"][m] - w["v(xdut.tail)"][m])) - DAC_COMPLIANCE)
        peak = max(float(w["v(lsen)"][m].max()), float(w["v(lref)"][m].max()))
        headrooms.append(vdd - DAC_COMPLIANCE - peak)
    if margins:
        emit("tail_margin_v", min(margins))
    emit("node_headroom_v", min(headrooms))
    # the pair's own room at the node peaks: TAIL no longer follows the peak once the tank is
    # centre-tapped on it, so the on device runs into triode when this nears zero
    if "v(xdut.tail)" not in w:
        raise MeasureError("v(xdut.tail) not written")
    vsd = []
    for seg in (segs[0], segs[-1]):
        ta, tb, _ = guarded_window(w, seg[0], seg[1])
        m = (t >= ta) & (t <= tb)
        vsd.append(float(np.min(w["v(xdut.tail)"][m] - np.maximum(w["v(lsen)"][m], w["v(lref)"][m]))))
    emit("pair_vsd_v", min(vsd))
    ta, tb, _ = guarded_window(w, segs[-1][0], segs[-1][1])
    common_top(w, ta, tb)


def _by_state(w, want):
    """Ratios of the segments whose (code, range) are listed in want, in that order."""
    segs = top_segments(w)
    got = [(s[3], s[4]) for s in segs]
    if got != list(want):
        raise MeasureError(f"expected code/range states {list(want)}, found {got}")
    return ratios(w, segs, [f"range {'AB'[s[4]]}, code {s[3]}" for s in segs])


def ratios(w, segs, names):
    """(D, ta, tb) of each segment. Every state is measured before a failure is raised, so that
    the log gives the figures of the states that settled and of those that did not."""
    out, unsettled = [], []
    for seg, name in zip(segs, names):
        try:
            d, ta, tb = ratio_at(w, seg)
        except Unsettled as exc:
            unsettled.append(f"{name}: D {exc.d:.5f}, halves differ by {exc.change:.3g}")
            continue
        print(f"state {name}: D {d:.5f}", file=sys.stderr)
        out.append((d, ta, tb))
    if unsettled:
        raise MeasureError(f"not settled within {SETTLE_TOL:g} of full scale: " + "; ".join(unsettled))
    return out


def post_ratiometric(w):
    # range B first (the bench can short coil inductance, not insert it), then range A
    r = _by_state(w, [(0, 1), (5, 1), (0, 0), (5, 0)])
    emit("d_b_code0", r[0][0])
    emit("d_b_code5", r[1][0])
    emit("d_a_code0", r[2][0])
    emit("d_a_code5", r[3][0])
    db = 100.0 * abs(r[1][0] - r[0][0])
    da = 100.0 * abs(r[3][0] - r[2][0])
    emit("dratio_a_pct", da)
    emit("dratio_b_pct", db)
    emit("dratio_pct", max(da, db))
    common_top(w, r[3][1], r[3][2])


def post_residual(w):
    r = _by_state(w, [(0, 0), (8, 0)])
    emit("residual_c0_signed_pct", 100.0 * r[0][0])
    emit("residual_c8_signed_pct", 100.0 * r[1][0])
    emit("residual_c0_pct", 100.0 * abs(r[0][0]))
    emit("residual_c8_pct", 100.0 * abs(r[1][0]))
    emit("residual_pct", 100.0 * max(abs(r[0][0]), abs(r[1][0])))
    common_top(w, r[1][1], r[1][2])


def post_quad(w):
    segs = top_segments(w)
    got = [(s[3], s[4]) for s in segs]
    if got != [(0, 0), (15, 0)]:
        raise MeasureError(f"expected codes 0 then 15 in range A, found {got}")
    t, vdd = w["time"], _vdd(w)
    worst_all = []
    duty_dev = []
    for seg in segs:
        rises = core.crossings(t, w["lo"], 0.5 * vdd, "rise")
        ta, tb = core.cycle_window(rises, seg[0], seg[1] - EDGE_GUARD, WINDOW)
        for node in ("v(lsen)", "v(lref)"):
            if core.amplitude(t, w[node], ta, tb) < TANK_MIN:
                raise MeasureError(f"{node}: tank dead at code {seg[3]}")
        er, ef, _ = core.phase_errors(t, w["lo"], w["tank"], vdd, ta, tb)
        wr, wf = core.worst(er), core.worst(ef)
        emit(f"phase_rise_c{seg[3]}_deg", wr)
        emit(f"phase_fall_c{seg[3]}_deg", wf)
        worst_all.append(max(abs(wr), abs(wf)))
        dc = core.duty(t, w["lo"], vdd, ta, tb)
        emit(f"duty_c{seg[3]}_pct", dc)
        duty_dev.append(abs(dc - 50.0))
        # tank common mode at 2 and 4 f_exc, each node on its own (design review R16)
        cycles = rises[(rises >= ta) & (rises <= tb)]
        for h in (2, 4):
            emit(f"cm{h}_c{seg[3]}_mv", 1e3 * max(core.harmonic(t, w[n], cycles, h)
                                                for n in ("v(lsen)", "v(lref)")))
    emit("phase_deg", max(worst_all))
    emit("duty_err_pct", max(duty_dev))
    m = t >= segs[0][1] - WINDOW  # settled operation: from the end of code 0 on
    lows, highs = [], []
    for node, name in (("v(xdut.cp)", "cp"), ("v(xdut.cn)", "cn")):
        if node not in w:
            raise MeasureError(f"{node} not written")
        lows.append(float(w[node][m].min()))
        highs.append(float(w[node][m].max()))
        emit(f"{name}_min_v", lows[-1])
        emit(f"{name}_max_v", highs[-1])
    emit("cpcn_min_v", min(lows))
    emit("cpcn_max_v", max(highs))
    common_top(w, segs[-1][1] - WINDOW, segs[-1][1])


def post_power(w):
    segs = top_segments(w)
    if [(s[3], s[4]) for s in segs] != [(8, 0)]:
        raise MeasureError("power expects code 8, range A, held")
    ta, tb, _ = guarded_window(w, segs[0][0], segs[0][1])
    t = w["time"]
    if "i(vsup)" not in w:
        raise MeasureError("supply current i(vsup) not written")
    # i(vsup) flows into the source's + node: the supply delivers -i(vsup)
    p = core.mean_over(t, -w["i(vsup)"] * w["v(vdd)"], ta, tb)
    emit("p_mw", 1e3 * p)
    emit("idd_ma", 1e3 * core.mean_over(t, -w["i(vsup)"], ta, tb))
    common_top(w, ta, tb)


def post_startup(w):
    t, vdd = w["time"], _vdd(w)
    for col in ("v(en)", "icoils", "v(xdut.tail)"):
        if col not in w:
            raise MeasureError(f"{col} not written")
    en = core.crossings(t, w["v(en)"], 0.5 * vdd, "rise")
    if len(en) != 1:
        raise MeasureError("EN must rise once")
    t_en = float(en[0])
    t90, final = core.startup_time(t, w["tank"], t_en, 300e-9)
    emit("t90_us", 1e6 * t90)
    emit("tank_final_v", final)
    # Tail current and V(TAIL) as the oscillation starts (the DAC may still be turning on): the
    # coils carry the whole tail current to ground; taken over 20 ns before the envelope passes 10%
    # of its final value.
    te, ve = core.envelope(t, w["tank"])
    k = np.nonzero((te > t_en) & (ve >= 0.1 * final))[0]
    if len(k) == 0:
        raise MeasureError("envelope never reaches 10% of its final value")
    t10 = float(te[k[0]])
    if t10 - 20e-9 < t_en + 20e-9:
        raise MeasureError("oscillation grows too early to read the DAC current before it")
    emit("dac_pre_ua", 1e6 * core.mean_over(t, w["icoils"], t10 - 20e-9, t10))
    emit("tail_pre_v", core.mean_over(t, w["v(xdut.tail)"], t10 - 20e-9, t10))
    # TIA recovery (second review, case 1): all outputs back within the R14 range after EN
    outs = ("v(vosp)", "v(vosn)", "v(vorp)", "v(vorn)")
    ok = np.ones(len(t), dtype=bool)
    for n in outs:
        ok &= (w[n] >= OUT_LO) & (w[n] <= OUT_HI)
    bad = np.nonzero(~ok)[0]
    if len(bad) and bad[-1] == len(t) - 1:
        raise MeasureError("TIA outputs not back within range at the end of the run")
    t_ok = float(t[bad[-1] + 1]) if len(bad) else float(t[0])
    emit("recover_us", 1e6 * max(t_ok - t_en, 0.0))
    esd = [k for k in w if k.startswith("iesd")]
    if esd:
        emit("esd_peak_ua", 1e6 * max(float(np.max(np.abs(w[k]))) for k in esd))


KINDS = {
    "lin": ("lin.dat", post_lin, TOP_COLUMNS),
    "ratiometric": ("ratiometric.dat", post_ratiometric, TOP_COLUMNS),
    "residual": ("residual.dat", post_residual, TOP_COLUMNS),
    "quad": ("quad.dat", post_quad, TOP_COLUMNS),
    "power": ("power.dat", post_power, TOP_COLUMNS),
    "startup": ("startup.dat", post_startup, ("tank", "v(vosp)", "v(vosn)", "v(vorp)", "v(vorn)", "v(vdd)")),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in KINDS:
        print(f"usage: python3 -m meas.post {{{'|'.join(KINDS)}}} [DATAFILE]", file=sys.stderr)
        return 2
    fname, fn, cols = KINDS[argv[0]]
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), fname)
    try:
        w = read_wrdata(path, cols)
        fn(w)
    except MeasureError as exc:
        print(f"meas.post {argv[0]}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
