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
               SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt",
               SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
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
    figures = loop_bench.agreement(errors, errors.copy(), [(0, 20), (20, None)])
    assert figures["agree_peak_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["agree_settle_pct"] == pytest.approx(0.0, abs=1e-9)


def test_a_slower_model_shows_in_the_settling_figure():
    import loop_bench
    errors = _response(30, count=90)
    slow = np.concatenate([errors[:30], _response(0, count=60, scale=2.0)])
    figures = loop_bench.agreement(errors, slow, [(0, 30), (30, None)])
    assert figures["agree_settle_pct"] == pytest.approx(100, rel=0.25)
    swapped = loop_bench.agreement(slow, errors, [(0, 30), (30, None)])
    assert swapped["agree_settle_pct"] == pytest.approx(50, rel=0.25)


def test_model_response_follows_the_step():
    import loop_bench
    from model import blocks as model_blocks
    blocks = model_blocks.load(ROOT / "tests" / "cases" / "blocks_synthetic.json")
    vctrl = 0.9 + (800 / 840 - 1) / 0.43
    errors = loop_bench.model_response(blocks, 8, 5, vctrl, 1e-9, 60, [(30, 1.0)])
    assert errors[0] == pytest.approx(1e-9, rel=0.05)
    assert abs(errors[29]) < 0.1e-9
    assert errors[30] == pytest.approx(-1e-9, abs=0.1e-9)
    assert abs(errors[-1]) < 0.05e-9


def test_a_model_that_never_settles_gives_a_lower_bound():
    import loop_bench
    errors = _response(30, count=90)
    stuck = errors.copy()
    stuck[30:] = np.linspace(-1e-9, -0.6e-9, 60)
    figures = loop_bench.agreement(errors, stuck, [(0, 30), (30, None)])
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


def test_locked_vctrl_over_a_window_before_a_given_time():
    import loop_bench
    t = np.linspace(0, 200e-9, 20001)
    v = np.where(t < 100e-9, 0.7, 0.9) + 0.01 * np.sin(2 * np.pi * 100e6 * t)
    assert loop_bench.locked_vctrl({"time": t, "v(xcore.vctrl)": v}, 100e-9, 5) == pytest.approx(0.7, abs=1e-4)
    assert loop_bench.locked_vctrl({"time": t, "v(xcore.vctrl)": v}) == pytest.approx(0.9, abs=1e-5)


# LOCK CHECK
def _edges(start_ns, period_ns, count):
    return (start_ns + period_ns * np.arange(count)) * 1e-9


def test_ring_cycles_per_ref_counts_eight():
    import loop_bench
    assert loop_bench.ring_cycles_per_ref(_edges(0.3, 10, 11), _edges(0.1, 1.25, 90)) == 8


def test_ring_cycles_per_ref_reports_a_ring_too_fast():
    import loop_bench
    assert loop_bench.ring_cycles_per_ref(_edges(0.3, 10, 11), _edges(0.1, 10 / 9, 100)) == 9


def test_ring_cycles_per_ref_reports_the_count_furthest_from_eight_in_either_order():
    import loop_bench
    fb = _edges(0.3, 10, 5)
    clk = _edges(0.1, 1.25, 40)
    short = np.delete(clk, [2, 3, 12])       # 6 in the first period, 7 in the second
    long = np.sort(np.concatenate([clk, [21.0e-9]]))
    assert loop_bench.ring_cycles_per_ref(fb, short) == 6
    assert loop_bench.ring_cycles_per_ref(fb, np.delete(clk, [2, 12, 13])) == 6
    assert loop_bench.ring_cycles_per_ref(fb, np.delete(long, [32])) == 9
    assert loop_bench.ring_cycles_per_ref(fb, np.delete(long, [2])) == 7


def test_ring_cycles_per_ref_needs_fb_edges():
    import loop_bench
    with pytest.raises(loop_bench.measure.MeasurementError):
        loop_bench.ring_cycles_per_ref(_edges(0.3, 10, 2), _edges(0.1, 1.25, 20))


def _correction(first_ps, lock_ps=-30, shrink=0.6, count=10):
    """Phase errors that decay from first_ps toward the lock point by a factor a cycle."""
    return (lock_ps + (first_ps - lock_ps) * shrink ** np.arange(count)) * 1e-12


def test_correction_of_a_late_start_is_right():
    import loop_bench
    errors = _correction(150)
    widths = np.array([180, 120, 70]) * 1e-12
    assert loop_bench.correction_sign(errors, widths, 1.5e-3, -30e-12) == 1


def test_correction_of_an_early_start_is_right():
    import loop_bench
    errors = _correction(-200)
    widths = np.array([-170, -100, -60]) * 1e-12
    assert loop_bench.correction_sign(errors, widths, -1.4e-3, -30e-12) == 1


def test_a_pump_that_pushes_the_wrong_way_is_caught():
    import loop_bench
    errors = _correction(150, shrink=1.3)
    widths = np.array([-180, -230, -300]) * 1e-12
    assert loop_bench.correction_sign(errors, widths, -1.5e-3, -30e-12) == -1
    assert loop_bench.correction_sign(_correction(150), widths, -1.5e-3, -30e-12) == -1


def test_a_right_charge_with_a_growing_error_is_caught():
    import loop_bench
    errors = _correction(150, shrink=1.1)
    widths = np.array([180, 200, 220]) * 1e-12
    assert loop_bench.correction_sign(errors, widths, 1.5e-3, -30e-12) == -1


def test_no_net_charge_is_no_correction():
    import loop_bench
    errors = _correction(150, shrink=1.0)
    assert loop_bench.correction_sign(errors, np.zeros(3), 0.0, -30e-12) == 0


def test_correction_needs_a_start_off_the_lock_point_and_enough_cycles():
    import loop_bench
    with pytest.raises(loop_bench.measure.MeasurementError):
        loop_bench.correction_sign(_correction(-28), np.full(3, 1e-12), 0.0, -30e-12)
    with pytest.raises(loop_bench.measure.MeasurementError):
        loop_bench.correction_sign(_correction(150, count=3), np.full(3, 1e-10), 1e-3, -30e-12)


def test_pulse_widths_pair_each_edge_with_its_pulse():
    import loop_bench
    t = np.linspace(0, 40e-9, 40001)
    up = np.where(((t > 5.3e-9) & (t < 5.5e-9)) | ((t > 25.3e-9) & (t < 25.35e-9)), 1.8, 0.0)
    widths = loop_bench.pulse_widths(t, up, 1.8, _edges(5.3, 10, 3))
    assert widths == pytest.approx([0.2e-9, 0.0, 0.05e-9], abs=2e-12)


def test_a_pulse_that_never_ends_fails():
    import loop_bench
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(loop_bench.measure.MeasurementError):
        loop_bench.pulse_widths(t, np.where(t > 5.3e-9, 1.8, 0.0), 1.8, _edges(5.3, 10, 1))


def test_check_timing_places_the_first_compared_edge():
    import loop_bench
    fb = np.array([3.7, 13.7, 23.7]) * 1e-9
    lead = loop_bench.CHECK_LEAD
    for error in (0.17, -0.13):
        start, before, enable, stop = loop_bench.check_timing(fb, 0.275e-9, error, 10)
        compared = start + before * loop_bench.PERIOD_NS
        assert compared + 0.275 + error == pytest.approx(fb[lead] * 1e9)
        assert 2.0 <= start < 12.0 and fb[lead - 1] * 1e9 + 1.0 < enable < compared
        assert stop == pytest.approx(compared + 101.0)
    with pytest.raises(loop_bench.measure.MeasurementError):
        loop_bench.check_timing(fb[:lead], 0.275e-9, 0.15, 10)


def test_ring_frequency_from_the_last_fb_periods():
    import loop_bench
    fb = np.concatenate([[3.0e-9, 12.0e-9], 14.0e-9 + np.arange(5) * 10.05e-9])
    assert loop_bench.ring_frequency(fb) == pytest.approx(8 / 10.05e-9)
    with pytest.raises(loop_bench.measure.MeasurementError):
        loop_bench.ring_frequency(fb[:4])


def _ripple(lock_tone, slope, deviations):
    """vctrl with a tone a period that grows with that period's phase error, on a slow ramp."""
    t = np.linspace(0, len(deviations) * 10e-9, len(deviations) * 2000 + 1)
    cycle = np.minimum((t / 10e-9).astype(int), len(deviations) - 1)
    tone = lock_tone + slope * np.asarray(deviations)[cycle]
    vctrl = 0.9 + 2e-3 * t / t[-1] + np.real(tone * np.exp(1j * 2 * np.pi * 100e6 * t))
    return t, vctrl, np.arange(len(deviations) + 1) * 10e-9


def test_locked_spur_takes_the_tone_at_the_settled_offset():
    import loop_bench
    deviations = [180e-12, 130e-12, 80e-12, 40e-12, 5e-12, -20e-12, -35e-12, -45e-12]
    t, vctrl, edges = _ripple(0.2e-3 * np.exp(0.7j), 40 * np.exp(-0.4j), deviations)
    spur = loop_bench.locked_spur_dbc(t, vctrl, edges, deviations, 350e6, 128e6)
    beta = 0.2e-3 * 350e6 / 100e6 / abs(1 + 1j * 100 / 128)
    assert spur == pytest.approx(20 * np.log10(beta / 2), abs=0.2)


def test_locked_spur_needs_a_spread_of_errors():
    import loop_bench
    deviations = [100e-12] * 6
    t, vctrl, edges = _ripple(0.2e-3, 40, deviations)
    with pytest.raises(loop_bench.measure.MeasurementError):
        loop_bench.locked_spur_dbc(t, vctrl, edges, deviations, 350e6, 128e6)


def test_check_figures_need_every_signal():
    import loop_bench
    t = np.linspace(0, 200e-9, 2001)
    data = {name: 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 100e6 * t)) for name in loop_bench.CHECK_SIGNALS}
    data["time"] = t
    early = dict(data)
    del data["v(xcore.dn)"]
    for checks in ({"late": data, "early": early}, {"late": early, "early": data}):
        with pytest.raises(loop_bench.measure.MeasurementError, match="xcore.dn"):
            loop_bench.check_figures(checks, 1.8, -30e-12, 350e6, 128e6)


