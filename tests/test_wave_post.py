"""Tests of the data reader (meas.wave) and the benches' post scripts (meas.post) on synthetic
waveform files: a known answer, a dead tank or clipped output that must print no ratio (design
review R14), and missing or garbled files, which must fail."""
import numpy as np
import pytest

from meas import MeasureError
from meas import post
from meas.wave import read_wrdata

F = 120e6
T = 1 / F
VDD = 1.8


def write(path, cols):
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in data:
            fh.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def top_run(d_of_step, tstep=0.6e-6, tfirst=1.2e-6, amp=0.85, dead=False, vor=0.1, clip=False,
            code=8, rng=0, pts=40):
    """A synthetic top-level run: five coil steps, outputs at 0.6 V +- vos/2 and vor/2."""
    tend = tfirst + 4 * tstep
    t = np.linspace(0, tend, int(tend / T * pts) + 1)
    bounds = [tfirst + k * tstep for k in range(4)]
    steps = np.zeros_like(t)
    for b in bounds:
        steps += np.clip((t - b) / 1e-9, 0, 1)
    k = np.clip(np.floor((t - tfirst) / tstep) + 1, 0, 4).astype(int)
    vos = np.array([d_of_step[i] for i in k]) * vor
    a = 0.0 if dead else amp
    vl = a * np.cos(2 * np.pi * F * t + np.pi)
    lo = VDD * ((t % T) < T / 2)
    vosp = 0.6 + vos / 2
    if clip:
        vosp = np.minimum(vosp + 0.5, 1.2)
    return {
        "time": t, "vos": vos, "vor": np.full_like(t, vor),
        "v(vosp)": vosp, "v(vosn)": 0.6 - vos / 2,
        "v(vorp)": np.full_like(t, 0.6 + vor / 2), "v(vorn)": np.full_like(t, 0.6 - vor / 2),
        "tank": 2 * vl, "v(lsen)": vl, "v(lref)": -vl, "lo": lo,
        "v(xdut.tail)": np.full_like(t, 1.0), "v(vdd)": np.full_like(t, VDD),
        "steps": steps, "pins": np.full_like(t, float(code + 16 * rng)),
    }


def run_post(tmp_path, kind, cols, capsys):
    f = tmp_path / "x.dat"
    write(f, cols)
    rc = post.main([kind, str(f)])
    out = capsys.readouterr().out
    figs = dict(line.split(" = ") for line in out.strip().splitlines() if " = " in line)
    return rc, {k: float(v) for k, v in figs.items()}


def test_lin_known_answer(tmp_path, capsys):
    d = [1.0, 0.5, 0.0, -0.5, -1.0]
    rc, f = run_post(tmp_path, "lin", top_run(d), capsys)
    assert rc == 0
    assert f["ratio_half"] == pytest.approx(0.5, abs=1e-4)
    assert f["inl_pct"] == pytest.approx(0.0, abs=1e-3)
    assert f["gain"] == pytest.approx(1.0, abs=1e-4)
    assert f["d_m100"] == pytest.approx(-1.0, abs=1e-4)


def test_lin_negative_ratio_shows_negative(tmp_path, capsys):
    d = [-1.0, -0.5, 0.0, 0.5, 1.0]  # a wrongly wired reference channel (design review R1)
    rc, f = run_post(tmp_path, "lin", top_run(d), capsys)
    assert rc == 0
    assert f["ratio_half"] == pytest.approx(-0.5, abs=1e-4)
    assert f["gain"] == pytest.approx(-1.0, abs=1e-4)


def test_lin_bow_reads_inl(tmp_path, capsys):
    x = np.array([1.0, 0.5, 0.0, -0.5, -1.0])
    d = list(x + 0.01 * (1 - x**2))
    rc, f = run_post(tmp_path, "lin", top_run(d), capsys)
    assert rc == 0
    assert f["inl_pct"] == pytest.approx(0.5, abs=0.01)


def test_dead_tank_prints_no_ratio(tmp_path, capsys):
    rc, f = run_post(tmp_path, "lin", top_run([1, 0.5, 0, -0.5, -1], dead=True), capsys)
    assert rc == 1
    assert "ratio_half" not in f and "inl_pct" not in f
    assert not any(k.startswith("d_") for k in f)


def test_clipped_output_prints_no_ratio(tmp_path, capsys):
    rc, f = run_post(tmp_path, "lin", top_run([1, 0.5, 0, -0.5, -1], clip=True), capsys)
    assert rc == 1
    assert "ratio_half" not in f


def test_wrong_step_count_fails(tmp_path, capsys):
    cols = top_run([1, 0.5, 0, -0.5, -1])
    cols["steps"] = np.zeros_like(cols["time"])
    rc, f = run_post(tmp_path, "lin", cols, capsys)
    assert rc == 1 and "inl_pct" not in f


def test_missing_file_fails(tmp_path):
    assert post.main(["lin", str(tmp_path / "none.dat")]) == 1


def test_unknown_kind_fails():
    assert post.main(["nosuchbench"]) == 2


def test_garbled_row_fails(tmp_path):
    f = tmp_path / "g.dat"
    f.write_text("time a\n0 1\n1e-9 2\n2e-9 x\n")
    with pytest.raises(MeasureError):
        read_wrdata(str(f))


def test_short_row_fails(tmp_path):
    f = tmp_path / "g.dat"
    f.write_text("time a b\n0 1 2\n1e-9 2\n2e-9 3 4\n")
    with pytest.raises(MeasureError):
        read_wrdata(str(f))


