# ------------------------------------------------------------------------------------------------
# test_trim.py   sign search and end checks, simulated device
# ------------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from argic.trim import DeviceError, TrimDevice, TrimError, TrimResult, residue_na, search  # noqa: E402


class Device(TrimDevice):
    """The macro's open-loop reading with an input-referred offset e (nA):
    total(code) = e + (code - 32) x 2 - 1 (the half-LSB sink while FBEN is low); BS = total > 0."""

    def __init__(self, e_na):
        self.e_na = e_na
        self.calls = []

    def total_na(self, code):
        return self.e_na + (code - 32) * 2.0 - 1.0

    def read_bs(self, code, clocks):
        assert clocks == 16
        assert isinstance(code, int) and 0 <= code <= 63
        self.calls.append(code)
        return int(self.total_na(code) > 0)


class Inverted(Device):
    """A swapped sign: the comparator's inputs crossed (BS = 1 when the drift is negative)."""

    def read_bs(self, code, clocks):
        return 1 - super().read_bs(code, clocks)


class FailsAt(Device):
    """A run that fails at the n-th reading (a simulator error, a tester timeout)."""

    def __init__(self, e_na, failing_call):
        super().__init__(e_na)
        self.failing_call = failing_call

    def read_bs(self, code, clocks):
        if len(self.calls) + 1 == self.failing_call:
            self.calls.append(code)
            raise DeviceError("timestep too small")
        return super().read_bs(code, clocks)


class Garbage(Device):
    """Returns a garbage value at the n-th reading."""

    def __init__(self, e_na, value, at_call):
        super().__init__(e_na)
        self.value, self.at_call = value, at_call

    def read_bs(self, code, clocks):
        bs = super().read_bs(code, clocks)
        return self.value if len(self.calls) == self.at_call else bs


class Forgetful(Device):
    """Honest for the six search readings, then reads 0 at every code: the ends read the same sign."""

    def read_bs(self, code, clocks):
        bs = super().read_bs(code, clocks)
        return bs if len(self.calls) <= 6 else 0


class Stuck(Device):
    """Honest for the six search readings, then reads 1 at every code."""

    def read_bs(self, code, clocks):
        bs = super().read_bs(code, clocks)
        return bs if len(self.calls) <= 6 else 1


def brute_force(e_na):
    """The code a rounding search must find: the highest code whose reading is 0 (total <= 0), or 0."""
    zero = [code for code in range(64) if Device(e_na).total_na(code) <= 0]
    return max(zero) if zero else 0


def test_zero_offset_finds_32():
    result = search(Device(0.0))
    assert (result.code, result.saturated) == (32, False)
    assert residue_na(0.0, result.code) == 0.0
    assert result.status == "ok"


@pytest.mark.parametrize("order", [(1.2, 0.8), (0.8, 1.2)])
def test_null_between_31_and_32_rounds_in_both_orders(order):
    # The null lies between codes 31 and 32; a truncating search would keep 31 with up to 2 nA left (R4).
    expected = {1.2: 31, 0.8: 32}
    for e_na in order:
        device = Device(e_na)
        result = search(device)
        assert result.code == expected[e_na]
        assert not result.saturated
        assert abs(residue_na(e_na, result.code)) <= 1.0
        assert residue_na(e_na, result.code) == pytest.approx(-0.8 if e_na == 1.2 else 0.8)


def test_every_offset_in_range_rounds_to_within_half_an_lsb():
    for tenth in range(-600, 621, 7):  # -60.0 .. +62.0 nA (inside the range), off the exact ties
        e_na = tenth / 10 + 0.013
        result = search(Device(e_na))
        assert result.code == brute_force(e_na), e_na
        assert not result.saturated
        assert abs(residue_na(e_na, result.code)) <= 1.0, (e_na, result.code)


def test_readings_follow_the_msb_first_search_then_the_fresh_end_checks():
    device = Device(1.2)
    result = search(device)
    assert [code for code, _ in result.readings] == [32, 16, 24, 28, 30, 31, 31, 32]
    assert result.readings == [(32, 1), (16, 0), (24, 0), (28, 0), (30, 0), (31, 0), (31, 0), (32, 1)]
    assert device.calls == [32, 16, 24, 28, 30, 31, 31, 32]


def test_large_positive_offset_saturates_low():
    result = search(Device(+100.0))
    assert (result.code, result.saturated, result.status) == (0, True, "saturated low")
    assert abs(residue_na(100.0, result.code)) > 1.0


def test_large_negative_offset_saturates_high():
    result = search(Device(-100.0))
    assert (result.code, result.saturated, result.status) == (63, True, "saturated high")
    assert "saturated high" in str(result)


def test_ends_of_the_range_just_inside():
    # A null between codes 0 and 1, and one between 62 and 63: found, not saturated.
    low = search(Device(63.5))
    assert (low.code, low.saturated) == (0, False)
    high = search(Device(-60.5))
    assert (high.code, high.saturated) == (62, False)


@pytest.mark.parametrize("e_na", [0.0, 1.2, -7.3, 20.0])
def test_inverted_device_leaves_a_residue_that_is_caught(e_na):
    result = search(Inverted(e_na))
    # The swapped sign drives the search to an end of the range: saturated, or a residue far beyond 1 nA.
    assert result.saturated or abs(residue_na(e_na, result.code)) > 1.0
    assert abs(residue_na(e_na, result.code)) > 1.0


@pytest.mark.parametrize("failing_call", range(1, 9))
def test_a_failed_reading_raises(failing_call):
    device = FailsAt(0.0, failing_call)
    with pytest.raises(TrimError, match="timestep too small"):
        search(device)
    assert len(device.calls) == failing_call  # nothing read after the failure


@pytest.mark.parametrize("value", [2, None, "1", -1, 0.5, 1.0, True])
@pytest.mark.parametrize("at_call", [1, 6, 8])
def test_garbage_readings_raise(value, at_call):
    with pytest.raises(TrimError, match="not 0 or 1"):
        search(Garbage(1.2, value, at_call))


def test_ends_of_equal_sign_raise():
    with pytest.raises(TrimError, match="opposite"):
        search(Forgetful(1.2))
    with pytest.raises(TrimError, match="disagree"):
        search(Stuck(1.2))
    with pytest.raises(TrimError, match="disagree"):
        search(Stuck(-100.0))  # 63 read 0 in the search, 1 when checked


def test_a_device_error_is_not_swallowed_as_a_code():
    class Broken(TrimDevice):
        def read_bs(self, code, clocks):
            raise DeviceError("no response")

    with pytest.raises(TrimError):
        search(Broken())


def test_bad_clock_count_raises():
    for clocks in (0, -16, 16.0, "16", None):
        with pytest.raises(ValueError):
            search(Device(0.0), clocks=clocks)


def test_result_type():
    result = search(Device(0.0))
    assert isinstance(result, TrimResult)
    assert result.readings[-2:] == [(32, 0), (33, 1)]
