# ------------------------------------------------------------------------------------------------
# test_ngspice.py   ngspice session on small fixture decks
# ------------------------------------------------------------------------------------------------
"""No test is skipped when ngspice is missing, because a check that can't run fails."""

import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from argic.ngspice import NgspiceSession, SimError, SpiceTrimDevice  # noqa: E402
from argic.trim import DeviceError, TrimError, residue_na, search  # noqa: E402

CASES      = Path(__file__).resolve().parent / "cases"
STEP, STOP = 1e-7, 20e-6  # the RC decks settle within 20 us


def clocks_to_s(clocks):
    """16 clocks of 32.768 kHz and the deck's 1 us start."""
    return 1e-6 + clocks / 32768


@pytest.fixture
def rc(tmp_path):
    with NgspiceSession(CASES / "session_rc.sp", tmp_path, timeout_s=20) as session:
        yield session


def run_rc(session):
    session.tran(STEP, STOP)
    return session.value_at_end("v(out)")


def test_a_parameter_change_shows_and_stays_across_resets(rc):
    assert run_rc(rc) == pytest.approx(0.5, abs=1e-6)
    rc.alterparam("rtop", 3e3)
    rc.reset()
    assert run_rc(rc) == pytest.approx(0.25, abs=1e-6)
    assert rc.param("rtop") == 3000.0
    rc.reset()
    assert run_rc(rc) == pytest.approx(0.25, abs=1e-6)
    rc.alterparam("rtop", 1e3)
    rc.reset()
    assert run_rc(rc) == pytest.approx(0.5, abs=1e-6)


def test_each_run_starts_from_a_clean_slate(rc):
    for _ in range(3):
        run_rc(rc)
    plots = rc.command("setplot")
    assert plots.count("Transient Analysis") == 1  # earlier runs' plots were destroyed (R10)


def test_temperature_is_set_kept_over_reset_and_checked(rc):
    rc.set_temp(85)
    assert run_rc(rc) == pytest.approx(1.58 / 2.58, abs=1e-5)
    rc.alterparam("rtop", 1e3)
    rc.reset()  # reset restores the deck's .temp 27; the session sets 85 again
    assert run_rc(rc) == pytest.approx(1.58 / 2.58, abs=1e-5)
    rc.command("reset")  # a bare reset: ngspice is back at 27 C, and the run must say so and fail
    with pytest.raises(SimError, match="TEMP = 27"):
        rc.tran(STEP, STOP)


def test_mismatch_draw_is_kept_across_alterparam_and_reset(tmp_path):
    deck = CASES / "session_mismatch.sp"
    with NgspiceSession(deck, tmp_path, timeout_s=20) as session:
        first = run_rc(session)
        assert abs(first - 0.5) > 1e-4  # the draw acts
        session.alterparam("rtop", 1e3)
        session.reset()
        assert run_rc(session) == first
        session.alterparam("rtop", 2e3)
        session.reset()
        moved = run_rc(session)
        assert moved < 0.4
        session.alterparam("rtop", 1e3)
        session.reset()
        assert run_rc(session) == first
    with NgspiceSession(deck, tmp_path, timeout_s=20) as again:
        assert run_rc(again) == first  # the seed makes the sample repeatable


def test_a_deck_that_does_not_load_raises(tmp_path):
    with pytest.raises(SimError, match="does not load"):
        NgspiceSession(CASES / "session_bad_deck.sp", tmp_path, timeout_s=20)
    with pytest.raises(SimError, match="does not exist"):
        NgspiceSession(CASES / "no_such_deck.sp", tmp_path, timeout_s=20)


def test_a_run_that_fails_raises(tmp_path):
    with NgspiceSession(CASES / "session_source_loop.sp", tmp_path, timeout_s=20) as session:
        with pytest.raises(SimError, match="(?i)timestep too small|singular matrix"):
            session.tran(STEP, STOP)
        with pytest.raises(SimError):
            session.value_at_end("v(a)")


def test_a_stalled_command_raises_within_its_timeout(tmp_path):
    session = NgspiceSession(CASES / "session_rc.sp", tmp_path, timeout_s=2)
    start = time.monotonic()
    with pytest.raises(SimError, match="stalled"):
        session.tran(1e-12, 10.0)  # 1e13 points
    assert time.monotonic() - start < 10
    assert not session.alive
    with pytest.raises(SimError, match="ended"):
        session.command("echo anything")
    session.close()


def test_a_vector_that_does_not_exist_raises(rc):
    with pytest.raises(SimError):
        rc.value_at_end("v(out)")  # no run yet
    run_rc(rc)
    with pytest.raises(SimError):
        rc.value_at_end("v(no_such_node)")
    with pytest.raises(SimError):
        rc.value_at_end("v(out")  # garbled expression
    assert rc.value_at_end("v(out)") == pytest.approx(0.5, abs=1e-6)


