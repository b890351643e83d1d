import math
import pathlib
import sys

import numpy as np
import pytest
from scipy import optimize

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
from model import linear  # noqa: E402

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
    _, late = measure.phase_errors(ref, ref + 0.3e-9)
    _, early = measure.phase_errors(ref, ref - 0.3e-9)
    assert np.allclose(late, 0.3e-9) and np.allclose(early, -0.3e-9)


def test_error_past_half_a_period_stays_unwrapped():
    # The error ramps to 0.6 of a period and back; nearest-edge pairing would read -0.4 at the top.
    ref = np.arange(40) * 10e-9
    ramp = np.concatenate([np.linspace(0, 6e-9, 20), np.linspace(6e-9, 0, 20)])
    _, errors = measure.phase_errors(ref, ref + ramp)
    assert errors.max() == pytest.approx(6e-9)
    assert errors.min() == pytest.approx(0.0)
    assert measure.slips(errors, 10e-9) == 0


def test_slips_are_counted_each_way():
    ref = np.arange(60) * 10e-9
    ahead = np.concatenate([np.linspace(0, 13e-9, 30), np.full(30, 13e-9)])
    behind = np.concatenate([np.linspace(0, -25e-9, 30), np.full(30, -25e-9)])
    assert measure.slips(measure.phase_errors(ref, ref + ahead)[1], 10e-9) == 1
    assert measure.slips(measure.phase_errors(ref, ref + behind)[1], 10e-9) == 2


def test_a_missing_feedback_edge_reads_as_a_whole_period():
    ref = np.arange(20) * 10e-9
    fb = np.delete(ref + 0.1e-9, 10)
    _, errors = measure.phase_errors(ref, fb)
    assert errors[9] == pytest.approx(0.1e-9) and errors[10] == pytest.approx(10.1e-9)


def test_locked_cycles_counts_only_the_good_tail():
    ref = np.arange(100) * 10e-9
    fb = ref + np.where(np.arange(100) < 60, 1e-9, 50e-12)
    assert measure.locked_cycles(ref, fb, 10e-9, 200e-12) == 40


def test_a_slip_ends_the_locked_run():
    ref = np.arange(100) * 10e-9
    fb = np.delete(ref + 20e-12, 90)
    assert measure.locked_cycles(ref, fb, 10e-9, 200e-12) == 9


def test_a_stopped_divider_holds_no_lock():
    ref = np.arange(100) * 10e-9
    assert measure.locked_cycles(ref, ref[:50] + 20e-12, 10e-9, 200e-12) == 0


def test_locked_cycles_needs_feedback_edges():
    with pytest.raises(measure.MeasurementError):
        measure.locked_cycles(np.arange(10) * 10e-9, [], 10e-9, 200e-12)


# STEP RESPONSE
def _second_order(step, zeta=0.5, cycles=200, omega=0.12):
    k = np.arange(cycles)
    wd = omega * math.sqrt(1 - zeta ** 2)
    return step * np.exp(-zeta * omega * k) * (np.cos(wd * k) - zeta * omega / wd * np.sin(wd * k))


def test_step_response_of_a_known_loop():
    # The error of a second-order loop crosses zero and overshoots by exp(-pi zeta / sqrt(1 - zeta^2)).
    errors = _second_order(1e-9)
    peak, settle = measure.step_response(errors, 10e-9)
    dense = np.linspace(0, 199, 200001)
    wd = 0.12 * math.sqrt(0.75)
    continuous = np.exp(-0.06 * dense) * (np.cos(wd * dense) - 0.06 / wd * np.sin(wd * dense))
    assert peak == pytest.approx(1 - continuous.min(), rel=2e-3)
    envelope_cycles = math.log(10) / (0.5 * 0.12)
    assert settle == pytest.approx(envelope_cycles * 10e-9, rel=0.25)


def test_step_response_is_the_same_for_either_sign_and_offset():
    up = measure.step_response(_second_order(1e-9) + 40e-12, 10e-9)
    down = measure.step_response(_second_order(-1e-9) - 70e-12, 10e-9)
    assert up == pytest.approx(down, rel=1e-6)


def test_a_given_final_value_serves_a_short_record():
    errors = _second_order(1e-9) + 40e-12
    whole = measure.step_response(errors, 10e-9, 0.2)
    short = measure.step_response(errors[:30], 10e-9, 0.2, final=40e-12)
    assert short == pytest.approx(whole, rel=1e-3)


def test_slower_loop_settles_later():
    fast = measure.step_response(_second_order(1e-9, omega=0.2), 10e-9)[1]
    slow = measure.step_response(_second_order(1e-9, omega=0.1), 10e-9)[1]
    assert slow == pytest.approx(2 * fast, rel=0.2)


