import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import blockmeas  # noqa: E402
import decks  # noqa: E402
import spicerun  # noqa: E402
sys.path.insert(0, str(ROOT))
from model import trim  # noqa: E402

WINDOW = (0.6, 1.2)
GRID = [round(0.3 + 0.05 * index, 3) for index in range(25)]


def bands(gain=0.43, centre=400e6, changes=None):
    """Curves f = centre (8 + code) / 8 (1 + gain (v - 0.9)); changes scales chosen bands."""
    curves = {}
    for code in range(16):
        scale = (changes or {}).get(code, 1.0)
        curves[code] = (GRID, [scale * centre * (8 + code) / 8 * (1 + gain * (v - 0.9)) for v in GRID])
    return curves


# BAND RANGE AND OVERLAP
def test_overlap_of_offset_binary_bands():
    low, high, overlap = blockmeas.ring_range(bands(), WINDOW)
    top, bottom = 8 * (1 + 0.43 * 0.3), 9 * (1 - 0.43 * 0.3)
    assert overlap == pytest.approx(100 * (top / bottom - 1), abs=1e-9)
    assert low == pytest.approx(400e6 * (1 - 0.43 * 0.3))
    assert high == pytest.approx(400e6 * 23 / 8 * (1 + 0.43 * 0.3))


def test_overlap_halves_with_half_the_tuning():
    wide = blockmeas.ring_range(bands(gain=0.6), WINDOW)[2]
    narrow = blockmeas.ring_range(bands(gain=0.3), WINDOW)[2]
    assert wide == pytest.approx(100 * (8 * 1.18 / (9 * 0.82) - 1))
    assert narrow == pytest.approx(100 * (8 * 1.09 / (9 * 0.91) - 1))
    assert wide > 2 * narrow


@pytest.mark.parametrize("code", [2, 11])
def test_overlap_picks_the_worst_pair_at_either_end(code):
    # Lowering a band cuts its overlap with the band above, wherever it sits.
    reference = blockmeas.ring_range(bands(), WINDOW)[2]
    changed = blockmeas.ring_range(bands(changes={code: 0.9}), WINDOW)[2]
    assert changed < reference - 2
    top = 0.9 * (8 + code) * (1 + 0.43 * 0.3)
    assert changed == pytest.approx(100 * (top / ((9 + code) * (1 - 0.43 * 0.3)) - 1))


def test_a_gap_between_bands_is_a_negative_overlap():
    assert blockmeas.ring_range(bands(gain=0.1), WINDOW)[2] < 0


def test_range_needs_every_band_and_the_window():
    curves = bands()
    del curves[7]
    with pytest.raises(blockmeas.MeasurementFailed):
        blockmeas.ring_range(curves, WINDOW)
    with pytest.raises(blockmeas.MeasurementFailed):
        blockmeas.ring_range(bands(), (0.2, 1.2))


# CONTROL WINDOW
def pump(low_knee=0.4, high_knee=1.3, up=80e-6, down=80e-6):
    """Down falls linearly to zero at 0 V below low_knee, up falls to zero at 1.8 V above high_knee."""
    vctrl = [round(0.05 * index, 3) for index in range(37)]
    up_a = [up * min(1.0, (1.8 - v) / (1.8 - high_knee)) for v in vctrl]
    down_a = [down * min(1.0, v / low_knee) for v in vctrl]
    return vctrl, up_a, down_a


def test_window_edges_where_each_current_falls_by_a_tenth():
    low, high = blockmeas.control_window(*pump(), 0.9)
    assert low == pytest.approx(0.36, abs=1e-9)
    assert high == pytest.approx(1.35, abs=1e-9)


def test_window_in_both_orders_of_the_limiting_current():
    vctrl, up, down = pump()
    flipped = blockmeas.control_window(vctrl, [u for u in up], [d for d in down], 0.9)
    swapped = blockmeas.control_window([round(1.8 - v, 3) for v in vctrl][::-1], down[::-1], up[::-1], 0.9)
    assert swapped[0] == pytest.approx(1.8 - flipped[1]) and swapped[1] == pytest.approx(1.8 - flipped[0])


