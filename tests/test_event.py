import copy
import dataclasses
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import blocks as blocks_module  # noqa: E402
from model import event  # noqa: E402
from model.blocks import _interp  # noqa: E402

BLOCKS = blocks_module.load(pathlib.Path(__file__).parent / "cases" / "blocks_synthetic.json")
FREF = 100e6
T = 1 / FREF
RUNNING = dict(bias_en=1, band=7, pump_code=5, hold=0, loop_en=1, div_rstb=1)


# The pump's charge falls below its DC current as the error grows, unequally on the two sides, and a quarter of
# the held step stays through a 1 ns phi2.
MEASURED = copy.deepcopy(BLOCKS)
MEASURED.pump.charge_error_s = [-1e-9, -5e-10, -1e-10, 1e-10, 5e-10, 1e-9]
MEASURED.pump.charge_ratio = [0.80, 0.85, 0.95, 0.93, 0.82, 0.78]
MEASURED.filter.residual = 0.25
MEASURED.filter.phi2_s = 1e-9


def controls(**changes):
    return {**RUNNING, **changes}


def band_hz(code, vctrl):
    curve = BLOCKS.band(code)
    return _interp(vctrl, curve.vctrl_v, curve.freq_hz)


# RING AND DIVIDER
def test_fixed_vctrl_gives_fb_every_eight_ring_periods():
    loop = event.Loop(BLOCKS, FREF, vctrl_v=0.9, vint_v=0.9, error_s=0.0)
    edges = []
    for index in range(20):
        edges += [index * T + edge for edge in loop.step(controls(loop_en=0), T).fb_edges]
    spacing = [b - a for a, b in zip(edges, edges[1:])]
    assert len(edges) >= 19
    assert max(abs(gap - 8 / band_hz(7, 0.9)) for gap in spacing) < 1e-15


def test_div16_toggles_on_every_fb_edge():
    loop = event.Loop(BLOCKS, FREF, vctrl_v=0.9, vint_v=0.9, error_s=0.0)
    levels = []
    for _ in range(10):
        cycle = loop.step(controls(loop_en=0), T)
        assert [time for time, _ in cycle.div16_edges] == cycle.fb_edges
        levels += [level for _, level in cycle.div16_edges]
    assert levels == [(index + 1) % 2 for index in range(len(levels))]


def test_divider_reset_stops_div16_and_release_restarts_within_a_ring_period():
    loop = event.Loop(BLOCKS, FREF, vctrl_v=0.9, vint_v=0.9, error_s=0.0)
    for _ in range(3):
        loop.step(controls(loop_en=0), T)
    held = [loop.step(controls(loop_en=0, div_rstb=0), T) for _ in range(2)]
    assert all(not cycle.fb_edges for cycle in held)
    assert all(level == 0 for cycle in held for _, level in cycle.div16_edges)
    released = loop.step(controls(loop_en=0), T)
    assert 0 < released.fb_edges[0] <= 1 / band_hz(7, 0.9)
    assert released.div16_edges[0][1] == 1


@pytest.mark.parametrize("phase", [0.0, 0.25, 0.5])
def test_first_release_starts_div16_late_by_its_phase(phase):
    # From bias_en at time 0 the ring's phase is ring_phase, and edge 0 of the divider is the next whole cycle
    loop = event.Loop(BLOCKS, FREF, div16_phase=phase, ring_phase=0.0)
    cycles = [loop.step(controls(loop_en=0, hold=1), T) for _ in range(2)]
    ring = band_hz(7, BLOCKS.filter.vmid_v)
    edges = [index * T + edge for index, cycle in enumerate(cycles) for edge in cycle.fb_edges]
    assert edges[0] == pytest.approx((1 + 16 * phase) / ring, rel=1e-12, abs=0)
    assert [level for cycle in cycles for _, level in cycle.div16_edges][0] == 1


def test_later_releases_start_within_a_ring_period():
    loop = event.Loop(BLOCKS, FREF, div16_phase=0.5, ring_phase=0.3)
    for _ in range(3):
        loop.step(controls(loop_en=0, hold=1), T)
    loop.step(controls(loop_en=0, hold=1, div_rstb=0), T)
    released = loop.step(controls(loop_en=0, hold=1), T)
    assert 0 < released.fb_edges[0] <= 1 / band_hz(7, BLOCKS.filter.vmid_v)


