import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import spicerun  # noqa: E402


def test_unknown_kit_is_refused(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(spicerun.SimulationFailed):
        spicerun.corner_header("tt")


def test_unknown_corner_is_refused():
    with pytest.raises(spicerun.SimulationFailed):
        spicerun.corner_header("nocorner")


def test_header_follows_the_corner():
    header = spicerun.corner_header("ss_hot")
    assert "parameters_fet_ss.spice" in header and "res_high__cap_high.spice" in header
    assert ".temp 125" in header and ".param vdd=1.71" in header


def test_loop_bench_fails_on_a_netlist_that_does_not_simulate(tmp_path):
    # An lvt device narrower than the kit's smallest bin has no model, so ngspice stops.
    cells = "\n".join(path.read_text() for path in sorted((ROOT / "build" / "netlist").glob("*.spice")))
    broken, count = re.subn(r"(sky130_fd_pr__nfet_01v8_lvt\s+L=\S+\s+W=)\S+", r"\g<1>0.3", cells, count=1, flags=re.I)
    assert count == 1, "no lvt device to break"
    (tmp_path / "cells.spice").write_text(broken)
    (tmp_path / "header.spice").write_text(spicerun.corner_header("tt"))
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "loop_bench.py")], env=env, cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode != 0
    assert "loop bench failed" in done.stderr
    assert "could not find a valid modelname" in (tmp_path / "run" / "ring_probe_4.log").read_text()


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "freq_hz = failed", "t_last  when(WHEN) : out of interval; .meas tran failed!",
                                  "doAnalyses: TRAN:  Timestep too small", "could not find a valid modelname"])
def test_failure_lines_are_recognised(line):
    assert spicerun.FAILURE.search(line)


@pytest.mark.parametrize("line", ["freq_hz             =  8.12115e+08", "Note: Starting dynamic gmin stepping",
                                  "tpd = 1.9e-10 targ= 1.2e-09 trig= 1.0e-09"])
def test_ordinary_lines_pass(line):
    assert not spicerun.FAILURE.search(line)


def test_bias_preset_names_nodes_inside_the_core():
    import loop_bench
    state = {"vbn": 0.78, "ibias": 1.1, "filter": 1.2}
    assert loop_bench.bias_preset(state, ["en", "vbn", "ibias"]) == "v(xcore.vbn)=0.78000 v(xcore.xbias.filter)=1.20000"


def _response(step_at, count=60, scale=1.0, late=1e-9):
    """Two second-order responses, +1 ns from cycle 0 and -1 ns from step_at, about a -40 ps offset."""
    cycles = np.arange(count, dtype=float)
    def decay(k):
        return np.exp(-0.15 * k / scale) * (np.cos(0.2 * k / scale) - 0.75 * np.sin(0.2 * k / scale))
    errors = np.where(cycles < step_at, late * decay(cycles), -late * decay(cycles - step_at))
    return errors - 40e-12


def test_identical_responses_agree_exactly():
    import loop_bench
    errors = _response(20)
    figures = loop_bench.agreement(errors, errors.copy(), 20)
    assert figures["agree_peak_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["agree_settle_pct"] == pytest.approx(0.0, abs=1e-9)


def test_a_slower_model_shows_in_the_settling_figure():
    import loop_bench
    errors = _response(30, count=90)
    slow = np.concatenate([errors[:30], _response(0, count=60, scale=2.0)])
    figures = loop_bench.agreement(errors, slow, 30)
    assert figures["agree_settle_pct"] == pytest.approx(100, rel=0.25)
    swapped = loop_bench.agreement(slow, errors, 30)
    assert swapped["agree_settle_pct"] == pytest.approx(50, rel=0.25)


def test_model_response_follows_the_step():
    import loop_bench
    from model import blocks as model_blocks
    blocks = model_blocks.load(ROOT / "tests" / "cases" / "blocks_synthetic.json")
    vctrl = 0.9 + (800 / 840 - 1) / 0.43
    errors = loop_bench.model_response(blocks, 8, 5, vctrl, 1e-9, 60, 30)
    assert errors[0] == pytest.approx(1e-9, rel=0.05)
    assert abs(errors[29]) < 0.1e-9
    assert errors[30] == pytest.approx(-1e-9, abs=0.1e-9)
    assert abs(errors[-1]) < 0.05e-9


def test_a_model_that_never_settles_gives_a_lower_bound():
    import loop_bench
    errors = _response(30, count=90)
    stuck = errors.copy()
    stuck[30:] = np.linspace(-1e-9, -0.6e-9, 60)
    figures = loop_bench.agreement(errors, stuck, 30)
    assert figures["model_settled"] == 0 and figures["agree_settle_pct"] > 100


def test_probe_band_interpolates_between_the_probes():
    import loop_bench
    assert loop_bench.probe_band((4, 12), (700e6, 1100e6), 800e6) == 6
    assert loop_bench.probe_band((4, 12), (820e6, 1200e6), 800e6) == 4
    assert loop_bench.probe_band((4, 12), (300e6, 400e6), 800e6) == 15


def test_probe_band_fails_when_the_bands_do_not_rise():
    import loop_bench
    with pytest.raises(loop_bench.spicerun.SimulationFailed):
        loop_bench.probe_band((4, 12), (900e6, 800e6), 800e6)


def test_operating_point_on_a_curved_tuning_curve():
    import loop_bench
    points = [0.75, 0.9, 1.05]
    curve = lambda v: 800e6 + 400e6 * (v - 0.82) - 300e6 * (v - 0.82) ** 2
    vctrl = loop_bench.operating_point(points, [curve(v) for v in points], 800e6)
    assert vctrl == pytest.approx(0.82, abs=1e-6)


def test_locked_vctrl_is_the_mean_of_the_last_cycles():
    import loop_bench
    t = np.linspace(0, 200e-9, 20001)
    v = 0.8 + 0.01 * np.sin(2 * np.pi * 100e6 * t)
    assert loop_bench.locked_vctrl({"time": t, "v(xcore.vctrl)": v}) == pytest.approx(0.8, abs=1e-5)
