"""Post script of the gap-charge bench: `python3 -m meas.gap [DATAFILE]`.

The deck writes, with `set wr_singlescale` and `set wr_vecnames`: is and ir (each channel's
current into the TIA's P input less that into its N input), lo_v and lob_v (the mixer gates),
vdd_v, v(lsen), v(lref), v(state) (0 to 3: code 0 at +FS/2, code 5 at +FS/2, code 5 with equal
coils, code 0 with equal coils) and capratio (Csoc/Cin of the run's sample). Full scale at a code
is the reference channel's current with equal coils, since D = I_s / I_r.
"""
import os
import sys

import numpy as np

from . import MeasureError
from . import core
from .wave import read_wrdata

COLUMNS = ("is", "ir", "lo_v", "lob_v", "vdd_v", "v(lsen)", "v(lref)", "v(state)", "capratio")
STATES = (0, 1, 2, 3)
# (code, coils) of each state
HALF_C0, HALF_C5, EQUAL_C5, EQUAL_C0 = STATES

# The mixer switches (source at the TIAs' 0.6 V) conduct above ~1.1 V of gate, so a gap is read
# there and not at mid-supply.
GAP_LEVEL = 1.1
# Whole cycles at the end of each state, and the largest change of a channel's share between the
# window's halves: 0.05% of full scale, the settling of D in the architecture's definitions.
WINDOW = 40e-9
EDGE_GUARD = 1e-9
SETTLE_TOL = 5e-4
TANK_MIN = 0.2


def emit(name, value):
    print(f"{name} = {value:.6g}")


def states(w):
    segs = core.segments(w["time"], w["v(state)"])
    levels = [int(round(s[2])) for s in segs]
    if levels != list(STATES) or any(abs(s[2] - round(s[2])) > 0.1 for s in segs):
        raise MeasureError(f"expected states {list(STATES)}, found {[round(s[2], 2) for s in segs]}")
    return [(s[0], s[1]) for s in segs]


def window(w, t0, t1):
    """Whole LO cycles at the end of a state: (first rise, last rise, rises in between)."""
    t = w["time"]
    vdd = float(np.median(w["vdd_v"]))
    rises = core.crossings(t, w["lo_v"], 0.5 * vdd, "rise")
    ta, tb = core.cycle_window(rises, t0, t1 - EDGE_GUARD, WINDOW)
    for node in ("v(lsen)", "v(lref)"):
        if core.amplitude(t, w[node], ta, tb) < TANK_MIN:
            raise MeasureError(f"{node}: stand-in amplitude below {TANK_MIN} V")
    return ta, tb, rises[(rises >= ta) & (rises <= tb)]


