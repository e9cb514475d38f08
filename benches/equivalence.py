# ---------------------------------------------------------------------------------------------------------
# benches/equivalence.py: macro decisions at reltol 1e-4 against 1e-5
# ---------------------------------------------------------------------------------------------------------

import os
import re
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
# CLK's source ramps start every half period; the clock generator switches within 30 ns of each
EDGE_WINDOW = 30e-9


def cpu_seconds(pid):
    """User and system CPU time of process pid (Linux /proc)."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError) as error:
        raise SimError(f"can't read the CPU time of ngspice (pid {pid}): {error}") from None


def solver_count(session, key):
    """A count from ngspice's rusage (traniter: Newton iterations of the transient, rejected steps included)."""
    found = re.findall(r"=\s*(\d+)\s*$", session.command(f"rusage {key}"), re.M)
    if len(found) != 1:
        raise SimError(f"rusage {key} gave no single count")
    return int(found[0])


def time_points(t):
    """Accepted time points a clock after the release of reset (2 T), and those within EDGE_WINDOW after a
    CLK edge."""
    t = t[t >= 2 * mb.T]
    clocks = (t[-1] - 2 * mb.T) / mb.T
    edge = np.floor(t / (mb.T / 2)) * (mb.T / 2)
    near = np.count_nonzero(t - edge < EDGE_WINDOW)
    return len(t) / clocks, near / clocks


def p1_falls(t, p1, starts, level):
    """Times at which P1 first falls through `level` within 200 ns after each of `starts`."""
    falls = []
    for start in starts:
        i0, i1 = np.searchsorted(t, start), np.searchsorted(t, start + 200e-9)
        seg = p1[i0:i1 + 1]
        j = np.nonzero((seg[:-1] >= level) & (seg[1:] < level))[0]
        if not len(j):
            raise SimError(f"P1 does not fall within 200 ns after {start:.9g} s")
        j = i0 + j[0]
        falls.append(t[j] + (level - p1[j]) * (t[j + 1] - t[j]) / (p1[j + 1] - p1[j]))
    return np.array(falls)


def decisions(run_dir, name, header, netlist, extra, temp, vdd):
    deck = run_dir / f"{name}.sp"
    params = dict(mb.code_params(32), fben=1, iin=IIN)
    deck.write_text(mb.deck_text(header, netlist, None, extra=extra + "\n.save v(bs) v(xdut.p1) v(xdut.p1a) v(xdut.np) v(xdut.nn)"
                                 " v(xdut.xcmp.sp) v(xdut.xcmp.sn)",
                                 params=params))
    with NgspiceSession(deck, cwd=run_dir, timeout_s=7200) as session:
        session.set_temp(temp)
        pid = session.pid
        wall, cpu = time.monotonic(), cpu_seconds(pid)
        session.tran(1e-6, mb.t_decision(CLOCKS))
        seconds, cpu = time.monotonic() - wall, cpu_seconds(pid) - cpu
        iterations = solver_count(session, "traniter")
        late, _ = mb.spurious_bs(session, run_dir, name, vdd)
        data = np.loadtxt(run_dir / f"{name}_bs.dat")
        diff_path = run_dir / f"{name}_nodes.dat"
        session.command(f"wrdata {diff_path} v(xdut.np)-v(xdut.nn)")
        nodes = np.loadtxt(diff_path)
        held_path = run_dir / f"{name}_held.dat"
        session.command(f"wrdata {held_path} v(xdut.xcmp.sp)-v(xdut.xcmp.sn)")
        held = np.loadtxt(held_path)
    times = np.array([mb.t_decision(n) for n in range(1, CLOCKS + 1)])
    bs = np.interp(times, data[:, 0], data[:, 1])
    if np.any((bs > 0.2 * vdd) & (bs < 0.8 * vdd)):
        raise SimError(f"{name}: BS between the rails at a decision")
    # NP - NN 20 ns before the CLK fall that ends phase 1 (3 us before the decision read)
    sample = np.interp(times - 3e-6 - 20e-9, nodes[:, 0], nodes[:, 1])
    # SP - SN, the comparator's held sample, as P1 starts to fall (sampling gates open, no regeneration yet)
    held = np.interp(p1_falls(data[:, 0], data[:, 3], times - 3e-6, 0.9 * vdd), held[:, 0], held[:, 1])
    clocks = mb.t_decision(CLOCKS) / mb.T
    return (bs > vdd / 2, late, seconds / clocks, sample, cpu / clocks, time_points(data[:, 0]), held,
            iterations / clocks)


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
        print(f"# decision {k + 1}: ci {int(ci[0][k])} at {ci[3][k] * 1e6:.1f} uV (held {ci[6][k] * 1e6:.1f}), "
              f"tight {int(tight[0][k])} at {tight[3][k] * 1e6:.1f} uV (held {tight[6][k] * 1e6:.1f}) "
              f"(NP - NN 20 ns before the CLK fall; SP - SN held as P1 falls)")
    print(f"smallest_sample_uv = {np.min(np.abs(tight[3])) * 1e6:.3f}")
    print(f"smallest_held_uv = {np.min(np.abs(tight[6])) * 1e6:.3f}")
    # decisions against the sign of the held sample (the comparator's own offset aside)
    print(f"held_sign_differ_ci = {int(np.sum((ci[6] > 0) != ci[0]))}")
    print(f"held_sign_differ_tight = {int(np.sum((tight[6] > 0) != tight[0]))}")
    print(f"ones_ci = {int(np.sum(ci[0]))}")
    print(f"ones_tight = {int(np.sum(tight[0]))}")
    print(f"spurious_bs_ci = {ci[1]}")
    print(f"spurious_bs_tight = {tight[1]}")
    print(f"seconds_per_clock_ci = {ci[2]:.3f}")
    print(f"seconds_per_clock_tight = {tight[2]:.3f}")
    print(f"cpu_s_per_clock_ci = {ci[4]:.3f}")
    print(f"cpu_s_per_clock_tight = {tight[4]:.3f}")
    print(f"points_per_clock_ci = {ci[5][0]:.1f}")
    print(f"points_per_clock_tight = {tight[5][0]:.1f}")
    print(f"edge_points_per_clock_ci = {ci[5][1]:.1f}")
    print(f"edge_points_per_clock_tight = {tight[5][1]:.1f}")
    print(f"iterations_per_clock_ci = {ci[7]:.0f}")
    print(f"iterations_per_clock_tight = {tight[7]:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
