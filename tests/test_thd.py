# ------------------------------------------------------------------------------------------------
# test_thd.py   harmonics of held samples, known answers
# ------------------------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from argic.thd import harmonics  # noqa: E402

FS  = 32768.0  # the macro's clock
F0  = 1024.0  # the thd bench's tone: 32 clocks a period
IDC = 1e-6  # the cell's bias, A
AMP = 0.25e-6  # i/Idc = 0.25


def record(periods=16, fs=FS, f0=F0, amp=AMP, dc=IDC, hd=None, phases=None):
    """Held samples of dc + amp cos(wt) + sum of amp 10^(dBc/20) cos(h wt + phase)."""
    n = int(round(periods * fs / f0))
    wt = 2 * np.pi * f0 * np.arange(n) / fs
    x = dc + amp * np.cos(wt + 0.3)
    for h, dbc in (hd or {}).items():
        x = x + amp * 10 ** (dbc / 20) * np.cos(h * wt + (phases or {}).get(h, 0.0))
    return x


def test_known_hd2_hd3_read_back():
    got = harmonics(record(hd={2: -50.0, 3: -70.0}), FS, F0)
    assert got["hd2_db"] == pytest.approx(-50.0, abs=0.1)
    assert got["hd3_db"] == pytest.approx(-70.0, abs=0.1)
    expected = 10 * math.log10(10 ** (-50 / 10) + 10 ** (-70 / 10))
    assert got["thd_db"] == pytest.approx(expected, abs=0.1)
    assert got["fundamental"] == pytest.approx(AMP, rel=1e-6)  # peak, not half of it
    assert got["dc"] == pytest.approx(IDC, rel=1e-9)
    assert got["cycles"] == 16


def test_hd2_twice_as_large_reads_6_db_higher():
    one = harmonics(record(hd={2: -50.0, 3: -70.0}), FS, F0)
    x = record(hd={3: -70.0}) + 2 * AMP * 10 ** (-50 / 20) * np.cos(2 * 2 * np.pi * F0 * np.arange(512) / FS)
    two = harmonics(x, FS, F0)
    assert two["hd2_db"] - one["hd2_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert two["hd3_db"] == pytest.approx(one["hd3_db"], abs=0.01)


def test_fundamental_twice_as_large_halves_the_ratio():
    small = harmonics(record(hd={2: -50.0}), FS, F0)
    x = record(hd={2: -50.0}) + AMP * np.cos(2 * np.pi * F0 * np.arange(512) / FS + 0.3)
    big = harmonics(x, FS, F0)
    assert big["fundamental"] == pytest.approx(2 * AMP, rel=1e-6)
    assert big["hd2_db"] - small["hd2_db"] == pytest.approx(-20 * math.log10(2), abs=0.01)


def test_dc_offset_does_not_change_thd():
    base = harmonics(record(dc=0.0, hd={2: -55.0, 3: -65.0}), FS, F0)
    for dc in (IDC, -3e-6, 1e-3):
        moved = harmonics(record(dc=dc, hd={2: -55.0, 3: -65.0}), FS, F0)
        assert moved["thd_db"] == pytest.approx(base["thd_db"], abs=1e-6)
        assert moved["hd2_db"] == pytest.approx(base["hd2_db"], abs=1e-6)


def test_phase_of_a_harmonic_does_not_matter():
    base = harmonics(record(hd={2: -50.0, 3: -70.0}), FS, F0)
    for phase in (0.7, np.pi / 2, np.pi, -2.0):
        turned = harmonics(record(hd={2: -50.0, 3: -70.0}, phases={2: phase, 3: -phase}), FS, F0)
        assert turned["hd2_db"] == pytest.approx(base["hd2_db"], abs=1e-6)
        assert turned["hd3_db"] == pytest.approx(base["hd3_db"], abs=1e-6)


def test_harmonics_above_half_fs_alias_to_their_bin():
    # f0 = 5 fs/32: harmonics 4 and 5 lie above fs/2 and fold to bins 12 and 7 of every 32.
    f0 = 5 * FS / 32
    x = record(periods=40, f0=f0, hd={2: -60.0, 4: -45.0, 5: -52.0})
    got = harmonics(x, FS, f0)
    assert got["bins"] == {1: 40, 2: 80, 3: 120, 4: 96, 5: 56}
    assert got["hd_db"][4] == pytest.approx(-45.0, abs=0.01)
    assert got["hd_db"][5] == pytest.approx(-52.0, abs=0.01)
    expected = 10 * math.log10(sum(10 ** (d / 10) for d in (-60.0, -45.0, -52.0)))
    assert got["thd_db"] == pytest.approx(expected, abs=0.01)


def test_thd_sums_up_to_n_harm_only():
    x = record(hd={2: -60.0, 6: -40.0})
    assert harmonics(x, FS, F0, n_harm=5)["thd_db"] == pytest.approx(-60.0, abs=0.01)
    assert harmonics(x, FS, F0, n_harm=6)["thd_db"] == pytest.approx(-40.0 + 10 * math.log10(1.01), abs=0.001)


def test_pure_tone_gives_a_finite_floor():
    got = harmonics(record(), FS, F0)
    assert math.isfinite(got["thd_db"]) and got["thd_db"] < -200


@pytest.mark.parametrize("samples, match", [
    (np.array([]), "empty"),
    (record(periods=1), "too short"),
    (record(periods=2)[:30], "not coherent"),
    (record(periods=16)[:500], "not coherent"),
    (np.full(512, IDC), "no fundamental"),
    (np.zeros(512), "no fundamental"),
    (np.where(np.arange(512) == 7, np.nan, record()), "NaN"),
    (np.where(np.arange(512) == 9, np.inf, record()), "inf"),
    (record().reshape(2, 256), "1-D"),
    ([AMP, "x", AMP] * 171, "could not convert"),
], ids=["empty", "one-period", "short-fraction", "fraction", "constant", "zero", "nan", "inf", "2-d", "text"])
def test_garbled_records_raise(samples, match):
    with pytest.raises(ValueError, match=match):
        harmonics(samples, FS, F0)


def test_too_few_samples_for_the_harmonics_raise():
    # 10 samples over 3 periods: coherent, harmonics 1..5 on distinct bins (3, 4, 1, 2, 5), but fewer than
    # 2 x 5 + 2 samples.
    x = np.cos(2 * np.pi * 0.3 * np.arange(10)) + 1e-3 * np.cos(2 * np.pi * 0.6 * np.arange(10))
    with pytest.raises(ValueError, match="too short"):
        harmonics(x, 10.0, 3.0, n_harm=5)
    assert harmonics(np.tile(x, 2), 10.0, 3.0, n_harm=5)["hd2_db"] == pytest.approx(-60.0, abs=0.01)


def test_a_tone_at_another_frequency_is_a_missing_fundamental():
    other = record(f0=3 * F0, periods=48)  # 512 samples, a tone at 3 f0 and nothing at f0
    with pytest.raises(ValueError):
        harmonics(other, FS, F0)


def test_bad_frequencies_and_colliding_bins_raise():
    x = record()
    for fs, f0 in ((0.0, F0), (FS, 0.0), (FS, -F0), (FS, math.nan), (FS, FS / 2), (FS, FS)):
        with pytest.raises(ValueError):
            harmonics(x, fs, f0)
    # f0 = fs/4: harmonic 3 aliases onto the fundamental's bin, harmonic 4 onto DC.
    with pytest.raises(ValueError):
        harmonics(record(periods=64, f0=FS / 4), FS, FS / 4)
    with pytest.raises(ValueError):
        harmonics(x, FS, F0, n_harm=2)
