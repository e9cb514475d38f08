# ---------------------------------------------------------------------------------------------------------
# benches/equivalence.py: macro decisions at reltol 1e-4 against 1e-5
# ---------------------------------------------------------------------------------------------------------

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import macro_bench as mb  # noqa: E402
from argic import NgspiceSession, SimError  # noqa: E402

# ---- run settings ----
CLOCKS = 256
IIN = 30e-9
SETTINGS = {"ci": "", "tight": ".options reltol=1e-5 chgtol=1e-14"}


def decisions(run_dir, name, header, netlist, extra, temp, vdd):
    deck = run_dir / f"{name}.sp"
    params = dict(mb.code_params(32), fben=1, iin=IIN)
    deck.write_text(mb.deck_text(header, netlist, None, extra=extra + "\n.save v(bs) v(xdut.p1) v(xdut.p1a) v(xdut.np) v(xdut.nn)",
                                 params=params))
    with NgspiceSession(deck, cwd=run_dir, timeout_s=7200) as session:
        session.set_temp(temp)
        wall = time.monotonic()
        session.tran(1e-6, mb.t_decision(CLOCKS))
        seconds = time.monotonic() - wall
        late, _ = mb.spurious_bs(session, run_dir, name, vdd)
        data = np.loadtxt(run_dir / f"{name}_bs.dat")
        diff_path = run_dir / f"{name}_nodes.dat"
        session.command(f"wrdata {diff_path} v(xdut.np)-v(xdut.nn)")
        nodes = np.loadtxt(diff_path)
    times = np.array([mb.t_decision(n) for n in range(1, CLOCKS + 1)])
    bs = np.interp(times, data[:, 0], data[:, 1])
    if np.any((bs > 0.2 * vdd) & (bs < 0.8 * vdd)):
        raise SimError(f"{name}: BS between the rails at a decision")
    # NP - NN as P1A falls, the comparator's sample (0.3 us before the decision read, P1A ~11 ns ahead of P1)
    sample = np.interp(times - 3e-6 - 20e-9, nodes[:, 0], nodes[:, 1])
    return bs > vdd / 2, late, seconds / (mb.t_decision(CLOCKS) / mb.T), sample


def main():
    header, netlist, run_dir, temp, vdd = mb.bench_env()
    try:
        runs = {name: decisions(run_dir, name, header, netlist, extra, temp, vdd)
                for name, extra in SETTINGS.items()}
    except SimError as error:
        print(f"equivalence bench failed: {error}", file=sys.stderr)
        return 1
    ci, tight = runs["ci"], runs["tight"]
    differ = np.nonzero(ci[0] != tight[0])[0]
    print(f"decisions_differ = {len(differ)}")
    if len(differ):
        print(f"first_differ = {differ[0] + 1}")
    for k in differ[:10]:
        print(f"# decision {k + 1}: ci {int(ci[0][k])} at {ci[3][k] * 1e6:.1f} uV, tight {int(tight[0][k])} at "
              f"{tight[3][k] * 1e6:.1f} uV (NP - NN sampled)")
    print(f"smallest_sample_uv = {np.min(np.abs(tight[3])) * 1e6:.3f}")
    print(f"ones_ci = {int(np.sum(ci[0]))}")
    print(f"ones_tight = {int(np.sum(tight[0]))}")
    print(f"spurious_bs_ci = {ci[1]}")
    print(f"spurious_bs_tight = {tight[1]}")
    print(f"seconds_per_clock_ci = {ci[2]:.3f}")
    print(f"seconds_per_clock_tight = {tight[2]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