# SETTLING RUN
def test_settling_core_keeps_every_block_but_the_ring_path():
    import loop_bench
    cells = spicerun.cell_text()
    core, ports = loop_bench.settling_core(cells, "f0=8e8")
    instances = [line.split()[-1] for line in core.splitlines() if line[:1] in "xX" and "=" not in line.split()[-1]]
    assert sorted(instances) == ["bias", "charge_pump", "nonoverlap", "pfd", "sc_filter"]
    assert "vco_divider f0=8e8" in core
    assert re.search(r"^X\w+_ring ibias ibias vdd vdd sky130_fd_pr__pfet_01v8", core, re.M | re.I)
    assert "fb" in ports and not {"clk0", "band0", "div16", "div_rstb"} & set(ports)
    assert not any(word in core.split() for word in ("p0", "clk0"))


def test_vco_parameters_hold_the_parabola_about_the_operating_point():
    import loop_bench
    points, frequencies = [0.75, 0.9, 1.05], [700e6, 805e6, 890e6]
    words = loop_bench.vco_parameters(points, frequencies, 0.886, 128e6, 21e-15, 84e-12)
    values = {name: float(value) for name, value in (word.split("=") for word in words.split())}
    a, b, c = np.polyfit(points, frequencies, 2)
    x = 1.0 - values["v0"]
    assert values["f0"] + values["kvco"] * x + values["curve"] * x ** 2 == pytest.approx(a + b + c, rel=1e-6)
    assert values["tau"] == pytest.approx(1.243e-9, rel=1e-3)
    assert (values["vlow"], values["vhigh"]) == (0.75, 1.05)
    assert values["spacing"] == pytest.approx(42e-12 * values["f0"], rel=1e-6)


