import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import loop_steps  # noqa: E402
from model import blocks as model_blocks  # noqa: E402
from model import trim  # noqa: E402


# BANDS THE SEARCH CAN END ON
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_probed_bands_end_the_search_as_the_model_does(corner):
    blocks = model_blocks.load(ROOT / "model" / "measured" / f"{corner}.json")
    vmid = blocks.filter.vmid_v
    asked = []

    def probe(band):
        asked.append(band)
        curve = blocks.band(band)
        return float(np.interp(vmid, curve.vctrl_v, curve.freq_hz))

    ring = loop_steps.ProbedRing(probe, vmid)
    assert trim.reachable_bands(ring, 100e6) == trim.reachable_bands(blocks, 100e6)
    assert len(asked) == len(set(asked)) < 16


def test_a_slower_ring_moves_the_search_up():
    fast = loop_steps.ProbedRing(lambda band: 600e6 + 25e6 * band, 0.9)
    slow = loop_steps.ProbedRing(lambda band: 550e6 + 25e6 * band, 0.9)
    assert trim.reachable_bands(fast, 100e6) == [7, 8, 9]
    assert trim.reachable_bands(slow, 100e6) == [9, 10, 11]


def test_plateaus_centre_on_the_lock_point_within_their_span():
    assert loop_steps.lock_centre(800e6, 0.9) == pytest.approx(0.9)
    assert loop_steps.lock_centre(760e6, 0.9) == pytest.approx(0.9 + 40e6 / (0.47 * 760e6))
    assert loop_steps.lock_centre(600e6, 0.9) == pytest.approx(1.1)
    assert loop_steps.lock_centre(1000e6, 0.9) == pytest.approx(0.7)
