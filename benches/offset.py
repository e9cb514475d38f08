# ---------------------------------------------------------------------------------------------------------
# benches/offset.py: offset before and after trim, one sample
# ---------------------------------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

import macro_bench as mb  # noqa: E402
from argic import NgspiceSession, SimError, SpiceTrimDevice, TrimError, search  # noqa: E402
from argic import residue  # noqa: E402

# ---- settings ----
FS = residue.FS
TRIM_TEMP, TRIM_VDD = 27.0, 1.8
CLOCKS_BEFORE = 16
CLOCKS_AFTER = 64
SINK_MIN, SINK_MAX = 0.2e-9, 3e-9
HALF_SINK = "@m.xdut.xtrim.xhm.msky130_fd_pr__nfet_01v8[id]"
# gain window (gain_mc): one closed-loop window after trim at this input, at tt only
GAIN_IIN = 0.125e-6
GAIN_CORNER = "tt"
# copies carry up to J + FS + |i| there, plus the sample's J mismatch
GAIN_COPY_RANGE = (0.4 * residue.J, 1.6 * residue.J)
IREF_PIN = "@m.xiro.msky130_fd_pr__pfet_01v8[id]"
PIN_MIN, PIN_MAX = 0.8e-6, 1.2e-6

# Bench-only copies of the memory NMOS (two units W=2 L=16, as the memory device) whose gates follow the
# A+ and A- memory gates; drains held at 0.3 V, near the memory drain.
PROBE = f"""* residue probe: copies of the memory NMOS on the A gates
BCPA gcpa 0 v=v(xdut.xint.xcore.gap)
BCPN gcpn 0 v=v(xdut.xint.xcore.gan)
VCPA dcpa 0 0.3
VCPN dcpn 0 0.3
XCPA1 dcpa gcpa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPA2 dcpa gcpa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPN1 dcpn gcpn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPN2 dcpn gcpn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
.save v(bs) v(xdut.p1) v(xdut.p2) v(xdut.p1a) i(vcpa) i(vcpn) {HALF_SINK} {IREF_PIN}"""


def stop_time(clocks):
    """Just past the phase-2 window that holds s[clocks] (P2 high from (2 + k) T to (2.5 + k) T)."""
    return (2.5 + clocks) * mb.T + 2e-6


def open_session(run_dir, header, netlist, name="offset_deck"):
    deck = Path(run_dir) / f"{name}.sp"
    deck.write_text(mb.deck_text(header, netlist, None, extra=PROBE))
    return NgspiceSession(deck, cwd=run_dir, timeout_s=1800)


def residue_run(session, run_dir, name, code, fben, iin, clocks, vdd, alters=(), copy_range=None):
    """One run from reset; returns (Residue, half-LSB sink in A or None, late BS changes).  alters:
    (device parameter, value) pairs set after the reset, which clears them; copy_range as residue.read."""
    for key, value in dict(mb.code_params(code), fben=fben, iin=iin, vdd=vdd).items():
        session.alterparam(key, value)
    session.reset()
    for target, value in alters:
        session.command(f"alter {target} = {value:.12g}")
    session.tran(1e-6, stop_time(clocks))
    return read_record(session, run_dir, name, code, fben, clocks, vdd, copy_range)


def write_record(session, path):
    """The probe record of the run just made, written to path."""
    path.unlink(missing_ok=True)
    session.command(f"wrdata {path} i(vcpa) i(vcpn) v(bs) v(xdut.p2) {HALF_SINK}")


def read_file(path, name, code, fben, clocks, vdd, copy_range=None):
    """The residue and, in open loop, the half-LSB sink of one written record."""
    try:
        data = np.loadtxt(path)
        t, i_plus, i_minus, bs, p2, sink = (data[:, 0], -data[:, 1], -data[:, 3], data[:, 5], data[:, 7],
                                            data[:, 9])
    except (OSError, ValueError, IndexError) as error:
        raise SimError(f"{name}: can't read the record back: {error}") from None
    if t[-1] < stop_time(clocks) * (1 - 1e-9):
        raise SimError(f"{name}: the record ends at {t[-1]:.6g} s, before {stop_time(clocks):.6g} s")
    reading = residue.read(t, i_plus, i_minus, bs, p2, vdd, clocks, closed=bool(fben), start=mb.T_RSTN,
                           copy_range=copy_range)
    half = None
    if not fben:
        half = float(np.mean(sink[t > mb.T_RSTN]))
        if not SINK_MIN <= half <= SINK_MAX:
            raise SimError(f"{name}: the half-LSB sink reads {half * 1e9:.4g} nA, outside "
                           f"{SINK_MIN * 1e9:g} to {SINK_MAX * 1e9:g} nA")
    # The closed loop's rho fit is not printed: there s and y move together, so leak and DAC weight mix.
    print(f"# {name}: code {code}, FBEN {fben}, {clocks} clocks: {reading.offset * 1e9:+.4f} nA "
          f"(count {reading.count}, s {reading.s_first * 1e9:+.2f} -> {reading.s_last * 1e9:+.2f} nA, "
          f"worst step off {reading.worst_step * 1e9:.2f} nA"
          + (f", rho {reading.rho:.5f}, half-LSB sink {half * 1e9:.4f} nA)" if half is not None else ")"), flush=True)
    return reading, half


def read_record(session, run_dir, name, code, fben, clocks, vdd, copy_range=None):
    """The residue, half-LSB sink and late BS changes of the run just made (see residue_run)."""
    path = Path(run_dir) / f"{name}.dat"
    write_record(session, path)
    reading, half = read_file(path, name, code, fben, clocks, vdd, copy_range)
    late = 0
    if fben:
        late, times = mb.spurious_bs(session, run_dir, name, vdd)
        if late:
            print(f"# {name}: BS changed away from a decision at "
                  f"{', '.join(f'{x * 1e6:.2f}' for x in times[:8])} us")
    return reading, half, late