def test_window_middle_is_the_mean_at_vmid():
    # Up 84 and down 76 uA give a middle of 80: both sit inside 10%, and up falls to 72 uA at 1.3 + 0.5 * 12/84.
    low, high = blockmeas.control_window(*pump(up=84e-6, down=76e-6), 0.9)
    assert high == pytest.approx(1.3 + 0.5 * 12 / 84, abs=1e-9)
    assert low == pytest.approx(0.4 * 72 / 76, abs=1e-9)


@pytest.mark.parametrize("case", ["flat", "mismatch", "nan", "short", "outside"])
def test_window_fails_on_bad_input(case):
    vctrl, up, down = pump()
    if case == "flat":
        up = down = [80e-6] * len(vctrl)
    elif case == "mismatch":
        up = [1.3 * value for value in up]
    elif case == "nan":
        up[5] = math.nan
    elif case == "short":
        up = up[:-1]
    with pytest.raises(blockmeas.MeasurementFailed):
        blockmeas.control_window(vctrl, up, down, 2.5 if case == "outside" else 0.9)


# TUNING CURVE FROM RAMP SAMPLES
def curve(vref):
    return 800e6 - 6e9 * (vref - 1.0) + 2e10 * (vref - 1.0) ** 2


def test_tuning_curve_takes_the_lag_out():
    up = np.linspace(1.04, 0.97, 14)
    down = np.linspace(0.975, 1.035, 14)
    vref = np.concatenate([up, down])
    rate = np.concatenate([np.full(14, -5e6), np.full(14, 2e6)])
    lagged = curve(vref) - 3.0 * rate          # 0.5 ns of lag at the curve's mean slope: +15 MHz up, -6 MHz down
    targets = [0.972, 1.0, 1.03]
    values, residual = blockmeas.tuning_curve(vref, rate, lagged, targets)
    assert values == pytest.approx(curve(np.array(targets)), rel=1e-9)
    assert residual < 1e-9
    plain, _ = blockmeas.tuning_curve(vref, np.zeros_like(rate), lagged, targets)
    assert abs(plain[1] / curve(1.0) - 1) > 1e-3


@pytest.mark.parametrize("case", ["few", "nan", "far", "flat"])
def test_tuning_curve_fails_on_bad_samples(case):
    vref = np.linspace(1.04, 0.97, 12)
    freq, rate, targets = curve(vref), np.zeros(12), [1.0]
    if case == "few":
        vref, freq, rate = vref[:9], freq[:9], rate[:9]
    elif case == "nan":
        freq[3] = math.nan
    elif case == "far":
        targets = [0.90]
    elif case == "flat":
        vref = np.full(12, 1.0)
    with pytest.raises(blockmeas.MeasurementFailed):
        blockmeas.tuning_curve(vref, rate, freq, targets)


def test_samples_of_a_ring_at_a_known_frequency():
    time = np.linspace(0, 39.5e-9, 39501)
    phase = 2 * math.pi * 500e6 * time
    data = {"time": time, "v(p0_c3)": 0.5 + 0.4 * np.sin(phase), "v(p180_c3)": 0.5 - 0.4 * np.sin(phase),
            "v(xring_c3.vref_p)": 1.0 + 1e6 * time}
    vref, rate, freq = blockmeas.sweep_samples(data, "_c3", 3.0)
    assert freq == pytest.approx(500e6, rel=1e-6)
    assert rate == pytest.approx(1e6, rel=1e-6)
    starts = 2e-9 * np.arange(2, 19)
    assert vref == pytest.approx(1.0 + 1e6 * (starts + 1e-9), rel=1e-6)


# DIVIDER COUNT
def divider_waves(division):
    time = np.linspace(0, 60e-9, 60001)
    ring = np.sin(2 * math.pi * 1e9 * time)
    fb = (np.sin(2 * math.pi * 1e9 / division * time - 0.3) > 0) * 1.8
    return {"time": time, "v(p0)": 0.5 + 0.4 * ring, "v(p180)": 0.5 - 0.4 * ring, "v(clk0)": 0.9 + 0.9 * ring,
            "v(fb)": fb}


