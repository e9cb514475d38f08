# ---------------------------------------------------------------------------------------------------------
# doc/cpu_table.py: CPU table by bench from a sign-off run
# ---------------------------------------------------------------------------------------------------------
"""Reads the "# cost:" lines that the macro benches print (benches/macro_bench.py, cost_line) in every
command.log of a macro bench under a sign-off run's folder, and prints a Markdown table by bench: runs, clocks a run, time
points a clock, CPU-s a clock, CPU-s and CPU-minutes. With --ci-cpu-s (the figure .ci/run printed) it adds the
remainder: the total less the listed benches. A command.log without a cost line fails the table, and so does
a folder with none."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MACRO_BENCHES = {"loop", "offset", "model", "residue_tb", "trim_null", "equivalence", "offset_blocks"}
COST = re.compile(r"^# cost: (\d+) runs, ([0-9.]+) simulated clocks, (\d+) time points, CPU ([0-9.]+) s$", re.M)


def bench_of(log, root):
    """'bench' for ROOT/.../spec/bench/..., or 'fault F: bench' where a fault's copy holds the log."""
    parts = log.relative_to(root).parts
    if "spec" not in parts:
        raise ValueError(f"{log}: not under a spec folder")
    at = parts.index("spec")
    bench = parts[at + 1]
    before = [part for part in parts[:at] if part not in (".", "")]
    return f"{'/'.join(before)}: {bench}" if before else bench


def collect(root):
    """{bench: [runs, clocks, points, cpu_s, logs]} over every command.log with a cost line."""
    table = defaultdict(lambda: [0, 0.0, 0, 0.0, 0])
    logs = sorted(root.rglob("command.log"))
    if not logs:
        raise SystemExit(f"no command.log under {root}")
    for log in logs:
        bench = bench_of(log, root)
        if bench.split(": ")[-1] not in MACRO_BENCHES:
            continue
        found = COST.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise SystemExit(f"{log}: {len(found)} cost lines, not one")
        runs, clocks, points, cpu = found[0]
        row = table[bench]
        row[0] += int(runs)
        row[1] += float(clocks)
        row[2] += int(points)
        row[3] += float(cpu)
        row[4] += 1
    return table


def markdown(table, ci_cpu_s=None):
    lines = ["| bench | runs | clocks a run | time points a clock | CPU-s a clock | CPU-s | CPU-minutes |",
             "|---|---|---|---|---|---|---|"]
    total = 0.0
    for bench, (_, clocks, points, cpu, logs) in sorted(table.items(), key=lambda item: -item[1][3]):
        lines.append(f"| {bench} | {logs} | {clocks / logs:.0f} | {points / clocks:.0f} | {cpu / clocks:.2f} | "
                     f"{cpu:.0f} | {cpu / 60:.1f} |")
        total += cpu
    lines.append(f"| macro benches listed | | | | | {total:.0f} | {total / 60:.1f} |")
    if ci_cpu_s is not None:
        rest = ci_cpu_s - total
        if rest < 0:
            raise SystemExit(f"the listed benches took {total:.0f} CPU-s, more than the CI total {ci_cpu_s:.0f}")
        lines.append(f"| the rest: block decks, layout, DRC, LVS, extraction, flow, faults' other reruns, tests, "
                     f"installs | | | | | {rest:.0f} | {rest / 60:.1f} |")
        lines.append(f"| whole CI | | | | | {ci_cpu_s:.0f} | {ci_cpu_s / 60:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_folder", type=Path, help="a sign-off run's folder, e.g. build/signoff/argic")
    parser.add_argument("--ci-cpu-s", type=float, help="the CPU-s that .ci/run printed for the same run")
    args = parser.parse_args(argv)
    if not args.run_folder.is_dir():
        raise SystemExit(f"{args.run_folder} is not a folder")
    print(markdown(collect(args.run_folder), args.ci_cpu_s))
    return 0


if __name__ == "__main__":
    sys.exit(main())
