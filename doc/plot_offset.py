# ------------------------------------------------------------------------------------------------
# plot_offset.py   offset before and after trim for the datasheet
# ------------------------------------------------------------------------------------------------
"""Writes doc/offset_trim.png from doc/offset_samples.csv (30 mismatch samples of one CI run)."""

from pathlib import Path

import numpy as np

ROOT      = Path(__file__).resolve().parent.parent
CSV       = ROOT / "doc" / "offset_samples.csv"
PNG       = ROOT / "doc" / "offset_trim.png"
FS_NA     = 250.0
LIMIT_PCT = 2.0
CORNERS   = (("tt", "tab:blue"), ("ss_cold", "tab:green"), ("ff_hot", "tab:red"))


def read_rows():
    lines = [line for line in CSV.read_text().splitlines() if line and not line.startswith("#")]
    head = lines[0].split(",")
    return [dict(zip(head, line.split(","))) for line in lines[1:]]


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = read_rows()
    if len(rows) != 30:
        raise SystemExit(f"{CSV} holds {len(rows)} samples, 30 expected")

    fig, axes = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=100, sharey=True)
    for ax, key, title in ((axes[0], "before_na", "before trim (code 32)"),
                           (axes[1], "after_na", "after trim (27 C code held)")):
        for k, (corner, colour) in enumerate(CORNERS):
            sel = [r for r in rows if r["corner"] == corner]
            x = np.array([int(r["sample"]) for r in sel]) + (k - 1) * 0.22
            y = np.array([float(r[key]) for r in sel]) / FS_NA * 100
            ax.plot(x, y, "o", ms=4, color=colour, label=corner)
        for sign in (-1, 1):
            ax.axhline(sign * LIMIT_PCT, color="k", lw=0.8, ls="--")
        ax.axhline(0, color="k", lw=0.4)
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("mismatch sample")
        ax.set_xticks(range(1, 11))
        ax.grid(True, lw=0.3)
    axes[0].set_ylabel("input-referred offset (% FS)")
    axes[1].legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    fig.savefig(PNG)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
