# ------------------------------------------------------------------------------------------------
# ngspice.py   ngspice pipe-mode session and trim device
# ------------------------------------------------------------------------------------------------
"""Each command is followed by an echo of a sentinel unique to the session, and has finished when that line
comes back. stderr is merged into stdout under `stdbuf -oL`, so a message can't land inside a printed number.
A command that does not finish within timeout_s kills the process group and raises SimError.

In ngspice-45 `reset` restores the deck's .temp, so the session re-applies a temperature set by set_temp
after each reset. tran() destroys every plot first and fails unless the run reached its stop time (R10).
"""

import math
import os
import queue
import re
import shutil
import signal
import subprocess
import threading
import time
import uuid
from pathlib import Path

from .trim import BITS, CODE_MAX, DeviceError, TrimDevice

# Lines that make a command's output worthless (matched case-insensitively).
_ERROR_PATTERNS = [
    r"^\s*error\b",  # "Error: ...", "ERROR"
    r"\berror:",
    r"\berror on line\b",
    r"^\s*fatal\b",
    r"timestep too small",
    r"simulation\(s\) aborted",
    r"\binterrupted\b",  # "tran simulation interrupted", "Simulation interrupted due to error!"
    r"doanalyses",  # "doAnalyses: TRAN: Timestep too small", "doAnalyses: pause requested"
    r"no such vector",
    r"not available or has zero length",  # a missing vector
    # "Warning: singular matrix" is not here: ngspice prints it during the operating point's first
    # iterations and then recovers by gmin stepping (seen on the macro at ss); a run that does not recover
    # fails by "timestep too small", by stopping before its stop time, or by a garbled reading.
    r"no such command",
    r"there aren't any circuits loaded",
    r"could not be simulated",
    r"transient solution failed",
    r"undefined parameter",
    r"unable to open",
    r"can't open",
]
_ERROR        = re.compile("|".join(f"(?:{pattern})" for pattern in _ERROR_PATTERNS), re.IGNORECASE)
_PROMPT       = re.compile(r"^ngspice \d+ -> ?")
_NAME         = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_TEMP         = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")
_END_NAME     = "argic_end_value"
_STOP_REL_TOL = 1e-9


class SimError(RuntimeError):
    """ngspice failed, stalled, printed an error, or gave no readable result."""


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} must be a finite number, not {value!r}")
    return f"{value:.12g}"


def _reading(text, what):
    """A number that ngspice printed, finite, or SimError."""
    try:
        value = float(text)
    except ValueError:
        raise SimError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise SimError(f"{what} reads {text!r}")
    return value


