# ------------------------------------------------------------------------------------------------
# residue.py   input-referred offset from count and residue
# ------------------------------------------------------------------------------------------------
"""Summed over N clocks from reset, the loop gives

    i + e = (2 FS sum(y[0..N-1]) + s[N] - s[0]) / 2N

so the count alone resolves FS / N and the residue s[N] - s[0] closes the gap. s is read through two copies
of the memory NMOS whose gates follow the A+ and A- gates, at the middle of each phase-2 window.

In open loop s also leaks by (1 - rho) s a clock, so the reading fits the steps against s and takes the drift
at s = 0. Summing the steps instead reads 1 % low over 16 clocks at rho = 0.9985.

An open-loop record has no 2 FS steps and can't show the copies' gain, so the offset bench reads its
closed-loop run of the same sample through the same copies.
"""

import dataclasses

import numpy as np

from .vectors import checked

# ---- loop constants ----------------------------------------------------------------------------
FS = 0.25e-6
J  = 1.0e-6

# ---- acceptance --------------------------------------------------------------------------------
FIT_SPAN         = 10e-9
RHO_MIN, RHO_MAX = 0.9, 1.02
COPY_MIN         = 0.5 * J
COPY_MAX         = 1.5 * J
# STEP_TOL leaves ~50 nA a step for DAC weight, copy gain and leak, and refuses a copy at half or
# twice its share (250 nA off), a swapped sign of s (4 FS) and a stuck copy (2 FS).
STEP_TOL = FS / 2
BS_LOW   = 0.2
BS_HIGH  = 0.8
RUNT     = 0.5


class ResidueError(ValueError):
    """The record can't give an offset: missing, garbled, or not the loop's own steps."""


@dataclasses.dataclass(frozen=True)
class Residue:
    """One reading over `clocks` clocks: the input-referred current (A) and its parts.  rho is the open-loop
    leak fit; in closed loop it is None, because s follows y there and the fit can't tell leak from DAC
    weight (seen on the macro: fits from 0.92 to 0.99 where the open loop read 0.9985)."""

    offset: float
    rho: float | None
    clocks: int
    count: int
    s_first: float
    s_last: float
    worst_step: float

    @property
    def count_part(self):
        return 2 * FS * self.count / (2 * self.clocks)

    @property
    def residue_part(self):
        return (self.s_last - self.s_first) / (2 * self.clocks)


# ---- record checks -----------------------------------------------------------------------------

def _vector(name, x, n=None):
    return checked(name, x, n, ResidueError)


def hold_times(t, p2, vdd, start=0.0):
    """Midpoints of the complete high windows of P2 (crossings of vdd/2) that begin after `start`; a window
    shorter than RUNT times the median width is a runt and is skipped."""
    t = _vector("t", t)
    p2 = _vector("p2", p2, len(t))
    if np.any(np.diff(t) <= 0):
        raise ResidueError("t is not increasing")
    above = p2 > vdd / 2
    idx_rise = np.nonzero(~above[:-1] & above[1:])[0]
    idx_fall = np.nonzero(above[:-1] & ~above[1:])[0]

    def cross(idx):
        t0, t1, v0, v1 = t[idx], t[idx + 1], p2[idx], p2[idx + 1]
        return t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0)

    rises, falls = cross(idx_rise), cross(idx_fall)
    windows = []
    for rise in rises[rises > start]:
        later = falls[falls > rise]
        if len(later):
            windows.append((rise, later[0]))
    if not windows:
        return np.array([])
    # A runt (P2 rose for ~7 ns at the release of reset, ff_hot, one sample) is not a hold window.
    widths = np.array([fall - rise for rise, fall in windows])
    keep = widths >= RUNT * np.median(widths)
    return np.array([(rise + fall) / 2 for (rise, fall), ok in zip(windows, keep) if ok])


