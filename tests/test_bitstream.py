# ------------------------------------------------------------------------------------------------
# test_bitstream.py   late comparator changes, known records
# ------------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from argic.bitstream import late_changes  # noqa: E402

T    = 1 / 32768
VDD  = 1.8
STEP = 10e-9


def record(decisions, flips=(), clocks=8, p1a_lead=11e-9, delay=80e-9):
    """P1 high for the first half of each clock from t = T; BS takes decisions[k] `delay` after P1's k-th
    fall; each flip (time) inverts BS from then on. Edges 5 ns long."""
    t = np.arange(0, (clocks + 1.5) * T, STEP)
    phase = (t / T) % 1.0
    p1 = np.where((t >= T) & (phase < 0.5), VDD, 0.0)
    p1a = np.where((t >= T) & (((t + p1a_lead) / T) % 1.0 < 0.5), VDD, 0.0)
    bs = np.zeros_like(t)
    for k, y in enumerate(decisions):
        fall = (k + 1) * T + T / 2
        bs[t >= fall + delay] = VDD * y
    for tf in flips:
        bs[t >= tf] = VDD - bs[t >= tf]
    return t, bs, p1, p1a


def test_clean_decisions_count_zero():
    t, bs, p1, p1a = record([1, 0, 0, 1, 0, 1, 1, 0])
    assert late_changes(t, bs, p1, p1a, VDD)[0] == 0


def test_one_flip_late_in_phase_2_counts_once():
    tf = 3 * T + 0.9 * T  # late in a clock, nothing driving BS
    t, bs, p1, p1a = record([1, 0, 0, 1, 0, 1, 1, 0], flips=[tf])
    count, times = late_changes(t, bs, p1, p1a, VDD)
    assert count == 1
    assert times[0] == pytest.approx(tf, abs=2 * STEP)


def test_change_just_inside_and_just_outside_the_window():
    inside = record([1, 0], delay=0.9e-6, clocks=3)
    outside = record([1, 0], delay=1.1e-6, clocks=3)
    assert late_changes(*inside, VDD)[0] == 0
    assert late_changes(*outside, VDD)[0] == 2


def test_wider_window_takes_the_slow_decisions():
    t, bs, p1, p1a = record([1, 0], delay=1.5e-6, clocks=3)
    assert late_changes(t, bs, p1, p1a, VDD, window=2e-6)[0] == 0
    assert late_changes(t, bs, p1, p1a, VDD, window=1e-6)[0] == 2


def test_swapped_phases_read_the_decisions_as_late():
    # P1 high in the second half: every decision then lands mid-phase, far from a fall
    t, bs, p1, p1a = record([1, 0, 1, 0])
    assert late_changes(t, bs, VDD - p1, VDD - p1a, VDD)[0] == 4


def test_release_without_p1_fall_is_a_decision_edge():
    # reset: P1 held low, P1A falls alone at the release and BS moves 80 ns later
    t = np.arange(0, 3e-6, STEP)
    p1 = np.zeros_like(t)
    p1a = np.where(t < 1e-6, VDD, 0.0)
    bs = np.where(t > 1.08e-6, VDD, 0.0)
    assert late_changes(t, bs, p1, p1a, VDD)[0] == 0


@pytest.mark.parametrize("bad", ["nan", "short", "length", "order", "no_edges"])
def test_garbled_records_fail(bad):
    t, bs, p1, p1a = record([1, 0, 1])
    if bad == "nan":
        bs = bs.copy()
        bs[10] = np.nan
    elif bad == "short":
        t, bs, p1, p1a = t[:1], bs[:1], p1[:1], p1a[:1]
    elif bad == "length":
        bs = bs[:-1]
    elif bad == "order":
        t = t[::-1].copy()
    elif bad == "no_edges":
        p1 = np.zeros_like(p1)
        p1a = np.zeros_like(p1a)
    with pytest.raises(ValueError):
        late_changes(t, bs, p1, p1a, VDD)