class NgspiceSession:
    """A running `ngspice -p deck_path` in folder cwd; each command must finish within timeout_s seconds."""

    # ---- cost of the transient runs of this process, all sessions ----
    _totals_lock = threading.Lock()
    _totals = {"runs": 0, "seconds": 0.0, "points": 0}

    @classmethod
    def totals(cls):
        """Transient runs completed in this process: {"runs", "seconds" simulated, "points" accepted}."""
        with cls._totals_lock:
            return dict(cls._totals)

    def __init__(self, deck_path, cwd=None, timeout_s=60.0, ngspice="ngspice", env=None):
        if not (isinstance(timeout_s, (int, float)) and timeout_s > 0):
            raise ValueError(f"timeout_s must be positive, not {timeout_s!r}")
        self.timeout_s = float(timeout_s)
        self.deck_path = Path(deck_path).resolve()
        self.cwd = Path(cwd).resolve() if cwd is not None else self.deck_path.parent
        self.log = []  # every line that ngspice printed, in order
        self._temp = None
        self._count = 0
        self._tag = uuid.uuid4().hex
        self._process = None
        if not self.deck_path.is_file():
            raise SimError(f"deck {self.deck_path} does not exist")
        if not self.cwd.is_dir():
            raise SimError(f"folder {self.cwd} does not exist")
        program = shutil.which(ngspice)
        if program is None:
            raise SimError(f"{ngspice} is not on PATH")
        argv = [program, "-p", str(self.deck_path)]
        if shutil.which("stdbuf"):
            argv = [shutil.which("stdbuf"), "-oL"] + argv
        environment = dict(os.environ)
        environment.update({"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "LC_ALL": "C"})
        environment.update(env or {})
        self._process = subprocess.Popen(
            argv, cwd=self.cwd, env=environment, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1, errors="replace", start_new_session=True)
        self._lines = queue.Queue()
        self._reader = threading.Thread(target=self._read, name=f"ngspice-{self._process.pid}", daemon=True)
        self._reader.start()
        try:
            # One thread a run; no quit question; 12 digits in printed values.  The deck's load messages come
            # back with this first exchange, so an error in the deck raises here.
            self.command("set num_threads=1\nset noaskquit\nset numdgt=12")
        except SimError as error:
            self.close()
            raise SimError(f"deck {self.deck_path} does not load: {error}") from None

    # ---- process -----------------------------------------------------------------------------------

    def _read(self):
        try:
            for line in self._process.stdout:
                self._lines.put(line.rstrip("\r\n"))
        except (OSError, ValueError):
            pass
        finally:
            self._lines.put(None)

    @property
    def pid(self):
        """The ngspice process's id (for its CPU time), or None once closed."""
        return None if self._process is None else self._process.pid

    @property
    def alive(self):
        return self._process is not None and self._process.poll() is None

    def _kill(self):
        if self._process is None:
            return
        if self._process.poll() is None:
            try:
                os.killpg(self._process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
        self._process.wait()
        reader = getattr(self, "_reader", None)
        if reader is not None and reader is not threading.current_thread():
            reader.join(timeout=2)
        for stream in (self._process.stdin, self._process.stdout):
            try:
                stream.close()
            except OSError:
                pass

    def close(self):
        """End ngspice: quit, and kill it if it does not end within a few seconds."""
        if self._process is None:
            return
        if self._process.poll() is None:
            try:
                self._process.stdin.write("quit\n")
                self._process.stdin.flush()
                self._process.wait(timeout=5)
            except (OSError, subprocess.TimeoutExpired):
                pass
        self._kill()
        self._process = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def __del__(self):
        try:
            self._kill()
        except Exception:
            pass

    # ---- commands ----------------------------------------------------------------------------------

    def _exchange(self, text, timeout_s=None):
        """Send the command lines of text and wait for the sentinel.  Returns (output, error lines)."""
        if not self.alive:
            raise SimError("the ngspice session has ended")
        lines = [line.strip() for line in str(text).split("\n") if line.strip()]
        if not lines:
            raise ValueError("an empty command")
        self._count += 1
        sentinel = f"ARGIC_DONE_{self._tag}_{self._count}"
        timeout_s = self.timeout_s if timeout_s is None else timeout_s
        try:
            self._process.stdin.write("\n".join(lines) + f"\necho {sentinel}\n")
            self._process.stdin.flush()
        except OSError as error:
            self._kill()
            raise SimError(f"ngspice does not take commands any more ({error}); it printed: "
                           f"{self._tail()}") from None
        sent = set(lines)
        output, errors = [], []
        deadline = time.monotonic() + timeout_s
        while True:
            remaining = deadline - time.monotonic()
            try:
                line = self._lines.get(timeout=max(remaining, 0.0)) if remaining > 0 else self._lines.get_nowait()
            except queue.Empty:
                self._kill()
                raise SimError(f"ngspice stalled: '{lines[0]}' did not finish within {timeout_s:g} s; "
                               "the process was killed") from None
            if line is None:
                self._kill()
                raise SimError(f"ngspice ended during '{lines[0]}'; it printed: {self._tail()}")
            self.log.append(line)
            if line.strip() == sentinel:
                return "\n".join(output), errors
            body = _PROMPT.sub("", line)
            if line != body or body.strip() in sent:
                continue  # ngspice echoes each command after its prompt
            output.append(body)
            if _ERROR.search(body):
                errors.append(body.strip())

    def _tail(self, count=8):
        return " | ".join(line for line in self.log[-count:] if line.strip()) or "nothing"

    def command(self, text, timeout_s=None):
        """Run control command(s) and return what they printed; an error line from ngspice raises SimError."""
        output, errors = self._exchange(text, timeout_s)
        if errors:
            label = "; ".join(line.strip() for line in str(text).split("\n") if line.strip())
            raise SimError(f"'{label}': ngspice printed: {_summary(errors)}")
        return output

    def alterparam(self, name, value):
        """Change a .param of the deck; it acts from the next reset."""
        if not isinstance(name, str) or not _NAME.match(name):
            raise ValueError(f"not a parameter name: {name!r}")
        self.command(f"alterparam {name}={_number(value, name)}")

    def reset(self):
        """Re-read the deck with its altered params (the same mismatch draw), and re-apply set_temp's value."""
        self.command("reset")
        if self._temp is not None:
            self.command(f"option temp={_number(self._temp, 'temperature')}")

    def set_temp(self, t):
        """Run at t degC from now on; each run checks that ngspice reports this temperature."""
        self.command(f"option temp={_number(t, 'temperature')}")
        self._temp = float(t)

    def param(self, name):
        """The value of a global .param of the deck, as ngspice evaluated it."""
        if not isinstance(name, str) or not _NAME.match(name):
            raise ValueError(f"not a parameter name: {name!r}")
        found = re.findall(rf"(?im)^\s*--->\s*{re.escape(name)}\s*=\s*(\S+)\s*$", self.command("listing param"))
        if len(found) != 1:
            raise SimError(f"the deck has no single global parameter {name} ({len(found)} found)")
        return _reading(found[0], f"parameter {name}")

    def tran(self, step, stop):
        """A transient run from a clean slate.  Raises SimError on an error line, on a run that stops before
        `stop`, and on a temperature other than set_temp's.  Returns what the run printed."""
        _number(step, "step")
        _number(stop, "stop")
        if not 0 < step < stop:
            raise ValueError(f"tran needs 0 < step < stop, not step {step!r}, stop {stop!r}")
        self.command("destroy all")  # no vector of an earlier run survives (R10)
        output, problems = self._exchange(f"tran {step:.12g} {stop:.12g}")
        end_text, end_errors = self._exchange("print time[length(time)-1] length(time)")
        found = re.findall(r"^\s*time\[length\(time\)-1\]\s*=\s*(\S+)\s*$", end_text, re.M)
        points = re.findall(r"^\s*length\(time\)\s*=\s*(\S+)\s*$", end_text, re.M)
        end = None
        if len(found) == 1 and not end_errors:
            try:
                end = float(found[0])
            except ValueError:
                end = None
        if end is None or not math.isfinite(end):
            problems.append("the run left no readable time vector" + (f" ({end_errors[0]})" if end_errors else ""))
        elif end < stop * (1 - _STOP_REL_TOL):
            problems.insert(0, f"the run stopped at {end:.9g} s, before its stop time {stop:.9g} s")
        if len(points) != 1 or not _is_float(points[0]):
            problems.append("the run's count of time points is unreadable")
        if self._temp is not None:
            temps = [float(value) for value in _TEMP.findall(output) if _is_float(value)]
            if not temps:
                problems.append(f"the run's log does not say at which temperature it ran (set: {self._temp:g} C)")
            elif any(abs(t - self._temp) > 1e-6 for t in temps):
                problems.append(f"the run was at TEMP = {temps[0]:g} C, not {self._temp:g} C as set")
        if problems:
            raise SimError(f"tran {step:.12g} {stop:.12g}: " + _summary(problems))
        with self._totals_lock:
            self._totals["runs"] += 1
            self._totals["seconds"] += end
            self._totals["points"] += int(float(points[0]))
        return output

    def _length(self, name):
        """The length of vector `name` (1 for a scalar)."""
        text = self.command(f"unlet argic_len\nlet argic_len = length({name})\nprint argic_len")
        found = re.findall(r"^\s*argic_len\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1 or not _is_float(found[0]) or float(found[0]) < 1:
            raise SimError(f"no readable length for {name}: {text.strip()!r}")
        return int(float(found[0]))

    def value_at_end(self, expr):
        """The last value of a vector expression (e.g. 'v(bs)') of the current run, as a finite float."""
        if not isinstance(expr, str) or not expr.strip() or re.search(r"[\n;]", expr):
            raise ValueError(f"not a vector expression: {expr!r}")
        # A scalar (vecmax(...), a device parameter) can't be indexed in ngspice: it is read whole.
        self.command(f"unlet {_END_NAME}\nlet {_END_NAME} = {expr.strip()}")
        length = self._length(_END_NAME)
        if length == 1:
            text = self.command(f"print {_END_NAME}")
            pattern = rf"^\s*{_END_NAME}\s*=\s*(\S+)\s*$"
        else:
            text = self.command(f"print {_END_NAME}[length({_END_NAME})-1]")
            pattern = rf"^\s*{_END_NAME}\[length\({_END_NAME}\)-1\]\s*=\s*(\S+)\s*$"
        found = re.findall(pattern, text, re.M)
        if len(found) != 1:
            raise SimError(f"no single value for {expr} at the end of the run; ngspice printed: {text.strip()!r}")
        return _reading(found[0], f"{expr} at the end")


def _summary(lines, count=4):
    """The first few distinct lines, joined, and how many more there were."""
    distinct = list(dict.fromkeys(lines))
    more = len(distinct) - count
    return "; ".join(distinct[:count]) + (f" (and {more} more)" if more > 0 else "")


def _is_float(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


class SpiceTrimDevice(TrimDevice):
    """The trim reading on a deck with .params t0..t5 (bit values 0/1), fben (0/1) and iin (A), and a node bs.

    read_bs(code, clocks): set the bits, FBEN low and zero input with alterparam, reset, run tran up to
    tstop_of(clocks) with step tstep, and compare v(bs) at the end with vdd/2, vdd being the deck's parameter
    vdd_param.  A value between 20% and 80% of vdd is garbled; it and any SimError raise DeviceError.
    """

    LOW, HIGH = 0.2, 0.8

    def __init__(self, session, tstop_of, bs_node="bs", vdd_param="vdd", tstep=1e-6):
        if not callable(tstop_of):
            raise ValueError("tstop_of must be a function of the clock count, giving the stop time in s")
        if not isinstance(bs_node, str) or not re.match(r"^[A-Za-z0-9_.:]+$", bs_node):
            raise ValueError(f"not a node name: {bs_node!r}")
        self.session = session
        self.tstop_of = tstop_of
        self.bs_node = bs_node
        self.vdd_param = vdd_param
        self.tstep = tstep
        self._vdd = None

    @property
    def vdd(self):
        if self._vdd is None:
            try:
                vdd = self.session.param(self.vdd_param)
            except SimError as error:
                raise DeviceError(f"can't read the supply parameter {self.vdd_param}: {error}") from error
            if not vdd > 0:
                raise DeviceError(f"the supply parameter {self.vdd_param} is {vdd}")
            self._vdd = vdd
        return self._vdd

    def read_bs(self, code, clocks):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= CODE_MAX:
            raise ValueError(f"code must be an integer 0..{CODE_MAX}, not {code!r}")
        if isinstance(clocks, bool) or not isinstance(clocks, int) or clocks < 1:
            raise ValueError(f"clocks must be a positive integer, not {clocks!r}")
        vdd = self.vdd
        try:
            for bit in range(BITS):
                self.session.alterparam(f"t{bit}", (code >> bit) & 1)
            self.session.alterparam("fben", 0)
            self.session.alterparam("iin", 0)
            self.session.reset()
            self.session.tran(self.tstep, self.tstop_of(clocks))
            v = self.session.value_at_end(f"v({self.bs_node})")
        except SimError as error:
            raise DeviceError(f"code {code}: {error}") from error
        if v >= self.HIGH * vdd:
            return 1
        if v <= self.LOW * vdd:
            return 0
        raise DeviceError(f"code {code}: v({self.bs_node}) = {v:.4g} V at the end is neither low nor high "
                          f"(vdd = {vdd:g} V)")
