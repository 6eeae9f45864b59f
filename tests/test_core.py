"""Tests of the measurement code (meas.core): signals with a known answer, tight enough to catch a
factor of 2, a swapped edge or sign; unequal values in both orders where a worst is picked; and
missing or garbled input, which must fail."""
import numpy as np
import pytest

from meas import MeasureError
from meas import core

F = 120e6
T = 1 / F


def tvec(n_cycles=40, pts=200):
    return np.linspace(0, n_cycles * T, n_cycles * pts + 1)


def square(t, delay, duty=0.5, vdd=1.8, edge=100e-12):
    """A clock with linear edges of `edge` s: rises at k T + delay, falls duty x T later."""
    ph = (t - delay) % T
    up = np.clip((ph + edge / 2) / edge, 0, 1)
    down = np.clip((duty * T - ph + edge / 2) / edge, 0, 1)
    wrap = np.clip((ph - T + edge / 2) / edge, 0, 1)
    return vdd * np.maximum(np.minimum(up, down), wrap)


def tank(t, amp=1.0):
    # V(LSEN,LREF) = -cos(w t): troughs at t = k T, peaks at (k + 1/2) T
    return -amp * np.cos(2 * np.pi * F * t)


# ---------------------------------------------------------------- crossings, mean, segments
def test_crossings_rise_and_fall():
    t = tvec(4)
    y = np.sin(2 * np.pi * F * t)
    up = core.crossings(t, y, 0.0, "rise")
    dn = core.crossings(t, y, 0.0, "fall")
    assert np.allclose(up, np.arange(1, 4) * T, atol=T / 1000)
    assert np.allclose(dn, (np.arange(0, 4) + 0.5) * T, atol=T / 1000)


def test_crossings_bad_direction_fails():
    t = tvec(2)
    with pytest.raises(MeasureError):
        core.crossings(t, np.sin(t), 0.0, "up")


def test_mean_over_known_value():
    t = np.linspace(0, 1, 1001)
    assert core.mean_over(t, 2 * t, 0.0, 1.0) == pytest.approx(1.0)
    assert core.mean_over(t, 2 * t, 0.25, 0.75) == pytest.approx(1.0)
    # a factor of 2 would show
    assert core.mean_over(t, 4 * t, 0.0, 1.0) == pytest.approx(2.0)


def test_mean_over_window_outside_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        core.mean_over(t, t, 0.5, 1.5)


def test_segments_find_steps():
    t = np.linspace(0, 100e-9, 10001)
    s = np.interp(t, [0, 30e-9, 31e-9, 60e-9, 61e-9, 100e-9], [0, 0, 1, 1, 3, 3])
    segs = core.segments(t, s)
    assert [round(x[2]) for x in segs] == [0, 1, 3]
    assert segs[0][1] == pytest.approx(30.5e-9, abs=0.02e-9)
    assert segs[1][1] == pytest.approx(60.5e-9, abs=0.02e-9)


def test_nan_input_fails():
    t = np.linspace(0, 1, 11)
    y = t.copy()
    y[3] = np.nan
    with pytest.raises(MeasureError):
        core.mean_over(t, y, 0.1, 0.9)


def test_time_backwards_fails():
    t = np.array([0.0, 1.0, 0.5, 2.0])
    with pytest.raises(MeasureError):
        core.mean_over(t, t, 0.0, 1.0)


# ---------------------------------------------------------------- ratio and settling
def test_ratio_sign_and_value():
    t = np.linspace(0, 1e-6, 1001)
    vor = np.full_like(t, 0.1)
    assert core.ratio(t, 0.05 * np.ones_like(t), vor, 0, 1e-6) == pytest.approx(0.5)
    # a negative ratio must show as negative
    assert core.ratio(t, -0.05 * np.ones_like(t), vor, 0, 1e-6) == pytest.approx(-0.5)


def test_ratio_ignores_a_dead_reference_outside_the_window():
    t = np.linspace(0, 1e-6, 1001)
    vor = np.where(t < 0.2e-6, 0.0, 0.1)  # the reference output starts at zero
    assert core.ratio(t, 0.05 * np.ones_like(t), vor, 0.5e-6, 1e-6) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        core.ratio(t, 0.05 * np.ones_like(t), vor, 0.1e-6, 1e-6)


def test_ratio_dead_reference_fails():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        core.ratio(t, np.full_like(t, 0.05), np.zeros_like(t), 0, 1e-6)


