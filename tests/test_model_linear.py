import copy
import dataclasses
import json
import math
import pathlib
import sys
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import blocks, linear  # noqa: E402

SYNTHETIC = ROOT / "tests" / "cases" / "blocks_synthetic.json"

# A textbook loop near the plan's values: 60 uA, 350 MHz/V, 9 kOhm, 11.9 pF, N = 8.
ICP, KVCO, R, C, N = 60e-6, 350e6, 9e3, 11.9e-12, 8


def sampled(fref, hold_share=0.5, icp=ICP, delay=0.0, hold=None):
    """The textbook loop built as a sampled one with the same R_eq, hold as a share of the period."""
    period = 1 / fref
    hold = hold_share * period if hold is None else hold
    return linear.SampledLoop(icp, KVCO, R / hold + 1 / C, 1 / C, hold, period, N, delay)


@pytest.fixture(scope="module")
def synthetic():
    return blocks.load(SYNTHETIC)


# TEXTBOOK CLOSED FORMS
def test_textbook_at_damping_of_one_over_root_two():
    c = 1e-9
    omega_n = math.sqrt(ICP * KVCO / (N * c))
    r = 2 / (math.sqrt(2) * c * omega_n)
    result = linear.textbook(ICP, KVCO, r, c, N)
    assert result["damping"] == pytest.approx(1 / math.sqrt(2))
    assert result["bandwidth_hz"] == pytest.approx(math.sqrt(2 + math.sqrt(5)) * omega_n / (2 * math.pi), rel=1e-9)
    assert result["crossover_hz"] == pytest.approx(math.sqrt(1 + math.sqrt(2)) * omega_n / (2 * math.pi), rel=1e-9)
    assert result["phase_margin_deg"] == pytest.approx(65.53, abs=0.01)


# FAST REFERENCE LIMIT
def test_sampled_loop_meets_textbook_with_a_fast_reference():
    expected = linear.textbook(ICP, KVCO, R, C, N)
    result = sampled(10e9).figures()
    assert result["bandwidth_hz"] == pytest.approx(expected["bandwidth_hz"], rel=0.02)
    assert result["crossover_hz"] == pytest.approx(expected["crossover_hz"], rel=0.02)
    assert result["phase_margin_deg"] == pytest.approx(expected["phase_margin_deg"], rel=0.02)
    assert result["zero_hz"] == pytest.approx(expected["zero_hz"], rel=1e-9)


def test_closed_loop_is_n_at_low_frequency():
    loop = sampled(100e6)
    assert abs(loop.closed_loop(1e3)) == pytest.approx(N, rel=1e-4)


# SAMPLING, HOLD AND DELAY
def test_phase_margin_falls_as_the_reference_slows():
    margins = [sampled(fref).figures()["phase_margin_deg"] for fref in (1e9, 300e6, 100e6, 50e6)]
    assert all(later < earlier for earlier, later in zip(margins, margins[1:]))
    assert margins[0] - margins[-1] > 10


def test_hold_inside_the_period_leaves_the_margin():
    """At the edges only the held step's area counts, so the margin stays while the hold ends before the next edge."""
    margins = [sampled(100e6, share).figures()["phase_margin_deg"] for share in (0.1, 0.5, 0.9)]
    assert max(margins) - min(margins) < 1e-6


def test_phase_margin_falls_as_the_hold_runs_past_the_next_edge():
    margins = [sampled(100e6, share).figures()["phase_margin_deg"] for share in (0.9, 1.2, 1.6, 2.0, 3.0)]
    assert all(later < earlier for earlier, later in zip(margins, margins[1:]))


def test_peaking_grows_with_the_hold():
    peaking = [sampled(100e6, share).figures()["peaking_db"] for share in (0.1, 0.5, 0.9)]
    assert peaking[0] < peaking[1] < peaking[2]


def test_phase_margin_falls_with_loop_delay():
    margins = [sampled(100e6, delay=delay).figures()["phase_margin_deg"] for delay in (0, 1e-9, 3e-9, 6e-9)]
    assert all(later < earlier for earlier, later in zip(margins, margins[1:]))


