# ---------------------------------------------------------------------------------------------------------
# benches/model_run.py: the real-number model in Icarus, and comparisons
# ---------------------------------------------------------------------------------------------------------
# A residue-corrected ratio is (sum(y[0..N-1]) + (s[N] - s[0]) / 2 FS) / N in units of FS, with y and s read
# at the phase-2 windows after reset, on the model as on the transistors.

import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from argic.trim import CODE_MAX, DeviceError, TrimDevice  # noqa: E402

# ---- loop constants ----
FS = 0.25e-6
IDC = 1.0e-6
HD2_AMP = 0.25 * IDC
PARAMS = ("OFFSET", "GAIN_ERR", "HD2", "RHO", "DAC_ERR")
IDEAL = {"OFFSET": 0.0, "GAIN_ERR": 0.0, "HD2": 0.0, "RHO": 1.0, "DAC_ERR": 0.0}

# ---- cell fit acceptance ----
GAIN_MIN, GAIN_MAX = 0.9, 1.1
LEVELS_MIN = 5


class ModelError(RuntimeError):
    """The model did not run, or a comparison got a missing or garbled input."""


# ---- model runs ----

@dataclasses.dataclass(frozen=True)
class ModelRun:
    """One run from reset: N clocks, sum(y[0..N-1]), s[0], s[N], BS at window N; s and y per window when
    traced (else None)."""

    clocks: int
    count: int
    s_first: float
    s_last: float
    bs_last: int
    s: np.ndarray | None = None
    y: np.ndarray | None = None

    @property
    def ratio(self):
        return self.count / self.clocks

    @property
    def corrected(self):
        return corrected_ratio(self.count, self.s_first, self.s_last, self.clocks)


class Model:
    """The model compiled with one parameter set (missing names take their ideal values) into run_dir."""

    def __init__(self, run_dir, params=None, name="model"):
        values = dict(IDEAL)
        for key, value in (params or {}).items():
            if key not in IDEAL:
                raise ModelError(f"the model has no parameter {key}")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {key} is {value!r}, not a finite number")
            values[key] = float(value)
        self.params = values
        self.run_dir = Path(run_dir)
        self.vvp = self.run_dir / f"{name}.vvp"
        cmd = ["iverilog", "-g2012", "-o", str(self.vvp)]
        cmd += [f"-Pmodel_tb.{key}={value:.17g}" for key, value in values.items()]
        cmd += [str(ROOT / "benches/model_tb.sv"), str(ROOT / "model/argic_model.sv")]
        try:
            done = subprocess.run(cmd, capture_output=True, text=True, timeout=120)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise ModelError(f"iverilog did not run: {error}") from None
        if done.returncode != 0 or not self.vvp.is_file():
            raise ModelError(f"iverilog failed: {(done.stderr or done.stdout).strip()}")

    def run(self, code, fben, iin, clocks, trace=False):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= CODE_MAX:
            raise ValueError(f"code must be an integer 0..{CODE_MAX}, not {code!r}")
        if fben not in (0, 1) or isinstance(fben, bool):
            raise ValueError(f"fben must be 0 or 1, not {fben!r}")
        if isinstance(clocks, bool) or not isinstance(clocks, int) or clocks < 1:
            raise ValueError(f"clocks must be a positive integer, not {clocks!r}")
        if not math.isfinite(iin):
            raise ValueError(f"iin must be finite, not {iin!r}")
        cmd = ["vvp", "-n", str(self.vvp), f"+code={code}", f"+fben={fben}", f"+iin={iin:.17e}",
               f"+clocks={clocks}"] + (["+trace"] if trace else [])
        try:
            done = subprocess.run(cmd, capture_output=True, text=True, timeout=600, cwd=self.run_dir)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise ModelError(f"vvp did not run: {error}") from None
        return parse_run(done.stdout, clocks, trace, done.returncode)


def parse_run(text, clocks, trace, returncode=0):
    """A ModelRun from model_tb's output; anything missing, garbled or inconsistent raises ModelError."""
    lines = text.splitlines()
    if returncode != 0 or "done" not in (line.strip() for line in lines):
        raise ModelError(f"the model run did not finish (exit {returncode}): {' | '.join(lines[-3:])}")
    if any(line.lower().startswith("error") for line in lines):
        raise ModelError(f"the model bench refused its settings: {text.strip()}")
    found = [line.split() for line in lines if line.startswith("summary ")]
    if len(found) != 1 or len(found[0]) != 6:
        raise ModelError("the model run printed no single summary line")
    try:
        n, count, s_first, s_last, bs_last = (int(found[0][1]), int(found[0][2]), float(found[0][3]),
                                              float(found[0][4]), int(found[0][5]))
    except ValueError:
        raise ModelError(f"garbled summary: {' '.join(found[0])}") from None
    if n != clocks or abs(count) > clocks or (count - clocks) % 2 or bs_last not in (0, 1) \
            or not (math.isfinite(s_first) and math.isfinite(s_last)):
        raise ModelError(f"the summary does not fit {clocks} clocks: {' '.join(found[0])}")
    s = y = None
    if trace:
        states = [line.split() for line in lines if line.startswith("state ")]
        try:
            k = [int(x[1]) for x in states]
            s = np.array([float(x[2]) for x in states])
            y = np.array([1 if int(x[3]) else -1 for x in states])
        except (ValueError, IndexError):
            raise ModelError("garbled state lines") from None
        if k != list(range(clocks + 1)) or not np.all(np.isfinite(s)):
            raise ModelError(f"the trace holds windows {k[:3]}..., not 0..{clocks}")
        if int(np.sum(y[:clocks])) != count or s[0] != s_first or s[-1] != s_last:
            raise ModelError("the trace does not match the summary")
    return ModelRun(clocks, count, s_first, s_last, bs_last, s, y)