def test_divider_count_of_eight():
    frequency, correct, counts = blockmeas.divider_count(divider_waves(8), 1.8, 3)
    assert correct and counts == [(8, 8)] * 3
    assert frequency == pytest.approx(1e9, rel=1e-6)


@pytest.mark.parametrize("division", [7, 16])
def test_divider_miscount_is_caught(division):
    _, correct, _ = blockmeas.divider_count(divider_waves(division), 1.8, 2)
    assert not correct


def test_ring_crossing_on_an_fb_edge_still_counts_eight():
    data = divider_waves(8)
    phase = 2 * math.pi * 1e9 * data["time"]
    data["v(fb)"] = (np.sin(phase / 8) > 0) * 1.8
    data["v(clk0)"] = 0.9 + 0.9 * np.sin(phase - 0.5)
    _, correct, counts = blockmeas.divider_count(data, 1.8, 3)
    assert correct and counts == [(8, 8)] * 3


def test_divider_without_enough_edges_fails():
    data = divider_waves(8)
    data["v(fb)"] = np.zeros_like(data["time"])
    with pytest.raises(blockmeas.MeasurementFailed):
        blockmeas.divider_count(data, 1.8, 2)


# LOCK WINDOW AND RESET DELAY
def table(errors_ps, early_ps=-200, late_ps=150, reset_ps=150):
    return [blockmeas.Cycle(e * 1e-12, (reset_ps + max(e, 0)) * 1e-12, (reset_ps + max(-e, 0)) * 1e-12,
                            early_ps <= e <= late_ps) for e in errors_ps]


@pytest.mark.parametrize("order", [1, -1])
def test_window_edges_in_either_order(order):
    errors = list(range(-500, 501, 25))[::order]
    early, late = blockmeas.window_edges(table(errors))
    assert early == (pytest.approx(-200e-12), pytest.approx(-225e-12))
    assert late == (pytest.approx(150e-12), pytest.approx(175e-12))


def test_window_that_never_closes_fails():
    with pytest.raises(blockmeas.MeasurementFailed):
        blockmeas.window_edges(table(range(-100, 101, 25)))


def test_window_low_at_zero_fails():
    with pytest.raises(blockmeas.MeasurementFailed):
        blockmeas.window_edges(table(range(-300, 301, 25), early_ps=50, late_ps=100))


def test_reset_delay_is_the_overlap_at_zero_error():
    assert blockmeas.reset_delay(table([-100, 3, 100])) == pytest.approx(150e-12)
    with pytest.raises(blockmeas.MeasurementFailed):
        blockmeas.reset_delay(table([-100, 100]))


def test_cycles_read_errors_widths_and_lock_ok():
    time = np.linspace(0, 40e-9, 400001)
    period, vdd = 10e-9, 1.8

    def pulses(starts, width):
        wave = np.zeros_like(time)
        for start in starts:
            wave[(time >= start) & (time < start + width)] = vdd
        return wave

    edges = 1e-9 + period * np.arange(4)
    data = {"time": time, "v(ref_d)": pulses(edges, 5e-9), "v(fb)": pulses(edges + 0.2e-9, 5e-9),
            "v(up)": pulses(edges, 0.35e-9), "v(dn)": pulses(edges + 0.2e-9, 0.15e-9),
            "v(lock_ok)": pulses([edges[1] - 1e-9], 2e-9)}
    rows = blockmeas.cycles(data, vdd, period)
    assert len(rows) == 3
    assert rows[0].error_s == pytest.approx(0.2e-9, abs=2e-13)
    assert rows[0].up_s == pytest.approx(0.35e-9, abs=2e-13) and rows[0].down_s == pytest.approx(0.15e-9, abs=2e-13)
    assert [row.lock_ok for row in rows] == [True, False, False]


