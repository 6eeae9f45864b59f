"""Tests of the gap-charge post (meas.gap) on synthetic runs with known gaps and currents."""
import numpy as np
import pytest

from meas import MeasureError
from meas import gap

F = 117.3e6
T = 1 / F
VDD = 1.8
EDGE = 40e-12
TSTATE = 60e-9
STEP = 5e-12


def clock(t, falls_at, rises_at):
    """A 0/VDD clock with linear EDGE-long edges that cross gap.GAP_LEVEL at the given times."""
    up = gap.GAP_LEVEL / VDD * EDGE
    down = (1 - gap.GAP_LEVEL / VDD) * EDGE
    pts = []
    for r, f in zip(rises_at, falls_at):
        pts += [(r - up, 0.0), (r - up + EDGE, VDD), (f - down, VDD), (f - down + EDGE, 0.0)]
    tp, vp = zip(*sorted(pts))
    return np.interp(t, tp, vp, left=0.0, right=0.0)


def run(i_s=(2.0e-7, 2.1e-7, 3e-9, 2e-9), i_r=(3.95e-6, 8.1e-6, 8.2e-6, 4e-6), gap_a=(90e-12, 100e-12),
        gap_b=(95e-12, 98e-12), capratio=1.0, ks=1.0134, kr=0.9866, amp=(0.33, 0.68), drop=None):
    """Four states of TSTATE each (code 0 at +FS/2, code 5 at +FS/2, code 5 and code 0 with equal
    coils); gaps and amplitudes per code (0, 5), currents per state."""
    t = np.arange(0, 4 * TSTATE + STEP / 2, STEP)
    state = np.clip(np.floor(t / TSTATE), 0, 3)
    n = int(4 * TSTATE / T) + 2
    k = np.arange(-1, n)
    code5 = ((k * T) >= TSTATE) & ((k * T) < 3 * TSTATE)
    ga = np.where(code5, gap_a[1], gap_a[0])
    gb = np.where(code5, gap_b[1], gap_b[0])
    lo_rise = k * T
    lob_fall = k * T - gb
    lo_fall = k * T + T / 2
    lob_rise = lo_fall + ga
    lo = clock(t, lo_fall, lo_rise)
    lob = clock(t, lob_fall, lob_rise)
    idx = state.astype(int)
    level = np.where((idx == 1) | (idx == 2), amp[1], amp[0])
    half = idx <= 1
    a_s = level * np.where(half, ks, 1.0)
    a_r = level * np.where(half, kr, 1.0)
    ripple = 1e-6 * np.sin(2 * np.pi * 2 * F * t)
    cols = {
        "time": t,
        "is": np.array(i_s)[idx] + ripple,
        "ir": np.array(i_r)[idx] + ripple,
        "lo_v": lo,
        "lob_v": lob,
        "vdd_v": np.full_like(t, VDD),
        # LO rises at the trough of V(LSEN, LREF) in these runs
        "v(lsen)": -a_s * np.cos(2 * np.pi * F * t),
        "v(lref)": a_r * np.cos(2 * np.pi * F * t),
        "v(state)": state,
        "capratio": np.full_like(t, capratio),
    }
    if drop:
        del cols[drop]
    return cols


def write(path, cols):
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    np.savetxt(path, data, fmt="%.10e", header=" ".join(names), comments="")


def figures(tmp_path, cols, capsys):
    f = tmp_path / "gap_charge.dat"
    write(f, cols)
    rc = gap.main([str(f)])
    out = capsys.readouterr().out
    figs = {k: float(v) for k, v in (ln.split(" = ") for ln in out.strip().splitlines() if " = " in ln)}
    return rc, figs


