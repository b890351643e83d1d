import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import cosim  # noqa: E402

T = 10e-9
LOCKED = cosim.STATES.index("LOCKED")
ACQUIRE = cosim.STATES.index("ACQUIRE")


def record(errors, states, period=T):
    return [{"time_s": index * period, "period_s": period, "state": state, "error_s": error}
            for index, (error, state) in enumerate(zip(errors, states))]


# SETTLING AND FLAG
def test_settled_after_the_last_error_outside_two_percent():
    errors = [None, 1e-9, 0.5e-9, 0.25e-9, 0.15e-9, 0.1e-9, -0.05e-9, 0.0, 0.0]
    records = record(errors, [ACQUIRE] * 9)
    assert cosim.settled_at(records, 0.0) == pytest.approx(4 * T)


def test_an_error_just_outside_two_percent_is_unsettled():
    records = record([0.0, 0.201e-9, 0.0, 0.0], [ACQUIRE] * 4)
    assert cosim.settled_at(records, 0.0) == pytest.approx(2 * T)
    records = record([0.0, -0.201e-9, 0.0, 0.0], [ACQUIRE] * 4)
    assert cosim.settled_at(records, 0.0) == pytest.approx(2 * T)


def test_two_percent_follows_the_period():
    records = record([0.0, 0.25e-9, 0.0], [ACQUIRE] * 3, period=13.333e-9)
    assert cosim.settled_at(records, 0.0) == 0.0


def test_unsettled_at_the_end_gives_none():
    records = record([0.0, 0.0, 0.5e-9], [LOCKED] * 3)
    assert cosim.settled_at(records, 0.0) is None
    assert cosim.lock_time_s(records, 0.0) is None


def test_lock_time_is_the_later_of_settling_and_flag():
    errors = [None, 1e-9, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    flag_late = [ACQUIRE] * 5 + [LOCKED] * 3
    assert cosim.lock_time_s(record(errors, flag_late), 0.0) == pytest.approx(5 * T)
    errors_late = [None, 1e-9, 0.0, 0.0, 0.0, 0.0, 1e-9, 0.0]
    flag_early = [ACQUIRE] * 2 + [LOCKED] * 6
    assert cosim.lock_time_s(record(errors_late, flag_early), 0.0) == pytest.approx(7 * T)


def test_flag_counts_only_the_last_run_of_lock():
    states = [LOCKED, LOCKED, ACQUIRE, ACQUIRE, LOCKED, LOCKED]
    assert cosim.flag_at(record([0.0] * 6, states), 0.0) == pytest.approx(4 * T)
    assert cosim.flag_at(record([0.0] * 6, states[:-1] + [ACQUIRE]), 0.0) is None


def test_time_counts_from_the_start_given():
    records = record([0.0] * 10, [LOCKED] * 10)
    assert cosim.lock_time_s(records, 3.5 * T) == pytest.approx(0.5 * T)


# GARBLED RECORDS
@pytest.mark.parametrize("change", [
    {"state": 9}, {"error_s": "0"}, {"error_s": float("nan")}, {"period_s": 0.0}, {"time_s": None}])
def test_garbled_record_fails(change):
    records = record([0.0] * 4, [LOCKED] * 4)
    records[2].update(change)
    with pytest.raises(cosim.CosimError):
        cosim.lock_time_s(records, 0.0)


def test_missing_field_fails():
    records = record([0.0] * 4, [LOCKED] * 4)
    del records[1]["error_s"]
    with pytest.raises(cosim.CosimError):
        cosim.settled_at(records, 0.0)


def test_empty_or_late_start_fails():
    with pytest.raises(cosim.CosimError):
        cosim.settled_at([], 0.0)
    with pytest.raises(cosim.CosimError):
        cosim.flag_at(record([0.0] * 3, [LOCKED] * 3), 1.0)


def test_times_must_rise():
    records = record([0.0] * 3, [LOCKED] * 3)
    records[2]["time_s"] = records[1]["time_s"]
    with pytest.raises(cosim.CosimError):
        cosim.flag_at(records, 0.0)


# REFERENCE STEP AND WAITS
def test_step_stays_within_600_to_800_mhz():
    assert cosim.step_factor(75e6) == 0.98
    assert cosim.step_factor(100e6) == 1.02
    for fref in (75e6, 100e6):
        assert 600e6 <= 8 * fref / cosim.step_factor(fref) <= 800e6


def test_pump_wait_scales_with_the_reference():
    assert cosim.pump_wait_cycles(100e6) == 128
    assert cosim.pump_wait_cycles(75e6) == 96


def test_build_refuses_the_source_tree():
    with pytest.raises(cosim.CosimError):
        cosim.build(cosim.ROOT / "rtl" / "sim")
