import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402

FREF = 100e6


# EDGES
def test_rising_and_falling_edges_of_a_sine():
    t = np.linspace(0, 10e-9, 100001)
    v = 0.9 + 0.9 * np.sin(2 * math.pi * 400e6 * t)
    rising = measure.crossings(t, v, 0.9, rising=True)
    falling = measure.crossings(t, v, 0.9, rising=False)
    assert np.allclose(rising, np.arange(0, 4) * 2.5e-9, atol=1e-14)
    assert np.allclose(falling, 1.25e-9 + np.arange(0, 4) * 2.5e-9, atol=1e-14)


def test_edge_is_interpolated_between_samples():
    edges = measure.crossings([0.0, 1.0], [0.0, 1.8], 0.45)
    assert edges[0] == pytest.approx(0.25)


def test_edges_need_equal_arrays():
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


# PHASE ERROR AND LOCK
def test_phase_error_sign_is_feedback_less_reference():
    ref = np.arange(10) * 10e-9
    _, late = measure.phase_errors(ref, ref + 0.3e-9, 10e-9)
    _, early = measure.phase_errors(ref, ref - 0.3e-9, 10e-9)
    assert np.allclose(late, 0.3e-9) and np.allclose(early, -0.3e-9)


def test_locked_cycles_counts_only_the_good_tail():
    ref = np.arange(100) * 10e-9
    fb = ref + np.where(np.arange(100) < 60, 1e-9, 50e-12)
    assert measure.locked_cycles(ref, fb, 10e-9, 200e-12) == 40


def test_a_slip_ends_the_locked_run():
    ref = np.arange(100) * 10e-9
    fb = np.delete(ref + 20e-12, 90)
    assert measure.locked_cycles(ref, fb, 10e-9, 200e-12) == 9


def test_locked_cycles_needs_feedback_edges():
    with pytest.raises(measure.MeasurementError):
        measure.locked_cycles(np.arange(10) * 10e-9, [], 10e-9, 200e-12)


# SPUR
def _modulated_edges(beta, count=4000, period=1.25e-9, spur_hz=FREF):
    ideal = np.arange(count) * period
    return ideal + beta / (2 * math.pi) * period * np.sin(2 * math.pi * spur_hz * ideal + 0.3)


@pytest.mark.parametrize("beta", [0.02, 0.004])
def test_spur_of_known_modulation(beta):
    expected = 20 * math.log10(beta / 2)
    assert measure.spur_dbc(_modulated_edges(beta), FREF) == pytest.approx(expected, abs=0.1)


def test_spur_tells_two_levels_apart_in_either_order():
    strong, weak = measure.spur_dbc(_modulated_edges(0.04), FREF), measure.spur_dbc(_modulated_edges(0.02), FREF)
    assert strong - weak == pytest.approx(6.02, abs=0.1)


def test_spur_ignores_a_tone_away_from_the_reference():
    assert measure.spur_dbc(_modulated_edges(0.04, spur_hz=37e6), FREF) < -60


def test_spur_ignores_slow_drift():
    edges = np.arange(4000) * 1.25e-9
    edges = edges + 1e-3 * edges ** 2 / edges[-1]
    assert measure.spur_dbc(edges, FREF) < -60


def test_spur_needs_enough_edges():
    with pytest.raises(measure.MeasurementError):
        measure.spur_dbc(np.arange(10) * 1.25e-9, FREF)


# POWER
def test_power_of_a_constant_and_a_square_current():
    t = np.linspace(0, 100e-9, 10001)
    current = np.where((t * FREF) % 1 < 0.25, 4e-3, 0.0)
    assert measure.mean_power(t, np.full_like(t, 1.8), current, 20e-9, 80e-9) == pytest.approx(1.8e-3, rel=1e-2)
    assert measure.mean_power(t, np.full_like(t, 1.8), np.full_like(t, 2e-3), 0, 100e-9) == pytest.approx(3.6e-3)


def test_power_window_outside_the_run_fails():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(measure.MeasurementError):
        measure.mean_power(t, t * 0 + 1.8, t * 0 + 1e-3, 50e-9, 200e-9)


# DATA FILES
def test_reads_wrdata_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) i(vsupply)\n 0 0.1 -1e-3\n 1e-9 0.2 -2e-3\n 2e-9 0.3 -3e-3\n")
    data = measure.read_wrdata(path)
    assert list(data) == ["time", "v(a)", "i(vsupply)"]
    assert data["i(vsupply)"][2] == pytest.approx(-3e-3)


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 1\n 1e-9 nan\n", " time v(a)\n 0 1\n 1e-9 x\n",
                                  " time v(a)\n 0 1\n 1e-9\n", " time v(a)\n 1e-9 1\n 0 1\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "absent.txt")