def test_settling_deck_presets_vint_apart_from_vctrl_only_when_asked():
    import loop_bench
    cells = spicerun.cell_text()
    plain = loop_bench.settling_deck(cells, 4, 0.9, "v(xcore.vmid)=0.9", "f0=8e8", 5.0, [], 0.0)
    apart = loop_bench.settling_deck(cells, 4, 0.9, "v(xcore.vmid)=0.9", "f0=8e8", 5.0, [], 0.0, vint=0.90545)
    assert ".ic v(xcore.vctrl)=0.9000 v(xcore.vint)=0.9000" in plain
    assert ".ic v(xcore.vctrl)=0.9000 v(xcore.vint)=0.90545" in apart


def test_settling_start_places_the_first_compared_edge():
    import loop_bench
    start = loop_bench.settling_start(0.3e-9)
    fb = 2 * loop_bench.PERIOD_NS + loop_bench.PERIOD_NS / 2
    assert fb - (loop_bench.edge_ns(2, start_ns=start) + 0.3) == pytest.approx(loop_bench.FIRST_ERROR_NS)


def _behavioural_ring(folder, rise_ps):
    """The behavioural ring and divider alone, vctrl stepped from v0 by 50 mV at 40 ns."""
    import loop_bench
    sharp = 2 * np.arctanh(0.8) / (rise_ps * 1e-12 * 2 * np.pi * 100e6)
    (folder / "vco.sp").write_text(f"""behavioural ring and divider alone
.include {loop_bench.BEHAVIOURAL / "vco_divider.spice"}
vsupply vdd 0 1.8
vctrl vctrl 0 pwl(0 0.9 40n 0.9 40.1n 0.95)
xvco vctrl fb vdd 0 vco_divider f0=800e6 kvco=400e6 curve=-100e6 v0=0.9 vlow=0.7 vhigh=1.1 tau=1e-12 cload=20e-15
+ sharp={sharp:.6g} spacing={rise_ps * 0.4e-3:.6g}
cfb fb 0 10f
.tran 1n 100n 0 1n
.control
set wr_singlescale
set wr_vecnames
run
wrdata vco.txt v(fb)
.endc
.end
""")
    spicerun.run(folder, "vco.sp")
    return loop_bench.measure.read_wrdata(folder / "vco.txt")


