import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from model import blocks, cosim, trim  # noqa: E402

BLOCKS = blocks.load(pathlib.Path(__file__).resolve().parents[1] / "cases" / "blocks_synthetic.json")


def test_cold_start_reports_lock_band_and_trace(tmp_path):
    result = cosim.cold_start(BLOCKS, 100e6, tmp_path)
    assert result["locked"] and result["band"] == 7 and result["pump_code"] == trim.read_svh()[7]
    assert 1.0 < result["search_us"] < result["lock_us"] < 5.0
    writes = [item for item in result["trace"] if item["op"] == "write"]
    assert writes[-1]["register"] == "CTRL" and writes[-1]["value"] == 1
    assert not (tmp_path / "rtl").exists()


def test_relock_flags_loss_of_lock_and_relocks(tmp_path):
    result = cosim.relock(BLOCKS, 75e6, tmp_path)
    assert result["period_factor"] == 0.98
    assert result["lol_flagged"] and result["relocked"]
    assert 0.1 < result["relock_us"] < 1.5
    assert abs(result["fvco_after_step_hz"] - 8 * 75e6 / 0.98) < 1e6


def test_bringup_runs_the_library_and_traces_every_access(tmp_path):
    result = cosim.bringup(BLOCKS, 75e6, tmp_path, cosim.build_library(tmp_path / "sw"))
    assert result["codes"] == {"sparrow_enable": "SPARROW_OK", "sparrow_wait_lock": "SPARROW_OK",
                               "sparrow_status": "SPARROW_OK"}
    first = [(item["op"], item["register"], item["value"]) for item in result["trace"][:4]]
    assert first == [("read", "ID", cosim.IDENTITY), ("read", "CTRL", 0), ("write", "PUMP_WAIT", 96), ("write", "CTRL", 1)]
    cycles = [item["cycle"] for item in result["trace"]]
    assert cycles == sorted(cycles) and 0 < cycles[0] < cycles[-1]
    assert result["locked"] and abs(result["lock_time_us"] - result["lock_time_cycles"] / 75) < 1e-9
    assert 1.0 < result["lock_us"] < 5.0


def test_seeds_in_one_simulation_match_their_lone_starts(tmp_path):
    together = cosim.cold_starts(BLOCKS, 75e6, tmp_path / "together", seeds=(3, 6))
    for result in together:
        phases = cosim.seeded_phases(result["seed"])
        alone = cosim.cold_start(BLOCKS, 75e6, tmp_path / f"alone_{result['seed']}", **phases)
        for key in ("locked", "state", "band", "pump_code", "count", "lock_time_cycles", "cycles"):
            assert result[key] == alone[key], key
        for key in ("lock_us", "search_us"):
            assert abs(result[key] - alone[key]) < 1e-9, key
        assert [(item["op"], item["register"], item["value"], item["cycle"]) for item in result["trace"]] == \
            [(item["op"], item["register"], item["value"], item["cycle"]) for item in alone["trace"]]