def pin_current(session, run_dir, name):
    """The IREF pin's own current (A), the bench reference's drain current averaged after reset."""
    path = Path(run_dir) / f"{name}_pin.dat"
    path.unlink(missing_ok=True)
    session.command(f"wrdata {path} {IREF_PIN}")
    try:
        data = np.loadtxt(path)
        t, pin = data[:, 0], np.abs(data[:, 1])
    except (OSError, ValueError, IndexError) as error:
        raise SimError(f"{name}: can't read the IREF pin back: {error}") from None
    late = t > mb.T_RSTN
    current = float(np.trapezoid(pin[late], t[late]) / (t[late][-1] - t[late][0]))
    if not PIN_MIN <= current <= PIN_MAX:
        raise SimError(f"{name}: the IREF pin reads {current * 1e6:.4g} uA, outside {PIN_MIN * 1e6:g} to "
                       f"{PIN_MAX * 1e6:g} uA")
    return current


class RecordingTrimDevice(SpiceTrimDevice):
    """The production trim reading, run on to stop_time so that each record also holds s[clocks], and
    written to a file: where the corner is the trim's own 27 C and 1.8 V, its open-loop readings at code 32
    and at the found code are the "before" and null_open runs, so they are read from it and not run again.
    Readings far from the null leave the copies' range, so only those two are read, and only the latest
    record at each code is kept."""

    def __init__(self, session, run_dir):
        super().__init__(session, stop_time)
        self.run_dir, self.records = Path(run_dir), {}

    def read_bs(self, code, clocks):
        bs = super().read_bs(code, clocks)
        path = self.run_dir / f"trim_code{code}.dat"
        write_record(self.session, path)
        self.records[code] = (clocks, path)
        return bs

    def read(self, code, vdd):
        """The residue and half-LSB sink of the latest reading at `code`."""
        if code not in self.records:
            raise SimError(f"the trim never read code {code} (read {sorted(self.records)})")
        clocks, path = self.records[code]
        return read_file(path, f"trim reading at code {code}", code, 0, clocks, vdd)


def main():
    header, netlist, run_dir, temp, vdd = mb.bench_env()
    at_trim = abs(temp - TRIM_TEMP) < 1e-9 and abs(vdd - TRIM_VDD) < 1e-9
    try:
        with open_session(run_dir, header, netlist) as session:
            # production trim at 27 C, 1.8 V
            session.alterparam("vdd", TRIM_VDD)
            session.set_temp(TRIM_TEMP)
            if at_trim:
                device = RecordingTrimDevice(session, run_dir)
                result = search(device)
            else:
                device = SpiceTrimDevice(session, lambda n: mb.t_decision(n))
                result = search(device)
            print(f"# trim at {TRIM_TEMP:g} C, {TRIM_VDD:g} V: code {result.code}, {result.status}; "
                  f"readings (code, bs): {result.readings}", flush=True)
            signature = mb.mismatch_signature(session)

            # at the corner, code held
            session.set_temp(temp)
            if at_trim:
                # the trim's readings at code 32 and at the found code (its end check), read afresh
                before, half = device.read(32, vdd)
                found, half_found = device.read(result.code, vdd)
            else:
                before, half, _ = residue_run(session, run_dir, "before", 32, 0, 0.0, CLOCKS_BEFORE, vdd)
            after, _, late = residue_run(session, run_dir, "after", result.code, 1, 0.0, CLOCKS_AFTER, vdd)
            gain = None
            if mb.env("SIGNOFF_CORNER") == GAIN_CORNER:
                # the loop's gain against the IREF pin: the same window at GAIN_IIN less the zero-input one
                gain, _, late_gain = residue_run(session, run_dir, "gain", result.code, 1, GAIN_IIN, CLOCKS_AFTER,
                                                 vdd, copy_range=GAIN_COPY_RANGE)
                late += late_gain
                pin = pin_current(session, run_dir, "gain")
            null_open = found.offset + half_found if at_trim else None
            if mb.mismatch_signature(session) != signature:
                raise SimError("the sample's mismatch changed within the session")
    except (SimError, TrimError, residue.ResidueError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1

    # half-LSB sink added back (F8)
    offset_before = before.offset + half
    offset_after = after.offset
    print(f"trim_code = {result.code}")
    print(f"trim_saturated = {1 if result.saturated else 0}")
    print(f"offset_before_na = {offset_before * 1e9:.4f}")
    print(f"offset_after_na = {offset_after * 1e9:.4f}")
    print(f"offset_before_pct = {abs(offset_before) / FS * 100:.4f}")
    print(f"offset_after_pct = {abs(offset_after) / FS * 100:.4f}")
    print(f"half_sink_na = {half * 1e9:.4f}")
    print(f"spurious_bs = {late}")
    if gain is not None:
        # reading / i = (FS / I_FB); against the pin, the ideal I_FB is pin / 4
        gain_err = (gain.offset - after.offset) / GAIN_IIN * pin / (4 * FS) - 1
        print(f"gain_reading_na = {gain.offset * 1e9:.4f}")
        print(f"iref_pin_ua = {pin * 1e6:.5f}")
        print(f"gain_err_pct = {gain_err * 100:.4f}")
    if null_open is not None:
        print(f"null_open_na = {null_open * 1e9:.4f}")
        print(f"null_closed_na = {offset_after * 1e9:.4f}")
        print(f"null_diff_na = {(offset_after - null_open) * 1e9:.4f}")
    mb.cost_line()
    return 0


if __name__ == "__main__":
    sys.exit(main())
