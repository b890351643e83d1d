import copy
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import blocks as blocks_module  # noqa: E402
from model import cosim, trim  # noqa: E402

SYNTHETIC = blocks_module.load(ROOT / "tests" / "cases" / "blocks_synthetic.json")
MEASURED_TT = blocks_module.load(ROOT / "model" / "measured" / "tt.json")


def scaled(blocks, factor):
    other = copy.deepcopy(blocks)
    for band in other.bands:
        band.freq_hz = [factor * value for value in band.freq_hz]
    return other


# WINDOW COUNTS
@pytest.mark.parametrize("band, fref, counts", [(7, 100e6, {32, 33}), (8, 100e6, {30, 31}), (8, 75e6, {22, 23}),
                                                (3, 75e6, {33, 34})])
def test_window_reads_the_two_counts_about_its_length(band, fref, counts):
    # band b runs 840 MHz x (8 + b) / 16 at vmid, and a window is 256 ring periods
    assert trim.window_counts(SYNTHETIC, band, fref) == counts


def test_slow_window_saturates():
    assert trim.window_counts(scaled(SYNTHETIC, 0.2), 0, 100e6) == {trim.COUNT_LIMIT}


# SEARCH OUTCOMES
def test_search_at_100_mhz_keeps_band_7_on_the_tie():
    # 8, 4, 6, 7 read fast, slow, slow, then 32 (done) or 33; band 8 then reads 30 or 31, never strictly nearer
    assert trim.search_outcomes(SYNTHETIC, 100e6) == [(7, 32, True), (7, 33, True)]
    assert trim.reachable_bands(SYNTHETIC, 100e6) == [7]


def test_search_at_75_mhz_can_end_on_either_neighbour():
    # 8, 4, 2, 3 read fast, fast, slow, then 33 or 34; band 4 reads 30 or 31, and 31 is nearer than 34 only
    assert trim.search_outcomes(SYNTHETIC, 75e6) == [(3, 33, True), (3, 34, True), (4, 31, True)]
    assert trim.reachable_bands(SYNTHETIC, 75e6) == [3, 4]


def test_ring_too_slow_for_every_band_ends_out_of_reach():
    slow = scaled(SYNTHETIC, 0.5)
    outcomes = trim.search_outcomes(slow, 100e6)
    assert {band for band, _, _ in outcomes} == {15} and not any(inside for *_, inside in outcomes)
    assert trim.reachable_bands(slow, 100e6) == []


def test_ring_a_little_fast_moves_the_search_down():
    # 7% fast: band 7 reads 30 or 31 and band 6 then 32 or 33, so only 31 against 33 keeps band 7
    assert trim.search_outcomes(scaled(SYNTHETIC, 1.07), 100e6) == [(6, 32, True), (6, 33, True), (7, 31, True)]
    assert trim.reachable_bands(scaled(SYNTHETIC, 1.1), 100e6) == [6]


# AGAINST THE CONTROLLER
@pytest.mark.parametrize("fref", [75e6, 100e6])
def test_seeded_cold_starts_end_on_reachable_bands(tmp_path, fref):
    reachable = trim.reachable_bands(MEASURED_TT, fref)
    results = cosim.cold_starts(MEASURED_TT, fref, tmp_path)
    assert [result["seed"] for result in results] == list(cosim.SEEDS)
    assert len({result["div16_phase"] for result in results}) == len(cosim.SEEDS)
    for result in results:
        assert result["search_us"] is not None and result["band"] in reachable, result
