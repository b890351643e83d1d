import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import loop_full  # noqa: E402
import loop_bench  # noqa: E402

VDD = 1.8
STEP = 5e-12


def square(t, edges, high_s):
    """A logic level that is high for high_s after each edge."""
    out = np.zeros_like(t)
    for edge in edges:
        out[(t >= edge) & (t < edge + high_s)] = VDD
    return out


def synthetic_run(errors_s, supply_a=-3e-3):
    """A loop record whose fb comes errors_s after each ref_d edge, with clk0 eight times fb and a steady supply."""
    cycles = len(errors_s)
    reference = 20e-9 + np.arange(cycles) * 10e-9
    feedback = reference + np.asarray(errors_s)
    t = np.arange(0, reference[-1] + 12e-9, STEP)
    clk = np.concatenate([edge + np.arange(8) * 1.25e-9 for edge in feedback])
    data = {"time": t, "v(loop_en)": np.where(t > 12e-9, VDD, 0.0), "v(xcore.ref_d)": square(t, reference, 5e-9),
            "v(fb)": square(t, feedback, 5e-9), "v(clk0)": square(t, clk, 0.6e-9),
            "v(xcore.vctrl)": np.full_like(t, 0.9), "v(xcore.vint)": np.full_like(t, 0.9),
            "v(xcore.up)": np.zeros_like(t), "v(xcore.dn)": np.zeros_like(t), "i(vsupply)": np.full_like(t, supply_a)}
    return data


def settling(cycles, offset_s):
    k = np.arange(cycles)
    return offset_s + (1e-9 - offset_s) * np.exp(-k / 3.0) * np.cos(0.3 * k)


def test_locked_run_gives_its_cycles_offset_spur_and_power():
    errors = settling(50, -30e-12)
    figures, _, found = loop_full.full_figures(synthetic_run(errors), VDD, 51)
    assert figures["locked"] == 1 and figures["locked_cycles"] >= 32
    assert figures["first_error_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["static_offset_ps"] == pytest.approx(-30, abs=1.5)
    assert figures["power_mw"] == pytest.approx(5.4, rel=1e-3)
    assert figures["spur_dbc"] < -60
    assert found.size == 50


def test_a_run_that_keeps_slipping_is_not_locked():
    errors = np.linspace(1e-9, 25e-9, 40)
    figures, _, _ = loop_full.full_figures(synthetic_run(errors), VDD, 41)
    assert figures["locked"] == 0 and figures["slips"] > 0


def test_run_without_a_signal_fails():
    data = synthetic_run(settling(40, 0.0))
    del data["v(clk0)"]
    with pytest.raises(loop_bench.measure.MeasurementError, match="clk0"):
        loop_full.full_figures(data, VDD, 41)


def test_short_run_fails():
    with pytest.raises(loop_bench.measure.MeasurementError, match="reference edges"):
        loop_full.full_figures(synthetic_run(settling(20, 0.0)), VDD, 41)
