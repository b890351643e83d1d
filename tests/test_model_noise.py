import copy
import dataclasses
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import blocks, linear, noise  # noqa: E402

SYNTHETIC = ROOT / "tests" / "cases" / "blocks_synthetic.json"
OFFSETS = [float(f) for f in np.logspace(3, 9, 61)]


def spectrum_entry(ring_white=1e3, pump_white=1e-22, charge_var=1e-33):
    """A noise entry with a 1/f^2 ring and a white pump, shaped like measure()'s output."""
    return {
        "kind": noise.ESTIMATE,
        "ring": {"band": 8, "vctrl_v": 0.789, "freq_hz": 800e6, "offset_hz": OFFSETS,
                 "phase_psd": [ring_white / f ** 2 for f in OFFSETS], "white_rad2_hz": ring_white,
                 "flicker_rad2_hz": 0.0, "flicker_slope": 1.0},
        "pump": {"vctrl_v": 0.789, "pump_code": 5, "unit_a": 11.6e-6, "offset_hz": OFFSETS,
                 "current_psd": [pump_white] * len(OFFSETS), "corner_hz": 1.0},
        "filter": {"temp_c": 27.0, "cp2_f": 0.27e-12, "charge_var_c2": charge_var},
        "cpu_s": 1.0,
    }


@pytest.fixture
def synthetic():
    loaded = blocks.load(SYNTHETIC)
    loaded.noise = spectrum_entry()
    return loaded


# INTEGRATION
def test_flat_phase_noise_integrates_to_its_closed_form():
    level = 10 ** (-100 / 10)
    integral = noise.integrate(OFFSETS, [2 * level] * len(OFFSETS))
    assert integral == pytest.approx(2 * level * (50e6 - 10e3), rel=0.01)
    jitter = math.sqrt(integral) / (2 * math.pi * 800e6)
    assert jitter == pytest.approx(19.9e-12, rel=0.01)


def test_one_over_f_squared_integrates_to_its_closed_form():
    integral = noise.integrate(OFFSETS, [1e3 / f ** 2 for f in OFFSETS])
    assert integral == pytest.approx(1e3 * (1 / 10e3 - 1 / 50e6), rel=0.01)


def test_spectrum_short_of_the_band_fails():
    with pytest.raises(noise.NoiseError):
        noise.integrate([1e5, 1e9], [1.0, 1.0])


# IMPULSE SENSITIVITY
PERIOD = 1.25e-9


def kicked_run(h_of_phase, charges, settle=8, spacing=4):
    """Edges of a quiet clock and of the same clock advanced by h(phase) x charge radians at each kick."""
    shares = [((7 * index) % len(charges) + 0.5) / len(charges) for index in range(len(charges))]
    kicks = [(settle + index * spacing + share) * PERIOD + 0.1e-9 for index, share in enumerate(shares)]
    count = 2 * (settle + (len(charges) + 2) * spacing)
    quiet = np.arange(count) * PERIOD / 2 + 0.1e-9
    kicked, advance, phases = quiet.copy(), 0.0, []
    for at, charge in zip(kicks, charges):
        phases.append(((at - 0.1e-9 + advance) / PERIOD) % 1)
        step = h_of_phase(phases[-1]) * charge * PERIOD / (2 * math.pi)
        kicked[quiet > at] -= step
        advance += step
    rising = np.arange(count) % 2 == 0
    return quiet, rising, kicked, np.array(kicks), np.array(phases)


def extract(quiet, rising, kicked, kicks, charges):
    return noise.extract_isf(quiet, rising, kicked, kicks, charges, skip_s=2.5 * PERIOD, guard_s=25e-12)


def test_kicks_recover_a_known_sensitivity():
    def known(x):
        return 1e12 * (0.2 + math.cos(2 * math.pi * x) - 0.3 * math.sin(4 * math.pi * x))
    charges = [3e-15] * 24
    quiet, rising, kicked, kicks, true_phases = kicked_run(known, charges)
    phases, sensitivity, period = extract(quiet, rising, kicked, kicks, charges)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert np.allclose(phases, true_phases, atol=1e-9)
    assert np.allclose(sensitivity, [known(x) for x in true_phases], rtol=1e-6, atol=1e-3 * 1e12)
    coefficients = noise.fit_isf(phases, sensitivity, 3)
    assert coefficients[:5] == pytest.approx([0.2e12, 1e12, 0.0, 0.0, -0.3e12], abs=1e-3 * 1e12)