# PUMP EVENTS ON THE FILTER
def chain_waves(prop=1.35e12, integral=8.2e10, hold=5.8e-9, current=50e-6, offset=1e-15, residual=0.2,
                phi2=1e-9, ratio=lambda error: 1.0, shift_ps=0, level=0.0, echo=0.0):
    """Ideal waveforms: each cycle's packet (current times error times ratio(error), plus an offset, less echo
    times the last packet above the offset) steps vctrl by prop Q until the hold ends, keeps the residual share
    of the step above integral Q through phi2, then leaves vint integral Q up and vctrl level above it."""
    errors = [error + shift_ps for error in blockmeas.CHAIN_ERRORS_PS]
    period, vdd = 10e-9, 1.8
    time = np.linspace(0, (len(errors) + 1) * period, 1000001)
    ref = 5.05e-9 + period * np.arange(len(errors))
    ref_d = ref + 0.22e-9
    square = lambda starts, width=5e-9: sum(((time >= s) & (time < s + width)) * vdd for s in starts)
    meter, vint, vctrl = np.zeros_like(time), np.full_like(time, 0.9), np.full_like(time, 0.9)
    last = 0.0
    for edge, error in zip(ref_d, errors):
        charge = current * error * 1e-12 * ratio(error * 1e-12) + offset - echo * last
        last = charge - offset
        start = edge + min(error, 0) * 1e-12
        width = 0.2e-9 + abs(error) * 1e-12
        meter[(time >= start) & (time < start + width)] += charge / width
        vctrl[(time >= edge) & (time < edge + hold)] += prop * charge
        vctrl[(time >= edge + hold) & (time < edge + hold + phi2)] += (integral + residual * (prop - integral)) * charge
        vctrl[time >= edge + hold + phi2] += integral * charge
        vctrl[(time >= edge + hold + phi2) & (time < edge + period)] += level
        vint[time >= edge + hold] += integral * charge
    return {"time": time, "v(ref)": square(ref), "v(ref_d)": square(ref_d), "v(phi2)": square(ref_d + hold, phi2),
            "v(fb)": square(ref_d + np.array(errors) * 1e-12), "i(vmeter)": meter, "v(vint)": vint, "v(vctrl)": vctrl}


def lock_waves(errors_ps, ratio):
    """The chain's ideal waveforms over the lock point's cycles, each packet current times error times ratio."""
    period, vdd = 10e-9, 1.8
    time = np.linspace(0, (len(errors_ps) + 1) * period, 200001)
    ref_d = 5.27e-9 + period * np.arange(len(errors_ps))
    square = lambda starts, width=5e-9: sum(((time >= s) & (time < s + width)) * vdd for s in starts)
    meter = np.zeros_like(time)
    for edge, error in zip(ref_d, errors_ps):
        charge = 50e-6 * error * 1e-12 * ratio(error * 1e-12) + 1e-15
        start, width = edge + min(error, 0) * 1e-12, 0.2e-9 + abs(error) * 1e-12
        meter[(time >= start) & (time < start + width)] += charge / width
    return {"time": time, "v(ref_d)": square(ref_d), "v(fb)": square(ref_d + np.array(errors_ps) * 1e-12),
            "i(vmeter)": meter}


def test_pump_slope_is_read_about_the_lock_point():
    # 0.6 of the current below -50 ps and 1.4 above it: the slope about -80 ps is the lower one
    ratio = lambda error: 0.6 + 0.8 / (1 + np.exp(-(error + 50e-12) / 5e-12))
    errors = blockmeas.lock_errors_ps(-80.4e-12)
    assert errors == (0, -80, -80, -70, -80, -90, -80)
    charge = lambda error: 50e-6 * error * ratio(error)
    expected = (charge(-70e-12) - charge(-90e-12)) / 20e-12
    assert blockmeas.lock_slope(lock_waves(errors, ratio), 1.8, errors) == pytest.approx(expected, rel=5e-3)
    assert expected < 0.8 * 50e-6


def test_lock_slope_needs_its_steps_in_order():
    errors = blockmeas.lock_errors_ps(0.0)
    swapped = (0, 0, 0, -10, 0, 10, 0)
    with pytest.raises(blockmeas.MeasurementFailed):
        blockmeas.lock_slope(lock_waves(swapped, lambda error: 1.0), 1.8, errors)
    with pytest.raises(blockmeas.MeasurementFailed):
        blockmeas.lock_slope(lock_waves(errors[:4], lambda error: 1.0), 1.8, errors)