def test_a_run_that_stops_early_raises_and_leaves_no_stale_value(rc):
    assert run_rc(rc) == pytest.approx(0.5, abs=1e-6)
    rc.command("stop when time > 0.5u")  # a breakpoint: the run ends before its stop time
    with pytest.raises(SimError, match="before its stop time"):
        rc.tran(STEP, STOP)
    # What is left is the short run's own data (the input has not stepped yet), not the 0.5 V of the last run.
    assert rc.value_at_end("v(out)") == pytest.approx(0.0, abs=1e-6)
    rc.command("delete all")
    assert run_rc(rc) == pytest.approx(0.5, abs=1e-6)


def test_an_unknown_parameter_and_an_unknown_command_raise(rc):
    with pytest.raises(SimError, match="not found"):
        rc.alterparam("no_such_param", 1)
    with pytest.raises(SimError, match="no such command"):
        rc.command("no_such_command 1 2")
    with pytest.raises(SimError):
        rc.param("no_such_param")


# ---- the trim program over a deck --------------------------------------------------------------

@pytest.fixture
def trim_session(tmp_path):
    with NgspiceSession(CASES / "trim_device.sp", tmp_path, timeout_s=20) as session:
        yield session


def test_spice_trim_device_reading_follows_the_code(trim_session):
    device = SpiceTrimDevice(trim_session, clocks_to_s)
    assert device.vdd == pytest.approx(1.8)
    # e = 0: total = (code - 32) x 2 - 1 nA: negative up to code 32, positive from 33.
    assert [device.read_bs(code, 16) for code in (0, 31, 32, 33, 63)] == [0, 0, 0, 1, 1]
    trim_session.alterparam("eos", -40e-9)
    assert [device.read_bs(code, 16) for code in (52, 53)] == [0, 1]


def test_search_over_the_deck_in_both_orders(trim_session):
    device = SpiceTrimDevice(trim_session, clocks_to_s)
    expected = {1.2: 31, 0.8: 32}
    for order in ((1.2, 0.8), (0.8, 1.2)):
        for e_na in order:
            trim_session.alterparam("eos", e_na * 1e-9)
            result = search(device)
            assert (result.code, result.saturated) == (expected[e_na], False)
            assert abs(residue_na(e_na, result.code)) <= 1.0
    trim_session.alterparam("eos", 100e-9)
    assert (search(device).code, search(device).status) == (0, "saturated low")


def test_a_garbled_spice_reading_raises(trim_session):
    device = SpiceTrimDevice(trim_session, clocks_to_s)
    trim_session.alterparam("eos", 1e-9)  # total = 0 at code 32: bs sits at vdd/2
    with pytest.raises(DeviceError, match="neither low nor high"):
        device.read_bs(32, 16)
    with pytest.raises(TrimError, match="neither low nor high"):
        search(device)


def test_a_failing_spice_device_makes_the_search_raise(trim_session):
    with pytest.raises(TrimError, match="no_such_node"):
        search(SpiceTrimDevice(trim_session, clocks_to_s, bs_node="no_such_node"))
    with pytest.raises(TrimError, match="supply parameter"):
        search(SpiceTrimDevice(trim_session, clocks_to_s, vdd_param="no_such_supply"))


def test_a_stalling_spice_device_makes_the_search_raise(tmp_path):
    with NgspiceSession(CASES / "trim_device.sp", tmp_path, timeout_s=1) as session:
        device = SpiceTrimDevice(session, lambda clocks: 1e3 * clocks, tstep=1e-9)
        start = time.monotonic()
        with pytest.raises(TrimError, match="stalled"):
            search(device)
        assert time.monotonic() - start < 10


def test_a_scalar_expression_reads_whole(rc):
    """vecmax() and device parameters are scalars, which ngspice can't index: they are read whole."""
    run_rc(rc)
    assert rc.value_at_end("vecmax(v(out))") == pytest.approx(0.5, abs=1e-6)
    assert rc.value_at_end("vecmin(v(out))") == pytest.approx(0.0, abs=1e-6)
    assert rc.value_at_end("vecmax(v(out)) * 2") == pytest.approx(1.0, abs=1e-6)
    with pytest.raises(SimError):
        rc.value_at_end("vecmax(v(no_such_node))")


def test_run_totals_count_each_finished_run_once(rc):
    before = NgspiceSession.totals()
    run_rc(rc)
    one = NgspiceSession.totals()
    assert one["runs"] == before["runs"] + 1
    assert one["seconds"] - before["seconds"] == pytest.approx(STOP, rel=1e-9)
    assert one["points"] - before["points"] >= STOP / STEP  # the step caps the time step
    rc.command("stop when time > 0.5u")
    with pytest.raises(SimError):
        rc.tran(STEP, STOP)
    assert NgspiceSession.totals() == one  # a run that stopped early counts nothing
