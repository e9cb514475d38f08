# ---------------------------------------------------------------------------------------------------------
# benches/loop.py: count ratios after trim, decimator in the loop
# ---------------------------------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import macro_bench as mb  # noqa: E402
from core_source import core_source  # noqa: E402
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
XCPA1 dcpa gcpa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPA2 dcpa gcpa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPN1 dcpn gcpn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPN2 dcpn gcpn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPR1 dcpr gcpr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPR2 dcpr gcpr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
.save v(bs) v(xdut.p1) v(xdut.p2) v(xdut.p1a) i(vcpa) i(vcpn) i(vcpr) v(awv) """ + " ".join(f"v(awc{b})" for b in range(17))


def trim(run_dir, header, netlist):
    """The production trim search at 27 C, 1.8 V; returns (TrimResult, mismatch signature)."""
    deck = run_dir / "trim_deck.sp"
    deck.write_text(mb.deck_text(header, netlist, None))
    with NgspiceSession(deck, cwd=run_dir, timeout_s=900) as session:
        session.alterparam("vdd", TRIM_VDD)
        session.set_temp(TRIM_TEMP)
        device = SpiceTrimDevice(session, lambda clocks: mb.t_decision(clocks))
        result = search(device)
        return result, mb.mismatch_signature(session)


def held_common_mode(session, run_dir, name, vdd):
    """Largest |cm| read 0.5 us before each fall of P2, where the A cells hold and the probes have settled.

    The replica gate VCMR takes a kick of up to ~7 uA of probe current at each P2 rise in the extracted core
    (ff_hot), gone within 0.1 us; a read over the whole phase would report that kick, not the held signal."""
    import numpy as np
    path = run_dir / f"{name}_cm.dat"
    session.command(f"wrdata {path} i(vcpa) i(vcpn) i(vcpr) v(xdut.p2)")
    try:
        data = np.loadtxt(path)
        t, ia, ineg, ir, p2 = data[:, 0], -data[:, 1], -data[:, 3], -data[:, 5], data[:, 7]
    except (OSError, ValueError, IndexError) as error:
        raise SimError(f"{name}: can't read the common-mode probes back: {error}") from None
    high = p2 > vdd / 2
    falls = t[1:][high[:-1] & ~high[1:]]
    if len(falls) < mb.WINDOW:
        raise SimError(f"{name}: only {len(falls)} P2 falls in the run")
    at = falls - 0.5e-6
    cm = (np.interp(at, t, ia) + np.interp(at, t, ineg)) / 2 - np.interp(at, t, ir)
    if not np.all(np.isfinite(cm)):
        raise SimError(f"{name}: the common-mode read is not a number")
    return float(np.max(np.abs(cm)))


def closed_loop(run_dir, name, header, netlist, vvp, code, iin, temp):
    """256 clocks from reset with FBEN high at `iin`; returns (ratio, cm_peak in A, late BS changes, signature)."""
    params = dict(mb.code_params(code), fben=1, iin=iin)
    session = mb.closed_loop_session(run_dir, name, header, netlist, vvp, params, mb.t_window_end(), temp,
                                     extra=CM_PROBE)
    with session:
        count = session.value_at_end(mb.win_count_expr())
        if abs(count - round(count)) > 1e-6 or abs(count) > mb.WINDOW:
            raise SimError(f"{name}: win_count reads {count}, not a count of {mb.WINDOW} clocks")
        if session.value_at_end("vecmax(v(awv))") < 0.5:
            raise SimError(f"{name}: win_valid never rose: the first window did not close")
        vdd = float(mb.env("SIGNOFF_VDD"))
        cm = held_common_mode(session, run_dir, name, vdd)
        late, times = mb.spurious_bs(session, run_dir, name, vdd)
        if late:
            print(f"# {name}: BS changed away from a decision at {', '.join(f'{x * 1e6:.2f}' for x in times[:8])} us")
        return count / mb.WINDOW, cm, late, mb.mismatch_signature(session)


def main():
    header, netlist, run_dir, temp, _ = mb.bench_env()
    print(f"# core netlist: {core_source(netlist)}")
    try:
        vvp = mb.compile_decimator(run_dir)
        result, sig0 = trim(run_dir, header, netlist)
        print(f"trim_code = {result.code}")
        print(f"# trim at {TRIM_TEMP:g} C, {TRIM_VDD:g} V: {result.status}; readings (code, bs): {result.readings}")
        pos, cm_pos, late_pos, sig1 = closed_loop(run_dir, "loop_pos", header, netlist, vvp, result.code, +IIN, temp)
        neg, cm_neg, late_neg, sig2 = closed_loop(run_dir, "loop_neg", header, netlist, vvp, result.code, -IIN, temp)
        if not sig0 == sig1 == sig2:
            raise SimError(f"the sessions drew different mismatch: {sig0} / {sig1} / {sig2}")
    except (SimError, TrimError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    err = max(abs(pos - IIN / FS), abs(neg + IIN / FS)) * 100
    print(f"ratio_pos = {pos:.6f}")
    print(f"ratio_neg = {neg:.6f}")
    print(f"ratio_err_pct = {err:.4f}")
    print(f"cm_peak_ua = {max(cm_pos, cm_neg) * 1e6:.5f}")
    print(f"trim_saturated = {1 if result.saturated else 0}")
    print(f"spurious_bs = {late_pos + late_neg}")
    mb.cost_line()
    return 0


if __name__ == "__main__":
    sys.exit(main())
