import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import records as rec  # noqa: E402

F = 2e3
P = 1 / F


def uneven_time(periods, pts):
    rng = np.random.default_rng(1)
    t = np.sort(rng.uniform(0, periods * P, periods * pts))
    return np.concatenate(([0.0], t, [periods * P]))


# TONE

def test_tone_known_answer_on_uneven_samples():
    t = uneven_time(5, 200)
    y = 0.1 + 0.007 * np.sin(2 * np.pi * F * t + 0.3) + 0.002 * np.sin(2 * np.pi * 3 * F * t)
    mean, amp = rec.tone(t, y, F, 3 * P, 5 * P)
    assert mean == pytest.approx(0.1, rel=1e-3)
    assert amp == pytest.approx(0.007, rel=1e-2)


def test_tone_at_another_frequency_is_not_taken():
    t = uneven_time(5, 200)
    y = 1.0 + 0.05 * np.sin(2 * np.pi * 2 * F * t)
    _, amp = rec.tone(t, y, F, 3 * P, 5 * P)
    assert amp < 1e-3


def test_tone_needs_whole_periods_and_samples():
    t = uneven_time(5, 200)
    y = np.ones_like(t)
    with pytest.raises(rec.RecordError):
        rec.tone(t, y, F, 3 * P, 4.5 * P)
    with pytest.raises(rec.RecordError):
        rec.tone(t[::50], y[::50], F, 3 * P, 5 * P)
    with pytest.raises(rec.RecordError):
        rec.tone(t, y[:-1], F, 3 * P, 5 * P)


def test_suppression_known_answer():
    # 7% in the reference output, 0.07% in D: 40 dB
    assert rec.suppression_db(0.1, 0.007, 0.5, 0.00035) == pytest.approx(40.0)
    assert rec.suppression_db(-0.1, 0.007, -0.5, 0.0035) == pytest.approx(20.0)
    assert rec.suppression_db(0.1, 0.007, 0.5, 0.0007) < rec.suppression_db(0.1, 0.007, 0.5, 0.00035)


def test_suppression_without_a_tone_fails():
    with pytest.raises(rec.RecordError):
        rec.suppression_db(0.1, 0.0, 0.5, 0.001)
    with pytest.raises(rec.RecordError):
        rec.suppression_db(0.1, 0.007, 0.0, 0.001)


# ERRORS

@pytest.mark.parametrize("model, ref, want", [
    ([0.5, 0.30], [0.49, 0.32], (-2.0, 1)),
    ([0.30, 0.5], [0.32, 0.49], (-2.0, 0)),
    ([0.51, 0.0], [0.49, 0.001], (2.0, 0)),
])
def test_max_error_takes_the_largest_in_either_order(model, ref, want):
    err, k = rec.max_error(model, ref)
    assert err == pytest.approx(want[0]) and k == want[1]


def test_max_error_needs_matched_points():
    with pytest.raises(rec.RecordError):
        rec.max_error([0.1, 0.2], [0.1])
    with pytest.raises(rec.RecordError):
        rec.max_error([], [])


# INPUT FILES

def test_rows_known_answer(tmp_path):
    f = tmp_path / "d.dat"
    f.write_text(" 0.0 1.5e-2 3.0e-2\n 1.0 -2.0e-2 3.1e-2\n")
    rows = rec.read_rows(str(f), 3)
    assert rows.shape == (2, 3) and rows[1, 1] == -0.02


@pytest.mark.parametrize("text", ["", "1 2\n", "1 2 x\n", "1 2 nan\n"])
def test_garbled_rows_fail(tmp_path, text):
    f = tmp_path / "d.dat"
    f.write_text(text)
    with pytest.raises(rec.RecordError):
        rec.read_rows(str(f), 3)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(rec.RecordError):
        rec.read_rows(str(tmp_path / "none.dat"), 3)
    with pytest.raises(rec.RecordError):
        rec.figures(str(tmp_path / "post.log"))
    with pytest.raises(rec.RecordError):
        rec.card_name(str(tmp_path / "tt.model"))


def test_post_log_figures(tmp_path):
    f = tmp_path / "post.log"
    f.write_text("d_p50 = 0.4989\nmeas.post lin: something\ninl_pct = 0.0666\n")
    assert rec.figures(str(f)) == {"d_p50": 0.4989, "inl_pct": 0.0666}
    f.write_text("d_p50 = 0.49x\n")
    with pytest.raises(rec.RecordError):
        rec.figures(str(f))


def test_card_name_and_scale(tmp_path):
    f = tmp_path / "tt.model"
    f.write_text(".model deveddy_tt deveddy_va\n+ lscale=1e-7 q=20\n")
    assert rec.card_name(str(f)) == ("deveddy_tt", 1e-7)
    f.write_text(".model deveddy_tt other_va q=20\n")
    with pytest.raises(rec.RecordError):
        rec.card_name(str(f))


# DECKS

def test_deck_sets_code_bits_range_and_coil(tmp_path):
    card = tmp_path / "tt.model"
    card.write_text(".model m deveddy_va lscale=1e-7\n")
    m = rec.Model(str(tmp_path / "x.osdi"), str(card), {"vdd": 1.8, "temp": 27}, str(tmp_path))
    deck = m.deck("t", "B", 5, 0.5, ["op"])
    assert "VB3 B3 0 0.0" in deck and "VB2 B2 0 1.8" in deck
    assert "VB1 B1 0 0.0" in deck and "VB0 B0 0 1.8" in deck
    assert "VRG RANGE 0 1.8" in deck
    vls = float(deck.split("VLS LSEN 0 ")[1].split()[0])
    assert vls == pytest.approx(1.1) and math.isclose(
        float(deck.split("VLR LREF 0 ")[1].split()[0]), 1.0)