# GAIN SCALING
def test_doubling_the_pump_raises_the_crossover():
    single, double = sampled(100e6).figures(), sampled(100e6, icp=2 * ICP).figures()
    assert 1.5 < double["crossover_hz"] / single["crossover_hz"] < 2.2
    assert double["bandwidth_hz"] > 1.4 * single["bandwidth_hz"]


def test_a_loop_past_its_sampling_limit_is_refused():
    loop = sampled(100e6, icp=40 * ICP)
    assert not loop.stable()
    with pytest.raises(linear.LinearError):
        loop.figures()


def test_swapped_filter_steps_are_refused():
    with pytest.raises(linear.LinearError):
        linear.SampledLoop(ICP, KVCO, 1 / C, R / 5e-9 + 1 / C, 5e-9, 10e-9, N)


# BLOCK FIGURES
def test_figures_from_the_synthetic_set(synthetic):
    result = linear.figures(synthetic, 8, 5, 100e6)
    # band 8 is 840 MHz at 0.9 V with 0.43 of f per volt
    assert result["vctrl_v"] == pytest.approx(0.9 + (800 / 840 - 1) / 0.43, abs=1e-4)
    assert result["kvco_hz_per_v"] == pytest.approx(0.43 * 840e6, rel=1e-3)
    assert result["icp_a"] == pytest.approx(5 * 0.5 * (11.8e-6 + 11.5e-6), rel=1e-3)
    hold = synthetic.filter.hold_s
    assert result["r_eq_ohm"] == pytest.approx((1 / 0.68e-12 - 1 / 11.9e-12) * hold, rel=1e-9)
    assert 3e6 < result["bandwidth_hz"] < 8e6 and 40 < result["phase_margin_deg"] < 80
    assert set(result) == {"bandwidth_hz", "phase_margin_deg", "peaking_db", "kvco_hz_per_v", "icp_a", "vctrl_v",
                           "r_eq_ohm", "zero_hz", "crossover_hz", "hold_s"}


def test_slow_reference_lengthens_the_hold_and_scales_the_pump(synthetic):
    assert linear.hold_at(synthetic, 75e6) == pytest.approx(synthetic.filter.hold_s + 0.5 * (1 / 75e6 - 1e-8))
    result = linear.figures(synthetic, 4, 5, 75e6)
    at_100 = linear.figures(synthetic, 4, 5, 100e6, vctrl_v=result["vctrl_v"])
    assert result["icp_a"] == pytest.approx(0.75 * at_100["icp_a"], rel=1e-9)


def test_continuous_estimate_uses_the_capacitors(synthetic):
    result = linear.continuous_figures(synthetic, 8, 5, 100e6)
    assert result["r_eq_ohm"] == pytest.approx(synthetic.filter.hold_s / synthetic.filter.cp_f)


def test_every_band_and_code_is_fast(synthetic):
    calls, started = 0, time.process_time()
    for band in range(16):
        for code in range(1, 8):
            try:
                linear.figures(synthetic, band, code, 100e6, vctrl_v=0.9)
            except linear.LinearError:
                pass
            calls += 1
    assert (time.process_time() - started) / calls < 0.02


# BAD INPUT
def test_band_that_cannot_reach_the_target_fails(synthetic):
    with pytest.raises(linear.LinearError):
        linear.figures(synthetic, 0, 5, 100e6)


@pytest.mark.parametrize("band, code, fref", [(16, 5, 100e6), (-1, 5, 100e6), ("8", 5, 100e6), (True, 5, 100e6),
                                              (8, 0, 100e6), (8, 8, 100e6), (8, 5, -100e6), (8, 5, math.nan)])
def test_bad_operating_point_fails(synthetic, band, code, fref):
    with pytest.raises(linear.LinearError):
        linear.figures(synthetic, band, code, fref)


def test_reference_without_a_measured_pump_unit_fails(synthetic):
    with pytest.raises(linear.LinearError):
        linear.figures(synthetic, 8, 5, 90e6, vctrl_v=0.9)


def test_garbled_filter_fails(synthetic):
    broken = dataclasses.replace(synthetic, filter=dataclasses.replace(synthetic.filter, prop_v_per_c=math.nan))
    with pytest.raises(linear.LinearError):
        linear.figures(broken, 8, 5, 100e6)


