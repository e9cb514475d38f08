# ------------------------------------------------------------------------------------------------
# test_residue.py   offset from count and residue, known records
# ------------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from argic.residue import FS, J, ResidueError, hold_times, offset, read, states  # noqa: E402

T      = 1 / 32768
VDD    = 1.8
POINTS = 40


def loop(e, i=0.0, clocks=128, rho=1.0, closed=True):
    """s[0..clocks] and y[0..clocks] of the loop equation from s = 0, y = +1 when s >= 0."""
    s, y = [0.0], []
    for _ in range(clocks + 1):
        y.append(1 if s[-1] >= 0 else -1)
        dac = 2 * FS * y[-1] if closed else 0.0
        s.append(rho * s[-1] + 2 * (i + e) - dac)
    return np.array(s[:clocks + 1]), np.array(y)


def record(s, y, gain_plus=0.5, gain_minus=0.5, release=2):
    """A record as the bench writes it: reset until clock `release`, then s[k] held and BS = y[k] through
    clock release + k; P2 high in the second half of each clock (between 2 % and 48 % of it)."""
    clocks = len(s)
    t = np.arange(0, (release + clocks) * T, T / POINTS)
    k = np.floor(t / T).astype(int) - release
    held = k >= 0
    kk = np.clip(k, 0, clocks - 1)
    i_plus = np.where(held, J + gain_plus * s[kk], J)
    i_minus = np.where(held, J - gain_minus * s[kk], J)
    bs = np.where(held & (y[kk] > 0), VDD, 0.0)
    phase = (t / T) % 1.0
    p2 = np.where(held & (phase > 0.02) & (phase < 0.48), VDD, 0.0)
    return t, i_plus, i_minus, bs, p2


# ---- known answers -----------------------------------------------------------------------------

@pytest.mark.parametrize("e", [5e-9, -7.3e-9, 5.5e-9, 0.4e-9])
def test_closed_loop_reads_the_offset(e):
    s, y = loop(e)
    result = read(*record(s, y), VDD, 128)
    assert result.offset == pytest.approx(e, abs=1e-13)
    assert result.clocks == 128


def test_input_current_reads_positive():
    s, y = loop(0.0, i=50e-9)
    assert read(*record(s, y), VDD, 128).offset == pytest.approx(50e-9, abs=1e-13)


def test_residue_closes_what_the_count_leaves():
    s, y = loop(5.5e-9)
    result = offset(s, y)
    assert abs(result.count_part - 5.5e-9) > 0.5e-9
    assert result.count_part + result.residue_part == pytest.approx(5.5e-9, abs=1e-13)


def test_open_loop_takes_the_leak_out():
    s, _ = loop(3e-9, clocks=16, rho=0.987, closed=False)
    result = read(*record(s, np.ones(17, int)), VDD, 16, closed=False)
    assert result.offset == pytest.approx(3e-9, abs=1e-13)
    assert result.rho == pytest.approx(0.987, abs=1e-9)
    assert (s[-1] - s[0]) / 32 < 0.95 * 3e-9


def test_open_loop_without_leak_is_the_mean_drift():
    s, _ = loop(-2e-9, clocks=16, closed=False)
    assert offset(s).offset == pytest.approx(-2e-9, abs=1e-13)


def test_closed_loop_with_leak_keeps_the_sum():
    s, y = loop(4e-9, rho=0.99)
    result = offset(s, y)
    assert result.offset == pytest.approx((2 * FS * np.sum(y[:128]) + s[-1] - s[0]) / 256, abs=1e-15)
    assert result.rho is None


def test_reads_only_the_windows_after_start():
    s, y = loop(5e-9, clocks=8)
    t, *_, p2 = record(s, y)
    times = hold_times(t, p2, VDD, start=0.0)
    assert len(times) == 9
    assert times[0] == pytest.approx(2.25 * T, rel=1e-3)
    assert len(hold_times(t, p2, VDD, start=3 * T)) == 8