def test_a_delayed_edge_reads_as_negative_sensitivity():
    charges = [3e-15] * 8
    quiet, rising, kicked, kicks, _ = kicked_run(lambda x: -5e11, charges)
    _, sensitivity, _ = extract(quiet, rising, kicked, kicks, charges)
    assert np.allclose(sensitivity, -5e11, rtol=1e-6)


def test_charge_scales_the_sensitivity():
    charges = [3e-15] * 8
    quiet, rising, kicked, kicks, _ = kicked_run(lambda x: 1e12, charges)
    _, sensitivity, _ = extract(quiet, rising, kicked, kicks, [6e-15] * 8)
    assert np.allclose(sensitivity, 0.5e12, rtol=1e-6)


def test_phase_is_counted_from_the_rising_edge():
    charges = [3e-15] * 8
    quiet, rising, kicked, kicks, true_phases = kicked_run(lambda x: 1e12, charges)
    phases, _, _ = extract(quiet, ~rising, kicked, kicks, charges)
    assert np.allclose(phases, (true_phases - 0.5) % 1, atol=1e-9)


def test_crowded_kicks_fail():
    charges = [3e-15] * 8
    quiet, rising, kicked, kicks, _ = kicked_run(lambda x: 1e12, charges, spacing=2)
    with pytest.raises(noise.NoiseError):
        extract(quiet, rising, kicked, kicks, charges)


def test_a_lost_edge_fails():
    charges = [3e-15] * 8
    quiet, rising, kicked, kicks, _ = kicked_run(lambda x: 1e12, charges)
    with pytest.raises(noise.NoiseError):
        extract(quiet, rising, kicked[:-1], kicks, charges)


def test_edges_that_do_not_alternate_fail():
    charges = [3e-15] * 8
    quiet, rising, kicked, kicks, _ = kicked_run(lambda x: 1e12, charges)
    rising[5] = rising[4]
    with pytest.raises(noise.NoiseError):
        extract(quiet, rising, kicked, kicks, charges)


def test_kicks_sit_on_the_quiet_edges():
    quiet = np.arange(2 * noise.isf_cycles()) * PERIOD / 2
    rising = np.arange(quiet.size) % 2 == 0
    kicks = noise.kick_schedule(quiet, rising)
    assert len(kicks) == noise.KICKS_P0 + noise.KICKS_VTOP
    shares = sorted(((at / PERIOD) % 1) for at, node, _ in kicks if node == "p0")
    assert np.allclose(shares, (np.arange(noise.KICKS_P0) + 0.5) / noise.KICKS_P0)
    assert all(b - a >= 3 * PERIOD for (a, _, _), (b, _, _) in zip(kicks, kicks[1:]))
    with pytest.raises(noise.NoiseError):
        noise.kick_schedule(quiet[:100], rising[:100])


# CYCLOSTATIONARY SUM
def test_white_noise_counts_four_phase_nodes_and_the_supply():
    freq = np.array([1e4, 1e6])
    points = 8
    device = {"m1": (np.array([1e-20, 1e-22]), np.array([1e-22, 1e-22]))}
    white, _, slope, _ = noise.ring_phase_noise(freq, [2e12] * points, [1e12] * points, [device] * points,
                                             [device] * points)
    assert white == pytest.approx((4 * 4e24 + 1e24) * 1e-22 / (2 * math.pi) ** 2, rel=1e-9)
    assert slope == pytest.approx(1.0, rel=1e-9)


