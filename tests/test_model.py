# ---------------------------------------------------------------------------------------------------------
# tests/test_model.py: model runs and the model bench's comparisons
# ---------------------------------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_run as mr  # noqa: E402
from argic.trim import search  # noqa: E402

FS = mr.FS
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus is not installed")


def loop(i, clocks, offset=0.0, dac_err=0.0, rho=1.0):
    """s[0..N], y[0..N] of the loop equation from reset (y[0] = -1, BS low in reset)."""
    s, y = [0.0], [-1]
    for _ in range(clocks):
        s.append(rho * s[-1] + 2 * (i + offset) - 2 * FS * (1 + dac_err) * y[-1])
        y.append(1 if s[-1] > 0 else -1)
    return np.array(s), np.array(y)


# ---- corrected ratio: known answers ----

@pytest.mark.parametrize("i", [0.125e-6, -0.125e-6, 0.2249e-6, -0.0031e-6])
def test_corrected_ratio_reads_the_input(i):
    s, y = loop(i, 64)
    value = mr.corrected_ratio(int(np.sum(y[:64])), s[0], s[64], 64)
    assert value == pytest.approx(i / FS, abs=1e-12)


def test_corrected_ratio_sees_an_offset_the_count_misses():
    s, y = loop(0.125e-6, 256, offset=0.5e-9)
    count = int(np.sum(y[:256]))
    assert count / 256 == pytest.approx(0.5, abs=1 / 256)
    assert mr.corrected_ratio(count, s[0], s[256], 256) == pytest.approx(0.502, abs=1e-9)


def test_swapped_residue_sign_is_seen():
    s, y = loop(0.2e-6 + 0.3e-9, 64)
    count = int(np.sum(y[:64]))
    right = mr.corrected_ratio(count, s[0], s[64], 64)
    swapped = mr.corrected_ratio(count, -s[0], -s[64], 64)
    assert abs(right - swapped) * 100 > 0.05


@pytest.mark.parametrize("count, s0, s1, n", [(3, 0.0, 1e-7, 64), (65, 0.0, 0.0, 64), (None, 0.0, 0.0, 64),
                                              (4, float("nan"), 0.0, 64), (4, 0.0, 0.0, 0), ("4", 0.0, 0.0, 64)])
def test_corrected_ratio_refuses_garbled_input(count, s0, s1, n):
    with pytest.raises(mr.ModelError):
        mr.corrected_ratio(count, s0, s1, n)


# ---- differences ----

def test_differences_known_and_signed():
    d = mr.differences_pct({"a": 0.501, "b": -0.4995}, {"a": 0.5, "b": -0.5}, ["a", "b"])
    assert d["a"] == pytest.approx(0.1)
    assert d["b"] == pytest.approx(0.05)
    assert mr.worst(d, ["a", "b"]) == pytest.approx(0.1)
    assert mr.worst({"a": -0.3, "b": 0.2}, ["a", "b"]) == pytest.approx(0.3)
    assert mr.worst({"a": 0.2, "b": -0.3}, ["a", "b"]) == pytest.approx(0.3)


def test_differences_refuse_missing_or_garbled():
    with pytest.raises(mr.ModelError):
        mr.differences_pct({"a": 0.5}, {"a": 0.5, "b": 0.5}, ["a", "b"])
    with pytest.raises(mr.ModelError):
        mr.differences_pct({"a": float("inf")}, {"a": 0.5}, ["a"])
    with pytest.raises(mr.ModelError):
        mr.worst({"a": 0.1}, ["a", "b"])
    with pytest.raises(mr.ModelError):
        mr.worst({}, [])


# ---- memory-cell fit ----

LEVELS = np.array([0.0, 1.0, -1.0, 0.5, -0.5, 0.75, -0.75, 0.25, -0.25, 0.0]) * mr.HD2_AMP


@pytest.mark.parametrize("hd2", [1.4e-4, -1.4e-3, 0.0])
def test_cell_fit_known_answer(hd2):
    gain = 0.9996
    k2 = 2 * hd2 / mr.HD2_AMP
    held = 1.5e-9 + gain * (LEVELS + k2 * LEVELS ** 2) + 0.01 * LEVELS ** 3 / 1e-6 ** 2
    fit = mr.cell_fit(LEVELS, held)
    assert fit.hd2 == pytest.approx(hd2, abs=1e-9)
    assert fit.gain_err == pytest.approx(gain - 1, abs=1e-9)
    assert fit.offset == pytest.approx(1.5e-9, abs=1e-15)


def test_cell_fit_refuses_a_swapped_sign():
    with pytest.raises(mr.ModelError):
        mr.cell_fit(LEVELS, -LEVELS)


@pytest.mark.parametrize("levels, held", [(LEVELS[:3], LEVELS[:3]), (LEVELS, LEVELS[:-1]),
                                          (np.abs(LEVELS), np.abs(LEVELS)), (LEVELS, np.full(10, np.nan)),
                                          ("x", "y")])
def test_cell_fit_refuses_missing_or_garbled(levels, held):
    with pytest.raises(mr.ModelError):
        mr.cell_fit(levels, held)


# ---- the model in Icarus ----

@needs_icarus
def test_ideal_model_known_answers(tmp_path):
    model = mr.Model(tmp_path, None, "ideal")
    for i, n, ratio in [(0.125e-6, 256, 0.5), (-0.125e-6, 256, -0.5), (0.9 * FS, 64, 0.9)]:
        run = model.run(32, 1, i, n, trace=True)
        s, y = loop(i, n)
        assert np.allclose(run.s, s, atol=1e-18)
        assert list(run.y) == list(y)
        assert run.corrected == pytest.approx(ratio, abs=1e-9)


