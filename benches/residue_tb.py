# ---------------------------------------------------------------------------------------------------------
# benches/residue_tb.py: residue reader on the macro, known input
# ---------------------------------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import macro_bench as mb  # noqa: E402
import offset as ob  # noqa: E402
from argic import SimError, residue  # noqa: E402

# A swapped sign reads -5 nA, a factor of 2 reads 2.5 or 10, and a reader that falls back to the bare count
# is off by up to FS / 128 = 1.95 nA.

# ---- settings ----
IIN = 5e-9
CODE = 32


def main():
    header, netlist, run_dir, temp, vdd = mb.bench_env()
    try:
        with ob.open_session(run_dir, header, netlist, "residue_deck") as session:
            session.set_temp(temp)
            known, _, late_known = ob.residue_run(session, run_dir, "known", CODE, 1, IIN, ob.CLOCKS_AFTER, vdd)
            zero, _, late_zero = ob.residue_run(session, run_dir, "zero", CODE, 1, 0.0, ob.CLOCKS_AFTER, vdd)
    except (SimError, residue.ResidueError) as error:
        print(f"residue bench failed: {error}", file=sys.stderr)
        return 1
    print(f"read_na = {known.offset * 1e9:.4f}")
    print(f"zero_na = {zero.offset * 1e9:.4f}")
    print(f"err_na = {abs(known.offset - zero.offset - IIN) * 1e9:.4f}")
    print(f"count_only_na = {known.count_part * 1e9:.4f}")
    print(f"spurious_bs = {late_known + late_zero}")
    mb.cost_line()
    return 0


if __name__ == "__main__":
    sys.exit(main())