def test_flicker_of_separate_devices_adds_in_power():
    """An NMOS active in one half cycle and a PMOS in the other, under opposite sensitivities, must not cancel."""
    freq = np.array([1e4, 1e6])
    points = 8
    nmos = (np.array([1e-20, 1e-22]), np.zeros(2))
    pmos = (np.array([1e-20, 1e-22]), np.zeros(2))
    p0 = [{"n": nmos} if index < 4 else {"p": pmos} for index in range(points)]
    h = [1e12 if index < 4 else -1e12 for index in range(points)]
    quiet = [{"n": (np.array([1e-40, 1e-42]), np.zeros(2))}] * points
    _, flicker, _, _ = noise.ring_phase_noise(freq, h, [0.0] * points, p0, quiet)
    one = (0.5 * 1e12 * 1e-10) ** 2
    assert flicker == pytest.approx(4 * 2 * one * 1e4 / (2 * math.pi) ** 2, rel=1e-6)


def test_device_groups():
    assert noise.device_group("onoise.m.xbias.xmb1.msky130_fd_pr__nfet_01v8") == "bias"
    assert noise.device_group("onoise.m.xring.xmn1a.msky130_fd_pr__nfet_01v8_lvt") == "ring core"
    assert noise.device_group("onoise.m.xring.xmp2d.msky130_fd_pr__pfet_01v8_lvt") == "ring core"
    assert noise.device_group("onoise.m.xring.xmnf.msky130_fd_pr__nfet_01v8") == "ring tuning"
    assert noise.device_group("onoise.m.xring.xmub3.msky130_fd_pr__pfet_01v8_lvt") == "ring tuning"
    assert noise.device_group("onoise.r.xbuf90.xr1.rsky130_fd_pr__res_high_po") == "buffer"


def test_device_noise_splits_flicker_from_white(tmp_path):
    path = tmp_path / "noise.txt"
    names = ["frequency", "onoise_spectrum", "onoise.m.xa.msky.1overf", "onoise.m.xa.msky.id", "onoise.m.xa.msky",
             "onoise.r.xb.rsky"]
    rows = [[1e4, 3e-11, 2e-11, 1e-11, 2.2e-11, 4e-12], [1e6, 1e-11, 2e-12, 1e-11, 1.02e-11, 4e-12]]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")
    freq, devices = noise.device_noise(path)
    assert list(freq) == [1e4, 1e6]
    flicker, white = devices["onoise.m.xa.msky"]
    assert flicker == pytest.approx([4e-22, 4e-24]) and white == pytest.approx([1e-22, 1e-22])
    assert devices["onoise.r.xb.rsky"][1] == pytest.approx([1.6e-23, 1.6e-23])
    assert set(devices) == {"onoise.m.xa.msky", "onoise.r.xb.rsky"}


def test_flicker_corner_of_a_known_spectrum():
    freq = np.logspace(3, 9, 13)
    assert noise.flicker_corner(freq, 1e-22 + 1e-17 / freq) == pytest.approx(1e5, rel=1e-6)


# JITTER
def test_jitter_shares_add_in_power(synthetic):
    result = noise.jitter(synthetic, 8, 5, 100e6)
    parts = [result["ring_s"], result["pump_s"], result["filter_s"]]
    assert result["jitter_s"] == pytest.approx(math.sqrt(sum(p * p for p in parts)), rel=1e-12)
    assert all(part > 0 for part in parts)
    assert "estimate" in result["note"]


def test_loop_high_passes_the_ring(synthetic):
    result = noise.jitter(synthetic, 8, 5, 100e6)
    open_loop = math.sqrt(noise.integrate(OFFSETS, synthetic.noise["ring"]["phase_psd"])) / (2 * math.pi * 800e6)
    assert result["ring_s"] < 0.5 * open_loop


def test_pump_share_follows_its_spectrum_and_duty(synthetic):
    base = noise.jitter(synthetic, 8, 5, 100e6)
    synthetic.noise["pump"]["current_psd"] = [4 * v for v in synthetic.noise["pump"]["current_psd"]]
    louder = noise.jitter(synthetic, 8, 5, 100e6)
    assert louder["pump_s"] == pytest.approx(2 * base["pump_s"], rel=1e-6)
    icp = linear.figures(synthetic, 8, 5, 100e6)["icp_a"]
    assert base["duty"] == pytest.approx(synthetic.timing.reset_s * 100e6, rel=1e-9)
    slow = dataclasses.replace(synthetic, timing=dataclasses.replace(synthetic.timing, offset_charge_c=icp * 0.25e-9))
    assert noise.jitter(slow, 8, 5, 100e6)["duty"] == pytest.approx(2 * base["duty"], rel=1e-9)