def test_states_sign_and_bits():
    s, y = loop(5e-9, clocks=8)
    got_s, got_y = states(*record(s, y), VDD, 8)
    assert np.allclose(got_s, s, atol=1e-15)
    assert list(got_y) == list(y[:9])


# ---- refused records ---------------------------------------------------------------------------

def test_dead_copy_fails():
    s, y = loop(5e-9)
    t, i_plus, i_minus, bs, p2 = record(s, y)
    with pytest.raises(ResidueError, match="A\\+ copy"):
        read(t, np.zeros_like(i_plus), i_minus, bs, p2, VDD, 128)


def test_stuck_copies_fail():
    s, y = loop(5e-9)
    t, i_plus, i_minus, bs, p2 = record(s, y)
    with pytest.raises(ResidueError, match="not the integrator"):
        read(t, np.full_like(i_plus, J), np.full_like(i_minus, J), bs, p2, VDD, 128)


def test_swapped_copies_fail():
    s, y = loop(5e-9)
    t, i_plus, i_minus, bs, p2 = record(s, y)
    with pytest.raises(ResidueError, match="not the integrator"):
        read(t, i_minus, i_plus, bs, p2, VDD, 128)


@pytest.mark.parametrize("gain", [0.25, 1.0])
def test_copy_at_half_or_twice_its_share_fails(gain):
    s, y = loop(5e-9)
    with pytest.raises(ResidueError):
        read(*record(s, y, gain_plus=gain, gain_minus=gain), VDD, 128)


def test_short_record_fails():
    s, y = loop(5e-9, clocks=100)
    with pytest.raises(ResidueError, match="101 phase-2 windows"):
        read(*record(s, y), VDD, 128)


def test_missing_vector_fails():
    s, y = loop(5e-9)
    t, i_plus, i_minus, bs, p2 = record(s, y)
    with pytest.raises(ResidueError):
        read(t, i_plus, [], bs, p2, VDD, 128)
    with pytest.raises(ResidueError):
        read(t, i_plus, None, bs, p2, VDD, 128)


def test_garbled_vectors_fail():
    s, y = loop(5e-9)
    t, i_plus, i_minus, bs, p2 = record(s, y)
    bad = i_plus.copy()
    bad[len(bad) // 2] = np.nan
    with pytest.raises(ResidueError, match="finite"):
        read(t, bad, i_minus, bs, p2, VDD, 128)
    with pytest.raises(ResidueError, match="numeric"):
        read(t, i_plus, ["1e-6 A"] * len(t), bs, p2, VDD, 128)
    with pytest.raises(ResidueError, match="points"):
        read(t, i_plus[:-5], i_minus, bs, p2, VDD, 128)


def test_bs_between_levels_fails():
    s, y = loop(5e-9)
    t, i_plus, i_minus, bs, p2 = record(s, y)
    with pytest.raises(ResidueError, match="neither low nor high"):
        read(t, i_plus, i_minus, np.full_like(bs, VDD / 2), p2, VDD, 128)


def test_y_other_than_plus_minus_one_fails():
    s, y = loop(5e-9)
    y = y.copy()
    y[3] = 0
    with pytest.raises(ResidueError, match="other than"):
        offset(s, y)


def test_open_loop_with_an_impossible_leak_fails():
    s, _ = loop(3e-9, clocks=16, rho=0.5, closed=False)
    with pytest.raises(ResidueError, match="retention"):
        offset(s)


def test_runt_on_p2_is_not_a_window():
    s, y = loop(5e-9, clocks=8)
    t, i_plus, i_minus, bs, p2 = record(s, y)
    runt = (t > 2 * T - 3 * T / POINTS) & (t < 2 * T - 1.5 * T / POINTS)
    p2 = np.where(runt, VDD, p2)
    assert len(hold_times(t, p2, VDD)) == 9
    assert read(t, i_plus, i_minus, bs, p2, VDD, 8).offset == pytest.approx(5e-9, abs=1e-13)
