"""Tests of the comparator's gap and duty measurement (meas.comp_gap) and of the slow node pairs'
balance read from an extracted netlist (meas.balance), on synthetic inputs with known answers."""
import numpy as np
import pytest

from meas import MeasureError
from meas import balance, comp_gap as gap

F = 126e6
T = 1 / F
VDD = 1.8


def clocks(gap_a, gap_b, cycles=12, edge=60e-12, pts=4000):
    """LO and LOB as trapezoids: LO falls at k T, LOB rises gap_a later, LOB falls at k T + T/2
    + gap_a, LO rises gap_b later; every edge a linear ramp of edge seconds (10% to 90% at 0.8
    edge)."""
    t = np.linspace(0, cycles * T, cycles * pts + 1)
    lo_fall = np.arange(cycles) * T
    lob_rise = lo_fall + gap_a
    lob_fall = lo_fall + T / 2 + gap_a
    lo_rise = lob_fall + gap_b

    def line(rises, falls, high_first):
        events = sorted([(r, 1) for r in rises] + [(f, -1) for f in falls])
        y = np.full_like(t, VDD if high_first else 0.0)
        for when, sign in events:
            ramp = np.clip((t - when) / edge + 0.5, 0, 1)
            y = np.where(t >= when - edge / 2, VDD * ramp if sign > 0 else VDD * (1 - ramp), y)
        return y

    return t, line(lo_rise, lo_fall, True), line(lob_rise, lob_fall, False)


def test_gaps_known():
    deg = T / 360
    t, lo, lob = clocks(2.0 * deg, 3.0 * deg)
    gap_a, gap_b, period = gap.clock_gaps(t, lo, lob, 0.9)
    assert period == pytest.approx(T, rel=1e-6)
    assert np.mean(gap_a) / deg == pytest.approx(2.0, abs=0.01)
    assert np.mean(gap_b) / deg == pytest.approx(3.0, abs=0.01)


def test_figures_difference_and_duty():
    deg = T / 360
    t, lo, lob = clocks(2.0 * deg, 3.0 * deg)
    w = {"time": t, "v(lo)": lo, "v(lob)": lob, "v(vdd)": np.full_like(t, VDD)}
    out = gap.figures(w)
    assert out["gap_diff_mid_deg"] == pytest.approx(1.0, abs=0.02)
    assert out["gap_diff_deg"] == pytest.approx(1.0, abs=0.02)
    # LO is high from its rise to the next LO fall: half a period less both gaps
    assert out["duty_lo_pct"] == pytest.approx(100 * (180 - 2.0 - 3.0) / 360, abs=0.05)
    assert out["duty_diff_pct"] == pytest.approx(out["duty_lo_pct"] - out["duty_lob_pct"])


def test_overlap_fails():
    deg = T / 360
    t, lo, lob = clocks(-2.0 * deg, 3.0 * deg)
    with pytest.raises(MeasureError):
        gap.clock_gaps(t, lo, lob, 0.9)


def test_dead_line_fails():
    t = np.linspace(0, 10 * T, 10001)
    with pytest.raises(MeasureError):
        gap.clock_gaps(t, np.zeros_like(t), np.zeros_like(t), 0.9)


NETLIST = """* extracted
.subckt comp VDD VSS LO LOB
X0 outm pip sn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=1.0 as=0.5 pd=4 ps=2
X1 outp pin sn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=1.0 as=0.5
+ pd=4 ps=2
X2 outm pip sp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=2.0 as=1.0 pd=6 ps=3
X3 outp pin sp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=1.0 as=1.0 pd=6 ps=3
X4 lim outm sky130_fd_pr__cap_mim_m3_1 w=3 l=3
C0 outm VSS 2f
C1 outp VSS 1.5f
C2 outm outp 0.5f
C3 lim VSS 1e-15
C4 lip VSS 1e-15
.ends comp
"""


def test_balance_counts_wiring_and_junctions():
    rows = balance.balance(NETLIST, pairs=(("outm", "outp"), ("lim", "lip")))
    (a, b, ca, cb), (_, _, cl, cr) = rows
    # wiring: outm 2.0 + 0.5, outp 1.5 + 0.5; junctions: the pMOS drain areas differ by 1 um2
    assert ca - cb == pytest.approx(0.5 + balance.JUNCTION["p"][0] * 1.0, abs=1e-9)
    assert cl == pytest.approx(1.0) and cr == pytest.approx(1.0)


def test_balance_missing_net_fails():
    with pytest.raises(MeasureError):
        balance.balance(NETLIST, pairs=(("lp", "lm"),))
    with pytest.raises(MeasureError):
        balance.balance(NETLIST, cell="other")