def test_filter_share_follows_the_charge_variance(synthetic):
    base = noise.jitter(synthetic, 8, 5, 100e6)
    synthetic.noise["filter"]["charge_var_c2"] *= 4
    assert noise.jitter(synthetic, 8, 5, 100e6)["filter_s"] == pytest.approx(2 * base["filter_s"], rel=1e-9)


def test_ring_measured_on_another_band_fails(synthetic):
    synthetic.noise["ring"]["band"] = 9
    with pytest.raises(noise.NoiseError):
        noise.jitter(synthetic, 8, 5, 100e6)


# BAD INPUT
def test_missing_noise_fails(synthetic):
    synthetic.noise = {}
    with pytest.raises(noise.NoiseError):
        noise.jitter(synthetic, 8, 5, 100e6)


@pytest.mark.parametrize("garble", [
    lambda n: n.pop("ring"),
    lambda n: n.pop("filter"),
    lambda n: n["ring"].pop("phase_psd"),
    lambda n: n["ring"]["phase_psd"].__setitem__(3, math.nan),
    lambda n: n["ring"]["phase_psd"].__setitem__(3, "loud"),
    lambda n: n["pump"]["current_psd"].pop(),
    lambda n: n["pump"]["offset_hz"].reverse(),
    lambda n: n["pump"].__setitem__("offset_hz", n["pump"]["offset_hz"][20:]),
    lambda n: n["filter"].__setitem__("charge_var_c2", -1.0),
    lambda n: n["filter"].__setitem__("temp_c", "hot"),
    lambda n: n["ring"].__setitem__("band", 8.0),
    lambda n: n["pump"].__setitem__("pump_code", 0),
    lambda n: n.__setitem__("kind", None),
])
def test_garbled_noise_fails(synthetic, garble):
    entry = copy.deepcopy(synthetic.noise)
    garble(entry)
    synthetic.noise = entry
    with pytest.raises(noise.NoiseError):
        noise.jitter(synthetic, 8, 5, 100e6)


# FILTER DECK
def test_filter_deck_measures_the_exchanged_capacitor(tmp_path):
    """Cp2 is an 11.58 um square of MIM at about 2 fF/um^2, so about 0.27 pF at tt."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import spicerun
    spicerun.prepare(tmp_path, "tt")
    text = spicerun.run(tmp_path, "filter_cap.sp", noise.filter_deck())
    assert noise._printed(text, "cp2_f") == pytest.approx(2e-15 * 11.58 ** 2, rel=0.15)


def test_kicks_that_move_the_ring_a_quarter_cycle_fail():
    charges = [3e-15] * 8
    quiet, rising, kicked, kicks, _ = kicked_run(lambda x: 1e14, charges)
    with pytest.raises(noise.NoiseError):
        extract(quiet, rising, kicked, kicks, charges)


# DECKS
def test_noise_decks_keep_clear_of_klu():
    points = [{node: 0.5 for node in noise.PHASE_NODES + (noise.SUPPLY_NODE,)}] * 2
    assert ".option sparse" in noise.ring_noise_deck(8, 0.8, points)
    assert ".option sparse" in noise.pump_noise_deck(0.8, 5, 12e-6)


def test_nodeset_leaves_out_held_nodes_and_currents(tmp_path):
    path = tmp_path / "ring_op.txt"
    path.write_text("vdd xbias.vbn p0 xring.vtop vibias#branch i(vibias)\n1.8 0.61 0.2 0.85 1e-5 1e-5\n")
    assert noise._nodeset(path) == ".nodeset v(xbias.vbn)=0.610000\n"
    path.write_text("vdd xbias.vbn\n1.8\n")
    with pytest.raises(noise.NoiseError):
        noise._nodeset(path)