def test_settled_ratio_rejects_drift():
    t = np.linspace(0, 200e-9, 20001)
    edges = np.arange(0, 200e-9, T)
    vor = np.full_like(t, 0.1)
    vos = 0.05 + 0.01 * t / 200e-9  # D drifts by 0.1 over the window
    with pytest.raises(MeasureError):
        core.settled_ratio(t, vos, vor, edges, 0, 200e-9, 0.0005)
    d, ch = core.settled_ratio(t, np.full_like(t, 0.05), vor, edges, 0, 200e-9, 0.0005)
    assert d == pytest.approx(0.5)
    assert abs(ch) < 1e-9


def test_cycle_window_spans_whole_cycles():
    edges = np.arange(0, 100) * T
    a, b = core.cycle_window(edges, 10 * T, 60.5 * T, 150e-9)
    assert b == pytest.approx(60 * T)
    assert b - a >= 150e-9
    assert (b - a) / T == pytest.approx(round((b - a) / T))


def test_cycle_window_too_short_fails():
    edges = np.arange(0, 5) * T
    with pytest.raises(MeasureError):
        core.cycle_window(edges, 0, 5 * T, 150e-9)


# ---------------------------------------------------------------- INL
def test_inl_of_a_straight_line_is_zero():
    x = np.array([-1, -0.5, 0, 0.5, 1])
    inl, slope, icpt = core.inl(x, 0.02 + 1.04 * x)
    assert inl == pytest.approx(0.0, abs=1e-9)
    assert slope == pytest.approx(1.04)
    assert icpt == pytest.approx(0.02)


def test_inl_known_bow():
    # a bow of +0.01 at the centre: least-squares residuals of a parabola through 5 points
    x = np.array([-1, -0.5, 0, 0.5, 1])
    d = x + 0.01 * (1 - x**2)
    inl, slope, _ = core.inl(x, d)
    # residuals: fit removes the mean of 0.01(1-x^2) (=0.005); max |res| = 0.005 at x = 0 and +-1
    assert slope == pytest.approx(1.0)
    assert inl == pytest.approx(0.5, rel=1e-6)
    # twice the bow reads twice the INL
    inl2, _, _ = core.inl(x, x + 0.02 * (1 - x**2))
    assert inl2 == pytest.approx(1.0, rel=1e-6)


def test_inl_in_units_of_slope():
    x = np.array([-1, -0.5, 0, 0.5, 1])
    d = 0.5 * (x + 0.01 * (1 - x**2))  # same bow, half the gain
    inl, slope, _ = core.inl(x, d)
    assert slope == pytest.approx(0.5)
    assert inl == pytest.approx(0.5, rel=1e-6)


def test_inl_needs_three_points():
    with pytest.raises(MeasureError):
        core.inl([0, 1], [0, 1])


# ---------------------------------------------------------------- phase error
def test_phase_error_correct_clock_reads_its_delay():
    t = tvec(30)
    delay = T * 20 / 360  # 20 degrees late
    lo = square(t, delay)
    er, ef, period = core.phase_errors(t, lo, tank(t), 1.8, 2 * T, 28 * T)
    assert period == pytest.approx(T, rel=1e-3)
    assert np.allclose(er, 20, atol=0.05)
    assert np.allclose(ef, 20, atol=0.05)


def test_phase_error_swapped_clock_reads_180():
    t = tvec(30)
    lo = square(t, T / 2)  # LOB wired as LO: rises at the peak
    er, ef, _ = core.phase_errors(t, lo, tank(t), 1.8, 2 * T, 28 * T)
    assert np.allclose(np.abs(er), 180, atol=0.05)
    assert np.allclose(np.abs(ef), 180, atol=0.05)


def test_phase_error_early_clock_is_negative():
    t = tvec(30)
    delay = -T * 10 / 360
    lo = square(t, delay)
    er, ef, _ = core.phase_errors(t, lo, tank(t), 1.8, 2 * T, 28 * T)
    assert np.allclose(er, -10, atol=0.05)


def test_phase_error_worst_edge_both_orders():
    t = tvec(30)
    # rising edges 10 deg late, falling edges 30 deg late (duty 55.6%)
    d_r = T * 10 / 360
    d_f = T * 30 / 360
    lo = square(t, d_r, duty=0.5 + (d_f - d_r) / T)
    er, ef, _ = core.phase_errors(t, lo, tank(t), 1.8, 2 * T, 28 * T)
    assert max(abs(core.worst(er)), abs(core.worst(ef))) == pytest.approx(30, abs=0.5)
    # and the other way round
    lo2 = square(t, d_f, duty=0.5 + (d_r - d_f) / T)
    er2, ef2, _ = core.phase_errors(t, lo2, tank(t), 1.8, 2 * T, 28 * T)
    assert max(abs(core.worst(er2)), abs(core.worst(ef2))) == pytest.approx(30, abs=0.5)