def test_no_header_fails(tmp_path):
    f = tmp_path / "g.dat"
    f.write_text("0 1\n1e-9 2\n2e-9 3\n")
    with pytest.raises(MeasureError):
        read_wrdata(str(f))


def test_missing_column_fails(tmp_path):
    f = tmp_path / "g.dat"
    f.write_text("time a\n0 1\n1e-9 2\n2e-9 3\n")
    with pytest.raises(MeasureError):
        read_wrdata(str(f), required=("a", "b"))


def test_nan_value_fails(tmp_path):
    f = tmp_path / "g.dat"
    f.write_text("time a\n0 1\n1e-9 nan\n2e-9 3\n")
    with pytest.raises(MeasureError):
        read_wrdata(str(f))


def residual_run(d0, d8):
    """Two states: code 0, then code 8, range A, equal coils."""
    cols = top_run([d0] * 5, tstep=0.6e-6, tfirst=1.2e-6)
    t = cols["time"]
    keep = t <= 1.8e-6 + 1e-12
    cols = {k: v[keep] for k, v in cols.items()}
    t = cols["time"]
    code = np.where(t < 1.2e-6, 0.0, 8.0)
    code = np.where((t >= 1.2e-6) & (t < 1.201e-6), 8.0 * (t - 1.2e-6) / 1e-9, code)
    cols["pins"] = code
    cols["steps"] = np.zeros_like(t)
    vos = np.where(t < 1.2e-6, d0, d8) * 0.1
    cols["vos"] = vos
    cols["v(vosp)"] = 0.6 + vos / 2
    cols["v(vosn)"] = 0.6 - vos / 2
    return cols


@pytest.mark.parametrize("d0,d8", [(0.03, -0.08), (-0.08, 0.03)])
def test_residual_picks_larger_magnitude_in_both_orders(tmp_path, capsys, d0, d8):
    rc, f = run_post(tmp_path, "residual", residual_run(d0, d8), capsys)
    assert rc == 0
    assert f["residual_pct"] == pytest.approx(8.0, abs=0.01)
    assert f["residual_c0_signed_pct"] == pytest.approx(100 * d0, abs=0.01)
    assert f["residual_c8_signed_pct"] == pytest.approx(100 * d8, abs=0.01)


def quad_run(cm4_sen, cm4_ref, amp=0.85, pts=160, t1=0.6e-6, tend=1.2e-6):
    """Codes 0 then 15, a correct clock, and a 4 f_exc common mode of its own size on each node."""
    t = np.linspace(0, tend, int(tend / T * pts) + 1)
    w = 2 * np.pi * F
    vl = -amp * np.cos(w * t)
    code = np.where(t < t1, 0.0, 15.0 * np.clip((t - t1) / 1e-9, 0, 1))
    cols = {
        "time": t, "vos": np.full_like(t, 0.01), "vor": np.full_like(t, 0.1),
        "v(vosp)": np.full_like(t, 0.605), "v(vosn)": np.full_like(t, 0.595),
        "v(vorp)": np.full_like(t, 0.65), "v(vorn)": np.full_like(t, 0.55),
        "v(lsen)": vl + cm4_sen * np.sin(4 * w * t), "v(lref)": -vl + cm4_ref * np.sin(4 * w * t),
        "lo": VDD * ((t % T) < T / 2), "v(xdut.tail)": np.full_like(t, 1.0),
        "v(vdd)": np.full_like(t, VDD), "steps": np.zeros_like(t), "pins": code,
        "v(xdut.cp)": np.full_like(t, 0.4), "v(xdut.cn)": np.full_like(t, 0.4),
    }
    cols["tank"] = cols["v(lsen)"] - cols["v(lref)"]
    return cols


@pytest.mark.parametrize("sen,ref", [(0.005, 0.002), (0.002, 0.005)])
def test_quad_common_mode_takes_the_larger_node(tmp_path, capsys, sen, ref):
    rc, figs = run_post(tmp_path, "quad", quad_run(sen, ref), capsys)
    assert rc == 0
    assert figs["cm4_c15_mv"] == pytest.approx(5.0, rel=0.02)
    assert figs["cm2_c15_mv"] < 0.05


@pytest.mark.parametrize("amp", [0.85, 0.95])
def test_lin_pair_headroom_is_tail_above_the_higher_peak(tmp_path, capsys, amp):
    d = {0: 1.0, 1: 0.5, 2: 0.0, 3: -0.5, 4: -1.0}
    rc, figs = run_post(tmp_path, "lin", top_run(d, amp=amp), capsys)
    assert rc == 0
    assert figs["pair_vsd_v"] == pytest.approx(1.0 - amp, abs=0.005)


def test_unsettled_state_prints_no_figure_but_logs_every_state(tmp_path, capsys):
    cols = residual_run(0.03, -0.08)
    t = cols["time"]
    drift = np.where(t >= 1.2e-6, 0.004 * (t - 1.2e-6) / 0.6e-6, 0.0)
    cols["vos"] = cols["vos"] + drift * 0.1
    cols["v(vosp)"] = 0.6 + cols["vos"] / 2
    cols["v(vosn)"] = 0.6 - cols["vos"] / 2
    f = tmp_path / "x.dat"
    write(f, cols)
    rc = post.main(["residual", str(f)])
    cap = capsys.readouterr()
    assert rc == 1
    assert " = " not in cap.out
    assert "state range A, code 0: D 0.03000" in cap.err
    assert "range A, code 8: D -0.07" in cap.err and "halves differ by 0.00" in cap.err