def test_chain_figures_recover_steps_hold_and_offset():
    figures = blockmeas.chain_figures(chain_waves(), 1.8, blockmeas.CHAIN_ERRORS_PS)
    assert figures.ref_d_s == pytest.approx(0.22e-9, abs=2e-13)
    assert figures.prop_v_per_c == pytest.approx(1.35e12, rel=1e-3)
    assert figures.int_v_per_c == pytest.approx(8.2e10, rel=1e-3)
    assert figures.hold_s == pytest.approx(5.8e-9, abs=2e-12)
    assert figures.offset_charge_c == pytest.approx(1e-15, abs=2e-18)
    assert figures.slope_a == pytest.approx(50e-6, rel=1e-3)
    assert figures.small_slope_a == pytest.approx(50e-6, rel=1e-3)
    assert figures.residual == pytest.approx(0.2, abs=2e-3)
    assert figures.phi2_s == pytest.approx(1e-9, abs=2e-12)


def test_chain_separates_the_residual_from_the_lasting_step():
    assert blockmeas.chain_figures(chain_waves(residual=0.0), 1.8, blockmeas.CHAIN_ERRORS_PS).residual == \
        pytest.approx(0.0, abs=2e-3)
    assert blockmeas.chain_figures(chain_waves(residual=0.4), 1.8, blockmeas.CHAIN_ERRORS_PS).residual == \
        pytest.approx(0.4, abs=2e-3)


def test_chain_events_follow_a_charge_that_falls_with_the_error():
    # 0.94 of the current near lock, falling to 0.82 at 500 ps and 0.78 at 1 ns
    ratio = lambda error: float(np.interp(abs(error), [100e-12, 500e-12, 1e-9], [0.94, 0.82, 0.78]))
    figures = blockmeas.chain_figures(chain_waves(ratio=ratio), 1.8, blockmeas.CHAIN_ERRORS_PS)
    assert figures.small_slope_a == pytest.approx(0.94 * 50e-6, rel=2e-3)
    assert figures.slope_a == pytest.approx(0.82 * 50e-6, rel=2e-3)
    assert sorted(round(error * 1e12) for error in figures.event_error_s) == [-1000, -500, -100, 100, 500, 1000]
    for error, charge in zip(figures.event_error_s, figures.event_charge_c):
        assert charge == pytest.approx(50e-6 * error * ratio(error), rel=2e-3)


def test_chain_near_lock_holds_when_ref_d_is_misplaced():
    # fb 65 ps later than meant: the quiet cycles sit at +65 ps and the small packets at +165 and -35 ps
    figures = blockmeas.chain_figures(chain_waves(shift_ps=65, ratio=lambda error: 0.9), 1.8,
                                      blockmeas.CHAIN_ERRORS_PS)
    assert figures.small_slope_a == pytest.approx(0.9 * 50e-6, rel=2e-3)
    assert figures.pump_charge_c == pytest.approx(1e-15, abs=2e-18)
    assert figures.offset_charge_c == pytest.approx(1e-15, abs=2e-18)
    for error, charge in zip(figures.event_error_s, figures.event_charge_c):
        assert charge == pytest.approx(0.9 * 50e-6 * error, rel=2e-3)


def test_charge_ratios_take_the_code_at_vctrl():
    events = blockmeas.chain_figures(chain_waves(current=50e-6), 1.8, blockmeas.CHAIN_ERRORS_PS)
    # code 5 is bits 0 and 2: (10 + 40) uA up and (10 + 40) uA down at 0.9 V, 25 and 100 uA for bit 1
    up = [[10e-6, 10e-6], [25e-6, 25e-6], [40e-6, 40e-6]]
    down = [[8e-6, 12e-6], [100e-6, 100e-6], [40e-6, 40e-6]]
    direct, ratios = blockmeas.charge_ratios(events, [0.8, 1.0], up, down, 5, 0.9)
    assert direct == pytest.approx(50e-6, rel=1e-12)
    assert ratios == pytest.approx([1.0] * 6, rel=2e-3)


