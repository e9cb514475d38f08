# ---------------------------------------------------------------------------------------------------------
# benches/vr_post.py: one-cell errors against the three expressions
# ---------------------------------------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from argic.thd import harmonics  # noqa: E402

NPTS = 64  # operating points a shift: one period of the sine
SHIFTS = 5  # j = 0 (unshifted), +10, +5, -5, -10 mV
SUFFIX = {2: "_p5", 3: "_m5", 4: "_m10"}


def load(path, names, rows):
    """A wrdata table with a header row: columns `names` in order, `rows` rows, all finite."""
    if not path.is_file():
        raise SystemExit(f"{path.name} is missing: the deck did not write it")
    with open(path) as f:
        header = f.readline().split()
    if header != names:
        raise SystemExit(f"{path.name}: columns {header}, expected {names}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape != (rows, len(names)) or not np.all(np.isfinite(data)):
        raise SystemExit(f"{path.name}: shape {data.shape}, expected ({rows}, {len(names)}), all finite")
    return data


def signed_hd(record, reference, order):
    """Harmonic `order` of record - reference over the fundamental of record, both DFTs of one period.

    The input is A cos(2 pi k/N), so the records are even in k: the real part carries the sign of the power
    series' coefficient (reference eq. 3.9), and the imaginary part must be at the solver's noise.
    """
    x = np.fft.rfft(record) / record.size
    r = np.fft.rfft(reference) / reference.size
    ratio = (x[order] - r[order]) / x[1]
    if abs(ratio.imag) > 1e-3 * abs(ratio.real) + 1e-9:
        raise SystemExit(f"harmonic {order}: quadrature part {ratio.imag:.3e} against {ratio.real:.3e}")
    return float(ratio.real)


def db(ratio):
    return 20.0 * math.log10(max(abs(ratio), 1e-20))


# Reference: "Distortion Analysis of Switched Current Circuits", sections 3.2 and 3.3.  With Vr = dVt / Vgst,
# HD2 = -(Vr / 8) / (1 + Vr) (i1 / Idc) (eq. 3.15, signed) and the fundamental's gain is
# 1 + Vr (1 + 3/32 (i1 / Idc)^2) (eq. 3.22).  Each shifted record has the unshifted one (the device's own
# departure from the square law) subtracted before its second harmonic is read.
def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    pts = load(run_dir / "vr.dat", ["point", "i1", "iout"], SHIFTS * NPTS)
    sh = load(run_dir / "vr_shift.dat", ["shift_no", "dvt", "vgst_gm", "vgst_vth", "idc"], SHIFTS)
    j = np.repeat(np.arange(SHIFTS), NPTS)
    k = np.tile(np.arange(NPTS), SHIFTS)
    if not np.array_equal(pts[:, 0], 1000 * j + k) or not np.array_equal(sh[:, 0], np.arange(SHIFTS)):
        raise SystemExit("vr.dat or vr_shift.dat: points out of order")
    amp = float(np.max(pts[:, 1]))
    if not np.allclose(pts[:, 1], amp * np.cos(2 * np.pi * k / NPTS), rtol=0, atol=1e-6 * amp):
        raise SystemExit("vr.dat: i1 is not A cos(2 pi k/64)")
    idc = float(sh[0, 4])
    a = amp / idc  # i1/Idc, 0.25
    rec = pts[:, 2].reshape(SHIFTS, NPTS)

    # the raw records through the product's THD extraction: one period repeated (fs = 64, f0 = 1, 2 periods)
    raw = harmonics(np.tile(rec[1], 2), float(NPTS), 1.0, n_harm=5)
    own = harmonics(np.tile(rec[0], 2), float(NPTS), 1.0, n_harm=5)

    out = {}
    for s in range(1, SHIFTS):
        dvt, vgst, vgst_vth = sh[s, 1], sh[s, 2], sh[s, 3]
        vr, vr_vth = dvt / vgst, dvt / vgst_vth
        hd2 = signed_hd(rec[s], rec[0], 2)
        hd2_pred = -(vr / 8) / (1 + vr) * a
        hd2_pred_vth = -(vr_vth / 8) / (1 + vr_vth) * a
        out[s] = {"hd2": hd2, "hd2_pred": hd2_pred, "ratio": hd2 / hd2_pred, "ratio_vth": hd2 / hd2_pred_vth}
        if s == 1:
            hd3 = signed_hd(rec[s], rec[0], 3)
            hd3_pred = (vr / 32) / (1 + vr) * a * a
            x = np.fft.rfft(rec[s]) / NPTS
            x0 = np.fft.rfft(rec[0]) / NPTS
            gain_err = 100 * 2 * (x[1].real - x0[1].real) / amp
            gain_pred = 100 * vr * (1 + 3 / 32 * a * a)
            out[s].update(hd3=hd3, hd3_pred=hd3_pred, gain_err=gain_err, gain_pred=gain_pred)

    m = out[1]
    print(f"vr_i1_over_idc = {a:.6f}")
    print(f"hd2_db = {db(m['hd2']):.3f}")
    print(f"hd2_pred_db = {db(m['hd2_pred']):.3f}")
    print(f"hd2_ratio = {m['ratio']:.5f}")
    print(f"hd2_ratio_vth = {m['ratio_vth']:.5f}")
    print(f"hd2_raw_db = {raw['hd2_db']:.3f}")
    print(f"hd2_self_db = {own['hd2_db']:.3f}")
    print(f"hd3_db = {db(m['hd3']):.3f}")
    print(f"hd3_pred_db = {db(m['hd3_pred']):.3f}")
    print(f"hd3_ratio = {m['hd3'] / m['hd3_pred']:.5f}")
    print(f"gain_err_fund_pct = {m['gain_err']:.5f}")
    print(f"gain_err_fund_pred_pct = {m['gain_pred']:.5f}")
    print(f"gain_fund_ratio = {m['gain_err'] / m['gain_pred']:.5f}")
    for s, suffix in SUFFIX.items():
        print(f"hd2_ratio{suffix} = {out[s]['ratio']:.5f}")


if __name__ == "__main__":
    main()