def test_ring_faults_ignore_band_and_vctrl():
    stuck = event.Loop(BLOCKS, FREF, ring_ratio=1.02, vctrl_v=0.7, vint_v=0.7, error_s=0.0)
    assert stuck.step(controls(band=0, loop_en=0), T).fvco_hz == pytest.approx(1.02 * 8 * FREF, rel=1e-9)
    assert stuck.step(controls(band=15, loop_en=0), T).fvco_hz == pytest.approx(1.02 * 8 * FREF, rel=1e-9)

    dead = event.Loop(BLOCKS, FREF, ring_dead=True)
    cycles = [dead.step(controls(hold=1, loop_en=0), T) for _ in range(20)]
    assert all(not cycle.div16_edges and cycle.fvco_hz == 0 for cycle in cycles)


def test_band_scale_scales_the_curve_not_a_line():
    loop = event.Loop(BLOCKS, FREF, band_scale=0.9, vctrl_v=1.3, vint_v=1.3, error_s=0.0)
    assert loop.ring_hz(15, 1.3) == pytest.approx(0.9 * band_hz(15, 1.3))
    assert band_hz(15, 1.3) == band_hz(15, 1.4)   # clamp of the synthetic curve


# FILTER
@pytest.mark.parametrize("fref", [100e6, 75e6])
def test_charge_packet_gives_proportional_and_integral_steps(fref):
    # A ring held at exactly 8 x fref keeps the error fixed, so the pulses are known.
    error = 1e-9
    period = 1 / fref
    loop = event.Loop(BLOCKS, fref, ring_ratio=1.0, vctrl_v=0.9, vint_v=0.9, error_s=error, substep_s=1.0)
    cycle = loop.step(RUNNING, period)
    prop, integral = BLOCKS.filter.prop_v_per_c, BLOCKS.filter.int_v_per_c
    reset = BLOCKS.timing.reset_s

    # UP alone until fb, then both until the reset, each piece at the vctrl it starts from
    up, _ = loop.pump_amps(5, 0.9, 1.0)
    lone = up * error
    up, down = loop.pump_amps(5, 0.9 + lone * prop, 1.0)
    charge = lone + (up - down) * reset + BLOCKS.timing.offset_charge_c
    assert cycle.charge_c == pytest.approx(charge, rel=1e-9, abs=0)
    assert cycle.up_s == pytest.approx(error + reset, abs=1e-18)
    assert cycle.down_s == pytest.approx(reset, abs=1e-18)
    assert cycle.vint_v == pytest.approx(0.9 + charge * integral, rel=1e-12, abs=0)

    # The hold ends at phi2, half a period after the reference edge, wherever the blocks were measured
    ref_d = BLOCKS.timing.ref_d_s
    event_at = ref_d + error + reset
    phi2 = ref_d + BLOCKS.filter.hold_s + (period - 1 / BLOCKS.pump.fref_hz) / 2
    ramp = ref_d + error
    held = 0.9 + charge * prop
    average = (0.9 * ramp + (0.9 + lone * prop) * reset + held * (phi2 - event_at) + cycle.vint_v * (period - phi2)) / period
    assert cycle.vctrl_v == pytest.approx(average, rel=1e-12, abs=0)
    assert charge * prop > 0.05


