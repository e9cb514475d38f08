# ---------------------------------------------------------------------------------------------------------
# benches/trim_null.py: offset left by the production trim
# ---------------------------------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import macro_bench as mb  # noqa: E402
import offset as ob  # noqa: E402
from argic import SimError, TrimError, residue, search  # noqa: E402

# The trim reads the sign of s through the comparator; the residue reads s through the probe copies, with no
# comparator. At the found code the two disagree by the comparator's offset referred to s, over 32 (R5).


def main():
    header, netlist, run_dir, _, _ = mb.bench_env()
    try:
        with ob.open_session(run_dir, header, netlist, "trim_deck") as session:
            session.alterparam("vdd", ob.TRIM_VDD)
            session.set_temp(ob.TRIM_TEMP)
            device = ob.RecordingTrimDevice(session, run_dir)
            result = search(device)
            print(f"# trim at {ob.TRIM_TEMP:g} C, {ob.TRIM_VDD:g} V: code {result.code}, {result.status}; "
                  f"readings (code, bs): {result.readings}", flush=True)
            # the end check at the found code, read afresh; the half-LSB sink added back (F8)
            found, half = device.read(result.code, ob.TRIM_VDD)
    except (SimError, TrimError, residue.ResidueError) as error:
        print(f"trim null bench failed: {error}", file=sys.stderr)
        return 1
    null = found.offset + half
    print(f"trim_code = {result.code}")
    print(f"trim_saturated = {1 if result.saturated else 0}")
    print(f"half_sink_na = {half * 1e9:.4f}")
    print(f"trim_null_na = {null * 1e9:.4f}")
    print(f"trim_null_pct = {abs(null) / ob.FS * 100:.4f}")
    mb.cost_line()
    return 0


if __name__ == "__main__":
    sys.exit(main())
