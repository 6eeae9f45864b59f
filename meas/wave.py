"""Read ngspice wrdata files written with `set wr_singlescale` and `set wr_vecnames`."""
import math
import os

import numpy as np

from . import MeasureError


def read_wrdata(path, required=()):
    """Return {name: array} from a wrdata file; 'time' is the first column.

    Fails (MeasureError) on a missing or empty file, a missing header, a row of another length,
    a value that is not a finite number, time that runs backwards, or a required name that is
    absent.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    with open(path) as fh:
        lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: header does not start with 'time'")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise MeasureError(f"{path}:{k}: {len(parts)} fields, header has {len(names)}")
        try:
            vals = [float(p) for p in parts]
        except ValueError as exc:
            raise MeasureError(f"{path}:{k}: not a number ({exc})") from None
        if not all(math.isfinite(v) for v in vals):
            raise MeasureError(f"{path}:{k}: value not finite")
        rows.append(vals)
    data = np.array(rows)
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    out = {name: data[:, i] for i, name in enumerate(names)}
    missing = [r for r in required if r not in out]
    if missing:
        raise MeasureError(f"{path}: missing columns {missing}")
    return out