def states(t, i_plus, i_minus, bs, p2, vdd, clocks, start=0.0, copy_range=None):
    """s[0..clocks] (A) and y[0..clocks] (+1/-1) at the first clocks + 1 phase-2 windows after `start`.

    i_plus, i_minus: drain currents of the copies on the A+ and A- gates (A, positive into the drain).
    copy_range: (low, high) accepted copy current, A; default COPY_MIN to COPY_MAX.  Near full scale the
    loop's own |s| reaches 2 FS + 2 |i|, so a copy carries up to J + FS + |i|: a run there widens it."""
    copy_min, copy_max = (COPY_MIN, COPY_MAX) if copy_range is None else copy_range
    if not 0 < copy_min < J < copy_max:
        raise ValueError(f"copy_range must hold J between two positive bounds, not {copy_range!r}")
    if isinstance(clocks, bool) or not isinstance(clocks, (int, np.integer)) or clocks < 1:
        raise ValueError(f"clocks must be a positive integer, not {clocks!r}")
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, not {vdd!r}")
    t = _vector("t", t)
    n = len(t)
    i_plus, i_minus, bs = (_vector(name, x, n) for name, x in (("i_plus", i_plus), ("i_minus", i_minus),
                                                               ("bs", bs)))
    times = hold_times(t, p2, vdd, start)
    if len(times) < clocks + 1:
        raise ResidueError(f"the record holds {len(times)} phase-2 windows after reset, not {clocks + 1}")
    times = times[:clocks + 1]

    ip, im, b = (np.interp(times, t, x) for x in (i_plus, i_minus, bs))
    for name, current in (("A+", ip), ("A-", im)):
        bad = np.nonzero((current < copy_min) | (current > copy_max))[0]
        if len(bad):
            k = bad[0]
            raise ResidueError(f"the {name} copy reads {current[k] * 1e6:.4g} uA at window {k}, outside "
                               f"{copy_min * 1e6:g} to {copy_max * 1e6:g} uA: dead or off its gate")
    garbled = np.nonzero((b > BS_LOW * vdd) & (b < BS_HIGH * vdd))[0]
    if len(garbled):
        k = garbled[0]
        raise ResidueError(f"BS reads {b[k]:.3g} V at window {k}: neither low nor high")
    return ip - im, np.where(b >= BS_HIGH * vdd, 1, -1)


# ---- offset ------------------------------------------------------------------------------------

def offset(s, y=None):
    """The input-referred current (A) from s[0..N] and, in closed loop, y[0..N] (y[N] is not used).

    y None: open loop, no DAC term, leak taken out by leak_fit.  Raises ResidueError unless every step is the loop's own."""
    s = _vector("s", s)
    clocks = len(s) - 1
    steps = np.diff(s)
    if y is None:
        dac = np.zeros(clocks)
    else:
        y = np.asarray(y)
        if y.ndim != 1 or len(y) not in (clocks, clocks + 1):
            raise ResidueError(f"y has {np.size(y)} values for {clocks + 1} states")
        if not np.all((y == 1) | (y == -1)):
            raise ResidueError("y holds a value other than +1 and -1")
        dac = -2 * FS * y[:clocks].astype(float)
    drift = steps - dac
    mean = float(np.mean(drift))
    spread = np.abs(drift - mean)
    worst = int(np.argmax(spread))
    if spread[worst] > STEP_TOL:
        raise ResidueError(f"step {worst} of s is {steps[worst] * 1e9:.1f} nA, {spread[worst] * 1e9:.1f} nA "
                           f"off the loop's step ({dac[worst] * 1e9:+.0f} nA plus the mean drift "
                           f"{mean * 1e9:.1f} nA): s is not the integrator's state")
    count = 0 if y is None else int(np.sum(y[:clocks]))
    value = (2 * FS * count + s[-1] - s[0]) / (2 * clocks)
    rho = None
    if y is None:
        rho, at_zero = leak_fit(s[:-1], drift)
        value = at_zero / 2
    return Residue(value, rho, clocks, count, float(s[0]), float(s[-1]), float(spread[worst]))


def leak_fit(s, drift):
    """(rho, drift at s = 0) from drift[k] = 2 (i + e) - (1 - rho) s[k].  Below FIT_SPAN of spread in s the
    leak can't be told from the drift: rho reads 1 and the drift is the mean."""
    if np.ptp(s) < FIT_SPAN:
        return 1.0, float(np.mean(drift))
    slope, intercept = np.polyfit(s, drift, 1)
    rho = 1.0 + float(slope)
    if not RHO_MIN <= rho <= RHO_MAX:
        raise ResidueError(f"the steps fit a retention of {rho:.4f} a clock, outside {RHO_MIN} to {RHO_MAX}: "
                           "s is not the integrator's state")
    return rho, float(intercept)


def read(t, i_plus, i_minus, bs, p2, vdd, clocks, closed=True, start=0.0, copy_range=None):
    """offset() over a record: states() at the phase-2 windows, with the DAC term when closed."""
    s, y = states(t, i_plus, i_minus, bs, p2, vdd, clocks, start, copy_range)
    return offset(s, y if closed else None)