def test_behavioural_ring_and_divider_follow_their_curve(tmp_path):
    import loop_bench
    data = _behavioural_ring(tmp_path, 84)
    fb = loop_bench.measure.crossings(data["time"], data["v(fb)"], 0.9)
    assert fb[0] == pytest.approx(5e-9 + 1e-12, abs=2e-12)
    assert np.diff(fb[:4]) == pytest.approx(10e-9, abs=1e-12)
    assert np.diff(fb[-4:]) == pytest.approx(8 / (800e6 + 400e6 * 0.05 - 100e6 * 0.05 ** 2), abs=1e-12)


def test_behavioural_fb_edges_are_resolved(tmp_path):
    import loop_bench
    data = _behavioural_ring(tmp_path, 84)
    rises = loop_bench.rise_time(data["time"], data["v(fb)"], 1.8)
    assert rises == pytest.approx(84e-12, rel=0.1)
    t = data["time"]
    for edge in loop_bench.measure.crossings(t, data["v(fb)"], 0.9):
        inside = t[(t > edge - 60e-12) & (t < edge + 60e-12)]
        assert inside.size >= 4 and np.max(np.diff(inside)) < 40e-12


def test_an_overshooting_first_correction_is_caught():
    import loop_bench
    errors = np.array([150, -10, -220, -120, -80, -60, -50, -40, -35, -32]) * 1e-12
    widths = np.array([180, 20, -190]) * 1e-12
    assert loop_bench.correction_sign(errors, widths, 1.0e-3, -30e-12) == -1


# RING START
def test_ring_start_presets_phases_and_coupling_nodes():
    import loop_bench
    text = loop_bench.ring_start(spicerun.cell_text(), (0.42, -0.46), top="xcore.")
    node = loop_bench.blockmeas.coupled_node(spicerun.cell_text())
    assert "v(xcore.p0)=0.0200" in text and "v(xcore.p180)=0.8200" in text
    assert f"v(xcore.xbuf0.{node})=0.4800" in text and f"v(xcore.xbuf90.{node})=0.8800" in text


def test_running_level_reads_the_window_before_its_end():
    import loop_bench
    t = np.linspace(0, 20e-9, 20001)
    data = {"time": t}
    for index, phase in enumerate(loop_bench.blockmeas.PHASES):
        wave = 0.6 * np.sin(2 * np.pi * 800e6 * t - index * np.pi / 2)
        data[f"v(p{phase})"] = np.where(t < 10e-9, 0.42, 0.5) + wave
        data[f"v(xbuf{phase}.a)"] = np.where(t < 10e-9, 0.88, 1.2) + wave
    mean, coupling = loop_bench.running_level(data, "a", 10e-9)
    assert mean == pytest.approx(0.42, abs=2e-3) and coupling == pytest.approx(-0.46, abs=2e-3)


def test_benches_run_a_corner_of_another_name_at_its_supply(tmp_path):
    # The header is the sign-off's for a corner that no table of the project holds; the loop bench's first deck
    # must take its supply, and the model bench must not stop on the name. A broken device ends both early.
    cells = "\n".join(path.read_text() for path in sorted((ROOT / "build" / "netlist").glob("*.spice")))
    broken, count = re.subn(r"(sky130_fd_pr__nfet_01v8_lvt\s+L=\S+\s+W=)\S+", r"\g<1>0.3", cells, count=1, flags=re.I)
    assert count == 1
    (tmp_path / "cells.spice").write_text(broken)
    header = spicerun.corner_header("ss_hot").replace(".param vdd=1.71", ".param vdd=1.65").replace(".temp 125", ".temp 85")
    (tmp_path / "header.spice").write_text(header)
    for script, run in (("loop_bench.py", "loop"), ("model_bench.py", "model")):
        env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                   SIGNOFF_DIR=str(tmp_path / run), SIGNOFF_CORNER="integrator_hot", SIGNOFF_PROCESS="ss",
                   SIGNOFF_VDD="1.65", SIGNOFF_TEMP="85")
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / script)], env=env, cwd=ROOT,
                              capture_output=True, text=True, timeout=600)
        assert done.returncode != 0
        assert "unknown corner" not in done.stdout + done.stderr
        assert "corner integrator_hot: process ss, 1.65 V, 85 C" in done.stdout
    assert re.search(r"^vctrl vctrl 0 0\.825$", (tmp_path / "loop" / "ring_probe_4.sp").read_text(), re.M)


