import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import pfd_window  # noqa: E402

VDD = 1.8
PERIOD = 10e-9
EDGE = 60e-12


def square(t, rises, high):
    """A clock with linear edges of EDGE, 50% points at the given rise times, high for `high` seconds."""
    v = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((t - rise - high) / EDGE + 0.5, 0, 1)
        v = np.maximum(v, up - down)
    return VDD * v


def record(errors, locked, period=PERIOD):
    """ref_d, fb and lock_ok as the window deck writes them; an error of None drops that fb edge."""
    count = len(errors)
    t = np.arange(0, (count + 1.2) * period, 1e-12)
    references = 2e-9 + period * np.arange(count)
    feedbacks = [reference + error for reference, error in zip(references, errors) if error is not None]
    lock = np.zeros_like(t)
    for reference, state in zip(references, locked):
        lock[(t >= reference + 0.5 * period) & (t < reference + 1.5 * period)] = VDD if state else 0.0
    return {"time": t, "v(ref_d)": square(t, references, period / 2), "v(fb)": square(t, feedbacks, period / 2),
            "v(lock_ok)": lock, "v(vdd)": np.full_like(t, VDD)}


# CYCLES
def test_errors_have_the_sign_of_fb_less_ref_d():
    errors, locked = pfd_window.cycles(record([-250e-12, 0.0, 180e-12], [False, True, True]), PERIOD)
    assert errors == pytest.approx([-250e-12, 0.0, 180e-12], abs=0.5e-12)
    assert locked == [False, True, True]


def test_missing_fb_edge_gives_no_error():
    errors, locked = pfd_window.cycles(record([0.0, None, 0.0], [True, False, True]), PERIOD)
    assert errors[1] is None
    assert errors[0] == pytest.approx(0.0, abs=0.5e-12)
    assert locked == [True, False, True]


def test_record_without_lock_ok_fails():
    data = record([0.0, 0.0], [True, True])
    del data["v(lock_ok)"]
    with pytest.raises(measure.MeasurementError):
        pfd_window.cycles(data, PERIOD)


def test_record_without_edges_fails():
    data = record([0.0, 0.0], [True, True])
    data["v(ref_d)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasurementError):
        pfd_window.cycles(data, PERIOD)


# WINDOW
def sweep(early_edge, late_edge):
    errors = [0.0] + [-e * 1e-12 for e in range(260, 130, -20)] + [e * 1e-12 for e in range(140, 270, 20)]
    locked = [e > -early_edge * 1e-12 if e < 0 else e < late_edge * 1e-12 for e in errors]
    return errors, locked


def test_window_edges_are_midpoints_on_each_side():
    early, late = pfd_window.window(*sweep(190, 230))
    assert early == pytest.approx(190e-12)
    assert late == pytest.approx(230e-12)


def test_window_sides_are_not_swapped():
    early, late = pfd_window.window(*sweep(230, 190))
    assert early == pytest.approx(230e-12)
    assert late == pytest.approx(190e-12)


def test_window_from_a_recorded_sweep():
    errors, locked = sweep(170, 210)
    early, late = pfd_window.window(*pfd_window.cycles(record(errors, locked), PERIOD))
    assert early == pytest.approx(170e-12, abs=1e-12)
    assert late == pytest.approx(210e-12, abs=1e-12)


def test_side_that_never_unlocks_fails():
    errors, locked = sweep(190, 400)
    with pytest.raises(measure.MeasurementError, match="late"):
        pfd_window.window(errors, locked)


def test_side_that_never_locks_fails():
    errors, locked = sweep(100, 230)
    with pytest.raises(measure.MeasurementError, match="early"):
        pfd_window.window(errors, locked)


def test_lock_ok_that_returns_further_out_fails():
    errors, locked = sweep(190, 230)
    locked[-1] = True
    with pytest.raises(measure.MeasurementError, match="more than once"):
        pfd_window.window(errors, locked)


def test_garbled_record_fails(tmp_path):
    for megahertz in pfd_window.REFERENCES_MHZ:
        (tmp_path / f"pfd_lock_window_{megahertz}").write_text("time v(ref_d)\n0 0.1\n1e-9 oops\n")
    with pytest.raises(measure.MeasurementError):
        pfd_window.figures(tmp_path)


# BIAS RUN
LOG = """vbn_cp_100_v = 8.040490e-01 from= 5.610000e-07 to= 6.010000e-07
vbn_cp_75_v = 7.738946e-01 from= 5.476670e-07 to= 6.010000e-07
vbn_cp_settling_100_mv= {settling}
vbn_cp_settling_75_mv= 1.0e-01
"""


def test_settled_vbn_cp_is_read_for_each_reference():
    values = pfd_window.settled_vbn_cp(LOG.format(settling="3.0e-01"))
    assert values == {100: pytest.approx(0.804049), 75: pytest.approx(0.7738946)}


def test_unsettled_pump_reference_fails():
    with pytest.raises(measure.MeasurementError, match="100 MHz"):
        pfd_window.settled_vbn_cp(LOG.format(settling="2.5e+00"))


def test_missing_or_garbled_measure_fails():
    with pytest.raises(measure.MeasurementError):
        pfd_window.settled_vbn_cp(LOG.format(settling="1e-1").replace("vbn_cp_75_v", "other"))
    with pytest.raises(measure.MeasurementError):
        pfd_window.settled_vbn_cp(LOG.format(settling="failed"))