@pytest.mark.parametrize("fref, duty", [(100e6, 0.4), (100e6, 0.6), (75e6, 0.4)])
def test_measured_charge_residual_and_duty_shape_the_packet(fref, duty):
    error = 1e-9
    period = 1 / fref
    loop = event.Loop(MEASURED, fref, ring_ratio=1.0, vctrl_v=0.9, vint_v=0.9, error_s=error, substep_s=1.0, duty=duty)
    cycle = loop.step(RUNNING, period)
    prop, integral = MEASURED.filter.prop_v_per_c, MEASURED.filter.int_v_per_c
    reset = MEASURED.timing.reset_s

    # UP alone gives 0.78 of its DC current over the 1 ns error, then both run at the DC currents
    up, _ = loop.pump_amps(5, 0.9, 1.0)
    lone = up * 0.78 * error
    up, down = loop.pump_amps(5, 0.9 + lone * prop, 1.0)
    charge = lone + (up - down) * reset + MEASURED.timing.offset_charge_c
    assert cycle.charge_c == pytest.approx(charge, rel=1e-9, abs=0)

    # The held step ends duty x period after the reference edge less the measured half period, and a quarter
    # of it above the lasting step stays for the 1 ns of phi2
    ref_d = MEASURED.timing.ref_d_s
    event_at = ref_d + error + reset
    phi2 = ref_d + MEASURED.filter.hold_s + duty * period - 0.5 / MEASURED.pump.fref_hz
    vint = 0.9 + charge * integral
    held = 0.9 + charge * prop
    residual = vint + 0.25 * (held - vint)
    average = (0.9 * (ref_d + error) + (0.9 + lone * prop) * reset + held * (phi2 - event_at) + residual * 1e-9
               + vint * (period - phi2 - 1e-9)) / period
    assert cycle.vctrl_v == pytest.approx(average, rel=1e-12, abs=0)
    assert cycle.vint_v == pytest.approx(vint, rel=1e-12, abs=0)


def test_vctrl_sits_at_the_level_from_the_end_of_phi2():
    # Against the same loop without a level: a quarter of the held step above the level stays through the 1 ns
    # of phi2, vctrl then sits at the level, and vint does not move.
    cycles = {}
    for level in (0.0, -5e-3):
        blocks = copy.deepcopy(MEASURED)
        blocks.filter.level_v = level
        loop = event.Loop(blocks, FREF, ring_ratio=1.0, vctrl_v=0.9, vint_v=0.9, error_s=0.0, substep_s=1.0)
        cycles[level] = [loop.step(RUNNING, T) for _ in range(2)]
    phi2 = MEASURED.timing.ref_d_s + MEASURED.filter.hold_s
    shift = -5e-3 * (0.75 * 1e-9 + (T - phi2 - 1e-9)) / T
    assert cycles[-5e-3][0].vctrl_v - cycles[0.0][0].vctrl_v == pytest.approx(shift, rel=1e-9)
    assert cycles[-5e-3][1].vctrl_v - cycles[0.0][1].vctrl_v == pytest.approx(-5e-3, rel=1e-5)
    assert cycles[-5e-3][1].vint_v == pytest.approx(cycles[0.0][1].vint_v, abs=1e-8)


def test_echo_returns_a_share_of_the_last_event():
    # A fixed error gives the same pump charge every cycle; the echo takes its share of the last event's charge
    # back at each reset, so the events settle at the charge over 1 + echo.
    blocks = copy.deepcopy(BLOCKS)
    blocks.timing.offset_charge_c = 0.0
    plain = event.Loop(blocks, FREF, ring_ratio=1.0, vctrl_v=0.9, vint_v=0.9, error_s=2e-10, substep_s=1.0)
    blocks.pump.echo = 0.1
    echoed = event.Loop(blocks, FREF, ring_ratio=1.0, vctrl_v=0.9, vint_v=0.9, error_s=2e-10, substep_s=1.0)
    charges = [(plain.step(RUNNING, T).charge_c, echoed.step(RUNNING, T).charge_c) for _ in range(12)]
    assert charges[0][1] == pytest.approx(charges[0][0], rel=1e-12)
    assert charges[1][1] == pytest.approx(charges[1][0] - 0.1 * charges[0][0], rel=2e-3)
    assert charges[-1][1] == pytest.approx(charges[-1][0] / 1.1, rel=2e-3)


@pytest.mark.parametrize("echo", [-0.1, 1.0])
def test_echo_out_of_range_is_refused(echo):
    data = dataclasses.asdict(BLOCKS)
    data["pump"]["echo"] = echo
    with pytest.raises(blocks_module.BlocksError):
        blocks_module.from_dict(data)


def test_older_block_files_load_without_level_or_echo():
    data = dataclasses.asdict(BLOCKS)
    del data["pump"]["echo"], data["filter"]["level_v"]
    loaded = blocks_module.from_dict(data)
    assert loaded.pump.echo == 0.0 and loaded.filter.level_v == 0.0


@pytest.mark.parametrize("error, effective", [(5e-11, 46.5e-12), (3e-10, 251.5e-12), (1e-9, 780e-12),
                                              (2e-9, 1520e-12), (-5e-11, -47.5e-12), (-7.5e-10, -612.5e-12)])