def test_an_unsettled_record_fails():
    with pytest.raises(measure.MeasurementError):
        measure.step_response(np.linspace(1e-9, 0.5e-9, 40), 10e-9)


def test_a_record_without_a_step_fails():
    with pytest.raises(measure.MeasurementError):
        measure.step_response(np.zeros(40), 10e-9)


# LOOP FROM A STEP
PERIOD = 1 / FREF
LOOPS = {"51 deg": (60e-6, 6e3, 0.0), "44 deg with delay": (60e-6, 5e3, 1e-9), "56 deg": (80e-6, 6e3, 0.0)}


def _loop(name):
    icp, r, delay = LOOPS[name]
    hold, c = 5e-9, 11.9e-12
    return linear.SampledLoop(icp, 350e6, r / hold + 1 / c, 1 / c, hold, PERIOD, 8, delay)


def _unit_response(loop, cycles):
    """fb's move per unit reference step: the cumulative sum of the inverse FFT of the sampled L / (1 + L)."""
    count = 1024
    gain = loop.open_loop(np.arange(1, count) / (count * PERIOD))
    closed = np.concatenate([[1.0], gain / (1 + gain)])
    return np.cumsum(np.fft.ifft(closed).real[:cycles])


def _known(loop):
    """Bandwidth and peaking of the sampled |L / (1 + L)|, and the margin and crossover of the sampled L."""
    def magnitude(f):
        gain = loop.open_loop(f)
        return np.abs(gain / (1 + gain))

    grid = np.linspace(1e4, FREF / 2, 4001)
    closed = magnitude(grid)
    peak = int(np.argmax(closed))
    index = peak + int(np.nonzero(closed[peak:] < 1 / math.sqrt(2))[0][0])
    bandwidth = optimize.brentq(lambda f: magnitude(f) - 1 / math.sqrt(2), grid[index - 1], grid[index])
    figures = loop.figures()
    return {"bandwidth_hz": bandwidth, "peaking_db": 20 * math.log10(closed[peak]),
            "phase_margin_deg": figures["phase_margin_deg"], "crossover_hz": figures["crossover_hz"]}


def _runs(moves, steps, cycles=100, drift=0.0):
    """Edges of a run with reference steps {cycle: size} and of the same run without them."""
    k = np.arange(cycles)
    ref_base = 2e-6 + k * PERIOD
    fb_base = ref_base + 35e-12 + drift * (k / cycles) ** 2
    ref_step = ref_base + sum(np.where(k >= cycle, size, 0.0) for cycle, size in steps.items())
    return ref_step, ref_base, fb_base + moves, fb_base


def _stepped(response, cycle=20, step=10e-12, cycles=100, drift=0.0, moved=None):
    moves = np.zeros(cycles)
    moves[cycle:] = (step if moved is None else moved) * response[:cycles - cycle]
    return _runs(moves, {cycle: step}, cycles, drift)


@pytest.mark.parametrize("name", LOOPS)
@pytest.mark.parametrize("step, drift", [(10e-12, 0.0), (10e-12, 60e-12), (-10e-12, 60e-12), (-7e-12, -40e-12)])
def test_loop_from_a_step_reads_the_model(name, step, drift):
    loop = _loop(name)
    edges = _stepped(_unit_response(loop, 80), step=step, drift=drift)
    result = measure.loop_from_step(*edges, 20, 80, PERIOD)
    known = _known(loop)
    assert 3e6 < known["bandwidth_hz"] < 7e6 and 40 < known["phase_margin_deg"] < 60
    assert result["bandwidth_hz"] == pytest.approx(known["bandwidth_hz"], rel=0.05)
    assert result["phase_margin_deg"] == pytest.approx(known["phase_margin_deg"], abs=3)
    assert result["crossover_hz"] == pytest.approx(known["crossover_hz"], rel=0.05)
    assert result["peaking_db"] == pytest.approx(known["peaking_db"], abs=0.3)


def test_a_step_back_reads_the_same_loop():
    response = _unit_response(_loop("51 deg"), 140)
    moves = np.zeros(140)
    moves[20:] += 10e-12 * response[:120]
    moves[80:] -= 10e-12 * response[:60]
    edges = _runs(moves, {20: 10e-12, 80: -10e-12}, 140)
    first = measure.loop_from_step(*edges, 20, 80, PERIOD)
    second = measure.loop_from_step(*edges, 80, None, PERIOD)
    assert second == pytest.approx(first, rel=0.01)


