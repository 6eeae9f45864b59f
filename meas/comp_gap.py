"""Clock gaps and duties of the comparator's gap bench: `python3 -m meas.comp_gap [FOLDER]`.

Reads gap_033.dat and gap_068.dat (time, v(lo), v(lob), v(vdd)) from FOLDER, else $SIGNOFF_DIR,
and prints for each amplitude the two break-before-make gaps in degrees, their difference B - A,
and the LO and LOB duties in %. Gap A runs from LO falling to LOB rising, gap B from LOB falling
to LO rising, both read at one gate level.
"""
import os
import sys

import numpy as np

from . import MeasureError
from .core import crossings
from .wave import read_wrdata

# The switches' sources sit at the TIAs' 0.6 V, so a switch conducts above ~1.1 V of gate.
CONDUCTION_LEVEL = 1.1
CASES = ("033", "068")
COLUMNS = ("v(lo)", "v(lob)", "v(vdd)")


def _following(starts, ends):
    """For each start, the first end after it; starts with no end after them are dropped."""
    idx = np.searchsorted(ends, starts, side="right")
    keep = idx < len(ends)
    return starts[keep], ends[idx[keep]]


def clock_gaps(t, lo, lob, level):
    """Per-cycle gaps at a gate level: (gap_a, gap_b, period), times in seconds.

    Both lines must make at least three whole cycles, and no gap may be negative (the lines
    overlap at that level) or reach half a period.
    """
    lo_rise = crossings(t, lo, level, "rise")
    lo_fall = crossings(t, lo, level, "fall")
    lob_rise = crossings(t, lob, level, "rise")
    lob_fall = crossings(t, lob, level, "fall")
    if min(len(lo_rise), len(lo_fall), len(lob_rise), len(lob_fall)) < 4:
        raise MeasureError(f"fewer than four edges of a kind at {level:.3g} V")
    period = float(np.mean(np.diff(lo_rise)))
    a0, a1 = _following(lo_fall, lob_rise)
    b0, b1 = _following(lob_fall, lo_rise)
    gap_a, gap_b = a1 - a0, b1 - b0
    for gap in (gap_a, gap_b):
        if len(gap) < 3:
            raise MeasureError("fewer than three gaps")
        if np.any(gap >= period / 2):
            raise MeasureError(f"a line stays low for half a period at {level:.3g} V")
    return gap_a, gap_b, period


def duty(t, x, level):
    """Share of whole cycles (rise to rise) that x spends above level, in %."""
    rises = crossings(t, x, level, "rise")
    falls = crossings(t, x, level, "fall")
    if len(rises) < 3:
        raise MeasureError("fewer than three cycles for the duty")
    starts, ends = _following(rises[:-1], falls)
    if len(starts) != len(rises) - 1 or np.any(ends >= rises[1:]):
        raise MeasureError("a cycle without its falling edge")
    return float(100.0 * np.sum(ends - starts) / (rises[-1] - rises[0]))


def figures(w):
    """Figures of one amplitude from a wrdata dictionary: {name: value}."""
    t, lo, lob = w["time"], w["v(lo)"], w["v(lob)"]
    vdd = float(np.mean(w["v(vdd)"]))
    out = {}
    for tag, level in (("", CONDUCTION_LEVEL), ("_mid", 0.5 * vdd)):
        gap_a, gap_b, period = clock_gaps(t, lo, lob, level)
        deg = 360.0 / period
        out[f"gap_a{tag}_deg"] = float(np.mean(gap_a)) * deg
        out[f"gap_b{tag}_deg"] = float(np.mean(gap_b)) * deg
        out[f"gap_diff{tag}_deg"] = out[f"gap_b{tag}_deg"] - out[f"gap_a{tag}_deg"]
    out["duty_lo_pct"] = duty(t, lo, 0.5 * vdd)
    out["duty_lob_pct"] = duty(t, lob, 0.5 * vdd)
    out["duty_diff_pct"] = out["duty_lo_pct"] - out["duty_lob_pct"]
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    worst = {}
    try:
        for case in CASES:
            w = read_wrdata(os.path.join(folder, f"gap_{case}.dat"), COLUMNS)
            for name, value in figures(w).items():
                print(f"{name.replace('_deg', '_' + case + '_deg').replace('_pct', '_' + case + '_pct')} = {value:.6g}")
                if name.startswith(("gap_diff", "duty_diff")):
                    if abs(value) > abs(worst.get(name, 0.0)):
                        worst[name] = value
                    worst.setdefault(name, value)
    except MeasureError as exc:
        print(f"meas.comp_gap: {exc}", file=sys.stderr)
        return 1
    for name, value in worst.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