def test_chain_reads_the_level_between_events():
    figures = blockmeas.chain_figures(chain_waves(level=-5e-3), 1.8, blockmeas.CHAIN_ERRORS_PS)
    assert figures.level_v == pytest.approx(-5e-3, abs=1e-6)
    assert figures.prop_v_per_c == pytest.approx(1.35e12, rel=1e-3)
    assert figures.residual == pytest.approx(0.2, abs=2e-3)
    assert blockmeas.chain_figures(chain_waves(), 1.8, blockmeas.CHAIN_ERRORS_PS).level_v == pytest.approx(0.0, abs=1e-6)


def test_chain_reads_the_echo_and_takes_it_out_of_the_events():
    figures = blockmeas.chain_figures(chain_waves(echo=0.06), 1.8, blockmeas.CHAIN_ERRORS_PS)
    assert figures.echo == pytest.approx(0.06, rel=2e-2)
    assert figures.offset_charge_c == pytest.approx(1e-15, rel=2e-2)
    for error, charge in zip(figures.event_error_s, figures.event_charge_c):
        assert charge == pytest.approx(50e-6 * error, rel=2e-3)
    assert blockmeas.chain_figures(chain_waves(), 1.8, blockmeas.CHAIN_ERRORS_PS).echo == pytest.approx(0.0, abs=1e-4)


def test_chain_without_an_echo_cycle_reads_no_echo():
    errors = blockmeas.CHAIN_ERRORS_PS[:blockmeas.ECHO_CYCLE]
    data = chain_waves(echo=0.06)
    assert blockmeas.chain_figures(data, 1.8, errors).echo == 0.0


def test_chain_offset_keeps_its_sign():
    assert blockmeas.chain_figures(chain_waves(offset=-2e-15), 1.8, blockmeas.CHAIN_ERRORS_PS).offset_charge_c < 0


def test_chain_with_swapped_packets_fails():
    data = chain_waves()
    data["i(vmeter)"] = -data["i(vmeter)"]
    with pytest.raises(blockmeas.MeasurementFailed):
        blockmeas.chain_figures(data, 1.8, blockmeas.CHAIN_ERRORS_PS)


# PUMP REFERENCE SETTLING
def settling_waves(tau=0.2e-6, stop_ns=1505.0):
    time = np.linspace(0, stop_ns * 1e-9, 30001)
    enable = (time > 20e-9) * 1.8
    unit = 12e-6 * (1 - np.exp(-np.maximum(time - 20e-9, 0) / tau))
    return {"time": time, "v(bias_en)": enable, "i(vsource_meter)": unit, "i(vsink_meter)": unit}


def test_settling_fraction_follows_the_unit():
    settling, source, sink = blockmeas.settle_figures(settling_waves(), 100e6, 1505.0)
    assert source == pytest.approx(12e-6, rel=1e-3)
    index = int(np.searchsorted(settling.time_s, 0.3e-6))
    # A period's mean trails its end by half a period.
    expected = (1 - math.exp(-(settling.time_s[index] - 5e-9) / 0.2e-6)) / (1 - math.exp(-1480e-9 / 0.2e-6))
    assert settling.fraction[index] == pytest.approx(expected, abs=2e-3)


def test_settling_that_has_not_finished_fails():
    with pytest.raises(blockmeas.MeasurementFailed):
        blockmeas.settle_figures(settling_waves(tau=1e-6), 100e6, 1505.0)


# SMALL PARTS
def test_grid_sits_on_multiples_of_the_step():
    assert blockmeas.grid(0.23, 0.41) == [0.25, 0.3, 0.35, 0.4]
    assert blockmeas.grid(0.05, 1.71)[-1] == 1.7


def test_operating_vctrl_on_a_curve():
    assert blockmeas.operating_vctrl([0.5, 1.0, 1.5], [700e6, 800e6, 900e6], 850e6) == pytest.approx(1.25)
    assert blockmeas.operating_vctrl([0.5, 1.0], [700e6, 750e6], 800e6) is None