def test_reference_edges_carry_every_step_reached():
    import loop_bench
    steps = ((16, 1.0), (60, 0.1), (85, -0.1))
    assert loop_bench.edge_ns(15, steps, 5.0) == pytest.approx(155.0)
    assert loop_bench.edge_ns(16, steps, 5.0) == pytest.approx(166.0)
    assert loop_bench.edge_ns(60, steps, 5.0) == pytest.approx(606.1)
    assert loop_bench.edge_ns(85, steps, 5.0) == pytest.approx(856.0)


def test_model_response_follows_small_steps_of_either_sign():
    import loop_bench
    from model import blocks as model_blocks
    blocks = model_blocks.load(ROOT / "tests" / "cases" / "blocks_synthetic.json")
    vctrl = 0.9 + (800 / 840 - 1) / 0.43
    errors = loop_bench.model_response(blocks, 8, 5, vctrl, 1e-9, 90, [(30, 1.0), (60, 0.1), (75, -0.1)])
    # Each step is the jump against the trend of the two errors before it.
    for index, step in ((60, -0.1e-9), (75, 0.1e-9)):
        trend = 2 * errors[index - 1] - errors[index - 2]
        assert errors[index] - trend == pytest.approx(step, abs=0.02e-9)


def _burn(seconds, value):
    """The value, after a child process has spun for the given CPU time."""
    subprocess.run([sys.executable, "-c", f"import time\nend = time.process_time() + {seconds}\n"
                    "while time.process_time() < end: pass"], check=True)
    return value


def _refuse(message):
    raise spicerun.SimulationFailed(message)


def test_together_keeps_the_order_of_the_calls():
    import loop_bench
    assert loop_bench.together((_burn, 0.05, "first"), (_burn, 0.0, "second"), (_burn, 0.0, "third")) == \
        ["first", "second", "third"]


def test_together_raises_a_call_that_failed():
    import loop_bench
    with pytest.raises(spicerun.SimulationFailed, match="deck two"):
        loop_bench.together((_burn, 0.0, 1), (_refuse, "deck two"))


def test_together_counts_the_cpu_of_its_decks():
    import loop_bench
    before = loop_bench.cpu_now()
    loop_bench.together((_burn, 0.3, 1), (_burn, 0.3, 2))
    assert loop_bench.cpu_now() - before >= 0.55


def test_operating_blocks_carry_the_level_and_the_echo():
    import types
    import loop_bench
    events = types.SimpleNamespace(prop_v_per_c=1.2e12, int_v_per_c=8e10, hold_s=6e-9, difference_v_per_c=1.1e12,
                                   residual=0.2, phi2_s=0.9e-9, level_v=-5e-3, echo=0.06, ref_d_s=0.23e-9,
                                   offset_charge_c=2e-15, event_error_s=[-1e-9, 1e-9], event_charge_c=[-45e-15, 45e-15],
                                   lock_error_s=-40e-12, lock_slope_a=15e-6)
    table = [[5e-6] * 3, [10e-6] * 3, [20e-6] * 3]
    blocks = loop_bench.operating_blocks("tt", 1.8, 8, [0.85, 0.9, 0.95], [7.6e8, 8e8, 8.4e8], [0.85, 0.9, 0.95],
                                         table, table, {"cint": 12e-12, "cp": 0.8e-12}, events, 0.9, 4, 0.9)
    assert blocks.filter.level_v == -5e-3
    assert blocks.pump.echo == 0.06
    assert blocks.pump.charge_ratio == pytest.approx([2.25, 2.25])
    # code 4 is the 20 uA bit alone
    assert blocks.pump.lock_error_s == -40e-12 and blocks.pump.lock_slope_ratio == pytest.approx(0.75)
    assert blocks.pump_slope() == pytest.approx(0.75)