class ModelTrimDevice(TrimDevice):
    """The production trim's reading on the model: reset, FBEN low, zero input, `clocks` clocks, BS."""

    def __init__(self, model):
        self.model = model

    def read_bs(self, code, clocks):
        try:
            return self.model.run(code, 0, 0.0, clocks).bs_last
        except ModelError as error:
            raise DeviceError(f"code {code}: {error}") from error


# ---- comparisons ----

def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
            or not math.isfinite(value):
        raise ModelError(f"{name} is {value!r}, not a finite number")
    return float(value)


def corrected_ratio(count, s_first, s_last, clocks):
    """(count + (s[N] - s[0]) / 2 FS) / N, in units of FS."""
    if isinstance(clocks, bool) or not isinstance(clocks, (int, np.integer)) or clocks < 1:
        raise ModelError(f"clocks is {clocks!r}")
    count = _finite("count", count)
    if count != round(count) or abs(count) > clocks or (round(count) - clocks) % 2:
        raise ModelError(f"a count of {count} does not fit {clocks} clocks")
    return (count + (_finite("s[N]", s_last) - _finite("s[0]", s_first)) / (2 * FS)) / clocks


def differences_pct(model, transistors, keys):
    """{key: (model - transistors) x 100} in % FS for each key; both must hold every key."""
    out = {}
    for key in keys:
        if key not in model or key not in transistors:
            raise ModelError(f"no figure for {key} ({'model' if key not in model else 'transistors'})")
        out[key] = (_finite(f"model {key}", model[key]) - _finite(f"transistors {key}", transistors[key])) * 100
    return out


def worst(diffs, keys):
    """The largest |difference| over keys; a missing key raises."""
    if not keys:
        raise ModelError("no figures to compare")
    try:
        return max(abs(_finite(key, diffs[key])) for key in keys)
    except KeyError as error:
        raise ModelError(f"no difference for {error}") from None


@dataclasses.dataclass(frozen=True)
class CellFit:
    gain_err: float
    k2: float          # 1/A: held = a0 + a1 (i + k2 i^2) + ...
    hd2: float         # signed second-harmonic ratio at HD2_AMP
    offset: float      # held current at zero input, A
    rms_error: float   # fit residual, A


def cell_fit(levels, held):
    """Fit held = a0 + a1 i + a2 i^2 + a3 i^3 over DC levels i (A); held is the cell's output current."""
    try:
        i = np.asarray(levels, dtype=float)
        h = np.asarray(held, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("the cell record is not numeric") from None
    if i.ndim != 1 or h.shape != i.shape:
        raise ModelError(f"{np.size(i)} levels against {np.size(h)} held values")
    if not (np.all(np.isfinite(i)) and np.all(np.isfinite(h))):
        raise ModelError("the cell record holds a value that is not a finite number")
    distinct = np.unique(np.round(i / HD2_AMP, 6))
    if len(distinct) < LEVELS_MIN or np.max(i) <= 0 or np.min(i) >= 0:
        raise ModelError(f"the cell record holds {len(distinct)} distinct levels, not {LEVELS_MIN} on both signs")
    a3, a2, a1, a0 = np.polyfit(i, h, 3)
    if not GAIN_MIN <= a1 <= GAIN_MAX:
        raise ModelError(f"the cell's gain reads {a1:.4g}, outside {GAIN_MIN} to {GAIN_MAX}: "
                         "not the cell's held current, or a swapped sign")
    fit = np.polyval([a3, a2, a1, a0], i)
    k2 = a2 / a1
    return CellFit(float(a1 - 1), float(k2), float(k2 * HD2_AMP / 2), float(a0),
                   float(np.sqrt(np.mean((h - fit) ** 2))))


def hd2_db(hd2):
    """|HD2| in dBc, floored at -400."""
    return 20 * math.log10(max(abs(hd2), 1e-20))


def split(values, keys):
    """{"common": (r+ + r-) / 2, "diff": (r+ - r-) / 2} of a pair of ratios (keys: the + case, the - case)."""
    plus, minus = keys
    if plus not in values or minus not in values:
        raise ModelError(f"no ratio for {plus if plus not in values else minus}")
    a, b = _finite(plus, values[plus]), _finite(minus, values[minus])
    return {"common": (a + b) / 2, "diff": (a - b) / 2}