def test_logged_figure_must_be_there_and_a_number():
    assert blockmeas.logged("x\nvref_3 = 1.0234\n", "vref_3") == pytest.approx(1.0234)
    for text in ("vref_3 = failed\n", "vref_4 = 1.0\n"):
        with pytest.raises(blockmeas.MeasurementFailed):
            blockmeas.logged(text, "vref_3")


def test_instances_follow_the_cell_ports():
    cells = ".subckt pfd ref_d fb en up\n+ lock_ok vbn_cp vdd vss\n.ends\n"
    wired = decks.instance(cells, "xpfd", "pfd", en="loop_en")
    assert wired == "xpfd ref_d fb loop_en up lock_ok vbn_cp vdd vss pfd\n"
    with pytest.raises(blockmeas.MeasurementFailed):
        decks.instance(cells, "xcp", "charge_pump")


def test_filter_capacitors_by_role():
    cells = """.subckt sc_filter vctrl vint vmid hold phi1 phi1b phi2 phi2b vdd vss
XC1 vint vss sky130_fd_pr__cap_mim_m3_1 W=38.6 L=38.6 MF=1 m=1
XC5 vctrl vint sky130_fd_pr__cap_mim_m3_1 W=11.58 L=11.58 MF=1 m=1
XC6 cp2a cp2b sky130_fd_pr__cap_mim_m3_1 W=11.58 L=11.58 MF=1 m=1
XC7 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
.ends
"""
    assert blockmeas.filter_capacitors(cells) == [("cint", 38.6, 38.6), ("cp", 11.58, 11.58), ("cp", 11.58, 11.58)]


def test_trim_codes_read_band_zero_last(tmp_path):
    codes = ", ".join(f"3'd{code % 8}" for code in range(15, -1, -1))
    text = "localparam logic [47:0] TRIM_RESET = {\n" + codes + "\n};\n"
    path = tmp_path / "trim_table.svh"
    path.write_text(text)
    assert trim.read_svh(path) == [code % 8 for code in range(16)]
    path.write_text(text.replace("3'd4, ", "", 1))
    with pytest.raises(ValueError):
        trim.read_svh(path)


def test_solver_options_sit_before_the_control_block():
    cells = spicerun.cell_text()
    state = {net: 0.9 for net in ("vbp_cp", "vbn_cp", "vbn", "vmid")}
    sweep = blockmeas.sweep_deck(cells, [14, 15], [(0.0, 0.5), (10.0, 1.5)], 17.0, 20.0)
    chain = blockmeas.chain_deck(cells, state, blockmeas.CHAIN_ERRORS_PS, 5, 0.9)
    pump = blockmeas.pump_deck(cells, state, [0.1, 0.2, 0.3])
    vtoi = blockmeas.vtoi_deck(cells, [0.5, 0.6])
    for deck, option in ((sweep, blockmeas.KLU), (pump, blockmeas.NO_OP_ITERATION), (vtoi, blockmeas.NO_OP_ITERATION)):
        assert deck.count(option) == 1 and deck.index(option) < deck.index(".control")
    # the chain's figures follow its time steps, which KLU's rounding moved at ff_cold
    assert "klu" not in chain.lower()


# THE BENCH ON A NETLIST THAT DOES NOT SIMULATE
def test_model_bench_fails_on_a_broken_netlist(tmp_path):
    cells = "\n".join(path.read_text() for path in sorted((ROOT / "build" / "netlist").glob("*.spice")))
    broken, count = re.subn(r"(sky130_fd_pr__nfet_01v8_lvt\s+L=\S+\s+W=)\S+", r"\g<1>0.3", cells, count=1, flags=re.I)
    assert count == 1
    (tmp_path / "cells.spice").write_text(broken)
    (tmp_path / "header.spice").write_text(spicerun.corner_header("tt"))
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="tt")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")], env=env, cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode != 0
    assert "model bench" in done.stderr
    assert not re.search(r"^ring_low_mhz = ", done.stdout, re.M)