def test_worst_keeps_sign_and_picks_magnitude_in_both_orders():
    assert core.worst([1.0, -3.0, 2.0]) == -3.0
    assert core.worst([-3.0, 1.0, 2.0]) == -3.0
    assert core.worst([2.0, 1.0, 3.0]) == 3.0
    assert core.worst([3.0, 2.0, 1.0]) == 3.0


def test_phase_error_dead_tank_fails():
    t = tvec(30)
    lo = square(t, 0.0)
    with pytest.raises(MeasureError):
        core.phase_errors(t, lo, np.zeros_like(t), 1.8, 2 * T, 28 * T)


def test_phase_error_stopped_clock_fails():
    t = tvec(30)
    with pytest.raises(MeasureError):
        core.phase_errors(t, np.zeros_like(t), tank(t), 1.8, 2 * T, 28 * T)


def test_duty_cycle():
    t = tvec(30)
    lo = square(t, 0.0, duty=0.52)
    assert core.duty(t, lo, 1.8, 2 * T, 28 * T) == pytest.approx(52.0, abs=0.2)


# ---------------------------------------------------------------- start-up
def test_startup_time_known_growth():
    t = np.linspace(0, 3e-6, 300001)
    t_en = 0.1e-6
    tau = 0.2e-6
    env = np.where(t < t_en, 0.0, 1 - np.exp(-(t - t_en) / tau))
    v = env * np.sin(2 * np.pi * F * t)
    t90, final = core.startup_time(t, v, t_en, 300e-9)
    # 90% of the final value at tau ln 10 after EN
    assert t90 == pytest.approx(tau * np.log(10), rel=0.02)
    assert final == pytest.approx(1.0, rel=0.01)


def test_startup_dead_tank_prints_nothing():
    t = np.linspace(0, 3e-6, 30001)
    with pytest.raises(MeasureError):
        core.startup_time(t, np.zeros_like(t), 0.1e-6, 300e-9)


def test_startup_not_steady_fails():
    t = np.linspace(0, 3e-6, 300001)
    env = t / 3e-6  # still growing at the end
    with pytest.raises(MeasureError):
        core.startup_time(t, env * np.sin(2 * np.pi * F * t), 0.0, 300e-9)


# ---------------------------------------------------------------- harmonic
def _edges(t, y):
    return core.crossings(t, y, 0.0, "rise")


def test_harmonic_reads_known_lines():
    t = tvec(20, 400)
    base = np.sin(2 * np.pi * F * t)
    y = 0.9 * base + 0.006 * np.cos(4 * np.pi * F * t + 0.3) + 0.004 * np.sin(8 * np.pi * F * t)
    e = _edges(t, base)
    assert core.harmonic(t, y, e, 1) == pytest.approx(0.9, rel=1e-3)
    assert core.harmonic(t, y, e, 2) == pytest.approx(0.006, rel=1e-2)
    assert core.harmonic(t, y, e, 4) == pytest.approx(0.004, rel=1e-2)
    assert core.harmonic(t, y, e, 3) < 1e-5


def test_harmonic_sees_a_factor_of_two():
    t = tvec(20, 400)
    base = np.sin(2 * np.pi * F * t)
    e = _edges(t, base)
    one = core.harmonic(t, 0.003 * np.sin(8 * np.pi * F * t), e, 4)
    two = core.harmonic(t, 0.006 * np.sin(8 * np.pi * F * t), e, 4)
    assert two / one == pytest.approx(2.0, rel=1e-3)


def test_harmonic_rejects_bad_input():
    t = tvec(20, 400)
    base = np.sin(2 * np.pi * F * t)
    e = _edges(t, base)
    with pytest.raises(MeasureError):
        core.harmonic(t, base, e[:2], 4)
    with pytest.raises(MeasureError):
        core.harmonic(t, base, e, 0)
    bad = base.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        core.harmonic(t, bad, e, 4)
    with pytest.raises(MeasureError):
        core.harmonic(t, base, np.array([0.0, T, 3 * T]), 4)