def test_flat_curve_at_the_lock_point_fails(synthetic):
    flat = dataclasses.replace(synthetic.bands[8], freq_hz=[800e6] * len(synthetic.bands[8].vctrl_v))
    broken = dataclasses.replace(synthetic, bands=synthetic.bands[:8] + [flat] + synthetic.bands[9:])
    with pytest.raises(linear.LinearError):
        linear.figures(broken, 8, 5, 100e6, vctrl_v=0.9)


def test_missing_and_garbled_block_files_fail(tmp_path):
    with pytest.raises(blocks.BlocksError):
        blocks.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(SYNTHETIC.read_text().replace('"prop_v_per_c"', '"prop_v"'))
    with pytest.raises(blocks.BlocksError):
        blocks.load(garbled)


# RESIDUAL THROUGH PHI2
def test_residual_counts_as_a_longer_hold_at_the_edges():
    """Only the held area reaches the next edge, so r of the step for phi2 is a hold longer by r x phi2."""
    base = sampled(100e6, 0.5)
    kept = dataclasses.replace(base, residual=0.2, phi2_s=1e-9)
    longer = dataclasses.replace(base, hold_s=base.hold_s + 0.2e-9)
    grid = [1e5, 1e6, 5e6, 2e7]
    assert kept.open_loop(grid) == pytest.approx(longer.open_loop(grid), rel=1e-12)
    assert kept.r_eq_ohm == pytest.approx(longer.r_eq_ohm, rel=1e-12)
    assert kept.figures()["phase_margin_deg"] > base.figures()["phase_margin_deg"]


def test_residual_without_phi2_width_changes_nothing():
    base = sampled(100e6, 0.5)
    assert dataclasses.replace(base, residual=0.3).figures() == base.figures()


@pytest.mark.parametrize("residual, phi2", [(1.0, 1e-9), (-0.1, 1e-9), (0.2, -1e-9)])
def test_residual_out_of_range_is_refused(residual, phi2):
    with pytest.raises(linear.LinearError):
        dataclasses.replace(sampled(100e6), residual=residual, phi2_s=phi2)


# REFERENCE DUTY
@pytest.mark.parametrize("fref, duty, change", [(100e6, 0.4, -1e-9), (100e6, 0.6, 1e-9), (75e6, 0.4, 0.4 / 75e6 - 5e-9)])
def test_hold_follows_the_reference_high_time(synthetic, fref, duty, change):
    assert linear.hold_at(synthetic, fref, duty) == pytest.approx(synthetic.filter.hold_s + change, rel=1e-12, abs=0)


def test_short_high_time_lowers_the_resistance_and_the_margin(synthetic):
    low, middle, high = (linear.figures(synthetic, 8, 5, 100e6, duty=duty) for duty in (0.4, 0.5, 0.6))
    hold = synthetic.filter.hold_s
    assert low["r_eq_ohm"] == pytest.approx(middle["r_eq_ohm"] * (hold - 1e-9) / hold, rel=1e-12)
    assert low["phase_margin_deg"] < middle["phase_margin_deg"] < high["phase_margin_deg"]


@pytest.mark.parametrize("duty", [0.0, 1.0, "half"])
def test_duty_out_of_range_is_refused(synthetic, duty):
    with pytest.raises(linear.LinearError):
        linear.figures(synthetic, 8, 5, 100e6, duty=duty)


# PUMP SLOPE NEAR LOCK
def test_pump_takes_the_measured_slope_near_lock(synthetic):
    measured = copy.deepcopy(synthetic)
    measured.pump.charge_error_s = [-5e-10, -1e-10, 1e-10, 5e-10]
    measured.pump.charge_ratio = [0.85, 0.95, 0.93, 0.82]
    dc = linear.figures(synthetic, 8, 5, 100e6)
    slope = linear.figures(measured, 8, 5, 100e6)
    assert slope["icp_a"] == pytest.approx(0.94 * dc["icp_a"], rel=1e-12)
    assert slope["bandwidth_hz"] < dc["bandwidth_hz"]