def test_effective_error_follows_the_measured_charge(error, effective):
    # +: 93 ps at 100 ps, 410 ps at 500 ps, 780 ps at 1 ns, then 0.74 of each further picosecond
    # -: 95 ps at 100 ps, 425 ps at 500 ps, 800 ps at 1 ns
    assert MEASURED.effective_error(error) == pytest.approx(effective, rel=1e-12, abs=0)


def test_without_measured_events_the_dc_current_stands():
    assert BLOCKS.effective_error(-3e-10) == -3e-10 and BLOCKS.pump_slope() == 1.0


def test_pulse_in_pieces_gives_the_charge_of_the_whole():
    loop = event.Loop(MEASURED, FREF)
    pieces = sum(loop.exclusive_charge(-40e-6, 2e-9, 2e-9 + a, 2e-9 + b)
                 for a, b in ((0, 0.2e-9), (0.2e-9, 0.7e-9), (0.7e-9, 1.3e-9)))
    assert pieces == pytest.approx(-40e-6 * 1e-9 * (0.80 + 0.3 * 0.75), rel=1e-12, abs=0)


@pytest.mark.parametrize("field, values", [("charge_ratio", [0.9]), ("charge_error_s", [1e-10, 5e-10])])
def test_pump_events_need_both_signs_and_a_ratio_each(field, values):
    data = blocks_module.dataclasses.asdict(BLOCKS)
    data["pump"]["charge_error_s"], data["pump"]["charge_ratio"] = [-1e-10, 1e-10], [0.9, 0.9]
    data["pump"][field] = values
    with pytest.raises(blocks_module.BlocksError):
        blocks_module.from_dict(data)


def test_hold_parks_vctrl_and_vint_at_vmid():
    loop = event.Loop(BLOCKS, FREF, vctrl_v=1.1, vint_v=1.0, error_s=0.5e-9)
    cycle = loop.step(controls(hold=1), T)
    assert cycle.vint_v == BLOCKS.filter.vmid_v and cycle.vctrl_v == pytest.approx(BLOCKS.filter.vmid_v, abs=1e-12)


def test_pump_follows_the_reference_settling_after_bias_en():
    loop = event.Loop(BLOCKS, FREF)
    loop.step(controls(hold=1, loop_en=0), T)
    settling = BLOCKS.settling_at(FREF)
    early, _ = loop.pump_amps(5, 0.9, loop.bias_since + 0.1e-6)
    late, _ = loop.pump_amps(5, 0.9, loop.bias_since + 5e-6)
    settled = BLOCKS.pump_current(5, 0.9, FREF)
    assert early == pytest.approx(settled * _interp(0.1e-6, settling.time_s, settling.fraction), rel=1e-9, abs=0)
    assert late == pytest.approx(settled * settling.fraction[-1], rel=1e-9, abs=0)
    assert early < 0.5 * late


def test_pump_current_includes_compliance():
    loop = event.Loop(BLOCKS, FREF, vctrl_v=0.9, vint_v=0.9, error_s=0.0)
    up_mid, down_mid = loop.pump_amps(7, 0.9, 1.0)
    up_top, _ = loop.pump_amps(7, 1.45, 1.0)
    _, down_bottom = loop.pump_amps(7, 0.35, 1.0)
    assert up_top < 0.2 * up_mid and down_bottom < 0.2 * down_mid


# PFD AND LOCK_OK
@pytest.mark.parametrize("error, expected", [(0.1e-9, True), (-0.1e-9, True), (0.3e-9, False), (-0.3e-9, False)])
def test_lock_ok_follows_the_window(error, expected):
    loop = event.Loop(BLOCKS, FREF, ring_ratio=1.0, vctrl_v=0.9, vint_v=0.9, error_s=error)
    cycle = loop.step(RUNNING, T)
    assert cycle.lock_ok is expected
    assert cycle.error_s == pytest.approx(error, abs=1e-15)


def test_early_feedback_from_the_previous_period_is_paired():
    loop = event.Loop(BLOCKS, FREF, ring_ratio=1.0, vctrl_v=0.9, vint_v=0.9, error_s=-0.5e-9)
    cycle = loop.step(RUNNING, T)
    assert cycle.error_s == pytest.approx(-0.5e-9, abs=1e-15)
    assert cycle.down_s > cycle.up_s > 0