def test_a_response_one_cycle_late_reads_a_lower_margin():
    # z^-1 H keeps |H|, so only the margin shows the extra cycle.
    loop = _loop("51 deg")
    known = _known(loop)
    late = np.concatenate([[0.0], _unit_response(loop, 79)])
    result = measure.loop_from_step(*_stepped(late), 20, 80, PERIOD)
    assert result["bandwidth_hz"] == pytest.approx(known["bandwidth_hz"], rel=0.01)
    assert result["phase_margin_deg"] < known["phase_margin_deg"] - 4


def test_a_response_one_cycle_early_fails():
    moves = np.zeros(100)
    moves[19:] = 10e-12 * _unit_response(_loop("51 deg"), 82)[1:]
    edges = _runs(moves, {20: 10e-12})
    with pytest.raises(measure.MeasurementError, match="before the step"):
        measure.loop_from_step(*edges, 20, 80, PERIOD)


@pytest.mark.parametrize("start, stop", [(21, 80), (19, 80)])
def test_a_record_one_cycle_off_the_step_fails(start, stop):
    edges = _stepped(_unit_response(_loop("51 deg"), 80))
    with pytest.raises(measure.MeasurementError):
        measure.loop_from_step(*edges, start, stop, PERIOD)


@pytest.mark.parametrize("moved", [20e-12, 5e-12, -10e-12])
def test_fb_moving_by_another_step_fails(moved):
    # The reference steps by 10 ps; fb follows a step of twice, half or minus that.
    edges = _stepped(_unit_response(_loop("51 deg"), 80), moved=moved)
    with pytest.raises(measure.MeasurementError, match="not settled"):
        measure.loop_from_step(*edges, 20, 80, PERIOD)


def test_an_unsettled_response_fails():
    edges = _stepped(_unit_response(_loop("44 deg with delay"), 80))
    with pytest.raises(measure.MeasurementError, match="not settled"):
        measure.loop_from_step(*edges, 20, 36, PERIOD)


def _garbled(edges, case):
    ref_step, ref_base, fb_step, fb_base = (np.array(values) for values in edges)
    if case == "nan":
        fb_step[50] = math.nan
    elif case == "infinite reference":
        ref_base[3] = math.inf
    elif case == "lengths":
        fb_base = fb_base[:-1]
    elif case == "no step":
        ref_step = ref_base.copy()
    elif case == "empty":
        return [], [], [], []
    return ref_step, ref_base, fb_step, fb_base


@pytest.mark.parametrize("case", ["nan", "infinite reference", "lengths", "no step", "empty"])
def test_garbled_step_edges_fail(case):
    edges = _garbled(_stepped(_unit_response(_loop("51 deg"), 80)), case)
    with pytest.raises(measure.MeasurementError):
        measure.loop_from_step(*edges, 20, 80, PERIOD)


@pytest.mark.parametrize("start, stop, period", [(20, 35, PERIOD), (20, 101, PERIOD), (0, 80, PERIOD),
                                                 (20.0, 80, PERIOD), (20, 80, 1.25e-9), (20, 80, -PERIOD)])
def test_a_bad_record_or_period_fails(start, stop, period):
    edges = _stepped(_unit_response(_loop("51 deg"), 80))
    with pytest.raises(measure.MeasurementError):
        measure.loop_from_step(*edges, start, stop, period)


@pytest.mark.parametrize("impulse, message", [([0.8, 0.2], "unity crossing"), ([0.0, 1.0], "3 dB")])
def test_a_loop_without_a_crossing_or_a_3_db_point_fails(impulse, message):
    # 0.8 + 0.2 z^-1 keeps Re H above 1/2, so |L| > 1 up to half the reference; z^-1 keeps |H| at 1.
    response = np.ones(80)
    response[:len(impulse)] = np.cumsum(impulse)
    with pytest.raises(measure.MeasurementError, match=message):
        measure.loop_from_step(*_stepped(response), 20, 80, PERIOD)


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


# CHARGE OF EACH PERIOD
def test_charge_of_each_period_from_the_meter():
    time = np.linspace(0, 50e-9, 50001)
    current = np.where((time % 10e-9) < 1e-9, 30e-6, 0.0) + 1e-6
    edges = np.arange(1, 4) * 10e-9
    charges = measure.period_charges(time, current, edges, 10e-9)
    assert charges == pytest.approx(np.full(3, 30e-6 * 1e-9 + 1e-6 * 10e-9), rel=2e-3)


def test_a_charge_window_outside_the_run_fails():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(measure.MeasurementError):
        measure.period_charges(time, np.zeros_like(time), np.array([1e-9]), 10e-9)
    with pytest.raises(measure.MeasurementError):
        measure.period_charges(time, np.zeros_like(time), np.array([15e-9]), 10e-9)