def currents(w, edges):
    """Mean is and ir over the cycles, and the change of is/ir between the two halves."""
    t = w["time"]
    if len(edges) < 5:
        raise MeasureError("fewer than four whole cycles in the window")
    mid = edges[len(edges) // 2]
    i_s = core.mean_over(t, w["is"], edges[0], edges[-1])
    i_r = core.mean_over(t, w["ir"], edges[0], edges[-1])
    if abs(i_r) < 1e-9:
        raise MeasureError("reference current below 1 nA: no full scale")
    halves = [core.mean_over(t, w["is"], a, b) / core.mean_over(t, w["ir"], a, b)
              for a, b in ((edges[0], mid), (mid, edges[-1]))]
    change = halves[1] - halves[0]
    if abs(change) > SETTLE_TOL:
        raise MeasureError(f"channel share not settled: halves differ by {change:.3g}")
    return i_s, i_r


def gaps(w, ta, tb, period):
    """Mean gap A (LO falls to LOB rises) and gap B (LOB falls to LO rises), in degrees."""
    t = w["time"]
    out = []
    for opening, closing in (("lo_v", "lob_v"), ("lob_v", "lo_v")):
        falls = core.crossings(t, w[opening], GAP_LEVEL, "fall")
        rises = core.crossings(t, w[closing], GAP_LEVEL, "rise")
        falls = falls[(falls >= ta) & (falls <= tb - period / 2)]
        if len(falls) < 3:
            raise MeasureError(f"{opening}: fewer than three falling edges in the window")
        g = []
        for f in falls:
            nxt = rises[rises > f]
            if len(nxt) == 0 or nxt[0] - f > period / 4:
                raise MeasureError(f"{closing} does not rise within a quarter cycle of {opening} falling")
            g.append(nxt[0] - f)
        out.append(360.0 * float(np.mean(g)) / period)
    return out[0], out[1]


def post(w):
    t = w["time"]
    vdd = float(np.median(w["vdd_v"]))
    ratio = float(np.median(w["capratio"]))
    if not 0.5 < ratio < 1.5:
        raise MeasureError(f"Csoc/Cin {ratio:.4g} out of range")
    cur, amp = [], []
    for k, (t0, t1) in enumerate(states(w)):
        ta, tb, edges = window(w, t0, t1)
        cur.append(currents(w, edges))
        amp.append(tuple(core.harmonic(t, w[n], edges, 1) for n in ("v(lsen)", "v(lref)")))
        if k in (EQUAL_C0, EQUAL_C5):
            code = 0 if k == EQUAL_C0 else 5
            period = (tb - ta) / (len(edges) - 1)
            gap_a, gap_b = gaps(w, ta, tb, period)
            emit(f"gap_a_c{code}_deg", gap_a)
            emit(f"gap_b_c{code}_deg", gap_b)
            emit(f"gap_diff_c{code}_deg", gap_b - gap_a)
            emit(f"duty_lo_c{code}_pct", core.duty(t, w["lo_v"], vdd, ta, tb))
            emit(f"duty_lob_c{code}_pct", core.duty(t, w["lob_v"], vdd, ta, tb))
            rise, _, _ = core.phase_errors(t, w["lo_v"], w["v(lsen)"] - w["v(lref)"], vdd, ta, tb)
            emit(f"phase_c{code}_deg", float(np.mean(rise)))
            emit(f"f_exc_mhz_c{code}", 1e-6 / period)
            emit(f"amp_c{code}_v", 0.5 * sum(amp[-1]))

    # Sensor channel with equal coils: the clock term and Csoc/Cin's own term. Cin's demodulated
    # current at the equal-coil amplitude follows from the step to +FS/2, where only the split of
    # the node amplitudes changes.
    clock = {}
    for code, eq, half in ((0, EQUAL_C0, HALF_C0), (5, EQUAL_C5, HALF_C5)):
        i_s, i_r = cur[eq]
        a_eq = 0.5 * sum(amp[eq])
        step = ((amp[half][0] - amp[eq][0]) - ratio * (amp[half][1] - amp[eq][1])) / a_eq
        if abs(step) < 1e-3:
            raise MeasureError(f"code {code}: the split at +FS/2 moved the nodes by {step:.3g} only")
        i_cin = (cur[half][0] - i_s) / step
        cap = 100.0 * (1.0 - ratio) * i_cin / i_r
        clock[code] = 100.0 * i_s / i_r - cap
        emit(f"split_c{code}", amp[half][0] / amp[half][1])
        emit(f"fs_c{code}_ua", 1e6 * i_r)
        emit(f"sensor_c{code}_pct", 100.0 * i_s / i_r)
        emit(f"capterm_c{code}_pct", cap)
        emit(f"clock_c{code}_pct", clock[code])
    emit("clock_nominal_pct", abs(clock[0]))

    # Both channels: D at +FS/2, code 0 against code 5
    d0 = cur[HALF_C0][0] / cur[HALF_C0][1]
    d5 = cur[HALF_C5][0] / cur[HALF_C5][1]
    emit("d_half_c0", d0)
    emit("d_half_c5", d5)
    emit("ratio_change_signed_pct", 100.0 * (d5 - d0))
    emit("ratio_change_pct", 100.0 * abs(d5 - d0))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "gap_charge.dat")
    try:
        post(read_wrdata(path, COLUMNS))
    except MeasureError as exc:
        print(f"meas.gap: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
