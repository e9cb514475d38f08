# ---------------------------------------------------------------------------------------------------------
# benches/idd_post.py: late BS changes of the idd run
# ---------------------------------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from argic.bitstream import late_changes  # noqa: E402


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        data = np.loadtxt(run_dir / "idd_bs.dat")
        count, times = late_changes(data[:, 0], data[:, 1], data[:, 3], data[:, 5], vdd)
    except (OSError, ValueError, IndexError) as error:
        print(f"idd_post: can't read idd_bs.dat: {error}", file=sys.stderr)
        return 1
    for t in times[:8]:
        print(f"# BS changed away from a decision at {t * 1e6:.2f} us")
    print(f"spurious_bs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
