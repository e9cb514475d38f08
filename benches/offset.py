"""ARGIC offset bench (signoff command bench, one mismatch sample a run): input-referred offset before and
after trim, in closed loop at zero input from reset (R5, R7).

- trim: the production search (argic.trim) at 27 C and 1.8 V in one session of the deck without the
  decimator (alterparam and reset between readings);
- before: code 32, FBEN high, zero input, 512 clocks from reset (decimator window 512, win_sel = 1);
- after: the found code, FBEN high, zero input, 1024 clocks from reset (window 1024, win_sel = 2);
  each in a fresh session of the deck with the decimator (macro_bench DECIMATOR_NOTE); all three sessions
  read one deck and seed, and their mismatch signatures must agree.
Offset = FS x win_count / N (the count ratio at zero input is the offset in units of FS), printed as its
magnitude in % FS: offset_before_pct, offset_after_pct; signed values in nA as offset_before_na and
offset_after_na; trim_code.
At tt only (R2): the open-loop null, a bisection of the input current at code 32 with FBEN low (DAC parked,
half-LSB trim sink on) over 16 clocks from reset, between -16 and +16 nA in 6 steps (ends must read
opposite signs): null_open_na = minus the input at which the drift changes sign, which holds the half-LSB
sink; null_closed_na = offset_before_na; null_diff_na = null_closed_na - null_open_na, which is the half-LSB
sink (about 1.2 nA) when the two instruments agree.
Any failed simulation, stale reading or failed check exits non-zero (R10).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import macro_bench as mb  # noqa: E402
from argic import NgspiceSession, SimError, SpiceTrimDevice, TrimError, search  # noqa: E402

FS = 0.25e-6
TRIM_TEMP, TRIM_VDD = 27.0, 1.8
SAVE = ".save v(bs) v(awv) " + " ".join(f"v(awc{b})" for b in range(17))


def open_loop_null(session, vdd):
    """Bisection of the input current (A) at which the 16-clock open-loop drift changes sign, code 32."""
    def reads(iin):
        for bit in range(6):
            session.alterparam(f"t{bit}", 1 if bit == 5 else 0)
        session.alterparam("fben", 0)
        session.alterparam("iin", iin)
        session.reset()
        session.tran(1e-6, mb.t_decision(16))
        v = session.value_at_end("v(bs)")
        if 0.2 * vdd < v < 0.8 * vdd:
            raise SimError(f"open-loop null: v(bs) = {v:.3g} V at the end, neither low nor high")
        return 1 if v >= 0.8 * vdd else 0
    lo, hi = -16e-9, 16e-9
    if not (reads(lo) == 0 and reads(hi) == 1):
        raise SimError("open-loop null: the bisection's ends do not read opposite signs")
    for _ in range(6):
        mid = (lo + hi) / 2
        if reads(mid):
            hi = mid
        else:
            lo = mid
    return (lo + hi) / 2


def measure(run_dir, name, header, netlist, vvp, code, ws, clocks, temp):
    params = dict(mb.code_params(code), fben=1, iin=0.0, ws0=ws & 1, ws1=(ws >> 1) & 1, ws2=(ws >> 2) & 1)
    session = mb.closed_loop_session(run_dir, name, header, netlist, vvp, params, mb.t_window_end(clocks), temp,
                                     extra=SAVE)
    with session:
        count = session.value_at_end(mb.win_count_expr())
        if abs(count - round(count)) > 1e-6 or abs(count) > clocks:
            raise SimError(f"{name}: win_count reads {count}, not a count of {clocks} clocks")
        if session.value_at_end("vecmax(v(awv))") < 0.5:
            raise SimError(f"{name}: win_valid never rose: the window did not close")
        return count / clocks * FS, mb.mismatch_signature(session)


def main():
    header = mb.env("SIGNOFF_HEADER")
    netlist = mb.env("SIGNOFF_NETLIST")
    run_dir = Path(mb.env("SIGNOFF_DIR"))
    temp = float(mb.env("SIGNOFF_TEMP"))
    corner = mb.env("SIGNOFF_CORNER")
    try:
        vvp = mb.compile_decimator(run_dir)
        deck = run_dir / "trim_deck.sp"
        deck.write_text(mb.deck_text(header, netlist, None))
        with NgspiceSession(deck, cwd=run_dir, timeout_s=900) as session:
            session.alterparam("vdd", TRIM_VDD)
            session.set_temp(TRIM_TEMP)
            result = search(SpiceTrimDevice(session, lambda clocks: mb.t_decision(clocks)))
            sig0 = mb.mismatch_signature(session)
            null_open = None
            if corner == "tt":
                null_open = -open_loop_null(session, TRIM_VDD)
        before, sig1 = measure(run_dir, "offset_before", header, netlist, vvp, 32, 1, 512, temp)
        after, sig2 = measure(run_dir, "offset_after", header, netlist, vvp, result.code, 2, 1024, temp)
        if not sig0 == sig1 == sig2:
            raise SimError(f"the sessions drew different mismatch: {sig0} / {sig1} / {sig2}")
    except (SimError, TrimError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {result.code}")
    print(f"# trim: {result.status}; readings (code, bs): {result.readings}")
    print(f"offset_before_na = {before * 1e9:.4f}")
    print(f"offset_after_na = {after * 1e9:.4f}")
    print(f"offset_before_pct = {abs(before) / FS * 100:.4f}")
    print(f"offset_after_pct = {abs(after) / FS * 100:.4f}")
    if null_open is not None:
        print(f"null_open_na = {null_open * 1e9:.4f}")
        print(f"null_closed_na = {before * 1e9:.4f}")
        print(f"null_diff_na = {(before - null_open) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
