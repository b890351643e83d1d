import pytest

from scripts import deck_cpu

LOG = """high_mhz = 1322.59
Total analysis time (seconds) = 1.5
Total analysis time (seconds) = 3.25
Note: Simulation executed from .control section
"""


def test_last_total_is_taken():
    assert deck_cpu.analysis_seconds(LOG) == pytest.approx(3.25)


def test_missing_line_fails():
    with pytest.raises(ValueError):
        deck_cpu.analysis_seconds("high_mhz = 1322.59\n")


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        deck_cpu.analysis_seconds("Total analysis time (seconds) = n/a\n")