def test_pump_slope_is_the_chord_between_the_nearest_events(synthetic):
    measured = copy.deepcopy(synthetic)
    measured.pump.charge_error_s = [-9e-10, -3.4e-11, 1.67e-10, 1.1e-9]
    measured.pump.charge_ratio = [0.84, 1.05, 0.75, 0.8]
    assert measured.pump_slope() == pytest.approx((167 * 0.75 + 34 * 1.05) / 201, rel=1e-12)


def test_pump_takes_the_slope_about_the_lock_point_where_it_was_measured(synthetic):
    measured = copy.deepcopy(synthetic)
    measured.pump.charge_error_s = [-1e-10, 1e-10]
    measured.pump.charge_ratio = [1.1, 1.1]
    chord = linear.figures(measured, 8, 5, 100e6)
    measured.pump.lock_slope_ratio = 0.66
    at_lock = linear.figures(measured, 8, 5, 100e6)
    assert at_lock["icp_a"] == pytest.approx(0.66 / 1.1 * chord["icp_a"], rel=1e-12)
    assert at_lock["bandwidth_hz"] < chord["bandwidth_hz"]


def band_lock(band=8, code=5, ratio=0.5):
    return {"band": band, "code": code, "vctrl_v": 0.9, "lock_error_s": -3e-11, "lock_slope_ratio": ratio}


def test_a_band_takes_its_own_lock_slope_for_its_code_at_the_pump_reference(synthetic):
    measured = copy.deepcopy(synthetic)
    measured.pump.lock_slope_ratio = 1.2
    corner = linear.figures(measured, 8, 5, 100e6)
    measured.pump.band_locks = [band_lock(ratio=1.8), band_lock(band=7, ratio=0.3), band_lock(code=4, ratio=0.3)]
    own = linear.figures(measured, 8, 5, 100e6)
    assert own["icp_a"] == pytest.approx(1.8 / 1.2 * corner["icp_a"], rel=1e-12)
    assert linear.figures(measured, 8, 6, 100e6)["icp_a"] == pytest.approx(
        linear.figures(dataclasses.replace(measured, pump=dataclasses.replace(measured.pump, band_locks=[])), 8, 6,
                       100e6)["icp_a"], rel=1e-12)
    assert measured.pump_slope(8, 5, 75e6) == 1.2 and measured.pump_slope() == 1.2


def test_band_locks_are_checked_when_loaded(synthetic, tmp_path):
    for entries in ([band_lock(ratio=0.0)], [band_lock(), band_lock()], [{"band": 8, "code": 5}],
                    [dict(band_lock(), vctrl_v=math.nan)]):
        data = json.loads(SYNTHETIC.read_text())
        data["pump"]["band_locks"] = entries
        path = tmp_path / "blocks.json"
        path.write_text(json.dumps(data))
        with pytest.raises(blocks.BlocksError, match="band_locks"):
            blocks.load(path)


# ECHO OF THE LAST EVENT
def test_echo_divides_the_gain_by_one_plus_echo_near_dc():
    base = sampled(100e6, 0.5)
    echoed = dataclasses.replace(base, echo=0.1)
    assert echoed.open_loop([1e3])[0] == pytest.approx(base.open_loop([1e3])[0] / 1.1, rel=1e-4)
    assert echoed.open_loop([50e6])[0] == pytest.approx(base.open_loop([50e6])[0] / 0.9, rel=1e-9)
    assert echoed.closed_loop([1e3])[0] == pytest.approx(N, rel=1e-4)
    assert echoed.stable()
    assert echoed.figures()["bandwidth_hz"] < base.figures()["bandwidth_hz"]


def test_no_echo_changes_nothing():
    base = sampled(100e6, 0.5)
    assert dataclasses.replace(base, echo=0.0).figures() == base.figures()


@pytest.mark.parametrize("echo", [-0.1, 1.0])
def test_echo_out_of_range_is_refused(echo):
    with pytest.raises(linear.LinearError):
        dataclasses.replace(sampled(100e6), echo=echo)


def test_loop_takes_the_measured_echo(synthetic):
    echoed = copy.deepcopy(synthetic)
    echoed.pump.echo = 0.06
    assert linear.loop_at(echoed, 7, 5)[0].echo == 0.06
    assert linear.figures(echoed, 7, 5)["bandwidth_hz"] < linear.figures(synthetic, 7, 5)["bandwidth_hz"]