@needs_icarus
def test_model_parameters_move_the_corrected_ratio(tmp_path):
    offset = mr.Model(tmp_path, {"OFFSET": 1e-9}, "offset").run(32, 1, 0.125e-6, 256).corrected
    assert offset == pytest.approx(0.504, abs=1e-6)
    plus = mr.Model(tmp_path, {"HD2": 1e-3}, "hd2p")
    minus = mr.Model(tmp_path, {"HD2": -1e-3}, "hd2m")
    for i in (0.9 * FS, -0.9 * FS):
        up = plus.run(32, 1, i, 64).corrected - 0.9 * np.sign(i)
        down = minus.run(32, 1, i, 64).corrected - 0.9 * np.sign(i)
        assert up == pytest.approx(2 * (2e-3 / mr.HD2_AMP) * i * i / (2 * FS), rel=1e-6)
        assert down == pytest.approx(-up, rel=1e-6)
    dac = mr.Model(tmp_path, {"DAC_ERR": 0.01}, "dac").run(32, 1, 0.125e-6, 256).corrected
    assert dac == pytest.approx(0.5 / 1.01, abs=2e-4)


@needs_icarus
def test_cell_gain_scales_input_and_dac_alike(tmp_path):
    # The tracking cell holds the sum of input, trim and DAC: its gain error leaves the ratio in place.
    run = mr.Model(tmp_path, {"GAIN_ERR": 0.01}, "gain").run(32, 1, 0.125e-6, 256)
    assert run.corrected == pytest.approx(0.5, abs=1e-4)


def test_pair_cancels_equal_second_order_terms():
    k2 = 2 * 1e-3 / mr.HD2_AMP
    plus = LEVELS + k2 * LEVELS ** 2
    minus = -LEVELS + k2 * LEVELS ** 2          # the A- half carries -i
    assert mr.cell_fit(LEVELS, plus).hd2 == pytest.approx(1e-3, abs=1e-9)
    assert mr.cell_fit(LEVELS, (plus - minus) / 2).hd2 == pytest.approx(0.0, abs=1e-12)


def test_split_known_and_refuses_missing():
    parts = mr.split({"p": 0.5012, "n": -0.4990}, ("p", "n"))
    assert parts["common"] == pytest.approx(0.0011)
    assert parts["diff"] == pytest.approx(0.5001)
    with pytest.raises(mr.ModelError):
        mr.split({"p": 0.5}, ("p", "n"))
    with pytest.raises(mr.ModelError):
        mr.split({"p": 0.5, "n": float("nan")}, ("p", "n"))


@needs_icarus
def test_trim_on_the_model_rounds(tmp_path):
    for offset, code in [(-7.3e-9, 36), (0.4e-9, 32), (0.9e-9, 32), (1.1e-9, 31), (70e-9, 0)]:
        result = search(mr.ModelTrimDevice(mr.Model(tmp_path, {"OFFSET": offset}, "trim")))
        assert result.code == code
        assert result.saturated == (code in (0, 63))


@pytest.mark.parametrize("text", ["", "summary 64 10 0 1e-7 1\n", "summary 64 10 0 x 1\ndone\n",
                                  "summary 64 65 0 0 1\ndone\n", "summary 32 10 0 0 1\ndone\n",
                                  "error: bad plusargs\nsummary 64 10 0 0 1\ndone\n"])
def test_garbled_model_output_fails(text):
    with pytest.raises(mr.ModelError):
        mr.parse_run(text, 64, False)


def test_model_refuses_unknown_or_garbled_parameters(tmp_path):
    with pytest.raises(mr.ModelError):
        mr.Model(tmp_path, {"OFSET": 1e-9})
    with pytest.raises(mr.ModelError):
        mr.Model(tmp_path, {"RHO": float("nan")})


# ---- residue reader near full scale ----

def test_copy_range_widens_for_the_loop_near_full_scale():
    from argic import residue
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from test_residue import VDD, record
    i = 0.9 * FS
    s, y = loop(i, 64)
    t, ip, im, bs, p2 = record(s, y, gain_plus=0.53, gain_minus=0.53)   # copies 6 % strong
    assert np.max(ip) > residue.COPY_MAX
    with pytest.raises(residue.ResidueError):
        residue.read(t, ip, im, bs, p2, VDD, 64)
    reading = residue.read(t, ip, im, bs, p2, VDD, 64, copy_range=(0.4e-6, 1.6e-6))
    assert reading.offset / FS == pytest.approx(0.9, abs=0.01)
    with pytest.raises(residue.ResidueError):
        residue.read(t, ip * 0, im, bs, p2, VDD, 64, copy_range=(0.4e-6, 1.6e-6))
    with pytest.raises(ValueError):
        residue.read(t, ip, im, bs, p2, VDD, 64, copy_range=(1.1e-6, 1.6e-6))


# ---- linearity: parameters from the model bench's printout ----

LOG = "trim_code = 32\noffset_na = 0.1536\nrho = 0.997916\ngain_err_pct = -0.16127\nhd2 = -9.0493e-05\n" \
      "dac_err_pct = -0.0259\n"


def test_linearity_reads_the_printed_parameters():
    import linearity
    values = linearity.read_parameters("# a comment\n" + LOG)
    assert values["rho"] == pytest.approx(0.997916)
    assert values["hd2"] == pytest.approx(-9.0493e-05)


@pytest.mark.parametrize("text", [LOG.replace("rho = 0.997916\n", ""), LOG.replace("0.1536", "nan?"), LOG.replace("0.1536", "nan"),
                                  LOG + "rho = 0.99\n", ""])
def test_linearity_refuses_a_missing_or_garbled_parameter(text):
    import linearity
    with pytest.raises(mr.ModelError):
        linearity.read_parameters(text)