def test_no_comparison_without_loop_en():
    loop = event.Loop(BLOCKS, FREF, vctrl_v=0.9, vint_v=0.9, error_s=0.0)
    cycle = loop.step(controls(loop_en=0), T)
    assert cycle.error_s is None and not cycle.lock_ok and cycle.charge_c == 0


def test_slipping_ring_error_is_unwrapped():
    # fb period T/1.02, so the error falls by T(1 - 1/1.02) a cycle and passes whole periods.
    loop = event.Loop(BLOCKS, FREF, ring_ratio=1.02, vctrl_v=0.9, vint_v=0.9, error_s=0.0)
    errors, doubles = [], 0
    for _ in range(120):
        cycle = loop.step(RUNNING, T)
        errors.append(cycle.error_s)
        doubles += len(cycle.fb_edges) == 2
    expected = [-n * T * (1 - 1 / 1.02) for n in range(120)]
    assert max(abs(a - b) for a, b in zip(errors, expected)) < 1e-15
    assert errors[-1] < -2 * T and doubles >= 2


# CLOSED LOOP
@pytest.mark.parametrize("fref, band", [(100e6, 7), (75e6, 3)])
def test_locked_loop_error_settles(fref, band):
    loop = event.Loop(BLOCKS, fref, vctrl_v=0.9, vint_v=0.9, error_s=1e-9)
    cycles = [loop.step(controls(band=band), 1 / fref) for _ in range(200)]
    tail = cycles[-50:]
    assert max(abs(cycle.error_s) for cycle in tail) < 20e-12
    assert all(cycle.lock_ok for cycle in tail)
    assert tail[-1].fvco_hz == pytest.approx(8 * fref, rel=1e-4)


def test_static_offset_follows_the_offset_charge():
    # Locked, UP must make up the extra charge: error = -Q / Iup
    extra = 5e-15
    plain = event.Loop(BLOCKS, FREF, vctrl_v=0.94, vint_v=0.94, error_s=0.0)
    offset = event.Loop(BLOCKS, FREF, vctrl_v=0.94, vint_v=0.94, error_s=0.0, extra_offset_c=extra)
    for _ in range(300):
        base = plain.step(RUNNING, T).error_s
        moved = offset.step(RUNNING, T).error_s
    up, _ = offset.pump_amps(5, offset.vctrl, 1.0)
    assert moved - base == pytest.approx(-extra / up, rel=0.05, abs=0)


def test_period_step_gives_a_phase_step_of_the_right_sign():
    loop = event.Loop(BLOCKS, FREF, vctrl_v=0.94, vint_v=0.94, error_s=0.0)
    for _ in range(200):
        settled = loop.step(RUNNING, T).error_s
    # A faster reference leaves fb late, so the error first rises, then settles back.
    shorter = [loop.step(RUNNING, 0.98 * T).error_s - settled for _ in range(300)]
    assert 0 < shorter[1] < shorter[2] < shorter[3]
    assert max(shorter) > 0.1e-9 and max(shorter) > 3 * abs(min(shorter))
    assert abs(shorter[-1]) < 10e-12
    assert loop.step(RUNNING, 0.98 * T).fvco_hz == pytest.approx(8 / (0.98 * T), rel=1e-4)


# INPUTS
def test_missing_control_fails():
    loop = event.Loop(BLOCKS, FREF)
    with pytest.raises(blocks_module.BlocksError):
        loop.step({"bias_en": 1}, T)


def test_band_out_of_range_fails():
    loop = event.Loop(BLOCKS, FREF)
    with pytest.raises(blocks_module.BlocksError):
        loop.step(controls(band=16), T)


def test_reference_without_measured_pump_fails():
    with pytest.raises(blocks_module.BlocksError):
        event.Loop(BLOCKS, 50e6)


def test_start_state_needs_a_running_ring():
    loop = event.Loop(BLOCKS, FREF, ring_dead=True, vctrl_v=0.9, vint_v=0.9, error_s=0.0)
    with pytest.raises(blocks_module.BlocksError):
        loop.step(RUNNING, T)