def test_known_run(tmp_path, capsys):
    rc, f = figures(tmp_path, run(), capsys)
    assert rc == 0
    assert f["fs_c0_ua"] == pytest.approx(4.0, rel=1e-3)
    assert f["fs_c5_ua"] == pytest.approx(8.2, rel=1e-3)
    assert f["sensor_c0_pct"] == pytest.approx(0.05, rel=1e-2)
    assert f["sensor_c5_pct"] == pytest.approx(100 * 3e-9 / 8.2e-6, rel=1e-2)
    assert f["capterm_c0_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["clock_nominal_pct"] == pytest.approx(0.05, rel=1e-2)
    d0, d5 = 2.0e-7 / 3.95e-6, 2.1e-7 / 8.1e-6
    assert f["d_half_c0"] == pytest.approx(d0, rel=1e-3)
    assert f["d_half_c5"] == pytest.approx(d5, rel=1e-3)
    assert f["ratio_change_signed_pct"] == pytest.approx(100 * (d5 - d0), rel=1e-3)
    assert f["ratio_change_pct"] == pytest.approx(100 * abs(d5 - d0), rel=1e-3)
    assert f["split_c0"] == pytest.approx(1.0134 / 0.9866, rel=1e-3)
    assert f["amp_c5_v"] == pytest.approx(0.68, rel=1e-3)
    deg = 360 / T
    assert f["gap_a_c0_deg"] == pytest.approx(90e-12 * deg, abs=0.02)
    assert f["gap_b_c0_deg"] == pytest.approx(95e-12 * deg, abs=0.02)
    assert f["gap_diff_c5_deg"] == pytest.approx(-2e-12 * deg, abs=0.02)
    assert f["phase_c0_deg"] == pytest.approx(0.0, abs=0.3)
    assert f["f_exc_mhz_c0"] == pytest.approx(117.3, rel=1e-3)


def test_gaps_swapped_and_sign(tmp_path, capsys):
    _, f = figures(tmp_path, run(gap_a=(100e-12, 100e-12), gap_b=(80e-12, 80e-12),
                                 i_s=(2.0e-7, 2.1e-7, -3e-9, -2e-9)), capsys)
    assert f["gap_diff_c0_deg"] == pytest.approx(-20e-12 * 360 / T, abs=0.02)
    assert f["gap_a_c0_deg"] > f["gap_b_c0_deg"]
    assert f["sensor_c0_pct"] == pytest.approx(-0.05, rel=1e-2)
    assert f["clock_nominal_pct"] == pytest.approx(0.05, rel=1e-2)


def test_csoc_cin_term_taken_out(tmp_path, capsys):
    # Csoc 0.1% small: with Cin's current 20 x I_r the sensor reads +2% FS at equal coils, all of
    # it the capacitors' term, and the step to +FS/2 gives Cin's current back.
    i_r = 4e-6
    i_cin = 20 * i_r
    ratio = 0.999
    ks, kr = 1.0134, 0.9866
    eq = i_cin * (1 - ratio)
    half = i_cin * ks - ratio * i_cin * kr
    _, f = figures(tmp_path, run(i_s=(half, half, eq, eq), i_r=(i_r, i_r, i_r, i_r),
                                 capratio=ratio, ks=ks, kr=kr), capsys)
    assert f["sensor_c0_pct"] == pytest.approx(2.0, rel=1e-3)
    assert f["capterm_c0_pct"] == pytest.approx(2.0, rel=1e-3)
    assert f["clock_c0_pct"] == pytest.approx(0.0, abs=1e-3)


def test_no_split_fails(tmp_path, capsys):
    rc, f = figures(tmp_path, run(ks=1.0, kr=1.0), capsys)
    assert rc == 1 and "clock_c0_pct" not in f


@pytest.mark.parametrize("column", ["is", "lob_v", "v(state)", "capratio"])
def test_missing_column_fails(tmp_path, capsys, column):
    rc, f = figures(tmp_path, run(drop=column), capsys)
    assert rc == 1 and f == {}


def test_garbled_file_fails(tmp_path, capsys):
    p = tmp_path / "gap_charge.dat"
    write(p, run())
    text = p.read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    p.write_text("\n".join(text))
    assert gap.main([str(p)]) == 1
    assert gap.main([str(tmp_path / "none.dat")]) == 1


def test_dead_stand_in_fails(tmp_path, capsys):
    rc, f = figures(tmp_path, run(amp=(0.05, 0.68)), capsys)
    assert rc == 1 and f == {}


def test_unsettled_current_fails(tmp_path, capsys):
    cols = run()
    t = cols["time"]
    cols["is"] = cols["is"] + 5e-9 * (t / 1e-9) * (t < TSTATE)
    rc, f = figures(tmp_path, cols, capsys)
    assert rc == 1 and f == {}


def test_missing_state_fails(tmp_path, capsys):
    cols = run()
    cols["v(state)"] = np.minimum(cols["v(state)"], 2)
    rc, f = figures(tmp_path, cols, capsys)
    assert rc == 1 and f == {}
