"""ARGIC loop bench (signoff command bench): trim at 27 C and 1.8 V, then 256 clocks from reset at
+0.125 uA and at -0.125 uA at the corner, with the trim code found; the decimator (rtl/argic_dec.sv, in
ngspice through d_cosim) gives the count ratio win_count / 256.

Prints: trim_code, trim_status, ratio_pos, ratio_neg, ratio_err_pct (the larger error of the two, in % FS),
cm_peak_ua (the largest common-mode signal of the A cells, held values over both runs, in uA).

One ngspice session is the whole of one sample (argic.NgspiceSession): the trim and the two closed-loop runs
keep its mismatch across alterparam and reset. Any failed simulation, stale reading or failed trim check
exits non-zero (R10).

The common mode is read through three bench-only copies of the memory NMOS (W=2 L=8, drain at 0.3 V), whose
gates follow the A+ and A- memory gates and the core's replica gate VCMR (the gate voltage at zero signal):
cm = (I(A+ copy) + I(A- copy)) / 2 - I(VCMR copy), taken while P2 is high (the A cells hold).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import macro_bench as mb  # noqa: E402
from argic import NgspiceSession, SimError, SpiceTrimDevice, TrimError, search  # noqa: E402

FS = 0.25e-6
IIN = 0.125e-6
TRIM_TEMP, TRIM_VDD = 27.0, 1.8

CM_PROBE = """* bench-only common-mode probe: copies of the memory NMOS whose gates follow the A gates and VCMR
BCPA gcpa 0 v=v(xdut.xint.xcore.gap)
BCPN gcpn 0 v=v(xdut.xint.xcore.gan)
BCPR gcpr 0 v=v(xdut.xint.xcore.vcmr)
VCPA dcpa 0 0.3
VCPN dcpn 0 0.3
VCPR dcpr 0 0.3
XCPA dcpa gcpa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPN dcpn gcpn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPR dcpr gcpr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.save v(bs) v(xdut.p2) i(vcpa) i(vcpn) i(vcpr) v(awv) """ + " ".join(f"v(awc{b})" for b in range(17))


def closed_loop(session, code, iin, temp, vdd):
    """256 clocks from reset with FBEN high at `iin`; returns (ratio, cm_peak in A)."""
    for bit in range(6):
        session.alterparam(f"t{bit}", (code >> bit) & 1)
    session.alterparam("fben", 1)
    session.alterparam("iin", iin)
    session.alterparam("vdd", vdd)
    session.set_temp(temp)
    session.reset()
    session.tran(1e-6, mb.t_window_end())
    count = session.value_at_end(mb.win_count_expr())
    if abs(count - round(count)) > 1e-6 or abs(count) > mb.WINDOW:
        raise SimError(f"win_count reads {count}, not a count of {mb.WINDOW} clocks")
    if count == 0 and abs(iin) > 0:
        # 0 is also the reset value: a window that never closed would read 0
        raise SimError("win_count is 0 at a nonzero input: the first window did not close")
    cm = session.value_at_end(
        f"vecmax(abs((-i(vcpa) - i(vcpn))/2 + i(vcpr)) * (v(xdut.p2) gt {vdd / 2:.6g}))")
    return count / mb.WINDOW, cm


def main():
    header = mb.env("SIGNOFF_HEADER")
    netlist = mb.env("SIGNOFF_NETLIST")
    run_dir = Path(mb.env("SIGNOFF_DIR"))
    temp = float(mb.env("SIGNOFF_TEMP"))
    vdd = float(mb.env("SIGNOFF_VDD"))
    vvp = mb.compile_decimator(run_dir)
    deck = run_dir / "loop_deck.sp"
    deck.write_text(mb.deck_text(header, netlist, vvp, extra=CM_PROBE))
    try:
        with NgspiceSession(deck, cwd=run_dir, timeout_s=900) as session:
            session.alterparam("vdd", TRIM_VDD)
            session.set_temp(TRIM_TEMP)
            device = SpiceTrimDevice(session, lambda clocks: mb.t_decision(clocks))
            result = search(device)
            print(f"trim_code = {result.code}")
            print(f"# trim: {result.status}; readings (code, bs): {result.readings}")
            pos, cm_pos = closed_loop(session, result.code, +IIN, temp, vdd)
            neg, cm_neg = closed_loop(session, result.code, -IIN, temp, vdd)
    except (SimError, TrimError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    err = max(abs(pos - IIN / FS), abs(neg + IIN / FS)) * 100
    print(f"ratio_pos = {pos:.6f}")
    print(f"ratio_neg = {neg:.6f}")
    print(f"ratio_err_pct = {err:.4f}")
    print(f"cm_peak_ua = {max(cm_pos, cm_neg) * 1e6:.5f}")
    print(f"trim_saturated = {1 if result.saturated else 0}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
