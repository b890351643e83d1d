import pathlib
import re
import resource

import pytest

from scripts import spicerun

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "quad.sp"
PERIOD = 1.25e-9
FIGURES = ("spacing_0_90", "spacing_90_180", "spacing_180_270", "spacing_270_0", "spacing_error_deg", "freq_mhz")


def section(first, end):
    text = DECK.read_text()
    start = text.index(first)
    return text[start:text.index(end, start)]


def schedule():
    match = re.search(r"^\.param .*\bskip_cycles=(\d+) cycles=(\d+) ", DECK.read_text(), re.M)
    assert match, "skip_cycles and cycles missing from the deck"
    return int(match.group(1)), int(match.group(2))


def figures(log):
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        assert match, f"{name} missing from the log"
        found[name] = float(match.group(1))
    return found


def ideal_phases(tmp_path, delays_ps):
    """The deck's spacing measurement on four ideal clocks, each delayed by its own amount."""
    sources = []
    for phase, delay in delays_ps.items():
        if delay is None:
            sources.append(f"v{phase} clk{phase} 0 0")
        else:
            sources.append(f"v{phase} clk{phase} 0 pulse(0 1.8 {delay}p 50p 50p 575p 1250p)")
    skip, cycles = schedule()
    deck = "\n".join(["spacing on ideal phases", ".csparam supply=1.8", ".csparam target=800e6", f".csparam skip={skip}",
                      f".csparam cycles={cycles}", *sources, ".control", "tran 5p 13n 0 5p",
                      section("* SPACING OF THE FOUR PHASES", "* SETTLING AND POWER"), "print " + " ".join(FIGURES),
                      ".endc", ".end", ""])
    return figures(spicerun.run(tmp_path, "ideal.sp", deck))


def deviation(delay_ps):
    return 360 * delay_ps * 1e-12 / PERIOD


def test_even_phases_read_ninety(tmp_path):
    found = ideal_phases(tmp_path, {0: 100, 90: 412.5, 180: 725, 270: 1037.5})
    for name in FIGURES[:4]:
        assert found[name] == pytest.approx(90, abs=0.01)
    assert found["spacing_error_deg"] < 0.01
    assert found["freq_mhz"] == pytest.approx(800, abs=0.1)


def test_late_clk90_widens_the_first_spacing(tmp_path):
    found = ideal_phases(tmp_path, {0: 100, 90: 432.5, 180: 725, 270: 1037.5})
    assert found["spacing_0_90"] == pytest.approx(90 + deviation(20), abs=0.01)
    assert found["spacing_90_180"] == pytest.approx(90 - deviation(20), abs=0.01)
    assert found["spacing_error_deg"] == pytest.approx(deviation(20), abs=0.01)


@pytest.mark.parametrize("late90, early270", [(20, 10), (10, 20)])
def test_worst_spacing_is_found_on_either_side(tmp_path, late90, early270):
    found = ideal_phases(tmp_path, {0: 100, 90: 412.5 + late90, 180: 725, 270: 1037.5 - early270})
    assert found["spacing_180_270"] == pytest.approx(90 - deviation(early270), abs=0.01)
    assert found["spacing_270_0"] == pytest.approx(90 + deviation(early270), abs=0.01)
    assert found["spacing_error_deg"] == pytest.approx(deviation(20), abs=0.01)


def test_reversed_ring_fails(tmp_path):
    with pytest.raises(spicerun.SimulationFailed, match="out of order"):
        ideal_phases(tmp_path, {0: 100, 90: 1037.5, 180: 725, 270: 412.5})


def test_stopped_phase_fails(tmp_path):
    with pytest.raises(spicerun.SimulationFailed):
        ideal_phases(tmp_path, {0: 100, 90: 412.5, 180: None, 270: 1037.5})


# EDGE COUNT
# Ringing of 0.15 V on every level of clk0 must not move the count that ends each run.
def test_edge_count_ignores_ringing(tmp_path):
    instruments = [line for line in DECK.read_text().splitlines() if line.split()[:1] in (["bclip"], ["bedges"], ["cedges"])]
    assert len(instruments) == 3, "edge count instruments missing from the deck"
    deck = "\n".join(["edge count with ringing", ".param vdd=1.8", "vclean clean 0 pulse(0 1.8 100p 50p 50p 575p 1250p)",
                      "bclk clk0 0 v=v(clean) + 0.15*sin(6.283e9*4*time)", *instruments, ".ic v(edges)=0", ".control",
                      "tran 5p 7.2n 0 5p", "meas tran count_high find v(edges) at=7.05n",
                      "meas tran count_low find v(edges) at=6n", "print count_high count_low", ".endc", ".end", ""])
    log = spicerun.run(spicerun.prepare(tmp_path, "tt"), "count.sp", deck)
    high = float(re.search(r"^count_high\s*=\s*(\S+)", log, re.M).group(1))
    low = float(re.search(r"^count_low\s*=\s*(\S+)", log, re.M).group(1))
    assert high == pytest.approx(6, abs=0.02)
    assert low == pytest.approx(5, abs=0.02)


# CPU TIME
# The printed figure must be the whole process, parsing and both runs, and not the last analysis alone.
def test_cpu_counts_the_whole_process(tmp_path):
    deck = "\n".join(["cpu time over two runs", "vsource input 0 sin(0 1 1g)", "rload input output 1k", "cload output 0 1p",
                      ".control", "tran 1p 1.5u 0 1p", "reset", "tran 1p 0.5u 0 1p",
                      section("* CPU TIME", ".endc"), ".endc", ".end", ""])
    folder = spicerun.prepare(tmp_path, "tt")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spicerun.run(folder, "cpu.sp", deck)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    printed = float(re.search(r"^cpu_s\s*=\s*(\S+)", log, re.M).group(1))
    assert spent > 1
    assert 0.85*spent <= printed <= spent + 0.05


# BENCH OVER A LATER WINDOW
# The same mismatch sample measured 40 cycles later must give the same figure, so the Newton step on the
# couplings leaves no drift that the row would see.
def mismatch_run(folder, seed, skip):
    spicerun.prepare(folder, "tt")
    header = (folder / "header.spice").read_text()
    assert "MC_MM_SWITCH=0" in header and ".option seed=1" in header
    header = header.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1").replace(".option seed=1", f".option seed={seed}")
    (folder / "header.spice").write_text(header)
    text = DECK.read_text()
    first, _ = schedule()
    assert f"skip_cycles={first} " in text
    title, _, rest = text.replace(f"skip_cycles={first} ", f"skip_cycles={skip} ").partition("\n")
    log = spicerun.run(folder, "quad.sp", f"{title}\n.include header.spice\n.include cells.spice\n{rest}")
    return figures(log)


@pytest.mark.parametrize("seed", [3, 11])
def test_figure_holds_over_a_later_window(tmp_path, seed):
    skip, _ = schedule()
    early = mismatch_run(tmp_path / "early", seed, skip)
    late = mismatch_run(tmp_path / "late", seed, skip + 40)
    assert early["spacing_error_deg"] > 0.1
    assert late["spacing_error_deg"] == pytest.approx(early["spacing_error_deg"], abs=0.15)
