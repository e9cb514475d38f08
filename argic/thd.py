# ------------------------------------------------------------------------------------------------
# thd.py   harmonic distortion of held samples
# ------------------------------------------------------------------------------------------------
"""The record is coherent, so each harmonic falls on a DFT bin and no window is used. A harmonic above fs/2 is
counted on the bin it aliases to, because the held samples are what the next stage sees. Amplitudes are peak
values, each harmonic is in dBc, and THD sums harmonics 2..n_harm in power.
"""

import math

import numpy as np

# A harmonic ratio below this reads as this (-400 dBc), so that no figure is -inf.
_FLOOR = 1e-20
# len(samples) * f0 / fs must be an integer within this.
_COHERENCE_TOL = 1e-9


def _bin_of(cycles, harmonic, n):
    """The one-sided DFT bin that harmonic `harmonic` of a `cycles`-period record of n samples lands on."""
    k = (harmonic * cycles) % n
    return n - k if k > n // 2 else k


def harmonics(samples, fs, f0, n_harm=5):
    """Harmonic distortion of held samples: one value per clock of frequency fs, over whole periods of f0.

    Returns a dict:
      thd_db       10 log10(sum over h = 2..n_harm of (A_h / A_1)^2), dBc
      hd2_db       20 log10(A_2 / A_1), dBc
      hd3_db       20 log10(A_3 / A_1), dBc
      hd_db        {h: 20 log10(A_h / A_1)} for h = 2..n_harm
      fundamental  A_1, the fundamental's peak amplitude (unit of the samples)
      dc           the record's mean
      cycles       whole signal periods in the record
      bins         {h: DFT bin} for h = 1..n_harm, after aliasing

    Raises ValueError for: a record that is not 1-D, empty or too short (fewer than 2 periods or fewer than
    2 * n_harm + 2 samples), NaN or inf in it, a length that is not a whole number of periods, fs or f0 not
    positive and finite, f0 at or above fs/2, n_harm below 3, two harmonics (or a harmonic and DC or the
    fundamental) on the same bin, and a zero or missing fundamental (one that is not the largest tone).
    """
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1:
        raise ValueError(f"samples must be a 1-D record, not an array of shape {x.shape}")
    if not isinstance(n_harm, (int, np.integer)) or isinstance(n_harm, bool) or n_harm < 3:
        raise ValueError(f"n_harm must be an integer of at least 3 (hd3_db is reported), not {n_harm!r}")
    for name, value in (("fs", fs), ("f0", f0)):
        if not isinstance(value, (int, float, np.integer, np.floating)) or isinstance(value, bool) \
                or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive finite frequency, not {value!r}")
    if f0 >= fs / 2:
        raise ValueError(f"f0 = {f0} Hz is not below fs/2 = {fs / 2} Hz: the held record can't show it")
    n = x.size
    if n == 0:
        raise ValueError("the record is empty")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"the record holds {np.count_nonzero(~np.isfinite(x))} NaN or inf sample(s)")
    exact = n * f0 / fs
    cycles = int(round(exact))
    if abs(exact - cycles) > _COHERENCE_TOL:
        raise ValueError(f"{n} samples at fs = {fs} Hz hold {exact!r} periods of f0 = {f0} Hz, not a whole "
                         "number: the record is not coherent")
    if cycles < 2 or n < 2 * n_harm + 2:
        raise ValueError(f"the record is too short: {n} samples, {cycles} period(s); at least 2 periods and "
                         f"{2 * n_harm + 2} samples are needed for {n_harm} harmonics")

    bins = {h: _bin_of(cycles, h, n) for h in range(1, n_harm + 1)}
    if bins[1] == 0 or 2 * bins[1] == n:
        raise ValueError(f"the fundamental lands on bin {bins[1]} of {n} (DC or fs/2)")
    seen = {}
    for h, k in bins.items():
        if k == 0:
            raise ValueError(f"harmonic {h} aliases to DC, where it can't be told from an offset")
        if k in seen:
            raise ValueError(f"harmonics {seen[k]} and {h} both land on bin {k}: choose another f0/fs")
        seen[k] = h

    spectrum = np.fft.rfft(x) / n
    # Peak amplitude: one-sided spectrum doubled, except the Nyquist bin, which holds only its cosine part.
    amplitude = 2.0 * np.abs(spectrum)
    if n % 2 == 0:
        amplitude[-1] /= 2.0
    a1 = float(amplitude[bins[1]])
    ac = amplitude[1:].copy()
    ac[bins[1] - 1] = 0.0
    scale = float(np.max(np.abs(x)))
    if not a1 > 1e-12 * scale or a1 <= float(np.max(ac)):
        raise ValueError(f"no fundamental at f0 = {f0} Hz: its amplitude {a1:.3e} is zero or not the largest "
                         "tone of the record")

    ratios = {h: max(float(amplitude[bins[h]]) / a1, _FLOOR) for h in range(2, n_harm + 1)}
    hd_db = {h: 20.0 * math.log10(r) for h, r in ratios.items()}
    thd_db = 10.0 * math.log10(sum(r * r for r in ratios.values()))
    return {"thd_db": thd_db, "hd2_db": hd_db[2], "hd3_db": hd_db[3], "hd_db": hd_db,
            "fundamental": a1, "dc": float(np.mean(x)), "cycles": cycles, "bins": bins}
