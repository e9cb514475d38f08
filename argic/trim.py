# ------------------------------------------------------------------------------------------------
# trim.py   production offset-trim sign search
# ------------------------------------------------------------------------------------------------
"""BS = 1 after an open-loop reading means the total input is above zero, so the code is too high. While FBEN
is low the trim DAC also sinks half an LSB, so the search rounds instead of truncating (R4).

The ends c and c + 1 of the found code are read afresh (R10). The search has always already seen c read 0 and
c + 1 read 1, so reusing those readings would make the check pass every time. No code is returned after a
failed or garbled reading.
"""

import abc
import dataclasses
import numbers

BITS           = 6
CODE_MIN       = 0
CODE_MAX       = (1 << BITS) - 1  # 63
CODE_MID       = 1 << (BITS - 1)  # 32: zero trim current
LSB_NA         = 2.0  # trim DAC step, nA
HALF_LSB_NA    = 1.0  # sunk while FBEN is low, nA
DEFAULT_CLOCKS = 16


class DeviceError(RuntimeError):
    """A reading failed: the run did not complete, or its result can't be trusted."""


class TrimError(RuntimeError):
    """The search can't give a code: a reading failed, was garbled, or the readings disagree."""


class TrimDevice(abc.ABC):
    """A device (simulated, in ngspice, or on a tester) that gives the sign of the open-loop drift at a code."""

    @abc.abstractmethod
    def read_bs(self, code: int, clocks: int) -> int:
        """Reset, FBEN low, zero input, trim code `code`, run `clocks` clocks; return BS (0 or 1).

        BS = 1: the integrator drifted positive (the code is too high).  Raise DeviceError when the run failed.
        """


@dataclasses.dataclass
class TrimResult:
    """The found code, whether it is pinned at an end of the range, and every reading in order as (code, bs)."""

    code: int
    saturated: bool
    readings: list

    @property
    def status(self):
        """'ok', 'saturated high' (code 63 still reads 0) or 'saturated low' (code 0 still reads 1)."""
        if not self.saturated:
            return "ok"
        return "saturated high" if self.code == CODE_MAX else "saturated low"

    def __str__(self):
        return f"trim_code = {self.code} ({self.status}, {len(self.readings)} readings)"


def _read(device, code, clocks, readings):
    """One reading, checked: a DeviceError or a value other than the integers 0 and 1 raises TrimError."""
    try:
        bs = device.read_bs(code, clocks)
    except DeviceError as error:
        raise TrimError(f"reading at code {code} failed: {error}") from error
    if isinstance(bs, bool) or not isinstance(bs, numbers.Integral) or bs not in (0, 1):
        raise TrimError(f"reading at code {code} returned {bs!r}, not 0 or 1")
    readings.append((code, int(bs)))
    return int(bs)


def search(device, clocks=DEFAULT_CLOCKS):
    """Find the trim code by a sign search from the MSB, then check its ends.  Returns a TrimResult.

    Raises TrimError when a reading fails or is garbled, or when the ends of the found code do not read 0 then 1
    (other than at the saturated ends of the range).
    """
    if isinstance(clocks, bool) or not isinstance(clocks, numbers.Integral) or clocks < 1:
        raise ValueError(f"clocks must be a positive integer, not {clocks!r}")
    readings = []
    code = 0
    for bit in reversed(range(BITS)):
        code |= 1 << bit
        if _read(device, code, clocks, readings) == 1:
            code &= ~(1 << bit)

    # End checks, read afresh (R10).
    low = _read(device, code, clocks, readings)
    if code == CODE_MAX:
        if low == 0:
            return TrimResult(code, True, readings)
        raise TrimError(f"code {code} read 0 in the search and 1 when checked: the readings disagree")
    if code == CODE_MIN and low == 1:
        return TrimResult(code, True, readings)
    if low != 0:
        raise TrimError(f"the found code {code} reads 1 when checked, where the search read 0: "
                        "the readings disagree")
    high = _read(device, code + 1, clocks, readings)
    if high != 1:
        raise TrimError(f"the ends of the found code read {code}: 0 and {code + 1}: 0, not opposite signs")
    return TrimResult(code, False, readings)


def residue_na(offset_na, code):
    """The input-referred residue with FBEN high (no half-LSB sink): offset + (code - 32) x 2 nA."""
    return offset_na + (code - CODE_MID) * LSB_NA
