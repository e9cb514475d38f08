# ---------------------------------------------------------------------------------------------------------
# benches/thd_post.py: memory-cell THD from the thd run
# ---------------------------------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from argic.thd import harmonics  # noqa: E402
from core_source import core_source  # noqa: E402

# One held sample a clock, 1 us before each P2A fall (A+ holding, its load settled); the first signal period
# is dropped as settling.
FS = 32768.0
F0 = 1024.0
PERIODS = 4


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"# core netlist: {core_source(run_dir / 'cells.spice')}")
    data = np.loadtxt(run_dir / "thd.dat")
    if data.ndim != 2 or data.shape[1] < 4 or len(data) < 100:
        raise SystemExit("thd.dat is not a record of time, i(VAM), time, v(p2a)")
    t, iam, p2a = data[:, 0], data[:, 1], data[:, 3]
    vdd = float(np.max(p2a))
    high = p2a > vdd / 2
    falls = t[1:][high[:-1] & ~high[1:]]
    per = int(round(FS / F0))
    first = 1 + per  # skip the first edge (after reset) and one signal period
    need = first + PERIODS * per
    if len(falls) < need:
        raise SystemExit(f"only {len(falls)} phase-2 ends in thd.dat, {need} needed")
    t_samp = falls[first:need] - 1e-6
    samples = -np.interp(t_samp, t, iam)  # current out of A+ into the load
    h = harmonics(samples, FS, F0, n_harm=5)
    print(f"thd_db = {h['thd_db']:.3f}")
    print(f"hd2_db = {h['hd2_db']:.3f}")
    print(f"hd3_db = {h['hd3_db']:.3f}")


if __name__ == "__main__":
    main()
